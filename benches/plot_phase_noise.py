#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LABELS = {
    "ring_thermal": "ring thermal",
    "ring_flicker": "ring flicker",
    "bias": "bias",
    "dac": "DAC",
    "tdc": "TDC quantisation",
    "modulator": "sigma-delta quantisation",
    "total": "total",
}


def dbc(time_density, carrier_hz):
    """Single-sideband phase noise of a time deviation density at the carrier."""
    return 10 * np.log10(np.maximum(0.5 * (2 * np.pi * carrier_hz) ** 2 * time_density, 1e-30))


def log_bins(frequency, density, per_decade=20):
    """Mean density in logarithmic frequency bins, for a readable trace."""
    edges = 10 ** np.arange(np.floor(np.log10(frequency[0])), np.log10(frequency[-1]) + 1 / per_decade, 1 / per_decade)
    index = np.digitize(frequency, edges)
    centres, means = [], []
    for bin_number in np.unique(index):
        inside = index == bin_number
        centres.append(np.exp(np.mean(np.log(frequency[inside]))))
        means.append(np.mean(density[inside]))
    return np.array(centres), np.array(means)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a model run's folder (phase_noise.npz)")
    parser.add_argument("output", nargs="?", default=None)
    parser.add_argument("--title", default=None, help="names the run that made the data")
    options = parser.parse_args()
    data = np.load(Path(options.folder) / "phase_noise.npz")
    corner = str(data["corner"])
    output = Path(options.output or ROOT / f"doc/plots/phase_noise_{corner}.png")
    carrier = float(data["f_dco_hz"]) / 2
    band = (100e3, 25e6)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    # FREE-RUNNING DCO, BY SOURCE
    frequency = data["spectrum_frequency_hz"]
    shown = (frequency >= 1e4) & (frequency <= 1e8)
    for colour, name in zip(colours, ("ring_thermal", "ring_flicker", "bias", "dac")):
        free = data[f"free_{name}"][shown] / (2 * np.pi * frequency[shown]) ** 2
        axes.semilogx(frequency[shown], dbc(free, carrier), linestyle=":", color=colour, linewidth=1)

    # IN THE LOOP, FROM THE TIME-DOMAIN RUNS
    for colour, name in zip(colours, ("ring_thermal", "ring_flicker", "bias", "dac", "tdc", "modulator", "total")):
        loop_frequency, density = log_bins(data[f"loop_{name}_frequency_hz"][1:], data[f"loop_{name}_density"][1:])
        jitter = float(data[f"loop_{name}_jitter_s"]) * 1e12
        width = 2 if name == "total" else 1.2
        axes.semilogx(loop_frequency, dbc(density, carrier), color="black" if name == "total" else colour,
                      linewidth=width, label=f"{LABELS[name]}, {jitter:.2f} ps")
    axes.axvspan(*band, color="0.95", zorder=0)
    axes.set_xlim(1e4, 25e6)
    axes.set_ylim(-160, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / 1e6:.0f} MHz (dBc/Hz)")
    title = options.title or f"Phase noise by source at {corner}, N = {int(data['n'])}"
    axes.set_title(f"{title}: model estimate", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", title="in loop (solid), free-running DCO (dotted)", title_fontsize=7)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
