#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import quadrature  # noqa: E402
import spicerun  # noqa: E402

CELLS = ["bias", "dco_dac", "dco_ring", "splitter", "skew_adj", "divider", "outbuf", "quad_det", "strongarm"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_2"]
SPINE = spicerun.ROOT / "benches/spine.spice"

# OPERATING POINT
TARGET_DCO_HZ = 1.2e9
FREQUENCY_TOLERANCE = 0.01
SEARCH_STOP_S = 20e-9
SEARCH_SETTLE_S = 14e-9  # the ring and bias settle from their preset state within about 15 ns at ss and -40 C
FIRST_COARSE = 7  # 1.2 GHz lies in coarse bands 5 to 9 at the corners
# The band search starts at the band that the chain ran in at the corner, which brackets 1.2 GHz in two
# probes. The bracket it finds is the same from any start, so a band that has moved only costs probes.
CORNER_COARSE = {"tt": 6, "ss": 9, "ff": 4, "fs": 6, "sf": 7}
# A corner's run starts at the codes that the search settled on there. Where they miss half the tolerance
# (a changed block) the search runs as before, and the miss costs one start. Mismatch moves a sample's fine
# code by up to 30 steps at tt, so a sample searches from the start.
CORNER_CODES = {"tt": (6, 155), "ss": (9, 84), "ff": (4, 175), "fs": (6, 61), "sf": (7, 140)}
DAC_UNITS = (330, 140)  # the DAC's current in fine steps: its offset, and a coarse step
COARSE_BITS, FINE_BITS, TRIM_BITS = 5, 8, 8
FINE_TOP = 2 ** FINE_BITS - 1
NEUTRAL = 128
TOP_CODE = 2 ** TRIM_BITS - 1
REF_HZ = 50e6

# CHAIN RUNS
STEPS_PER_DCO_CYCLE = 50
# The AC-coupled gates of the adjuster and the divider start from their idle bias, and the outputs
# settle from that within about 45 ns at ss.
START_PERIODS = 28  # output periods before the first measured window
FIRST_PERIODS = 8  # periods measured at the neutral code
# The divider's coupled gates settle with a time constant of about 15 ns at ss and -40 C, so the
# neutral window is held further, a window at a time, until two windows in a row agree.
SETTLED_DEG = 0.1
SETTLE_WINDOWS = 8
HOLD_PERIODS = 6  # periods each further code is held
MEASURE_PERIODS = 4  # the last periods of a hold that are measured
CURVE_CODES = (NEUTRAL // 2, NEUTRAL + NEUTRAL // 2)
END_CODES = (0, TOP_CODE)
CHAIN_STOP_S = 5e-6  # the chain's run is paused at every code change and never reaches its end
TRIM_OHMS = 20e3  # with the inverter's gate, about 50 ps edges on a trim bit altered mid-run
TRIM_ROUNDS = 16
# The adjuster spreads a change of its large bits over several nanoseconds, and the error overshoots
# and decays after it, so a code reached by a jump of more than a few codes is held longer before its
# window.
JUMP_CODES = 8
SETTLE_PERIODS = 12

# END STEPS
# From neutral to one end, to the other and back, every output period is checked. A code step moves
# an output edge by at most the adjuster's range (about 8 % of an output period at ss), and a slip or an
# extra edge by a whole input period (50 %), so a quarter period tells them apart.
END_STEPS = (NEUTRAL, *END_CODES, NEUTRAL)
END_LEAD_PERIODS = 4  # at neutral before the first step
END_HOLD_PERIODS = 12
DIVISION_TOLERANCE = 0.25

# DETECTOR RUNS
SETTLE_REF_CYCLES = 16  # RC settling of a trim bit in the logic's TRIM state
DETECTOR_STEP_S = 30e-12
DETECTOR_START_S = 40e-9
FINE_SWEEP = (1.5, 0.01)  # half span (deg) and rate (deg/ns)
WIDE_SWEEP = (10.0, 0.1)  # finds a threshold outside the fine sweep, which then runs again around it
JUMP_S = 2e-9  # the sweep's jumps by the filter's lag take this long
OPERATING_POINT_TRIES = 3
RAIL_MARGIN = 0.2  # V beyond the supplies that x and xb never reach in a true run
GAIN_GUESS = 0.019  # V/deg, to start the filter near its level at the start of the sweep
TAU_GUESS = 130e-9  # the filter's time constant is about 100 ns at tt and 140 ns at ss
TAU_SHORT = 90e-9
TAU_SPREAD = 0.05  # between the filter's fit in one chop state and its time constant in the other
EDGE_OFFSETS_S = 20e-12 * np.arange(-8, 21)  # the replica takes each edge's measured samples
GUARD_DEG = 1.0  # trial codes this close to a threshold must have been simulated, not interpolated

# DESIGN POLARITIES
# A higher trim code loads ck more and ckb less, which makes Q lag I less; the logic keeps a trial
# bit when the decision says Q lags, and reads the decision as qdec XOR chop.
CODE_REDUCES_LAG = True


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def process_cpu(pid):
    """User and system CPU seconds of a running process."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Ledger:
    """CPU seconds by step: this script, its finished ngspice runs and the chain's running session."""

    def __init__(self):
        self.session = None
        self.spent = {}
        self.last = self.total()

    def total(self):
        # the session first: once it has been reaped its time is counted with the children
        session = self.session.cpu() if self.session else 0.0
        return cpu_seconds() + session

    def charge(self, step):
        now = self.total()
        self.spent[step] = self.spent.get(step, 0.0) + now - self.last
        self.last = now


# CHAIN DECK

def _driver(lines, name, net, level, vdd, ohms=None):
    """A logic level from a kit inverter, as the control logic would drive it."""
    gate = f"{name}_gate" if ohms else f"{name}_in"
    lines.append(f"x{name} {gate} vss vss vlogic vlogic {net} sky130_fd_sc_hd__inv_1")
    lines.append(f"v{name} {name}_in 0 {0.0 if level else vdd}")
    if ohms:
        lines.append(f"r{name} {name}_in {gate} {ohms:g}")


def _reference(lines, vdd):
    """The comparator clock: a 50 MHz source with 100 ps edges behind 50 ohm and a kit clock buffer."""
    half = 0.5 / REF_HZ
    lines.append(f"vrefsrc refsrc 0 pulse(0 {vdd} 5n 100p 100p {half - 100e-12:.6e} {1 / REF_HZ:.6e})")
    lines.append("rrefsrc refsrc refin 50")
    lines.append("xrefbuf refin vss vss vlogic vlogic ref sky130_fd_sc_hd__clkbuf_2")


SUPPLIES = ("vdd_dco", "vdd_clk", "vdd_div", "vdd_buf", "vdd_det")
CHAIN_VECTORS = ["v(ck)", "v(ckb)", "v(ckt)", "v(ckbt)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(out_i)", "v(out_q)"]
DCO_NETS = [f"c{k}" for k in range(COARSE_BITS - 1, -1, -1)] + [f"f{k}" for k in range(FINE_BITS - 1, -1, -1)]
TRIM_NETS = [f"t{k}" for k in range(TRIM_BITS - 1, -1, -1)]


def chain_deck(corner):
    """DCO to the output pins with the detector on them, at the neutral trim code; the session sets the codes."""
    vdd = corner["vdd"]
    lines = [f"* quad chain at {corner['name']}", *spicerun.header_lines(CELLS)]
    lines += spicerun.kit_cells(KIT_CELLS, lines)
    lines += [f".include {SPINE}"]

    # the detector and comparator come first so that a mismatch sample draws the same devices
    # for them here and in the detector deck
    lines += ["xquad vdd_det vss out_i out_q chop x xb quad_det",
              "xcomp vdd_det vss ref x xb qdec qdecb strongarm"]

    lines += ["vss vss 0 0", f"vlogic vlogic 0 {vdd}"]
    lines += [f"v{name} {name} 0 {vdd}" for name in SUPPLIES]
    for net in DCO_NETS:
        _driver(lines, f"d{net}", net, 0, vdd)
    for net, level in zip(TRIM_NETS, bits(NEUTRAL, TRIM_BITS)):
        _driver(lines, f"d{net}", net, level, vdd, TRIM_OHMS)
    _driver(lines, "den", "en", 1, vdd)
    _driver(lines, "dchop", "chop", 0, vdd)
    _reference(lines, vdd)

    lines += ["xbias vdd_dco vss vlogic pbias bias",
              f"xdac vdd_dco vss pbias {' '.join(DCO_NETS)} vtop dco_dac",
              "xring vtop vss en ring dco_ring",
              "xsplit vdd_clk vss vtop ring ck ckb splitter",
              f"xskew vdd_clk vss ck ckb {' '.join(TRIM_NETS)} ckt ckbt skew_adj",
              "xdiv vdd_div vss ckt ckbt i ib q qb divider",
              "xout vdd_buf vss i ib q qb out_i out_q fbtap outbuf",
              "xloadfb fbtap vss vss vlogic vlogic fbload sky130_fd_sc_hd__inv_2",
              "xspinei out_i spine",
              "xspineq out_q spine"]

    # Start from a running state: the ring, the splitter's coupled node and the divider are preset, so
    # no simulated time goes into start-up, which the DCO and divider benches judge.
    middle = 0.49 * vdd
    lines.append(f".ic v(ring)=0 v(xsplit.r0)=0 v(i)={vdd} v(ib)=0 v(q)={vdd} v(qb)=0 v(x)={middle:.4f} v(xb)={middle:.4f}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# NGSPICE SESSION

class Session:
    """ngspice in pipe mode, one command list at a time, so the circuit is read and its mismatch drawn once."""

    READY = "quad-session-ready"
    BAD = re.compile(r"(?i)\berror\b|fatal|no convergence|timestep too small|failed!")

    def __init__(self, deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, env=spicerun.environment(), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, *lines):
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {self.READY}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spicerun.SimulationError(f"{self.path}: ngspice has stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spicerun.SimulationError(f"{self.path}: ngspice stopped: {''.join(output)[-400:]}")
            if line.strip() == self.READY:
                break
            output.append(line)
        self.log.writelines(output)
        self.log.flush()
        bad = [line.strip() for line in output if self.BAD.search(line)]
        if bad:
            raise spicerun.SimulationError(f"{self.path}: ngspice failed: {bad[0]}")
        return "".join(output)

    def cpu(self):
        return process_cpu(self.process.pid) if self.process.poll() is None else 0.0

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


class Chain:
    """The chain deck in one session: short probes of the DCO from the preset state, then one run that
    is paused at every trim code change, so each further code costs only its own periods."""

    def __init__(self, folder, corner):
        self.folder, self.vdd = folder, corner["vdd"]
        self.step = 1 / (STEPS_PER_DCO_CYCLE * TARGET_DCO_HZ)
        self.vectors = CHAIN_VECTORS + [f"i(v{name})" for name in SUPPLIES]
        self.session = Session(chain_deck(corner), folder, "chain")
        self.session.command("set num_threads=1", "set wr_singlescale", f"save {' '.join(self.vectors)}")
        self.running, self.clock, self.code = False, 0.0, NEUTRAL

    def _levels(self, nets, code, width):
        return [f"alter vd{net} dc = {0.0 if level else self.vdd}" for net, level in zip(nets, bits(code, width))]

    def _dco(self, coarse, fine):
        return self._levels(DCO_NETS[:COARSE_BITS], coarse, COARSE_BITS) + self._levels(DCO_NETS[COARSE_BITS:], fine, FINE_BITS)

    def probe(self, coarse, fine):
        """The DCO frequency at these codes, from a short run."""
        self.session.command("destroy all", *self._dco(coarse, fine), *self._levels(TRIM_NETS, NEUTRAL, TRIM_BITS),
                             f"tran {self.step:.4e} {SEARCH_STOP_S:.6e} 0 {self.step:.4e}", "wrdata probe.txt v(ck)")
        self.running = False
        data = np.loadtxt(self.folder / "probe.txt", ndmin=2)
        if data.shape[1] != 2 or data[-1, 0] < SEARCH_STOP_S * (1 - 1e-6):
            raise BenchError(f"{self.folder / 'probe.txt'}: the probe at coarse {coarse} fine {fine} did not run to its end")
        rises = quadrature.crossings(data[:, 0], data[:, 1], self.vdd / 2, True)
        rises = rises[rises > SEARCH_SETTLE_S]
        if rises.size < 4:
            raise BenchError(f"coarse {coarse} fine {fine}: only {rises.size} clock edges in {SEARCH_STOP_S * 1e9:.0f} ns")
        return (rises.size - 1) / (rises[-1] - rises[0])

    def start(self, coarse, fine):
        """A new run from the preset state at these DCO codes; it starts with the first hold."""
        self.session.command("destroy all", *self._dco(coarse, fine))
        self.running, self.clock, self.code = False, 0.0, NEUTRAL

    def hold(self, holds):
        """Hold each (code, periods held, periods measured) in turn; return the measured windows."""
        period = 2 / TARGET_DCO_HZ
        windows = []
        for code, held, measured in holds:
            end = self.clock + held * period
            run = "resume" if self.running else f"tran {self.step:.4e} {CHAIN_STOP_S:.4e} 0 {self.step:.4e}"
            output = self.session.command(*self._levels(TRIM_NETS, code, TRIM_BITS), f"stop when time > {end:.6e}", run)
            paused = re.search(r"(\d+)\s*:\s*condition met", output)
            if not paused:
                raise BenchError(f"the chain run ended before {end * 1e9:.1f} ns")
            self.session.command(f"delete {paused[1]}")
            self.running, self.clock, self.code = True, end, code
            if measured:
                windows.append((code, end - measured * period, end))
        return windows

    def read(self):
        """Time and waveforms of the run so far."""
        self.session.command(f"wrdata chain.txt {' '.join(self.vectors)}")
        data = np.loadtxt(self.folder / "chain.txt")
        width = 1 + len(self.vectors)
        if data.ndim != 2 or data.shape[1] != width:
            raise BenchError(f"{self.folder / 'chain.txt'}: expected {width} columns, found {data.shape}")
        names = [vector[2:-1] for vector in CHAIN_VECTORS] + list(SUPPLIES)
        return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


# DCO CODES

def coarse_band(frequency, target, middle, first=FIRST_COARSE):
    """The two neighbouring coarse bands whose frequencies at the middle fine code hold the target.

    The search steps away from the first band, doubling its step, until it has passed the target, and
    then halves the gap. frequency(coarse, fine) must rise with the coarse code.
    """
    top = 2 ** COARSE_BITS - 1
    low, high = -1, top + 1  # known below the target, known at or above it
    code, step = first, 1
    while high - low > 1:
        if frequency(code, middle) < target:
            low = code
        else:
            high = code
        if high - low <= 1:
            break
        if high > top:
            code, step = min(low + step, top), 2 * step
        elif low < 0:
            code, step = max(high - step, 0), 2 * step
        else:
            code = (low + high) // 2
    if low < 0 or high > top:
        edge = frequency(0 if low < 0 else top, middle) / 1e6
        raise BenchError(f"no coarse band reaches {target / 1e6:.0f} MHz at its middle "
                         f"({'lowest' if low < 0 else 'highest'} band {edge:.0f} MHz)")
    return low, high


def find_codes(frequency, target=TARGET_DCO_HZ, middle=128, tolerance=FREQUENCY_TOLERANCE / 2, known=None,
               first=FIRST_COARSE):
    """Coarse band from its neighbours at the middle fine code, then the fine code from the two bands and
    by secants within the band.

    frequency(coarse, fine) must rise with both codes. With known, a dictionary of frequencies already
    measured, the search returns the first fine code that it would have to measure, unmeasured, so that
    the chain's own run can serve as that measurement.
    """
    low, high = coarse_band(frequency, target, middle, first)
    below, above = frequency(low, middle), frequency(high, middle)
    coarse = low if math.log(target / below) < math.log(above / target) else high

    # first guess: log frequency linear in the log of the DAC's current between the two bands
    offset, step = DAC_UNITS
    current = offset + step * low + middle
    share = math.log(target / below) / math.log(above / below)
    wanted = current * ((current + step) / current) ** share
    fine = int(min(max(round(wanted - offset - step * coarse), 0), FINE_TOP))
    points = [middle]
    for _ in range(4):
        if known is not None and (coarse, fine) not in known:
            break
        if abs(frequency(coarse, fine) / target - 1) <= tolerance or fine in points:
            break
        points.append(fine)
        (first, second) = points[-2:]
        slope = (frequency(coarse, second) - frequency(coarse, first)) / (second - first)
        if not slope > 0:
            raise BenchError(f"the fine code does not raise the frequency in coarse band {coarse}")
        fine = int(min(max(round(second + (target - frequency(coarse, second)) / slope), 0), FINE_TOP))
    return coarse, fine


# CHAIN MEASUREMENTS

def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def _rows_inside(rows, start, stop):
    chosen = rows[(rows[:, 0] >= start) & (rows[:, 2] <= stop)]
    if chosen.shape[0] < 2:
        raise BenchError(f"{chosen.shape[0]} complete output periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                         "so the divider stopped or slipped there")
    return chosen


def check_division(rows, dco_period, name):
    """Every output period must be two DCO periods, within 5 %."""
    periods = rows[:, 2] - rows[:, 0]
    wrong = np.abs(periods / (2 * dco_period) - 1) > 0.05
    if rows.shape[0] < 2 or np.any(wrong):
        raise BenchError(f"{name} does not divide the clock by two: periods of {np.round(periods * 1e12).tolist()} ps "
                         f"against a clock period of {dco_period * 1e12:.0f} ps")


def step_division(time, waves, start, stop, vdd):
    """Wrong output periods of out_i and out_q from start to stop, against the clock's own period there."""
    missing = [name for name in ("ck", "out_i", "out_q") if name not in waves]
    if missing:
        raise BenchError(f"no waveform of {', '.join(missing)} to check the division on")
    clock = _inside(quadrature.crossings(time, waves["ck"], vdd / 2, True), start, stop)
    if clock.size < 3:
        raise BenchError(f"the clock has {clock.size} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    period = float(np.mean(np.diff(clock)))
    wrong = {}
    for name in ("out_i", "out_q"):
        rises, falls = (quadrature.crossings(time, waves[name], vdd / 2, rising) for rising in (True, False))
        wrong[name] = quadrature.wrong_periods(rises, falls, period, start, stop, DIVISION_TOLERANCE)
    return wrong


def measure_windows(time, waves, windows, vdd, tolerant=False):
    """Figures of each window of the chain: quadrature, duty, clock spacing and supply power.

    A tolerant call marks a window where the divider does not divide instead of raising, and keeps
    its clock spacing.
    """
    level = vdd / 2
    period = 2 / TARGET_DCO_HZ
    settled = time >= min(start for _, start, _ in windows) - 3 * period
    time_settled = time[settled]
    try:
        rows = {name: quadrature.waveform_pulses(time_settled, waves[name][settled], level) for name in ("out_i", "out_q")}
    except quadrature.MeasurementError as error:
        raise BenchError(f"the output pins do not toggle as a divided clock: {error}") from error
    clocks = {name: quadrature.crossings(time_settled, waves[name][settled], level, True) for name in ("ck", "ckb", "ckt", "ckbt")}
    found = []
    for code, start, stop in windows:
        dco_period = float(np.mean(np.diff(_inside(clocks["ck"], start, stop))))
        figures = {"code": code, "period": 2 * dco_period, "divides": True}
        for first, second in (("ck", "ckb"), ("ckt", "ckbt")):
            figures[f"{first}_spacing"] = quadrature.spacing(_inside(clocks[first], start, stop),
                                                             _inside(clocks[second], start, stop + dco_period))
        try:
            i_rows = _rows_inside(rows["out_i"], start, stop)
            q_rows = _rows_inside(rows["out_q"], start, stop)
            check_division(i_rows, dco_period, f"out_i at code {code}")
            check_division(q_rows, dco_period, f"out_q at code {code}")
        except BenchError as error:
            if not tolerant:
                raise
            figures["divides"] = False
            figures["error"] = str(error)
            found.append(figures)
            continue
        nearby = rows["out_q"][(rows["out_q"][:, 0] >= start - period) & (rows["out_q"][:, 2] <= stop + period)]
        figures.update({
            "period": float(np.mean(i_rows[:, 2] - i_rows[:, 0])),
            "quadrature": quadrature.quadrature_errors(i_rows, nearby),
            "duty_i": quadrature.duty_cycles(i_rows),
            "duty_q": quadrature.duty_cycles(q_rows),
        })
        window = (time >= start) & (time <= stop)
        figures["power"] = {name: -vdd * np.trapezoid(waves[name][window], time[window]) / (time[window][-1] - time[window][0])
                            for name in SUPPLIES}
        found.append(figures)
    return found


def buffer_delays(time, waves, start, stop, vdd):
    """Rise and fall delays of each buffer chain, and the duty of each divider output.

    The delays run from the divider's differential crossing (i - ib or q - qb through zero) to the
    pin at vdd/2, in the same direction. The divider's duty is given at that crossing and at each
    output's own mid-swing.
    """
    missing = [name for name in ("i", "ib", "q", "qb", "out_i", "out_q") if name not in waves]
    if missing:
        raise BenchError(f"no waveform of {', '.join(missing)} for the buffer delays")
    window = (time >= start) & (time <= stop)
    period = 2 / TARGET_DCO_HZ
    found = {}
    for source, complement, pin in (("i", "ib", "out_i"), ("q", "qb", "out_q")):
        difference = waves[source] - waves[complement]
        outputs = {rising: quadrature.crossings(time, waves[pin], vdd / 2, rising) for rising in (True, False)}
        for rising, name in ((True, "rise"), (False, "fall")):
            inputs = _inside(quadrature.crossings(time, difference, 0.0, rising), start, stop)
            found[f"{pin}_{name}"] = float(np.mean(quadrature.edge_delays(inputs, outputs[rising], period)))

        level = 0.5 * (waves[source][window].min() + waves[source][window].max())
        rows = quadrature.waveform_pulses(time[window], waves[source][window], level)
        found[f"divider_duty_{source}"] = float(np.mean(quadrature.duty_cycles(rows)))
        rows = quadrature.waveform_pulses(time[window], difference[window], 0.0)
        found[f"divider_differential_duty_{source}"] = float(np.mean(quadrature.duty_cycles(rows)))
    return found


def delay_difference(delays):
    """Rise delay against fall delay of the worse chain (s)."""
    try:
        return max(abs(delays[f"{pin}_rise"] - delays[f"{pin}_fall"]) for pin in ("out_i", "out_q"))
    except KeyError as error:
        raise BenchError(f"no {error.args[0]} delay for the buffer's delay difference") from None


def edge_shape(time, voltage, start, stop, rising, level):
    """The last edge of a pin in the window, as (time from its crossing of the level, voltage) samples."""
    crossings = _inside(quadrature.crossings(time, voltage, level, rising), start, stop - EDGE_OFFSETS_S[-1])
    if crossings.size == 0:
        raise quadrature.MeasurementError("no whole edge in the window to take a shape from")
    samples = np.interp(crossings[-1] + EDGE_OFFSETS_S, time, voltage)
    return list(zip(EDGE_OFFSETS_S.tolist(), samples.tolist()))


# DETECTOR DECK

def _pin_table(duty, period, rise, fall):
    """One period of a pin as pwl() pairs, the rising crossing a sixth of a period in."""
    start = period / 6
    pairs = [(start + offset, value) for offset, value in rise] + [(start + duty * period + offset, value) for offset, value in fall]
    times = [pair[0] for pair in pairs]
    if times[0] <= 0 or times[-1] >= period or np.any(np.diff(times) <= 0):
        raise BenchError(f"a duty of {100 * duty:.1f} % leaves no room for the replica's edges")
    pairs = [(0.0, fall[-1][1])] + pairs + [(period, fall[-1][1])]
    return ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pairs)


def trajectory(span, rate, centre=0.0, start_s=DETECTOR_START_S, taus=(TAU_SHORT, TAU_GUESS)):
    """Quadrature error (deg) of the replica pins against time: held at centre - span, then swept up and down.

    Where a ramp starts or turns, the error first jumps within JUMP_S by the lag of the fastest filter
    expected (taus[0]), which leaves the filter about where that ramp would have brought it. A slower
    filter lags further and is crossed more slowly, so the threshold's resolution never gets coarser
    than the rate gives, and the ramps run on by its larger lag, up to taus[1]. x - xb then covers
    about +-span in each direction. Returns the error as a function and as an ngspice expression of
    time, the stop time, and the (start, stop) of each jump.
    """
    per_second = rate * 1e9
    lag, slack = per_second * taus[0], per_second * (taus[1] - taus[0])
    up, down = (2 * span + slack) / per_second, (2 * span + 2 * slack) / per_second
    turn = start_s + JUMP_S + up
    top = centre + span + lag + slack
    knots = [(0.0, centre - span), (start_s, centre - span), (start_s + JUMP_S, centre - span + lag),
             (turn, top), (turn + JUMP_S, top - 2 * lag), (turn + JUMP_S + down, centre - span - lag - slack)]
    times, values = (np.array(column) for column in zip(*knots))

    def phase(t):
        return np.interp(np.asarray(t, float), times, values)
    expression = f"pwl(time, {', '.join(f'{t:.6e}, {v:.5f}' for t, v in knots)})"
    return phase, expression, float(times[-1]), [(start_s, start_s + JUMP_S), (turn, turn + JUMP_S)]


def detector_deck(shapes, duties, period, expression, stop, chop, start_level, corner, step=DETECTOR_STEP_S):
    """quad_det and strongarm on replicas of the corner's own pins, with a swept quadrature error."""
    vdd = corner["vdd"]
    lines = [f"* quad detector at {corner['name']}, chop {chop}", *spicerun.header_lines(CELLS)]
    lines += spicerun.kit_cells(KIT_CELLS, lines)
    lines += ["xquad vdd_det vss pin_i pin_q chop x xb quad_det",
              "xcomp vdd_det vss ref x xb qdec qdecb strongarm"]
    lines += ["vss vss 0 0", f"vlogic vlogic 0 {vdd}", f"vvdd_det vdd_det 0 {vdd}"]

    # The pins replay one measured period each; Q's centre sits a quarter period plus the swept
    # error after I's.
    lag = f"({(duties['i'] - duties['q']) * period / 2 + period / 4:.6e} + {expression} / 360 * {period:.6e})"
    for name, shift in (("i", "0"), ("q", lag)):
        table = _pin_table(duties[name], period, *shapes[name])
        phase = f"(time - {shift})"
        lines.append(f"bpin_{name} src_{name} 0 v = pwl({phase} - {period:.6e} * floor({phase} / {period:.6e}), {table})")
        lines.append(f"rpin_{name} src_{name} pin_{name} 50")
    _driver(lines, "dchop", "chop", chop, vdd)
    _reference(lines, vdd)
    middle = 0.49 * vdd
    lines.append(f".ic v(x)={middle + start_level / 2:.5f} v(xb)={middle - start_level / 2:.5f}")

    vectors = ["v(x)", "v(xb)", "v(qdec)", "v(ref)"]
    lines += [".control", "set num_threads=1", f"save {' '.join(vectors)}",
              f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", "set wr_singlescale",
              f"wrdata detector.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# DETECTOR MEASUREMENTS

def period_means(time, values, edges):
    """Mean of a waveform between consecutive edges."""
    time, values, edges = (np.asarray(array, float) for array in (time, values, edges))
    if time.size < 2 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise quadrature.MeasurementError("period means need matching finite arrays")
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise quadrature.MeasurementError("period edges must rise inside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    at = np.interp(edges, time, integral)
    return np.diff(at) / np.diff(edges)


def fit_filter(times, phases, levels, used=None):
    """Gain (V/deg), null (deg) and time constant (s) of a first-order filter dy/dt = (G (phase - null) - y) / tau.

    The samples are period means; the slope is taken by central differences. used, if given, marks the
    samples that may enter the fit.
    """
    times, phases, levels = (np.asarray(array, float) for array in (times, phases, levels))
    if times.size < 8 or not (times.shape == phases.shape == levels.shape):
        raise quadrature.MeasurementError("a filter fit needs eight matching samples or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(levels))) or np.any(np.diff(times) <= 0):
        raise quadrature.MeasurementError("a filter fit needs finite samples in time order")
    used = np.ones(times.size, bool) if used is None else np.asarray(used, bool)
    inner = used[1:-1]
    if used.shape != times.shape or np.count_nonzero(inner) < 8:
        raise quadrature.MeasurementError("a filter fit needs eight usable samples or more")
    slope = ((levels[2:] - levels[:-2]) / (times[2:] - times[:-2]))[inner]
    basis = np.column_stack([phases[1:-1], np.ones(inner.size), levels[1:-1]])[inner]
    (a, b, c), *_ = np.linalg.lstsq(basis, slope, rcond=None)
    if not (c < 0 and a != 0):
        raise quadrature.MeasurementError("the detector output does not settle like a filter")
    tau = -1 / c
    return a * tau, -b / a, tau


def threshold(levels, decisions):
    """The input level where the decisions change, and half the width of the bracket or overlap around it."""
    levels, decisions = np.asarray(levels, float), np.asarray(decisions, bool)
    if levels.shape != decisions.shape or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise quadrature.MeasurementError("a threshold needs matching finite levels and decisions")
    if decisions.all() or not decisions.any():
        raise quadrature.MeasurementError("the decisions never change over the sweep")
    highest_low = levels[~decisions].max()
    lowest_high = levels[decisions].min()
    return 0.5 * (highest_low + lowest_high), 0.5 * abs(lowest_high - highest_low)


def detector_thresholds(time, x, xb, qdec, ref, phase, period, vdd, jumps=()):
    """The chop state's filter fit, and the level and quadrature error at which its decisions change.

    The sweep passes the threshold once upwards and once downwards; their mean is the threshold and
    half their difference the comparator's hysteresis, both as period means of x - xb. Samples within
    two periods of a jump of the sweep stay out of the fit, whose slopes span two periods.
    """
    level = x - xb
    edges = np.arange(time[0] + 2 * period, time[-1] - period, period)
    means = period_means(time, level, edges)
    centres = 0.5 * (edges[1:] + edges[:-1])
    used = np.ones(centres.size, bool)
    for start, stop in jumps:
        used &= (centres < start - 2 * period) | (centres > stop + 2 * period)
    gain, null, tau = fit_filter(centres, phase(centres), means, used)

    clocks = quadrature.crossings(time, ref, vdd / 2, True)
    clocks = clocks[(clocks > time[0] + 0.5 / REF_HZ) & (clocks < time[-1] - 0.5 / REF_HZ)]
    # the level at each decision is the period mean of x - xb, as in the fit, so the ripple at the
    # clock edge (whose phase drifts here against the asynchronous reference) averages out
    sampled = np.interp(clocks, centres, means)
    decided = np.interp(clocks + 0.5 / REF_HZ, time, qdec) > vdd / 2
    rising = phase(clocks + 1e-9) >= phase(clocks)
    up, up_width = threshold(sampled[rising], decided[rising])
    down, down_width = threshold(sampled[~rising], decided[~rising])
    middle = 0.5 * (up + down)
    return {"gain": gain, "null": null, "tau": tau, "level": middle, "hysteresis": 0.5 * abs(up - down),
            "threshold": null + middle / gain, "resolution": max(up_width, down_width) / abs(gain)}


# TRIM SEARCH

def code_curve(measured):
    """Quadrature error against code: simulated codes as they are, others interpolated between them."""
    codes = np.array(sorted(measured))
    values = np.array([measured[code] for code in codes])
    if codes.size < 2 or not np.all(np.isfinite(values)):
        raise quadrature.MeasurementError("a code curve needs two simulated codes or more")

    def curve(code):
        if code in measured:
            return float(measured[code])
        if codes[0] < code < codes[-1]:
            return float(np.interp(code, codes, values))
        # beyond the simulated codes, on the line through the two nearest
        ends = (0, 1) if code < codes[0] else (-2, -1)
        slope = (values[ends[1]] - values[ends[0]]) / (codes[ends[1]] - codes[ends[0]])
        return float(values[ends[0]] + slope * (code - codes[ends[0]]))
    return curve


def search(curve, state, chop, level_before, decision_before, settle_s, bits_count=TRIM_BITS):
    """One successive approximation as the logic runs it, on the detector model of one chop state.

    The filter keeps a share exp(-settle/tau) of its level from the previous trial, as after the
    logic's 16 reference cycles a bit, and a level inside the comparator's hysteresis repeats the
    previous decision. Returns the end code, the level and decision left, and the trial codes.
    """
    level, decision = level_before, decision_before
    code, trials = 0, []
    keep = math.exp(-settle_s / state["tau"])
    for bit in range(bits_count - 1, -1, -1):
        trial = code | (1 << bit)
        trials.append(trial)
        target = state["gain"] * (curve(trial) - state["null"])
        level = target + (level - target) * keep
        if abs(level - state["level"]) > state["hysteresis"]:
            decision = level > state["level"]
        lags = decision != bool(chop)
        if lags == CODE_REDUCES_LAG:
            code = trial
    return code, level, decision, trials


def trim(curve, states, start_code=NEUTRAL, settle_s=SETTLE_REF_CYCLES / REF_HZ):
    """Both chopped searches and the code the logic applies.

    That is the mean of the two end codes, rounded half up. A search that ends at either end of the
    range flags the trim as failed, and the mean is still applied, unless the two searches ended at
    opposite ends, which returns the code to neutral.
    """
    first = states[0]
    level = first["gain"] * (curve(start_code) - first["null"])
    decision = level > first["level"]
    codes, trials = [], []
    for chop, state in enumerate(states):
        code, level, decision, tried = search(curve, state, chop, level, decision, settle_s)
        codes.append(code)
        trials.append(tried)
    failed = any(code in (0, TOP_CODE) for code in codes)
    opposite = sorted(codes) == [0, TOP_CODE]
    applied = NEUTRAL if opposite else (codes[0] + codes[1] + 1) // 2
    return applied, codes, trials, failed


def unsettled_codes(measured, states, trials):
    """The first trial code of each search whose decision the simulated codes do not settle.

    A code that was not simulated takes its error from the simulated codes on either side, which
    decides its trial only when both lie more than the guard away from the search's threshold, on the
    same side. Beyond the simulated codes, the error on the extended curve must clear the guard. Later
    trials follow from the first unsettled one, so they wait until it has been simulated.
    """
    codes = np.array(sorted(measured))
    curve = code_curve(measured)
    wanted = set()
    for state, tried in zip(states, trials):
        if not math.isfinite(state["threshold"]):
            continue
        for code in tried:
            if code in measured:
                continue
            below, above = codes[codes < code], codes[codes > code]
            values = [measured[int(below[-1])], measured[int(above[0])]] if below.size and above.size else [curve(code)]
            if min(values) - GUARD_DEG < state["threshold"] < max(values) + GUARD_DEG:
                wanted.add(int(code))
                break
    return wanted


def trim_holds(codes, previous):
    """Holds for codes in turn, with longer settling after a jump of more than JUMP_CODES."""
    holds = []
    for code in codes:
        extra = SETTLE_PERIODS if abs(code - previous) > JUMP_CODES else 0
        holds.append((code, HOLD_PERIODS + extra, MEASURE_PERIODS))
        previous = code
    return holds


# MAIN

def settled_window(means, tolerance=SETTLED_DEG):
    """Index of the first window whose mean error is within the tolerance of the window before it, or None."""
    means = np.asarray(means, float)
    if means.ndim != 1 or not np.all(np.isfinite(means)):
        raise quadrature.MeasurementError("window means must be a flat list of finite numbers")
    agree = np.nonzero(np.abs(np.diff(means)) < tolerance)[0]
    return int(agree[0]) + 1 if agree.size else None


def settle_neutral(chain, windows):
    """Hold the neutral code a window at a time until its quadrature error stops moving; return that window."""
    means = []
    for _ in range(SETTLE_WINDOWS):
        time, waves = chain.read()
        means.append(float(np.mean(measure_windows(time, waves, windows[-1:], chain.vdd)[0]["quadrature"])))
        if settled_window(means) is not None:
            return windows[-1:], means
        windows = windows + chain.hold([(NEUTRAL, FIRST_PERIODS, FIRST_PERIODS)])
    raise BenchError(f"the neutral error still moves after {SETTLE_WINDOWS} windows: "
                     f"{', '.join(f'{mean:+.2f}' for mean in means)} deg")


def operating_codes(chain, first=FIRST_COARSE, guess=None):
    """DCO codes near 1.2 GHz, from short runs of the chain and the start of its own run.

    The search's last fine code is not probed: the chain's run starts there and its neutral window
    measures the frequency, and the search goes on from that only when it misses the tolerance. The
    deck starts from its operating point with en high, where the DCO bench starts its ring from rest
    and waits for the bias to recover, so its own runs are both cheaper and closer here. A guess is
    run first, and kept when its window is within half the tolerance.
    """
    known = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in known:
            known[coarse, fine] = chain.probe(coarse, fine)
        return known[coarse, fine]

    def run(codes):
        chain.start(*codes)
        windows = chain.hold([(NEUTRAL, START_PERIODS + FIRST_PERIODS, FIRST_PERIODS)])
        time, waves = chain.read()
        known[codes] = 2 / measure_windows(time, waves, windows, chain.vdd)[0]["period"]
        return windows

    running = None
    if guess is not None:
        windows, running = run(guess), guess
        if abs(known[guess] / TARGET_DCO_HZ - 1) <= FREQUENCY_TOLERANCE / 2:
            return guess, windows
    for _ in range(4):
        codes = find_codes(frequency, known=known, first=first)
        if codes == running:
            return codes, windows
        windows, running = run(codes), codes
    raise BenchError(f"the DCO search did not settle on a fine code (last coarse {running[0]} fine {running[1]})")


def detector_states(folder, shapes, duties, period, corner, runs=None):
    """Filter fit and threshold of the detector and comparator in each chop state.

    The fine sweep runs around zero first; when its decisions never change, a wide coarse sweep finds
    the threshold and the fine sweep runs again around it, starting the filter where the wide sweep's
    fit places it, and once more at twice the span if it still sees no change. A detector whose
    decision never changes even then keeps that decision at every code, as the logic would see it, so
    the searches run to an end of the range and the trim reads as failed.
    """
    taus = (TAU_SHORT, TAU_GUESS)

    def sweep(chop, span, rate, centre, step=DETECTOR_STEP_S, fit=None):
        phase, expression, stop, jumps = trajectory(span, rate, centre, taus=taus)
        gain, null = fit if fit else ((1 if chop == 0 else -1) * GAIN_GUESS, 0.0)
        start_level = gain * (centre - span - null)
        # A large initial level can leave the operating point on a false solution, with the
        # filter's resistor far outside the supplies, where its voltage coefficient drives it away.
        # Such a run is repeated from a smaller level.
        for _ in range(OPERATING_POINT_TRIES):
            deck = detector_deck(shapes, duties, period, expression, stop, chop, start_level, corner, step)
            spicerun.run(deck, folder, f"chop{chop}")
            if runs is not None:
                runs.append((chop, stop, step))
            data = np.loadtxt(folder / "detector.txt")
            if data.ndim != 2 or data.shape[1] != 5:
                raise BenchError(f"{folder / 'detector.txt'}: expected 5 columns, found {data.shape}")
            outputs = data[:, 1:3]
            if outputs.min() > -RAIL_MARGIN and outputs.max() < corner["vdd"] + RAIL_MARGIN:
                return data, phase, jumps
            start_level *= 0.75
        raise BenchError(f"the detector's outputs leave the supplies in chop {chop} from every initial level tried")

    states = []
    for chop in (0, 1):
        data, phase, jumps = sweep(chop, *FINE_SWEEP, 0.0)
        try:
            states.append(detector_thresholds(*data.T, phase, period, corner["vdd"], jumps))
            # both chop states share the filter, so the next sweep takes its fitted time constant
            taus = (states[-1]["tau"] * (1 - TAU_SPREAD), states[-1]["tau"] * (1 + TAU_SPREAD))
            continue
        except quadrature.MeasurementError as error:
            if "never change" not in str(error):
                raise
        # the wide sweep only places the fine one, so it takes a coarser time step
        data, phase, jumps = sweep(chop, *WIDE_SWEEP, 0.0, 2 * DETECTOR_STEP_S)
        try:
            rough = detector_thresholds(*data.T, phase, period, corner["vdd"], jumps)
        except quadrature.MeasurementError as error:
            if "never change" not in str(error):
                raise
            stuck = np.mean(data[:, 3] > corner["vdd"] / 2) > 0.5
            states.append({"gain": GAIN_GUESS, "null": 0.0, "tau": TAU_GUESS, "level": -math.inf if stuck else math.inf,
                           "hysteresis": 0.0, "threshold": math.nan, "resolution": math.nan})
            continue
        for widen in (1, 2):
            span, rate = FINE_SWEEP
            data, phase, jumps = sweep(chop, widen * span, rate, rough["threshold"], fit=(rough["gain"], rough["null"]))
            try:
                states.append(detector_thresholds(*data.T, phase, period, corner["vdd"], jumps))
                break
            except quadrature.MeasurementError as error:
                if "never change" not in str(error) or widen == 2:
                    raise
    return states


def main():
    start_cpu = cpu_seconds()
    ledger = Ledger()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/quad/{corner['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    # A mismatch sample is judged on trimmed_deg and duty_pct alone, so it leaves out the ends of the
    # trim range, which only the adjuster's step and range need.
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    with Chain(folder / "chain", corner) as chain:
        ledger.session = chain.session
        ledger.charge("setup")

        # DCO AT ABOUT 1.2 GHZ
        (coarse, fine), first = operating_codes(chain, CORNER_COARSE.get(corner["name"], FIRST_COARSE),
                                                None if sample else CORNER_CODES.get(corner["name"]))
        ledger.charge("dco_search")
        first, settling = settle_neutral(chain, first)
        ledger.charge("neutral")

        # UNTRIMMED AND THE CURVE'S FIRST CODES
        # A sample needs only the second trial of the searches, on the side that the neutral error points to.
        curve_codes = CURVE_CODES
        if sample:
            time, waves = chain.read()
            lags = np.mean(measure_windows(time, waves, first, vdd)[0]["quadrature"]) > 0
            curve_codes = [code for code in CURVE_CODES if (code > NEUTRAL) == (lags == CODE_REDUCES_LAG)]
        first += chain.hold(trim_holds(curve_codes, NEUTRAL))
        time, waves = chain.read()
        start = measure_windows(time, waves, first, vdd, tolerant=True)
        neutral = start[0]
        period = neutral["period"]
        if abs(2 / period / TARGET_DCO_HZ - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"the DCO runs at {2e-6 / period:.1f} MHz at coarse {coarse} fine {fine}")
        delays = buffer_delays(time, waves, *first[0][1:], vdd)
        shapes = {name: tuple(edge_shape(time, waves[f"out_{name}"], *first[0][1:], rising, vdd / 2) for rising in (True, False))
                  for name in ("i", "q")}
        duties = {"i": float(np.mean(neutral["duty_i"])), "q": float(np.mean(neutral["duty_q"]))}
        measured = {figures["code"]: float(np.mean(figures["quadrature"])) for figures in start if figures["divides"]}
        divides = {figures["code"]: figures["divides"] for figures in start}
        spacing = {figures["code"]: float(np.mean(figures["ckt_spacing"])) for figures in start}
        ledger.charge("curve")

        # DETECTOR AND COMPARATOR ON REPLICAS OF THE PINS
        detector_runs = []
        states = detector_states(folder / "detector", shapes, duties, period, corner, detector_runs)
        ledger.charge("detector")
        trim_start = chain.clock

        # TRIM
        # The searches run on the error-against-code curve. A trial that the simulated codes do not
        # settle is simulated on the chain, and so is the code the searches settle on.
        for _ in range(TRIM_ROUNDS):
            curve = code_curve(measured)
            applied, codes, trials, failed = trim(curve, states)
            stopped = {code for code, ok in divides.items() if not ok}
            wanted = (unsettled_codes(measured, states, trials) or {applied}) - set(measured) - stopped
            if not wanted:
                break
            windows = chain.hold(trim_holds(sorted(wanted), chain.code))
            time, waves = chain.read()
            for figures in measure_windows(time, waves, windows, vdd, tolerant=True):
                divides[figures["code"]] = figures["divides"]
                if figures["divides"]:
                    measured[figures["code"]] = float(np.mean(figures["quadrature"]))
        else:
            raise BenchError(f"codes {sorted(wanted)} are still not simulated after {TRIM_ROUNDS} rounds")
        ledger.charge("trim")
        trim_ns = 1e9 * (chain.clock - trim_start)

        # ENDS OF THE RANGE
        # Neutral, one end, the other and neutral again, with every output period checked from the
        # first step; the windows at the ends give the clock spacing for the step and range.
        if not sample:
            chain.hold([(END_STEPS[0], END_LEAD_PERIODS, 0)])
            first_step = chain.clock
            holds = [(code, END_HOLD_PERIODS, MEASURE_PERIODS if code in END_CODES else 0) for code in END_STEPS[1:]]
            windows = chain.hold(holds)
            time, waves = chain.read()
            wrong = step_division(time, waves, first_step, chain.clock, vdd)
            for figures in measure_windows(time, waves, windows, vdd, tolerant=True):
                divides[figures["code"]] = figures["divides"]
                spacing[figures["code"]] = float(np.mean(figures["ckt_spacing"]))
                if figures["divides"]:
                    measured[figures["code"]] = float(np.mean(figures["quadrature"]))
            ledger.charge("ends")
        chain_ns = 1e9 * chain.clock

    with open(folder / "trim_curve.csv", "w") as handle:
        handle.write("code,error_deg\n")
        handle.writelines(f"{code},{measured[code]:.4f}\n" for code in sorted(measured))

    # FIGURES
    untrimmed = quadrature.worst(neutral["quadrature"])
    # where the divider stops dividing at the applied code there is no quadrature to measure, and the
    # figure is the error on the line through the nearest simulated codes
    trimmed = measured[applied] if applied in measured else code_curve(measured)(applied)
    to_ps = period / 360 * 1e12
    figures = {
        "trimmed_deg": abs(trimmed),
        "untrimmed_deg": abs(untrimmed),
        "duty_pct": 100 * quadrature.worst([neutral["duty_i"], neutral["duty_q"]], 0.5),
        "duty_i_pct": 100 * duties["i"],
        "duty_q_pct": 100 * duties["q"],
        "trimmed_signed_deg": trimmed,
        "untrimmed_signed_deg": untrimmed,
        "trim_code": applied,
        "trim_code_chop0": codes[0],
        "trim_code_chop1": codes[1],
        "trim_fail": int(failed),
        "trim_code_divides": int(divides.get(applied, True)),
    }
    for chop, state in enumerate(states):
        figures[f"detector_flips_chop{chop}"] = int(math.isfinite(state["level"]))
        if not math.isfinite(state["level"]):
            continue
        figures[f"offset_chop{chop}_deg"] = state["threshold"]
        figures[f"offset_chop{chop}_resolution_deg"] = state["resolution"]
        figures[f"hysteresis_chop{chop}_mv"] = 1e3 * state["hysteresis"]
        figures[f"detector_gain_chop{chop}_mv_per_deg"] = 1e3 * state["gain"]
        figures[f"detector_null_chop{chop}_deg"] = state["null"]
        figures[f"detector_tau_chop{chop}_ns"] = 1e9 * state["tau"]
    figures.update({
        "splitter_spacing_pct": 100 * float(np.mean(neutral["ck_spacing"])),
        "adjusted_spacing_pct": 100 * spacing[NEUTRAL],
    })
    if not sample:
        spacing_ps = {code: share * period / 2 * 1e12 for code, share in spacing.items()}
        inner = [code for code in sorted(measured) if 0 < code < TOP_CODE]
        figures.update({
            "skew_step_ps": abs(spacing_ps[TOP_CODE] - spacing_ps[0]) / TOP_CODE,
            "skew_range_ps": min(abs(spacing_ps[0] - spacing_ps[NEUTRAL]), abs(spacing_ps[TOP_CODE] - spacing_ps[NEUTRAL])),
            "iq_step_ps": -float(np.polyfit(inner, [measured[code] for code in inner], 1)[0]) * to_ps,
            "divides_code0": int(divides[0]),
            "divides_code255": int(divides[TOP_CODE]),
            "trim_ends_divide": int(sum(wrong.values()) == 0),
            "trim_ends_wrong_i": wrong["out_i"],
            "trim_ends_wrong_q": wrong["out_q"],
        })
    figures.update({
        "skew_untrimmed_ps": untrimmed * to_ps,
        "f_dco_mhz": 2e-6 / period,
        "dco_coarse": coarse,
        "dco_fine": fine,
    })
    figures.update({f"{name}_ps": value * 1e12 for name, value in delays.items() if name.startswith("out_")})
    figures.update({f"{name}_pct": 100 * value for name, value in delays.items() if name.startswith("divider_")})
    figures["outbuf_delay_diff_ps"] = 1e12 * delay_difference(delays)
    figures.update({f"power_{name[4:]}_mw": value * 1e3 for name, value in neutral["power"].items()})
    figures["neutral_windows"] = len(settling)
    figures["neutral_drift_deg"] = settling[-1] - settling[0]
    figures["chain_run_ns"] = chain_ns
    figures["trim_run_ns"] = trim_ns
    figures["trim_codes_simulated"] = len(measured)
    figures["detector_runs"] = len(detector_runs)
    figures["detector_run_ns"] = 1e9 * sum(stop for _, stop, _ in detector_runs)
    figures.update({f"cpu_{step}_s": seconds for step, seconds in ledger.spent.items()})
    figures["cpu_s"] = cpu_seconds() - start_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, quadrature.MeasurementError, BenchError, OSError, ValueError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
