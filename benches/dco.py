#!/usr/bin/env python3
import csv
import os
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import BSpline
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

COARSE_BITS, FINE_BITS, TRIM_BITS = 5, 8, 8
COARSE_TOP, FINE_TOP = 2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1
TRIM_NEUTRAL = 128
TARGET_HZ = 1.2e9
BAND_LOW_HZ, BAND_HIGH_HZ = 800e6, 1200e6

# SETTLING TEST
# Every run starts from the operating point with the bias settled and one ring node at zero, so only the
# ring's start and the bias's recovery from it remain (a residue that decays with about 4 ns at tt).
# After the settling time the run ends with two back-to-back windows of about 2.2 ns; the reading is
# their mean, and it counts only when they agree within the tolerance. The simulator's own scatter
# between such windows is about 5e-5 with trtol=2 and 50 steps a cycle.
#   band edges:  7 ns, one nominal fine step (5e-4 of f), steps of 12 ps or less; a reading is within
#                about a fine step
#   fine step:  14 ns, 0.2 of a fine step, steps of 10 ps or less, since at 12 ps some frequencies beat
#                with the step by 2e-4; the three probes share the same residue
# A point that fails is run again for LONGER times the settling time, and if it fails again the bench fails.
NOMINAL_STEP = 5e-4
COLD_SETTLE = (7e-9, NOMINAL_STEP, 12e-12)
EDGE_SETTLE = (3e-9, NOMINAL_STEP, 12e-12)
STEP_SETTLE = (7e-9, 0.2 * NOMINAL_STEP, 10e-12)
SETTLE_TOLERANCE = STEP_SETTLE[1]
WINDOW_CYCLES = 6
WINDOW_S, MIN_CYCLES = 2.2e-9, 1  # the windows last alike in every band, so the scatter counts alike
LONGER = 2
STEPS_PER_CYCLE = 50
STEP_SPAN = 16
TRAINING = [0, 1, 2, 3, 4, 7, 8, 12, 15, 16, 20, 23, 24, 28, 31]  # coarse codes measured at both edges
CHECKS = [(9, 0), (11, 255), (21, 0), (25, 0)]  # where the model strays most from the readings at tt and ss
MODEL_KNOTS = 10
MODEL_LIMIT = 0.6 * NOMINAL_STEP
SOURCE_OHMS = 1e3  # code bits are static: a DC level behind a driver's output resistance
CALIBRATION = [(0, 128), (6, 128), (14, 128), (31, 128)]
TT_MODEL = ([458, 1298, 2418, 4798], [540e6, 1.15e9, 1.52e9, 1.96e9])  # DAC units, Hz at tt
PRIOR_HIGH, PRIOR_LOW = 1.35, 0.7  # the tt model's spread over the corners
FITTED_HIGH, FITTED_LOW = 1.05, 0.9  # with the calibration runs of the corner in force
SPAN_MARGIN = 1.08  # the calibrated model's error between its points, when choosing the row bands
BIAS_NODES = ("pbias", "xbias.b", "xbias.a")
RECORD = "v(ck) i(vdd) v(vtop) " + " ".join(f"v({node})" for node in BIAS_NODES) + " v(ring) v(xsplit.y0) v(xsplit.r0)"
STATE_KEYS = ("vtop", "coupling", *BIAS_NODES)
PRESET_NODES = {"vtop": "vtop", "coupling": "xsplit.r0", "pbias": "pbias", "bias_b": "xbias.b", "bias_a": "xbias.a"}


class MeasurementError(RuntimeError):
    pass


class NotSettled(MeasurementError):
    pass


# MEASUREMENT

def windows(edges, cycles=WINDOW_CYCLES):
    """Frequency of back-to-back windows of `cycles` periods: (window centres, frequencies)."""
    edges = np.asarray(edges, float)
    if cycles < 1:
        raise ValueError("a window needs one period or more")
    if edges.size < cycles + 1 or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{edges.size} edges do not make a window of {cycles} periods")
    starts = np.arange(0, edges.size - cycles, cycles)
    ends = starts + cycles
    return 0.5 * (edges[starts] + edges[ends]), cycles / (edges[ends] - edges[starts])


def settled_frequency(edges, cycles=WINDOW_CYCLES, tolerance=SETTLE_TOLERANCE):
    """The mean frequency of the last two windows (counted back from the last edge), if they agree
    within `tolerance` of f; NotSettled otherwise."""
    edges = np.asarray(edges, float)
    if edges.size < 2 * cycles + 1:
        raise NotSettled(f"{edges.size} edges, {2 * cycles + 1} needed for two windows")
    last = edges[-(2 * cycles + 1):]
    first = cycles / (last[cycles] - last[0])
    second = cycles / (last[2 * cycles] - last[cycles])
    if not (np.isfinite(first) and np.isfinite(second)) or first <= 0 or second <= 0:
        raise MeasurementError("window frequencies are not positive")
    if abs(second / first - 1) > tolerance:
        raise NotSettled(f"windows differ by {abs(second / first - 1):.2e} of f")
    return 2 * cycles / (last[2 * cycles] - last[0])


def window_difference(edges, cycles):
    """Relative difference of the last two windows, or nan when there are too few edges."""
    if len(edges) < 2 * cycles + 1:
        return float("nan")
    last = np.asarray(edges[-(2 * cycles + 1):], float)
    return (last[cycles] - last[0]) / (last[2 * cycles] - last[cycles]) - 1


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


def nearest_code(bands, target=TARGET_HZ):
    """The (coarse, fine) code for `target` from bands {coarse: (low, high)}: the band that holds it nearest
    its middle, fine code by linear interpolation across that band."""
    holding = [c for c, (low, high) in bands.items() if low <= target <= high]
    if not holding:
        raise MeasurementError(f"no coarse band holds {target / 1e6:.0f} MHz")
    coarse = min(holding, key=lambda c: abs(0.5 * sum(bands[c]) - target))
    low, high = bands[coarse]
    fine = int(round(FINE_TOP * (target - low) / (high - low)))
    return coarse, min(max(fine, 0), FINE_TOP)


def fine_step(f_minus, f_plus, span, f_centre):
    """Relative frequency step of one fine code, from two codes `span` apart around f_centre."""
    if not (f_plus > f_minus > 0 and span > 0 and f_centre > 0):
        raise MeasurementError("a fine step needs two rising frequencies and a positive span")
    return (f_plus - f_minus) / span / f_centre


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


# DECK

def deck(points, corner, runs, presets=None):
    """One copy of bias, DAC, ring, splitter and adjuster, run once a point: between runs the code
    levels are altered, so the models are read once. Copies side by side in one deck
    would cost more than runs in turn, because every copy's edges cut the time step of all of them.

    `runs` holds (step, stop) for each point, and `presets` (if given) the node voltages {node: volts}
    that each point's operating point is held at (PRESET_NODES)."""
    vdd = corner["vdd"]

    # trtol=2 because at the default the ring's period wanders by up to 4e-4 from cycle to cycle at ff
    lines = ["* dco band table", *spicerun.header_lines(["bias", "dco_dac", "dco_ring", "splitter", "skew_adj"]),
             ".options klu trtol=2"]
    lines += spicerun.kit_cells(["sky130_fd_sc_hd__inv_1"], lines)
    names = [f"c{b}" for b in range(COARSE_BITS - 1, -1, -1)] + [f"f{b}" for b in range(FINE_BITS - 1, -1, -1)]
    trims = [f"t{b}" for b in range(TRIM_BITS - 1, -1, -1)]
    lines += ["vss vss 0 0", f"vdd vdd 0 {vdd}", f"vlogic vlogic 0 {vdd}",
              "xen vss vss vss vlogic vlogic en sky130_fd_sc_hd__inv_1"]
    for name in names:
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} {SOURCE_OHMS:g}"]
    for name, level in zip(trims, bits(TRIM_NEUTRAL, TRIM_BITS)):
        lines += [f"v{name} {name}_src 0 {vdd if level else 0}", f"r{name} {name}_src {name} {SOURCE_OHMS:g}"]
    lines += ["xbias vdd vss en pbias bias",
              f"xdac vdd vss pbias {' '.join(names)} vtop dco_dac",
              "xring vtop vss en ring dco_ring",
              "xsplit vdd vss vtop ring ck ckb splitter",
              f"xskew vdd vss ck ckb {' '.join(trims)} ckt ckbt skew_adj"]

    # divider clock inputs: two 2 um nMOS tails and two 1 um pMOS loads a phase
    for phase in ("ckt", "ckbt"):
        for j in range(2):
            lines.append(f"xln{phase}{j} vss {phase} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2")
            lines.append(f"xlp{phase}{j} vlogic {phase} vlogic vlogic sky130_fd_pr__pfet_01v8 L=0.15 W=1")

    # the bias has a zero-current state, so its operating point is guided away from it
    lines.append(f".nodeset v(pbias)={vdd - 0.6:.3f} v(xbias.b)={min(1.45, vdd - 0.25):.3f} v(xbias.a)=0.7 "
                 f"v(xbias.s)=0 v(xbias.k)={vdd:g}")
    lines.append(".ic v(xring.n1)=0")

    # presets: a source on each node, switched off 2 ps into the run
    # An .ic line would hold one value for every run; these sources can be altered between runs.
    if presets is not None:
        lines += [".model preset_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12", "vpreset preset 0 pwl(0 1 2p 0)"]
        for key, node in PRESET_NODES.items():
            lines += [f"vp{key} p{key} 0 0", f"sp{key} {node} p{key} preset 0 preset_switch"]

    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for number, ((coarse, fine), (step, tstop)) in enumerate(zip(points, runs)):
        for name, level in zip(names, bits(coarse, COARSE_BITS) + bits(fine, FINE_BITS)):
            lines.append(f"alter v{name} dc = {vdd if level else 0}")
        if presets is not None:
            lines += [f"alter vp{key} dc = {presets[number][node]:.6f}" for key, node in PRESET_NODES.items()]
        lines += [f"save {RECORD}", f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
                  f"wrdata run{number}.txt {RECORD}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class Run(NamedTuple):
    time: np.ndarray
    ring: np.ndarray  # rising edges of the ring's output after the settling time
    clock: np.ndarray  # rising edges of ck
    supply_a: np.ndarray
    vtop: np.ndarray
    nodes: np.ndarray  # BIAS_NODES, one column each
    coupling: np.ndarray  # across the splitter's input capacitor


class Reading(NamedTuple):
    hz: float
    supply_a: float
    vtop: float
    nodes: dict  # BIAS_NODES
    state: dict  # STATE_KEYS, to preset a later run


def read_run(path, corner, settle_s):
    """One run's waveforms, with the rising edges of the ring (at half of vtop) after settle_s and of ck."""
    data = np.loadtxt(path)
    columns = len(RECORD.split()) + 1
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasurementError(f"{path}: holds {data.shape}, expected {columns} columns")
    time_s = data[:, 0]
    late = time_s > settle_s
    if late.sum() < 2:
        raise MeasurementError(f"{path}: the run ends before {settle_s:.3g} s")
    ring = spicerun.crossings(time_s, data[:, 7], 0.5 * float(np.mean(data[late, 3])))
    clock = spicerun.crossings(time_s, data[:, 1], corner["vdd"] / 2)
    return Run(time_s, ring[ring > settle_s], clock, -data[:, 2], data[:, 3], data[:, 4:7],
               data[:, 8] - data[:, 9])


def mean_over(time_s, values, start, stop):
    inside = (time_s >= start) & (time_s <= stop)
    if inside.sum() < 2:
        raise MeasurementError("no samples inside the measured windows")
    return np.trapezoid(values[inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0])


def window_cycles(hz):
    """Periods in a counting window at frequency hz: WINDOW_S long, MIN_CYCLES or more."""
    return max(MIN_CYCLES, int(np.ceil(hz * WINDOW_S)))


def follows(clock, measured):
    """Whether ck has one rising edge for each period of the ring's measured edges. The count runs over
    the measured span shifted by ck's delay less half a period, so no edge sits at either end."""
    later = clock[clock > measured[0]]
    if later.size == 0:
        return False
    shift = later[0] - measured[0] - 0.5 * (measured[-1] - measured[0]) / (len(measured) - 1)
    inside = (clock > measured[0] + shift) & (clock <= measured[-1] + shift)
    return int(np.count_nonzero(inside)) == len(measured) - 1


def reading(run, cycles, tolerance):
    """The settled reading of one run (settled_frequency on the ring's edges), with means over the two
    windows; NotSettled when the windows differ or ck does not follow the ring."""
    hz = settled_frequency(run.ring, cycles, tolerance)
    measured = run.ring[-(2 * cycles + 1):]
    if not follows(run.clock, measured):
        raise MeasurementError("ck does not follow the ring edge for edge")
    start, stop = measured[0], measured[-1]
    nodes = {name: mean_over(run.time, run.nodes[:, j], start, stop) for j, name in enumerate(BIAS_NODES)}
    vtop = mean_over(run.time, run.vtop, start, stop)
    state = {"vtop": vtop, "coupling": mean_over(run.time, run.coupling, start, stop), **nodes}
    return Reading(hz, mean_over(run.time, run.supply_a, start, stop), vtop, nodes, state)


def preset_of(state):
    """Node voltages that start a run at a running state: the splitter's input node sits at vtop, because
    the ring's output is low at the operating point."""
    return {"vtop": state["vtop"], "xsplit.r0": state["vtop"] - state["coupling"],
            **{name: state[name] for name in BIAS_NODES}}


def state_at(code, known):
    """A running state at `code`, interpolated in log units between known {(coarse, fine): state}
    (and held at the end values outside them)."""
    codes = sorted(known, key=lambda c: units(*c))
    at = np.log([units(*c) for c in codes])
    return {key: float(np.interp(np.log(units(*code)), at, [known[c][key] for c in codes])) for key in STATE_KEYS}


def simulate_settled(points, expected, folder, name, corner=None, settle=STEP_SETTLE, strict=True,
                     high=FITTED_HIGH, low=FITTED_LOW, known=None):
    """Settled Readings of each (coarse, fine) point.

    The time step of each run is sized for high times its expected frequency, and no longer than the
    settle tuple's step, and its length for low times it. With known running states {(coarse, fine):
    state}, each run starts from the state interpolated at its code; a point that fails the settling test
    is run again for LONGER times the settling time, from its own state at the end of the first run.
    With strict False the settling test is skipped (estimates only)."""
    corner = corner or spicerun.corner()
    folder = Path(folder)
    expected = np.asarray(expected, float)
    cycles = [window_cycles(hz) for hz in expected]
    results = {}
    pending = list(range(len(points)))
    presets = None if known is None else {k: preset_of(state_at(points[k], known)) for k in pending}
    settle_s, tolerance, longest = settle
    for attempt in range(2):
        runs = [(min(1.0 / (STEPS_PER_CYCLE * high * expected[k]), longest),
                 settle_s + (2 * cycles[k] + 1) / (low * expected[k])) for k in pending]
        label = f"{name}{'_longer' if attempt else ''}"
        for stale in folder.glob("run*.txt"):
            stale.unlink()
        spicerun.run(deck([points[k] for k in pending], corner, runs,
                          None if presets is None else [presets[k] for k in pending]), folder, label)
        unsettled = []
        report = []
        for number, k in enumerate(pending):
            run = read_run(folder / f"run{number}.txt", corner, settle_s)
            report.append(f"{points[k][0]} {points[k][1]} {window_difference(run.ring, cycles[k]):.3e}")
            try:
                results[k] = reading(run, cycles[k], tolerance if strict else np.inf)
            except NotSettled:
                unsettled.append(k)
                if presets is not None and len(run.ring) > 2 * cycles[k]:
                    presets[k] = preset_of(reading(run, cycles[k], np.inf).state)
        (folder / f"{label}_windows.txt").write_text("coarse fine difference\n" + "\n".join(report) + "\n")
        if not unsettled:
            break
        pending = unsettled
        settle_s *= LONGER
    if len(results) != len(points):
        missing = [points[k] for k in range(len(points)) if k not in results]
        raise NotSettled(f"{name}: no settled reading at {missing} after a longer run")
    return [results[k] for k in range(len(points))]


def units(coarse, fine):
    return 330 + 140 * coarse + fine


def model_hz(coarse, fine, model=TT_MODEL):
    """Expected frequency of a code, for sizing the runs: piecewise linear in log f against log units
    through the model's points, extended along its end segments."""
    known_units, known_hz = np.log(np.asarray(model[0], float)), np.log(np.asarray(model[1], float))
    if known_units.size < 2 or np.any(np.diff(known_units) <= 0):
        raise MeasurementError("the model needs two codes or more in rising order")
    u = np.log(units(coarse, fine))
    if u < known_units[0]:
        slope = (known_hz[1] - known_hz[0]) / (known_units[1] - known_units[0])
        return float(np.exp(known_hz[0] + slope * (u - known_units[0])))
    if u > known_units[-1]:
        slope = (known_hz[-1] - known_hz[-2]) / (known_units[-1] - known_units[-2])
        return float(np.exp(known_hz[-1] + slope * (u - known_units[-1])))
    return float(np.exp(np.interp(u, known_units, known_hz)))


def calibration(folder, corner):
    """The frequency model at this corner and the running states at the CALIBRATION codes, from a few
    short runs that start at the operating point."""
    guess = [model_hz(c, f) for c, f in CALIBRATION]
    found = simulate_settled(CALIBRATION, guess, folder, "calibration", corner, COLD_SETTLE, strict=False,
                             high=PRIOR_HIGH, low=PRIOR_LOW)
    hz = [point.hz for point in found]
    if np.any(np.diff(hz) <= 0):
        raise MeasurementError(f"calibration frequencies {hz} do not rise with the code")
    return ([units(c, f) for c, f in CALIBRATION], hz), {code: point.state for code, point in zip(CALIBRATION, found)}


def calibrate(folder, corner):
    """The frequency model at this corner, from a few short runs."""
    return calibration(folder, corner)[0]


def measure(points, folder, name="points", corner=None):
    """Settled Readings (frequency, supply current, vtop, bias nodes, state) of a few points, calibrated first."""
    corner = corner or spicerun.corner()
    folder = Path(folder)
    model, known = calibration(folder, corner)
    expected = [model_hz(c, f, model) for c, f in points]
    return simulate_settled(list(points), expected, folder, name, corner, known=known)


def frequencies(points, folder):
    """Settled frequency (Hz) of a few (coarse, fine) points at the corner in force."""
    return [point.hz for point in measure(points, folder)]


def simulate(points, folder, name="dco", slowest=None):
    """Settled (frequency, supply current) of each point and the corner, for callers of the first bench;
    slowest is no longer needed."""
    return [point[:2] for point in measure(points, folder, name)], spicerun.corner()


# DAC MODEL
# log f is a cubic spline in log units, and the units weigh the coarse bits and fine 255 as fitted, so the
# carries of the coarse code (7 to 8 and 15 to 16 differ by up to 1e-3 from a smooth curve) are in the model.

def effective_units(code, weights):
    """Units of a band edge with the weights of coarse bits 0 to 3 and of fine 255 scaled by 1 + weights."""
    coarse, fine = code
    scale = [*weights[:COARSE_BITS - 1], 0.0]
    total = units(0, 0) + sum(((coarse >> b) & 1) * 140 * 2 ** b * (1 + scale[b]) for b in range(COARSE_BITS))
    return total + (fine * (1 + weights[-1]) if fine == FINE_TOP else fine)


def _spline_fit(codes, log_hz, weights):
    knots = np.linspace(np.log(units(0, 0)), np.log(units(COARSE_TOP, FINE_TOP)), MODEL_KNOTS)
    knots = np.r_[[knots[0]] * 3, knots, [knots[-1]] * 3]
    x = np.log([effective_units(code, weights) for code in codes])
    basis = BSpline.design_matrix(np.clip(x, knots[0], knots[-1]), knots, 3).toarray()
    coefficients = np.linalg.lstsq(basis, log_hz, rcond=None)[0]
    return BSpline(knots, coefficients, 3), basis @ coefficients - log_hz


def fit_edges(edges):
    """The DAC model through measured band edges {(coarse, fine 0 or 255): Hz}."""
    codes = sorted(edges)
    log_hz = np.log([edges[code] for code in codes])
    found = least_squares(lambda weights: _spline_fit(codes, log_hz, weights)[1], np.zeros(COARSE_BITS),
                          bounds=(-0.1, 0.1))
    return found.x, _spline_fit(codes, log_hz, found.x)[0]


def edge_hz(code, fitted):
    weights, spline = fitted
    return float(np.exp(spline(np.log(effective_units(code, weights)))))


# BAND TABLE

def measure_bands(folder, corner, model, codes, name="bands", extra=(), known=None):
    """Settled (fine 0, fine 255) frequencies of the coarse codes, and of extra single points: the bands by
    coarse code, and every point measured with its Reading."""
    points = [(c, f) for c in codes for f in (0, FINE_TOP)]
    points += [p for p in extra if p not in points]
    expected = [model_hz(c, f, model) for c, f in points]
    found = simulate_settled(points, expected, folder, name, corner, EDGE_SETTLE, known=known)
    bands = {c: (found[2 * k].hz, found[2 * k + 1].hz) for k, c in enumerate(codes)}
    for c, (low, high) in bands.items():
        if not high > low:
            raise MeasurementError(f"coarse {c} does not rise with the fine code")
    return bands, dict(zip(points, found))


def measure_table(folder, corner, model, known):
    """Both edges of every coarse code: the TRAINING codes from the calibration's states, then the CHECKS
    from theirs, and the rest from the DAC model when it holds at every check (else they are measured too).
    Returns the bands, the Readings by code, and the model's error at each check."""
    bands, measured = measure_bands(folder, corner, model, TRAINING, "training", known=known)
    fitted = fit_edges({code: point.hz for code, point in measured.items()})
    checks = simulate_settled(list(CHECKS), [edge_hz(code, fitted) for code in CHECKS], folder, "checks", corner,
                              EDGE_SETTLE, known=states(measured))
    errors = {code: edge_hz(code, fitted) / point.hz - 1 for code, point in zip(CHECKS, checks)}
    measured.update(zip(CHECKS, checks))
    rest = [c for c in range(COARSE_TOP + 1) if c not in bands]
    if max(abs(error) for error in errors.values()) > MODEL_LIMIT:
        more, points = measure_bands(folder, corner, model, rest, "bands", known=states(measured))
        bands.update(more)
        measured.update(points)
        return bands, measured, errors
    fitted = fit_edges({code: point.hz for code, point in measured.items()})
    for c in rest:
        bands[c] = tuple(measured[(c, f)].hz if (c, f) in measured else edge_hz((c, f), fitted) for f in (0, FINE_TOP))
    return bands, measured, errors


def states(measured):
    return {code: point.state for code, point in measured.items()}


def fine_step_near(folder, corner, bands, known=None):
    """The code nearest 1.2 GHz and the fine step, supply current and bias operating point there."""
    coarse, fine = nearest_code(bands)
    fine = min(max(fine, STEP_SPAN), FINE_TOP - STEP_SPAN)
    low, high = bands[coarse]
    probes = [(coarse, fine - STEP_SPAN), (coarse, fine), (coarse, fine + STEP_SPAN)]
    expected = [low + (high - low) * f / FINE_TOP for _, f in probes]
    near = simulate_settled(probes, expected, folder, "step", corner, known=known)
    below, middle, above = near
    return {"coarse": coarse, "fine": fine, "f_hz": float(middle.hz), "supply_a": float(middle.supply_a),
            "nodesets": {name: float(volts) for name, volts in middle.nodes.items()},
            "fine_step": float(fine_step(below.hz, above.hz, 2 * STEP_SPAN, middle.hz))}, dict(zip(probes, near))


def band_table(folder):
    """The settled band table at the corner in force, measured afresh in `folder`.

    Keys:
      low_hz, high_hz  lists of 32 floats, the frequency (Hz) at fine 0 and fine 255 of coarse 0 to 31
      coarse, fine     the code nearest 1.2 GHz (the band that holds it nearest its middle)
      f_hz             the settled frequency at that code
      fine_step        relative frequency step of one fine code there, from fine - 16 and fine + 16
      supply_a         mean current of the DCO's supply at that code (bias, DAC, ring, splitter, adjuster)
      nodesets         the bias's running operating point there, {"pbias", "xbias.b", "xbias.a": volts},
                       named from the level that holds the bias instance xbias
      corner           the corner's name
    """
    folder = Path(folder)
    corner = spicerun.corner()
    model, known = calibration(folder, corner)
    bands, measured, errors = measure_table(folder, corner, model, known)
    near, probed = fine_step_near(folder, corner, bands, states(measured))
    write_csv(folder / f"dco_bands_{corner['name']}.csv", {**measured, **probed})
    write_table(folder / f"dco_table_{corner['name']}.csv", bands, measured)
    (folder / "model_checks.txt").write_text("coarse fine error\n" + "".join(
        f"{c} {f} {error:.2e}\n" for (c, f), error in errors.items()))
    return {"low_hz": [float(bands[c][0]) for c in range(COARSE_TOP + 1)],
            "high_hz": [float(bands[c][1]) for c in range(COARSE_TOP + 1)], **near, "corner": corner["name"]}


def row_bands(folder):
    """What the specification rows need, measured afresh: the bands that reach 800 to 1200 MHz with a
    band outside the range on either side (or the end of the code range), the lowest and highest codes,
    and the fine step near 1.2 GHz. Returns the bands by coarse code, f_low, f_high and the fine-step dict."""
    folder = Path(folder)
    corner = spicerun.corner()
    model, known = calibration(folder, corner)
    codes = [c for c in range(COARSE_TOP + 1) if model_hz(c, FINE_TOP, model) >= BAND_LOW_HZ / SPAN_MARGIN
             and model_hz(c, 0, model) <= BAND_HIGH_HZ * SPAN_MARGIN]
    if not codes:
        raise MeasurementError("the calibrated model puts no band inside 800 to 1200 MHz")
    codes = list(range(max(codes[0] - 1, 0), min(codes[-1] + 1, COARSE_TOP) + 1))
    bands, measured = measure_bands(folder, corner, model, codes, extra=[(0, 0), (COARSE_TOP, FINE_TOP)],
                                    known=known)
    for attempt in range(3):
        lowest, highest = min(bands), max(bands)
        below, above = [], []
        if lowest > 0 and bands[lowest][1] >= BAND_LOW_HZ:
            below = [c for c in (lowest - 1, lowest - 2) if c >= 0]
        if highest < COARSE_TOP and bands[highest][0] <= BAND_HIGH_HZ:
            above = [c for c in (highest + 1, highest + 2) if c <= COARSE_TOP]
        if not below and not above:
            break
        more, points = measure_bands(folder, corner, model, below + above, f"bands_more{attempt}",
                                     known=states(measured))
        bands.update(more)
        measured.update(points)
    else:
        raise MeasurementError("the measured bands still do not bracket 800 to 1200 MHz")
    near, probed = fine_step_near(folder, corner, bands, states(measured))
    write_csv(folder / f"dco_bands_{corner['name']}.csv", {**measured, **probed})
    return bands, measured[(0, 0)].hz, measured[(COARSE_TOP, FINE_TOP)].hz, near


def write_csv(path, measured):
    """Measured points, {(coarse, fine): (Hz, A, ...)}, in code order."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_mhz", "supply_ma"])
        for (c, f), (hz, amps, *_) in sorted(measured.items()):
            writer.writerow([c, f, f"{hz / 1e6:.4f}", f"{amps * 1e3:.4f}"])


def write_table(path, bands, measured):
    """The band table by coarse code, with the edges that were measured (the rest are the DAC model's)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "low_mhz", "high_mhz", "measured"])
        for c in sorted(bands):
            low, high = bands[c]
            writer.writerow([c, f"{low / 1e6:.4f}", f"{high / 1e6:.4f}",
                             " ".join(edge for edge, f in (("low", 0), ("high", FINE_TOP)) if (c, f) in measured)])


def read_table(path):
    """Rows of a band table CSV as (coarse, low Hz, high Hz, measured edges)."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["coarse", "low_mhz", "high_mhz", "measured"]:
            raise MeasurementError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            coarse, low, high = int(row["coarse"]), float(row["low_mhz"]) * 1e6, float(row["high_mhz"]) * 1e6
            if not (0 <= coarse <= COARSE_TOP and 0 < low < high):
                raise MeasurementError(f"{path}: row {row} is out of range")
            rows.append((coarse, low, high, row["measured"].split()))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def read_csv(path):
    """Rows of a band-table CSV as (coarse, fine, Hz, A)."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["coarse", "fine", "f_mhz", "supply_ma"]:
            raise MeasurementError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            coarse, fine = int(row["coarse"]), int(row["fine"])
            hz, amps = float(row["f_mhz"]) * 1e6, float(row["supply_ma"]) * 1e-3
            if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP and hz > 0):
                raise MeasurementError(f"{path}: row {row} is out of range")
            rows.append((coarse, fine, hz, amps))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def main():
    start = time.process_time()
    corner = spicerun.corner()
    out = Path(os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/dco" / corner["name"])
    out.mkdir(parents=True, exist_ok=True)
    if "--full" in sys.argv[1:]:
        table = band_table(out)
        bands = dict(enumerate(zip(table["low_hz"], table["high_hz"])))
        f_low, f_high, near = table["low_hz"][0], table["high_hz"][COARSE_TOP], table
    else:
        bands, f_low, f_high, near = row_bands(out)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_min_pct = {band_overlap(bands):.2f}")
    print(f"bands_measured = {len(bands)}")
    print(f"fine_step_pct = {100 * near['fine_step']:.4f}")
    print(f"near_coarse = {near['coarse']}")
    print(f"near_fine = {near['fine']}")
    print(f"near_mhz = {near['f_hz'] / 1e6:.3f}")
    print(f"supply_ma = {near['supply_a'] * 1e3:.3f}")
    print(f"power_mw = {near['supply_a'] * corner['vdd'] * 1e3:.3f}")
    print(f"cpu_s = {time.process_time() - start + children_cpu():.1f}")


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
