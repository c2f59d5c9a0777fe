#!/usr/bin/env python3
"""Divider bench: locking range at 0.6 Vpp differential and the free-running check."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

FOLDER = spicerun.ROOT / "build/benches/divider"
SPINE = spicerun.ROOT / "benches/spine.spice"

SWING_DIFF_PP = 0.6
SOURCE_OHMS = 50
SETTLE_CYCLES = 40
MEASURE_CYCLES = 40
STEPS_PER_CYCLE = 60
TOLERANCE = 0.05  # of one output period
HYSTERESIS = 0.1  # V either side of zero on the differential output
LOW_GRID_GHZ = [0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3]
HIGH_GRID_GHZ = [1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0, 2.4]
FREE_RUN_SETTLE_NS = 10
FREE_RUN_WINDOW_NS = 40

# Transistor copy of sky130_fd_sc_hd__inv_2, the load on ib and qb in the analog top.
INV2_LOAD = """.subckt inv2_load a y vdd vss
x0 y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
x1 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
x2 vss a y vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
x3 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends inv2_load"""


# MEASUREMENT
def edges_in_window(edges, start, stop):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a flat list of finite numbers")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise strictly")
    if not stop > start:
        raise ValueError("the window must end after it starts")
    return edges[(edges >= start) & (edges <= stop)]


def divides_by_two(edges, input_period, start, stop, tolerance=TOLERANCE):
    """True when every period of these rising edges in the window is two input periods."""
    if not input_period > 0:
        raise ValueError("the input period must be positive")
    inside = edges_in_window(edges, start, stop)
    expected = (stop - start) / (2 * input_period)
    if inside.size < max(2, np.floor(expected) - 1):
        return False
    periods = np.diff(inside)
    return bool(np.all(np.abs(periods - 2 * input_period) <= tolerance * 2 * input_period))


def locked(edges_i, edges_q, input_period, start, stop, tolerance=TOLERANCE):
    """Both outputs toggle and divide by two over the window."""
    return divides_by_two(edges_i, input_period, start, stop, tolerance) and divides_by_two(
        edges_q, input_period, start, stop, tolerance)


def differential_edges(time, voltage, hysteresis=HYSTERESIS, rising=True):
    """Zero crossings of a differential signal that swings past the hysteresis on both sides."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.size < 2 or time.size != voltage.size or not np.all(np.isfinite(voltage)):
        raise ValueError("a waveform needs matching finite time and voltage arrays")
    if not hysteresis > 0:
        raise ValueError("the hysteresis must be positive")
    sign = 1 if rising else -1
    armed, edges = False, []
    zeros = spicerun.crossings(time, voltage, 0, rising)
    for k in range(1, time.size):
        level = sign * voltage[k]
        if level <= -hysteresis:
            armed = True
        elif armed and level >= hysteresis:
            before = zeros[zeros <= time[k]]
            if before.size:
                edges.append(before[-1])
            armed = False
    return np.array(edges)


def count_edges(time, voltage, start, stop):
    """Edges of a differential signal in either direction inside the window."""
    both = np.concatenate([differential_edges(time, voltage, rising=rising) for rising in (True, False)])
    return int(np.count_nonzero((both >= start) & (both <= stop)))


# DECKS
def deck(frequency, amplitude, stop, step, data, held=False):
    here = spicerun.corner()
    vdd = here["vdd"]
    middle = vdd / 2
    if held:
        sources = [f"vck cks 0 {middle}", f"vckb ckbs 0 {middle}"]
    else:
        sources = [f"vck cks 0 sin({middle} {amplitude} {frequency})",
                   f"vckb ckbs 0 sin({middle} {-amplitude} {frequency})"]
    lines = [f"* divider bench at {here['name']}"] + spicerun.header_lines() + [
        f".include {SPINE}", INV2_LOAD,
        f"vsupply vdd 0 {vdd}",
        *sources,
        f"rck cks ck {SOURCE_OHMS}",
        f"rckb ckbs ckb {SOURCE_OHMS}",
        "xdiv vdd 0 ck ckb i ib q qb divider",
        "xbuf vdd 0 i q out_i out_q fbtap outbuf",
        "xloadib ib ibl vdd 0 inv2_load",
        "xloadqb qb qbl vdd 0 inv2_load",
        "xfb fbtap fbl vdd 0 inv2_load",
        "xspinei out_i spine",
        "xspineq out_q spine",
        # Start from an unbalanced state because a perfectly symmetric deck can rest in its common-mode state.
        f".ic v(i)={vdd} v(ib)=0 v(q)={vdd} v(qb)=0",
        ".control",
        "set num_threads=1",
        f"tran {step} {stop}",
        f"wrdata {data} v(i) v(ib) v(q) v(qb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def outputs(name):
    time, (i, ib, q, qb) = spicerun.read_wrdata(FOLDER / f"{name}.txt", 4)
    return time, i - ib, q - qb


def try_frequency(ghz):
    frequency = ghz * 1e9
    period = 1 / frequency
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    name = f"lock_{ghz:.2f}"
    spicerun.run(deck(frequency, SWING_DIFF_PP / 4, stop, period / STEPS_PER_CYCLE, f"{name}.txt"), FOLDER, name)
    time, out_i, out_q = outputs(name)
    return locked(differential_edges(time, out_i), differential_edges(time, out_q), period, SETTLE_CYCLES * period, stop)


def lock_edge(grid):
    """Last grid point that locks, walking away from 1 GHz; None when 1 GHz itself fails."""
    best = None
    for ghz in grid:
        if not try_frequency(ghz):
            break
        best = ghz
    return best


def free_run_edges():
    stop = (FREE_RUN_SETTLE_NS + FREE_RUN_WINDOW_NS) * 1e-9
    spicerun.run(deck(0, 0, stop, "10p", "free.txt", held=True), FOLDER, "free")
    time, out_i, out_q = outputs("free")
    start = FREE_RUN_SETTLE_NS * 1e-9
    return count_edges(time, out_i, start, stop) + count_edges(time, out_q, start, stop)


def main():
    if not try_frequency(1.0):
        low = high = 0.0
    else:
        low = lock_edge(LOW_GRID_GHZ) or 1.0
        high = lock_edge(HIGH_GRID_GHZ) or 1.0
    print(f"f_lock_low_ghz = {low}")
    print(f"f_lock_high_ghz = {high}")
    print(f"free_run_edges = {free_run_edges()}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
