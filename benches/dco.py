#!/usr/bin/env python3
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

COARSE_BITS, FINE_BITS, TRIM_BITS = 5, 8, 7
SETTLE_CYCLES = 3
COUNT_CYCLES = 6
SLOWEST_HZ = 0.3e9  # run length of the lowest bands
STEP_S = 10e-12  # 50 steps a cycle at 2 GHz
START_S = 2e-9  # ring enable after the bias has settled
STARTUP_S = 8e-9  # restorer coupling settles before the first counted edges
WINDOW_SHARE = 0.4  # supply current averaged over the last part of the run
TARGET_HZ = 1.2e9
BAND_LOW_HZ, BAND_HIGH_HZ = 800e6, 1200e6
STEP_SPAN = 16


class MeasurementError(RuntimeError):
    pass


# MEASUREMENT

def frequency(time, voltage, level, settle=SETTLE_CYCLES, count=COUNT_CYCLES, after=0.0):
    """Mean frequency over `count` rising crossings, after skipping `settle` of them."""
    edges = spicerun.crossings(time, voltage, level, rising=True)
    edges = edges[edges >= after]
    if edges.size < settle + count + 1:
        raise MeasurementError(f"only {edges.size} rising edges, {settle + count + 1} needed")
    return count / (edges[settle + count] - edges[settle])


def band_overlap(table, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Least overlap of adjacent coarse bands touching low..high, as a share of the lower band's fine range.

    `table` maps coarse code to (frequency at fine 0, frequency at fine 255); the lower band is the slower one.
    """
    if len(table) < 2:
        raise MeasurementError("an overlap needs two coarse bands or more")
    bands = []
    for code, (start, end) in table.items():
        if not (np.isfinite(start) and np.isfinite(end)) or start <= 0 or end <= start:
            raise MeasurementError(f"coarse {code}: fine range {start} to {end} is not a rising band")
        bands.append((start, end, code))
    bands.sort()
    worst = None
    for (start, end, _), (next_start, next_end, _) in zip(bands, bands[1:]):
        if end < low or start > high:
            continue
        share = 100.0 * (end - next_start) / (end - start)
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasurementError("no adjacent coarse bands reach the target range")
    return worst


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


# DECK

def _driver(lines, name, net, level, vdd):
    """A code bit from a kit inverter, its input at the opposite DC level."""
    lines.append(f"x{name} {name}_in vss vss vlogic vlogic {net} sky130_fd_sc_hd__inv_1")
    lines.append(f"v{name} {name}_in vss {0.0 if level else vdd}")


def deck(points, corner, tstop):
    lines = ["* dco band table", *spicerun.header_lines(), ".options klu"]
    lines += spicerun.kit_cells(["sky130_fd_sc_hd__inv_1"], lines)
    vdd = corner["vdd"]
    lines += ["vss vss 0 0", f"vlogic vlogic 0 {vdd}",
              f"ven_in en_in 0 pwl(0 {vdd} {START_S:g} {vdd} {START_S + 100e-12:g} 0)"]
    lines.append("xen en_in vss vss vlogic vlogic en sky130_fd_sc_hd__inv_1")

    for k, (coarse, fine) in enumerate(points):
        tag = f"k{k}"
        lines.append(f"vdd{k} vdd{k} 0 {vdd}")
        code = bits(coarse, COARSE_BITS) + bits(fine, FINE_BITS)
        names = [f"c{tag}_{b}" for b in range(COARSE_BITS - 1, -1, -1)] + [f"f{tag}_{b}" for b in range(FINE_BITS - 1, -1, -1)]
        for name, level in zip(names, code):
            _driver(lines, f"d{name}", name, level, vdd)
        trims = [f"t{tag}_{b}" for b in range(TRIM_BITS - 1, -1, -1)]
        for name, level in zip(trims, bits(64, TRIM_BITS)):
            _driver(lines, f"d{name}", name, level, vdd)
        lines.append(f"xbias{k} vdd{k} vss vlogic pbias{k} bias")
        lines.append(f"xdac{k} vdd{k} vss pbias{k} {' '.join(names)} vtop{k} dco_dac")
        lines.append(f"xring{k} vtop{k} vss en ring{k} dco_ring")
        lines.append(f"xsplit{k} vdd{k} vss vtop{k} ring{k} ck{k} ckb{k} splitter")
        lines.append(f"xskew{k} vdd{k} vss ck{k} ckb{k} {' '.join(trims)} ckt{k} ckbt{k} skew_adj")

        # divider clock inputs: two 2 um nMOS tails and two 1 um pMOS loads a phase
        for phase in ("ckt", "ckbt"):
            for j in range(2):
                lines.append(f"xln{phase}{k}_{j} vss {phase}{k} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2")
                lines.append(f"xlp{phase}{k}_{j} vlogic {phase}{k} vlogic vlogic sky130_fd_pr__pfet_01v8 L=0.15 W=1")

    # keep only what is measured: every node of 30 copies would take gigabytes
    saved = " ".join(f"v(ck{k}) i(vdd{k})" for k in range(len(points)))
    lines += [f".tran {STEP_S:g} {tstop:g} 0 {STEP_S:g}", ".control", "set num_threads=1", f"save {saved}", "run"]
    for k in range(len(points)):
        lines.append(f"meas tran supply{k} avg i(vdd{k}) from={(1 - WINDOW_SHARE) * tstop:g} to={tstop:g}")
    lines.append("set wr_singlescale")
    lines.append("wrdata ck.txt " + " ".join(f"v(ck{k})" for k in range(len(points))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(points, folder, name="dco", slowest=SLOWEST_HZ):
    """Frequency (Hz) and supply current (A) of each (coarse, fine) point, at the corner in force."""
    corner = spicerun.corner()
    tstop = START_S + STARTUP_S + (SETTLE_CYCLES + COUNT_CYCLES + 2) / slowest
    log = spicerun.run(deck(points, corner, tstop), folder, name)
    found = spicerun.measures(log)
    data = np.loadtxt(Path(folder) / "ck.txt")
    if data.ndim != 2 or data.shape[1] != len(points) + 1:
        raise MeasurementError(f"ck.txt: expected {len(points) + 1} columns, found {data.shape}")
    time = data[:, 0]
    result = []
    for k in range(len(points)):
        hz = frequency(time, data[:, k + 1], corner["vdd"] / 2, after=START_S + STARTUP_S / 2)
        if f"supply{k}" not in found:
            raise MeasurementError(f"no supply current for point {k}")
        result.append((hz, -found[f"supply{k}"]))
    return result, corner


def frequencies(points, folder):
    return [hz for hz, _ in simulate(points, folder)[0]]


# BAND TABLE

def main():
    out = Path(os.environ.get("SIGNOFF_DIR", spicerun.ROOT / "build/dco"))
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"
    fine_top = 2 ** FINE_BITS - 1
    coarse_top = 2 ** COARSE_BITS - 1

    # four decks of 16 copies, since the time per copy grows with the deck's size;
    # each run lasts only as long as the slowest band found so far needs
    edges = [(c, f) for c in range(coarse_top + 1) for f in (0, fine_top)]
    table, corner = [], None
    for number in range(4):
        part = edges[16 * number:16 * (number + 1)]
        slowest = 0.9 * table[-2][0] if table else SLOWEST_HZ
        found, corner = simulate(part, work, f"bands{number}", slowest=slowest)
        table += found
    band = {c: (table[2 * c][0], table[2 * c + 1][0]) for c in range(coarse_top + 1)}

    # the band whose middle sits nearest the target, and a fine step around it
    centre = min(band, key=lambda c: abs(0.5 * (band[c][0] + band[c][1]) - TARGET_HZ))
    start, end = band[centre]
    guess = int(round(fine_top * (TARGET_HZ - start) / (end - start)))
    guess = min(max(guess, STEP_SPAN), fine_top - STEP_SPAN)
    probes = [(centre, guess - STEP_SPAN), (centre, guess), (centre, guess + STEP_SPAN)]
    near, _ = simulate(probes, work, "step", slowest=0.9 * start)
    (f_below, _), (f_mid, supply), (f_above, _) = near
    step_pct = 100.0 * (f_above - f_below) / (2 * STEP_SPAN) / f_mid

    with open(out / f"dco_bands_{corner['name']}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_mhz", "supply_ma"])
        for (c, f), (hz, amps) in zip(edges + probes, table + near):
            writer.writerow([c, f, f"{hz / 1e6:.4f}", f"{amps * 1e3:.4f}"])

    print(f"f_low_mhz = {band[0][0] / 1e6:.2f}")
    print(f"f_high_mhz = {band[coarse_top][1] / 1e6:.2f}")
    print(f"overlap_min_pct = {band_overlap(band):.2f}")
    print(f"fine_step_pct = {step_pct:.4f}")
    print(f"power_mw = {supply * corner['vdd'] * 1e3:.3f}")
    print(f"# near {TARGET_HZ / 1e6:.0f} MHz: coarse {centre} fine {guess} at {f_mid / 1e6:.2f} MHz, "
          f"step {step_pct / 100 * f_mid / 1e3:.1f} kHz")
    return band, edges + probes, table + near


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
