"""Lock transient plot from a loop run's folder: continuous phase error and the logic's fine code."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spicerun  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a loop run's folder (waves.txt, presets.txt, loop.log, loop.sp)")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    folder = Path(options.folder)
    presets = (folder / "presets.txt").read_text()
    lsb = float(re.search(r"(?m)^lsb = (\S+)", presets)[1])
    zero = float(re.search(r"(?m)^zero = (\S+)", presets)[1])
    vdd = float(re.search(r"(?m)^\s*vsupply vdd 0 (\S+)", (folder / "loop.sp").read_text())[1])
    time, (ref_wave, fb_wave, _, _) = spicerun.read_wrdata(folder / "waves.txt", 4)
    starts, errors = loop.phase_errors(spicerun.crossings(time, ref_wave, vdd / 2),
                                       spicerun.crossings(time, fb_wave, vdd / 2), zero)
    trace = loop.logic_trace((folder / "loop.log").read_text())

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    t0 = starts[0]
    top.plot((starts - t0) * 1e6, errors * 1e12, ".-", markersize=3)
    for level in (-3e12 * lsb, 3e12 * lsb):
        top.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    if trace:
        times = np.array([row["t_ps"] for row in trace]) * 1e-12
        bottom.step((times - t0) * 1e6, [row["fine"] for row in trace], where="post", label="fine code")
        bottom.step((times - t0) * 1e6, [row["lock"] * 10 + min(row["fine"] for row in trace) - 12 for row in trace],
                    where="post", label="lock (offset)")
        bottom.legend(fontsize=7)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from first tracked reference edge (µs)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(options.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output, dpi=80)


if __name__ == "__main__":
    main()
