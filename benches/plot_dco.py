#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402


def main():
    os.environ.setdefault("SIGNOFF_PROCESS", "tt")
    os.environ.setdefault("SIGNOFF_TEMP", "27")
    os.environ.setdefault("SIGNOFF_VDD", "1.8")
    corner = spicerun.corner()
    band, points, table = dco.main()
    curves = {}
    for (c, f), (hz, _) in zip(points, table):
        curves.setdefault(c, {})[f] = hz / 1e6

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for c in sorted(curves):
        codes = sorted(curves[c])
        axes.plot(codes, [curves[c][f] for f in codes], lw=0.8, marker=".", ms=3)
    for level in (800, 1200):
        axes.axhline(level, color="k", ls="--", lw=0.8)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"DCO tuning, one line a coarse code, {corner['name']} "
                   f"{corner['vdd']:g} V {corner['temp']:g} C", fontsize=9)
    figure.text(0.01, 0.01, "band table of benches/dco.py at the corner above, from the schematic netlists (not extracted)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = spicerun.ROOT / "doc/plots/dco_tuning_tt.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, dco.MeasurementError, ValueError, OSError) as error:
        print(f"plot_dco: {error}", file=sys.stderr)
        sys.exit(1)
