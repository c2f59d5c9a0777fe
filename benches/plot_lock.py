#!/usr/bin/env python3
"""Lock transient plot from a loop bench's run folder: phase error a reference cycle."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = (
    ("whole_phase_error.txt", "whole transistor loop", "-", 4),
    ("settling_0.00.txt", "settling run, bench-model oscillator and dividers", "-", 3),
    ("transistor_phase_error.txt", "ten cycles, whole transistor loop", "-", 3),
)


def bench_figure(folder, name):
    found = re.search(rf"(?m)^{name} = (\S+)", (folder / "command.log").read_text())
    if not found:
        raise ValueError(f"{folder}/command.log has no {name}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the loop bench's run folder (command.log and the phase-error files)")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    folder = Path(options.folder)
    lsb_ps = bench_figure(folder, "tdc_lsb_ps")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    drawn = 0
    for name, label, style, size in RUNS:
        path = folder / name
        if not path.exists():
            continue
        starts, errors = np.loadtxt(path, unpack=True)
        axes.plot((starts - starts[0]) * 1e6, errors * 1e12, style, marker=".", markersize=size, linewidth=0.8,
                  label=label)
        drawn += 1
    if not drawn:
        raise ValueError(f"{folder} holds no phase-error file of the loop bench")
    for level in (-3 * lsb_ps, 3 * lsb_ps):
        axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from the first reference edge (µs)")
    axes.set_ylabel("phase error (ps)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"{options.title}\ndotted: ±3 TDC LSB ({lsb_ps:.1f} ps), the lock band", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
