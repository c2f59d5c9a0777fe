#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from the DCO bench's band table (dco.py --full)")
    parser.add_argument("csv", nargs="?", default=str(spicerun.ROOT / "build/dco/tt/dco_table_tt.csv"))
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/plots/dco_tuning_tt.png"))
    parser.add_argument("--run", default="benches/dco.py at tt, 1.8 V, 27 C")
    args = parser.parse_args()

    rows = dco.read_table(args.csv)
    if sorted(row[0] for row in rows) != list(range(dco.COARSE_TOP + 1)):
        raise dco.MeasurementError(f"{args.csv}: {len(rows)} coarse codes, {dco.COARSE_TOP + 1} expected")

    # measured edges as dots, the DAC model's as open circles
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for coarse, low, high, measured in sorted(rows):
        line, = axes.plot([0, dco.FINE_TOP], [low / 1e6, high / 1e6], lw=0.8)
        for edge, fine, hz in (("low", 0, low), ("high", dco.FINE_TOP, high)):
            axes.plot(fine, hz / 1e6, marker="o", ms=3, color=line.get_color(),
                      fillstyle="full" if edge in measured else "none")
    for level in (800, 1200):
        axes.axhline(level, color="k", ls="--", lw=0.8)
    axes.set_xlabel("fine code")
    axes.set_ylabel("settled frequency (MHz)")
    axes.set_title(f"DCO tuning, one line a coarse code (open: DAC model)\n{args.run}, schematic", fontsize=9)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except (dco.MeasurementError, ValueError, OSError) as error:
        print(f"plot_dco: {error}", file=sys.stderr)
        sys.exit(1)
