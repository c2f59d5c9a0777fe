#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import spicerun  # noqa: E402

CELLS = ["bias", "dco_dac", "dco_ring", "splitter", "skew_adj", "divider", "outbuf", "div23"]
FBDIV = spicerun.ROOT / "spice/fbdiv.spice"
SPINE = spicerun.ROOT / "benches/spine.spice"

# CODES AND SOURCES
COARSE_BITS = 5
FINE_BITS = TRIM_BITS = 8
RESET_COARSE = 16                  # the sequencer's RESET codes
MIDDLE = 128                       # fine and trim in RESET, bypass and the band search
MODULUS = 12
SOURCE_OHMS = 1e3                  # every code and en come through 1 kOhm with 50 ps edges
EDGE = 50e-12
SUPPLY_RISE = 5e-9

# SCHEDULE
# en is cycled at the RESET codes as a logic reset with the supply up would do. Bypass then applies
# in-band codes, and the band search its first two codes, each from the state the run is in.
PHASE = 120e-9
EN_LOW = 100e-9
MEASURE = 50e-9                    # the judged end of each phase
PHASES = (                         # name, coarse code, en
    ("first_start", RESET_COARSE, 1),
    ("en_low", RESET_COARSE, 0),
    ("restart", RESET_COARSE, 1),
    ("bypass_c9", 9, 1),
    ("bypass_c8", 8, 1),
    ("band_c0", 0, 1),
    ("band_c4", 4, 1),
)
INBAND = ("bypass_c9", "bypass_c8")
STEPS_PER_DCO_CYCLE = 50
FASTEST_DCO_HZ = 1.5e9
TOLERANCE = 0.05                   # of one output period
VECTORS = ["v(en)", "v(ckt)", "v(ckbt)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(out_i)", "v(out_q)", "v(fb)"]


class MeasurementError(ValueError):
    pass


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def schedule():
    """Start and end of each phase, in seconds."""
    times, start = [], 0.0
    for name, coarse, en in PHASES:
        end = start + (EN_LOW if name == "en_low" else PHASE)
        times.append((name, coarse, en, start, end))
        start = end
    return times


# DECK
def pwl_source(name, net, levels, vdd):
    """A logic level through SOURCE_OHMS that steps with EDGE at each phase boundary."""
    points = [(0.0, levels[0][1])]
    for start, level in levels[1:]:
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE, level)]
    if len(points) == 1:
        source = f"{vdd * points[0][1]:.4f}"
    else:
        source = "pwl(" + " ".join(f"{t:.6e} {vdd * level:.4f}" for t, level in points) + ")"
    return [f"v{name} {name}_src 0 {source}", f"r{name} {name}_src {net} {SOURCE_OHMS:g}"]


def deck(corner):
    vdd = corner["vdd"]
    phases = schedule()
    lines = [f"* divider restart chain at {corner['name']}", *spicerun.header_lines(CELLS),
             f".include {FBDIV}", f".include {SPINE}",
             f"vsupply vdd 0 pwl(0 0 {SUPPLY_RISE:.3e} {vdd})"]

    # en follows the supply's rise, then the schedule
    en_levels = [(0.0, 0)] + [(max(start, SUPPLY_RISE), en) for _, _, en, start, _ in phases]
    lines += pwl_source("en", "en", en_levels, vdd)
    for k, level in enumerate(bits(MIDDLE, FINE_BITS)):
        lines += pwl_source(f"f{FINE_BITS - 1 - k}", f"f{FINE_BITS - 1 - k}", [(0.0, level)], vdd)
        lines += pwl_source(f"t{TRIM_BITS - 1 - k}", f"t{TRIM_BITS - 1 - k}", [(0.0, level)], vdd)
    coarse_levels = [[(start, bit) for bit in bits(coarse, COARSE_BITS)] for _, coarse, _, start, _ in phases]
    for k in range(COARSE_BITS):
        lines += pwl_source(f"c{COARSE_BITS - 1 - k}", f"c{COARSE_BITS - 1 - k}",
                            [levels[k] for levels in coarse_levels], vdd)
    for k, level in zip((2, 1, 0), bits(MODULUS - 8, 3)):
        lines += pwl_source(f"m{k}", f"m{k}", [(0.0, level)], vdd)

    fine = " ".join(f"f{k}" for k in range(FINE_BITS - 1, -1, -1))
    trim = " ".join(f"t{k}" for k in range(TRIM_BITS - 1, -1, -1))
    coarse = " ".join(f"c{k}" for k in range(COARSE_BITS - 1, -1, -1))
    lines += ["xbias vdd 0 en pbias bias",
              f"xdac vdd 0 pbias {coarse} {fine} vtop dco_dac",
              "xring vtop 0 en ring dco_ring",
              "xsplit vdd 0 vtop ring ck ckb splitter",
              f"xskew vdd 0 ck ckb {trim} ckt ckbt skew_adj",
              "xdiv vdd 0 ckt ckbt i ib q qb divider",
              "xout vdd 0 i ib q qb out_i out_q fbtap outbuf",
              "xfbdiv vdd 0 fbtap 0 m2 m1 m0 fb fbdiv",
              "xspinei out_i spine",
              "xspineq out_q spine"]

    step = 1 / (STEPS_PER_DCO_CYCLE * FASTEST_DCO_HZ)
    stop = phases[-1][4]
    lines += [".options method=trap", ".control", "set num_threads=1", f"save {' '.join(VECTORS)}",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata waves.txt {' '.join(VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def clock_period(time_, clock, vdd, start, stop):
    """Median period of the clock's rising mid-supply crossings inside the window."""
    rises = spicerun.crossings(time_, clock, vdd / 2, True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 4:
        raise MeasurementError(f"the clock has {rises.size} rising edges in {(stop - start) * 1e9:.0f} ns")
    return float(np.median(np.diff(rises)))


def divides(time_, clock, out_i, out_q, vdd, start, stop, tolerance=TOLERANCE):
    """1 when out_i and out_q each swing past 10 % and 90 % of vdd and every period inside the window is
    two clock periods, else 0. A clock that does not run is a failed measurement, not a 0."""
    period = clock_period(time_, clock, vdd, start, stop)
    edges = [divider.rail_edges(time_, out, vdd) for out in (out_i, out_q)]
    return int(all(divider.divides_by_two(e, period, start, stop, tolerance) for e in edges)), period


def figures(time_, waves, vdd, phases=None):
    """Each phase's verdict and DCO frequency over its last MEASURE, and the in-band verdict."""
    if not np.all(np.isfinite(time_)) or time_.size < 2 or np.any(np.diff(time_) <= 0):
        raise MeasurementError("the time axis is not a rising list of numbers")
    phases = phases or schedule()
    if time_[-1] < phases[-1][4] * (1 - 1e-6):
        raise MeasurementError(f"the run ended at {time_[-1] * 1e9:.1f} ns, before its schedule")
    found = {}
    for name, _, en, start, end in phases:
        if not en:
            continue
        verdict, period = divides(time_, waves["ckt"], waves["out_i"], waves["out_q"], vdd, end - MEASURE, end)
        found[f"{name}_divides"] = verdict
        found[f"{name}_dco_mhz"] = 1e-6 / period
    found["inband_divides"] = min(found[f"{name}_divides"] for name in INBAND)
    return found


def main():
    started = time.process_time()
    here = spicerun.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/restart" / here["name"])
    spicerun.run(deck(here), folder, "restart")
    time_, columns = spicerun.read_wrdata(folder / "waves.txt", len(VECTORS))
    waves = {name[2:-1]: column for name, column in zip(VECTORS, columns)}
    for name, value in figures(time_, waves, here["vdd"]).items():
        print(f"{name} = {value:.1f}" if name.endswith("_mhz") else f"{name} = {value}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"restart bench failed: {error}", file=sys.stderr)
        sys.exit(1)
