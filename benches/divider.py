#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import phasor  # noqa: E402

SPINE = spicerun.ROOT / "benches/spine.spice"

# STIMULUS
SWING_DIFF_PP = 0.6            # differential, around vdd/2
SOURCE_OHMS = 50
STEPS_PER_CYCLE = 60

# LOCK RULE
# Locked means that, started from the symmetric operating point with no .ic, both differential
# outputs (i - ib and q - qb, crossings taken with 0.1 V of hysteresis) and both buffered outputs
# behind outbuf (out_i and out_q, each passing 10 % and 90 % of vdd) have every period within 5 %
# of two input periods over the 40 input cycles that follow 40 cycles of settling. The buffered
# half keeps a divider whose outputs divide with too little swing for outbuf from counting.
# Fewer settling cycles move the low edge at fs: 0.25 GHz pulls in only after 30 to 40 cycles.
SETTLE_CYCLES = 40
MEASURE_CYCLES = 40
TOLERANCE = 0.05               # of one output period
HYSTERESIS = 0.1               # V either side of zero on the differential output
RAIL_SHARE = 0.1               # a buffered output passes 10 % and 90 % of vdd in every period

# SEARCH
START_GHZ = 1.0
STEP_GHZ = 0.2
LOWEST_GHZ = 0.2
HIGHEST_GHZ = 3.0
BISECTIONS = 4                 # 12.5 MHz at the edge
SYMMETRIC_GHZ = (0.6, 1.2, 1.5)
POWER_GHZ = 1.2
PARTS = ("all", "range", "full_swing")

# FULL-SWING CLOCKS
# The skew adjuster drives the divider rail to rail in the analog top, so the same rule is
# checked with square clocks as well, and the power is read there.
FULL_SWING_GHZ = (0.6, 0.8, 1.2, 1.5)
FULL_SWING_EDGE = 30e-12          # about the skew adjuster's own edge at 1.2 GHz

# HELD CLOCKS
# Clocks held from the start would leave a noiseless run at its symmetric operating point, so the
# clocks run first and then stop at the common mode, and the edges are counted after that.
STOP_GHZ = (0.6, 1.0, 1.5)
STOP_CYCLES = 20
QUIET_SETTLE_NS = 10
QUIET_WINDOW_NS = 40
QUIET_STEP = 10e-12

# SENSING POINT
SENSE_RAMP = 100e-12
SENSE_HOLD = 3e-9
INJECTION_GHZ = 1.2
INJECTION_CYCLES = 30

# Transistor copy of sky130_fd_sc_hd__inv_2, the stand-in for fbdiv's clock input on fbtap
INV2_LOAD = """.subckt inv2_load a y vdd vss
x0 y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
x1 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
x2 vss a y vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
x3 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends inv2_load"""

# Device names in cells/divider.sch, read for the phasor estimate only
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
PAIR = f"@m.xdiv.xm2_1.{NFET}"     # drain on ib
LOAD = f"@m.xdiv.xm4_1.{PFET}"     # drain on ib
XCPP = f"@m.xdiv.xm6_1.{PFET}"     # drain on ib, gate on i
XCPP_GATE = f"@m.xdiv.xm5_1.{PFET}"  # gate on ib
NEXT_PAIR = f"@m.xdiv.xm2_2.{NFET}"  # gate on ib
TAIL = f"@m.xdiv.xmb_1.{NFET}"
BUFFER_GATES = [f"@m.xbuf.xmnib0.{NFET}", f"@m.xbuf.xmpib0.{PFET}"]  # outbuf's first stage behind its coupling capacitor on ib
DEVICE_VALUE = re.compile(rf"^(@\S+\[\w+\])\s*=\s*({spicerun.NUMBER})", re.M)


class MeasurementError(ValueError):
    pass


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


def rail_edges(time, voltage, vdd, share=RAIL_SHARE):
    """Rising mid-supply crossings of an output that goes below share * vdd and above (1 - share) * vdd."""
    if not (vdd > 0 and 0 < share < 0.5):
        raise ValueError("rail edges need a positive supply and a share below one half")
    return differential_edges(time, np.asarray(voltage, float) - vdd / 2, hysteresis=(0.5 - share) * vdd)


def lock_rule(time, i, ib, q, qb, out_i, out_q, input_period, vdd, start, stop):
    """The bench's lock rule on one run's waveforms."""
    divided = locked(differential_edges(time, np.asarray(i) - ib), differential_edges(time, np.asarray(q) - qb),
                     input_period, start, stop)
    buffered = locked(rail_edges(time, out_i, vdd), rail_edges(time, out_q, vdd), input_period, start, stop)
    return divided and buffered


def count_edges(time, voltage, start, stop):
    """Edges of a differential signal in either direction inside the window."""
    both = np.concatenate([differential_edges(time, voltage, rising=rising) for rising in (True, False)])
    return int(np.count_nonzero((both >= start) & (both <= stop)))


def window_mean(time, values, start, stop):
    """Time average of a waveform over the window."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size != values.size or not np.all(np.isfinite(values)):
        raise ValueError("a waveform needs matching finite time and value arrays")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or not stop > start:
        raise MeasurementError("the window holds fewer than three samples")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def injection_ratio(time, current, frequency, start, stop):
    """eta: amplitude of the current's component at the input frequency over its mean."""
    if not frequency > 0:
        raise ValueError("the frequency must be positive")
    mean = window_mean(time, current, start, stop)
    if not mean > 0:
        raise MeasurementError("the tail current has no positive mean")
    phase = np.exp(-2j * np.pi * frequency * np.asarray(time, float))
    real = window_mean(time, np.asarray(current, float) * phase.real, start, stop)
    imaginary = window_mean(time, np.asarray(current, float) * phase.imag, start, stop)
    return 2 * math.hypot(real, imaginary) / mean


def device_values(log, names):
    """Operating-point values printed as '@device[quantity] = number'; every name must be there."""
    found = {name.lower(): float(value) for name, value in DEVICE_VALUE.findall(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def band_edge(locks, start=START_GHZ, step=STEP_GHZ, limit=LOWEST_GHZ, bisections=BISECTIONS):
    """Last input frequency that locks, walking from start towards limit in steps and then bisecting.

    Returns None when start itself does not lock. Reaching the limit returns the limit."""
    if not locks(start):
        return None
    direction = 1 if limit > start else -1
    good = start
    while True:
        trial = round(good + direction * step, 6)
        if direction * (trial - limit) > 0:
            return good
        if not locks(trial):
            bad = trial
            break
        good = trial
    for _ in range(bisections):
        middle = round((good + bad) / 2, 6)
        if locks(middle):
            good = middle
        else:
            bad = middle
    return good


def inward_edge(locks, end, start=START_GHZ, step=STEP_GHZ, bisections=BISECTIONS):
    """Last input frequency that locks between start and end, searched from end.

    Returns end when it locks, else walks towards start in steps to the first lock and bisects the last
    step. Returns None when start does not lock either."""
    if locks(end):
        return end
    direction = 1 if start > end else -1
    bad = end
    while True:
        trial = round(bad + direction * step, 6)
        if direction * (trial - start) >= 0:
            trial = start
        if locks(trial):
            good = trial
            break
        if trial == start:
            return None
        bad = trial
    for _ in range(bisections):
        middle = round((good + bad) / 2, 6)
        if locks(middle):
            good = middle
        else:
            bad = middle
    return good


# DECKS
class Bench:
    """One corner of the divider bench, working only in its own folder."""

    def __init__(self, folder, swing_pp=SWING_DIFF_PP, netlist=None):
        if not swing_pp > 0:
            raise ValueError(f"the differential swing must be positive, not {swing_pp}")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = spicerun.corner()
        self.vdd = self.corner["vdd"]
        self.amplitude = swing_pp / 4     # each side's peak
        self.netlists = {"divider": netlist} if netlist else None
        self.results = {}
        self.power = {}

    def deck(self, sources, analysis, record, saves=(), op_prints=()):
        vdd = self.vdd
        lines = [f"* divider bench at {self.corner['name']}"] + spicerun.header_lines(["divider", "outbuf"], self.netlists) + [
            f".include {SPINE}", INV2_LOAD,
            f"vsupply vdd 0 {vdd}",
            f"vdivider vdd_divider 0 {vdd}",
            *sources,
            f"rck cks ck {SOURCE_OHMS}",
            f"rckb ckbs ckb {SOURCE_OHMS}",
            "xdiv vdd_divider 0 ck ckb i ib q qb divider",
            "xbuf vdd 0 i ib q qb out_i out_q fbtap outbuf",
            "xfb fbtap fbl vdd 0 inv2_load",
            "xspinei out_i spine",
            "xspineq out_q spine",
            ".options method=trap",
            ".control",
            "set num_threads=1",
        ]
        if saves:
            lines.append("save " + " ".join([*record, *saves]))
        if analysis:
            lines += [analysis, "wrdata waves.txt " + " ".join([*record, *saves])]
        else:
            lines += ["op", *[f"print {name}" for name in op_prints]]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def running_clocks(self, frequency, stop_after=None):
        """Sine clocks around vdd/2; a second source in series cancels them exactly after stop_after."""
        middle, amplitude = self.vdd / 2, self.amplitude
        lines = [f"vck cks ckr sin({middle} {amplitude} {frequency})",
                 f"vckb ckbs ckbr sin({middle} {-amplitude} {frequency})"]
        if stop_after is None:
            lines += ["vckstop ckr 0 0", "vckbstop ckbr 0 0"]
        else:
            lines += [f"vckstop ckr 0 sin(0 {-amplitude} {frequency} {stop_after:.6e})",
                      f"vckbstop ckbr 0 sin(0 {amplitude} {frequency} {stop_after:.6e})"]
        return lines

    def square_clocks(self, frequency):
        period, edge = 1 / frequency, FULL_SWING_EDGE
        timing = f"0 {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e}"
        return [f"vck cks 0 pulse(0 {self.vdd} {timing})", f"vckb ckbs 0 pulse({self.vdd} 0 {timing})"]

    def simulate(self, name, text, columns):
        folder = self.folder / name
        spicerun.run(text, folder, name)
        return spicerun.read_wrdata(folder / "waves.txt", columns)

    # LOCK
    def locks(self, ghz, full_swing=False):
        """The lock rule at one input frequency, started from the symmetric operating point."""
        key = (ghz, full_swing)
        if key in self.results:
            return self.results[key]
        frequency = ghz * 1e9
        period = 1 / frequency
        stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
        start = SETTLE_CYCLES * period
        clocks = self.square_clocks(frequency) if full_swing else self.running_clocks(frequency)
        # No .ic: every point is a cold start, so a common-mode state that the clocks do not leave fails here.
        text = self.deck(clocks, f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e}",
                         ["v(i)", "v(ib)", "v(q)", "v(qb)", "v(out_i)", "v(out_q)", "i(vdivider)"])
        name = f"{'square' if full_swing else 'lock'}_{ghz:.4f}"
        time_, (i, ib, q, qb, out_i, out_q, supply) = self.simulate(name, text, 7)
        self.results[key] = lock_rule(time_, i, ib, q, qb, out_i, out_q, period, self.vdd, start, stop)
        self.power[key] = -window_mean(time_, supply, start, stop) * self.vdd
        return self.results[key]

    def lock_range(self, span_ghz=None):
        if span_ghz is not None:
            return tuple(inward_edge(self.locks, end) for end in span_ghz)
        if not self.locks(START_GHZ):
            return None, None
        low = band_edge(self.locks, limit=LOWEST_GHZ)
        high = band_edge(self.locks, limit=HIGHEST_GHZ)
        return low, high

    def symmetric_start(self):
        return int(all(self.locks(ghz) for ghz in SYMMETRIC_GHZ))

    def full_swing(self):
        return int(all(self.locks(ghz, full_swing=True) for ghz in FULL_SWING_GHZ))

    def power_mw(self, full_swing=False):
        self.locks(POWER_GHZ, full_swing)
        return 1e3 * self.power[(POWER_GHZ, full_swing)]

    # HELD CLOCKS
    def held_edges(self):
        """Output edges after running clocks stop at the common mode."""
        total = 0
        for ghz in STOP_GHZ:
            frequency = ghz * 1e9
            stop_after = STOP_CYCLES / frequency
            start = stop_after + QUIET_SETTLE_NS * 1e-9
            stop = start + QUIET_WINDOW_NS * 1e-9
            text = self.deck(self.running_clocks(frequency, stop_after), f"tran {QUIET_STEP:.4e} {stop:.6e}",
                             ["v(i)", "v(ib)", "v(q)", "v(qb)"])
            time_, (i, ib, q, qb) = self.simulate(f"held_{ghz:.2f}", text, 4)
            total += count_edges(time_, i - ib, start, stop) + count_edges(time_, q - qb, start, stop)
        return total

    # PHASOR ESTIMATE
    def held_gm5_ro(self):
        """gm5 RO with both clocks held at the common mode (the quiet check's operating point)."""
        middle = self.vdd / 2
        names = [f"{device}[{quantity}]" for device in (PAIR, LOAD, XCPP) for quantity in ("gm", "gds")]
        text = self.deck([f"vck cks 0 {middle}", f"vckb ckbs 0 {middle}"], None, [], op_prints=names)
        value = device_values(spicerun.run(text, self.folder / "held_op", "held_op"), names)
        conductance = sum(value[f"{device}[gds]"] for device in (PAIR, LOAD, XCPP))
        return value[f"{XCPP}[gm]"] / conductance

    def sensing_point(self):
        """Small-signal values of the I latch frozen in its sensing phase (ck high, ckb low)."""
        middle, amplitude = self.vdd / 2, self.amplitude
        ramp = f"{SENSE_RAMP:.3e}"
        sources = [f"vck cks 0 pwl(0 {middle} {ramp} {middle} {2 * SENSE_RAMP:.3e} {middle + amplitude})",
                   f"vckb ckbs 0 pwl(0 {middle} {ramp} {middle} {2 * SENSE_RAMP:.3e} {middle - amplitude})"]
        quantities = {PAIR: ("gm", "gds", "cgdo", "capbd"), LOAD: ("gds", "cgdo", "capbd"),
                      XCPP: ("gm", "gds", "cgdo", "capbd"), XCPP_GATE: ("cgg",), NEXT_PAIR: ("cgg",),
                      TAIL: ("gm", "id"), **{gate: ("cgg",) for gate in BUFFER_GATES}}
        saves = [f"{device}[{quantity}]" for device, names in quantities.items() for quantity in names]
        text = self.deck(sources, f"tran 5p {SENSE_HOLD:.4e}", ["v(xdiv.gt1)"], saves=saves)
        time_, columns = self.simulate("sense", text, 1 + len(saves))
        value = dict(zip(saves, (column[-1] for column in columns[1:])))
        swing = 2 * (columns[0][-1] - columns[0][0])
        capacitance = sum(value[f"{device}[cgdo]"] + value[f"{device}[capbd]"] for device in (PAIR, LOAD, XCPP))
        capacitance += sum(value[name] for name in saves if name.endswith("[cgg]"))
        devices = {
            "pair": {"gm": value[f"{PAIR}[gm]"], "gds": value[f"{PAIR}[gds]"]},
            "load": {"gds": value[f"{LOAD}[gds]"]},
            "xcpp": {"gm": value[f"{XCPP}[gm]"], "gds": value[f"{XCPP}[gds]"]},
            "tail": {"gm": value[f"{TAIL}[gm]"], "id": value[f"{TAIL}[id]"]},
        }
        return phasor.small_signal(devices, capacitance), swing

    def measured_injection(self):
        """eta of the I latch's tail while the divider runs at INJECTION_GHZ."""
        frequency = INJECTION_GHZ * 1e9
        period = 1 / frequency
        stop = INJECTION_CYCLES * period
        text = self.deck(self.running_clocks(frequency), f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e}",
                         [], saves=[f"{TAIL}[id]"])
        time_, (current,) = self.simulate("injection", text, 1)
        return injection_ratio(time_, current, frequency, stop / 2, stop)


def lock_range(folder, span_hz=None):
    """Locked input range in Hz at the bench's stimulus, for the model's cold-start plant.

    A limit of the search (LOWEST_GHZ, HIGHEST_GHZ) is returned where the divider still locks there.
    With span_hz the search is bracketed by that span instead: an end of the span that locks is returned
    as it is, and an end that does not is found walking in from it, to the same resolution."""
    if span_hz is None:
        low, high = Bench(folder).lock_range()
    else:
        low_hz, high_hz = span_hz
        if not 0 < low_hz < START_GHZ * 1e9 < high_hz:
            raise MeasurementError(f"the span {span_hz} does not hold {START_GHZ} GHz")
        span_ghz = (math.floor(low_hz / 1e5) / 1e4, math.ceil(high_hz / 1e5) / 1e4)
        low, high = Bench(folder).lock_range(span_ghz)
    if low is None or high is None:
        raise MeasurementError(f"the divider does not lock at {START_GHZ} GHz")
    return low * 1e9, high * 1e9


def phasor_figures(bench):
    """The letter's prediction beside the simulation; the bench carries on without it, and says so."""
    try:
        point, swing = bench.sensing_point()
        eta = bench.measured_injection()
        predicted = phasor.locking_range(point.gm1, point.gm5, point.ro, point.cl, eta)
    except (spicerun.SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"phasor estimate not made: {error}")
        return
    print(f"gm5_ro_sense = {point.gm5_ro:.4f}")
    print(f"gm1_ro_sense = {point.gm1 * point.ro:.3f}")
    print(f"cl_sense_ff = {point.cl * 1e15:.2f}")
    print(f"tail_swing_pp = {swing:.4f}")
    print(f"eta = {eta:.3f}")
    print(f"phasor case {predicted.case}")
    print(f"phasor_low_ghz = {predicted.input_low_hz / 1e9:.3f}")
    if math.isfinite(predicted.input_high_hz):
        print(f"phasor_high_ghz = {predicted.input_high_hz / 1e9:.3f}")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Divider bench at the corner in force")
    parser.add_argument("--part", choices=PARTS, default="all",
                        help="range: the lock range, the symmetric starts, held clocks and sine power; "
                             "full_swing: the square-clock runs and their power; all: both")
    return parser.parse_args(argv)


def main(argv=None):
    started = time.process_time()
    part = arguments(argv).part
    folder = Path(os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/divider" / spicerun.corner()["name"])
    bench = Bench(folder)
    if part in ("all", "range"):
        low, high = bench.lock_range()
        if low is None:
            raise MeasurementError(f"the divider does not lock at {START_GHZ} GHz, so it has no range")
        print(f"f_lock_low_ghz = {low}")
        print(f"f_lock_high_ghz = {high}")
        print(f"symmetric_start_divides = {bench.symmetric_start()}")
        print(f"free_run_edges = {bench.held_edges()}")
        print(f"power_mw = {bench.power_mw():.4f}")
    if part in ("all", "full_swing"):
        print(f"full_swing_divides = {bench.full_swing()}")
        print(f"power_full_swing_mw = {bench.power_mw(full_swing=True):.4f}")
    if part in ("all", "range"):
        try:
            print(f"gm5_ro_held = {bench.held_gm5_ro():.4f}")
        except (spicerun.SimulationError, MeasurementError) as error:
            print(f"held gm5 RO not read: {error}")
        phasor_figures(bench)
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
