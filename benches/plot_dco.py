#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import dco_sweep  # noqa: E402
import spicerun  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from the DCO bench's band table (dco.py --full)")
    parser.add_argument("csv", nargs="?", default=str(spicerun.ROOT / "build/dco/tt/dco_table_tt.csv"))
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/plots/dco_tuning_tt.png"))
    parser.add_argument("--run", default="benches/dco.py at tt, 1.8 V, 27 C")
    parser.add_argument("--sweep", help="points across the fine code from dco_sweep.py, drawn on their bands")
    parser.add_argument("--sweep-run", default="benches/dco_sweep.py at tt")
    args = parser.parse_args()

    rows = dco.read_table(args.csv)
    if sorted(row[0] for row in rows) != list(range(dco.COARSE_TOP + 1)):
        raise dco.MeasurementError(f"{args.csv}: {len(rows)} coarse codes, {dco.COARSE_TOP + 1} expected")

    swept = {}
    if args.sweep:
        for coarse, fine, hz, _ in dco.read_csv(args.sweep):
            swept.setdefault(coarse, []).append((fine, hz))

    # measured edges as dots, the DAC model's as open circles
    if swept:
        figure, (axes, bowed) = plt.subplots(1, 2, figsize=(9, 4), dpi=90, gridspec_kw={"width_ratios": [3, 2]})
    else:
        figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    colours = {}
    for coarse, low, high, measured in sorted(rows):
        line, = axes.plot([0, dco.FINE_TOP], [low / 1e6, high / 1e6], lw=0.8)
        colours[coarse] = line.get_color()
        for edge, fine, hz in (("low", 0, low), ("high", dco.FINE_TOP, high)):
            axes.plot(fine, hz / 1e6, marker="o", ms=3, color=line.get_color(),
                      fillstyle="full" if edge in measured else "none")

    # the sweep's points, and their distance above the line through the band's own ends
    for coarse, points in sorted(swept.items()):
        fine, hz = zip(*sorted(points))
        axes.plot(fine, np.array(hz) / 1e6, ls="none", marker="s", ms=3, color="k")
        fine, above = dco_sweep.bow(fine, hz)
        bowed.plot(fine, 100 * above, marker="s", ms=3, color=colours.get(coarse, "k"), label=f"coarse {coarse}")
    if swept:
        bowed.axhline(0, color="k", lw=0.6)
        bowed.set_xlabel("fine code")
        bowed.set_ylabel("above the end-to-end line (%)")
        bowed.set_title(f"fine DAC bow, simulated (schematic)\n{args.sweep_run}", fontsize=9)
        bowed.legend(fontsize=8)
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
