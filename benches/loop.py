#!/usr/bin/env python3
"""Closed-loop bench: presets from the corner's block benches, then the settling run and the transistor runs."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from model.params import FINE_CODES, CornerFit  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
START_ERROR = 200e-12
OFFSETS_LSB = (0.0, 0.25, 0.5, 0.75)
SETTLE_BAND = 50e-12
LOCK_CYCLES = 64
LOCK_BAND_LSB = 3
FIRST_RUN_CYCLES = 112
OFFSET_RUN_MARGIN = 1.5
OFFSET_RUN_EXTRA = 12
TEN_CYCLES = 10
KNOWN_ERROR_LSB = 4
WHOLE_RUN_CYCLES = 150
STEPS_PER_CYCLE = 50
PRESET_SLOW = 0.125  # fine codes
PLACE_AT = 66e-9  # feedback edges 2 and 3 are measured by then


# PRESETS
def choose_codes(frequency, target, bands=range(32), slow=PRESET_SLOW):
    """Coarse band whose fine range holds the target nearest its middle, and the fine code in eighths, set
    `slow` of a fine code below the target. A DCO preset slightly fast adds its frequency error to the
    step's undershoot, and at a whole code the error can be anything up to half a code either way."""
    best = None
    for coarse in bands:
        low, high = frequency(coarse, 0), frequency(coarse, 255)
        if low <= target <= high:
            centre = abs((target - low) / (high - low) - 0.5)
            if best is None or centre < best[0]:
                best = (centre, coarse, low, high)
    if best is None:
        raise ValueError(f"no coarse band reaches {target / 1e6:.1f} MHz")
    _, coarse, low, high = best
    eighths = math.floor(8 * (255 * (target - low) / (high - low) - slow))
    eighths = min(max(eighths, 16 * 8), 239 * 8)
    return coarse, eighths // 8, eighths % 8


def probed_line(table):
    """The band probed near 1.2 GHz as the straight line through its settled probes there.

    The fine DAC bows: the probes at fine - 16, fine and fine + 16 ran 0.24 % (about five fine codes)
    above the line between the band's ends at tt, 0.21 % at ss and 0.15 % at ff, so presets from the
    ends left the transistor DCO that much fast (design failure notes). The loop works inside this
    band, so the line through the probes, with their local step, stands for it. Returns
    (coarse, low_hz, high_hz), the line's values at fine 0 and 255."""
    coarse, fine, f_hz, step = table["coarse"], table["fine"], table["f_hz"], table["fine_step"]
    if not (f_hz > 0 and step > 0):
        raise ValueError("the DCO bench gave no frequency or fine step near 1.2 GHz")
    step_hz = step * f_hz
    return coarse, f_hz - fine * step_hz, f_hz + (FINE_CODES - 1 - fine) * step_hz


def corner_fit(folder, n):
    """The corner's settled DCO band table and TDC thresholds, measured afresh, with the band that
    holds 1.2 GHz replaced by the line through its probes there."""
    import dco
    import tdc
    table = dco.band_table(folder / "dco")
    timing = tdc.characterise(folder / "tdc")
    low, high = list(table["low_hz"]), list(table["high_hz"])
    coarse, low[coarse], high[coarse] = probed_line(table)
    # the DCO bench probes dco.STEP_SPAN fine codes either side of its code nearest 1.2 GHz
    notes = {"nodesets": table.get("nodesets", {}), "probed_coarse": coarse,
             "probed_span_hz": [table["f_hz"] * (1 - dco.STEP_SPAN * table["fine_step"]),
                                table["f_hz"] * (1 + dco.STEP_SPAN * table["fine_step"])],
             "band_ends_hz": [table["low_hz"][coarse], table["high_hz"][coarse]]}
    return CornerFit(corner=spicerun.corner()["name"], n=n, band_low_hz=low, band_high_hz=high,
                     tdc_thresholds_s=list(timing["thresholds_s"]), notes=notes)


def presets(fit):
    target = fit.n * F_REF
    # Inside the probed span the preset comes from the probed band's line; elsewhere (N = 16 or 20)
    # from the band ends, which the bow leaves up to about 0.25 % fast
    span = fit.notes.get("probed_span_hz")
    bands = [fit.notes["probed_coarse"]] if span and span[0] <= target <= span[1] else range(32)
    coarse, fine, fraction = choose_codes(fit.dco_hz, target, bands)
    return {
        "n": fit.n, "m": fit.n // 2, "coarse": coarse, "fine": fine, "fraction": fraction, "trim": 128,
        "k": fit.loop_gain(coarse), "fine_step": fit.fine_step(coarse),
        "lsb": fit.tdc_lsb_s, "zero": fit.tdc_zero_s, "f_preset": fit.dco_hz(coarse, fine),
        "band_low_hz": fit.band_low_hz, "band_high_hz": fit.band_high_hz,
        "model_delay": 100e-12, "steps_per_cycle": STEPS_PER_CYCLE,
        # the DCO bench names the bias's nodes from the level that holds it, which is xtop here
        "nodesets": {f"xtop.{node}": volts for node, volts in fit.notes.get("nodesets", {}).items()},
    }


# MEASUREMENT
def edge_pairs(ref_edges, fb_edges):
    """Each feedback edge with the nearest reference edge within half a period, so an early edge gives a
    negative error; a feedback edge with no reference that near is left out."""
    pairs = []
    if ref_edges.size == 0:
        return np.zeros((0, 2))
    for t_fb in fb_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - t_fb))]
        if abs(t_fb - nearest) < 0.5 * T_REF:
            pairs.append((nearest, t_fb))
    return np.array(pairs).reshape(-1, 2)


def phase_errors(ref_edges, fb_edges, zero):
    """Continuous phase error of each reference cycle: stop minus start, less the TDC's zero offset."""
    pairs = edge_pairs(np.asarray(ref_edges), np.asarray(fb_edges))
    return pairs[:, 0], pairs[:, 1] - pairs[:, 0] - zero


def lock_verdict(times, errors, lock_levels, lsb, cycles=LOCK_CYCLES, band=LOCK_BAND_LSB):
    """1 when the lock flag is high over the last `cycles` samples and every error is within band·LSB."""
    if len(errors) < cycles or len(lock_levels) < cycles:
        raise ValueError(f"the run has {len(errors)} measured cycles, fewer than the {cycles} the verdict needs")
    last_errors = np.asarray(errors[-cycles:])
    flag = bool(np.all(np.asarray(lock_levels[-cycles:])))
    within = bool(np.all(np.abs(last_errors) <= band * lsb))
    return int(flag and within), float(np.max(np.abs(last_errors)))


def frequency_error_ppm(fb_edges, ref_edges, cycles=LOCK_CYCLES):
    fb_edges, ref_edges = np.asarray(fb_edges), np.asarray(ref_edges)
    if fb_edges.size <= cycles or ref_edges.size <= cycles:
        raise ValueError("too few edges for the frequency error")
    f_fb = cycles / (fb_edges[-1] - fb_edges[-1 - cycles])
    f_ref = cycles / (ref_edges[-1] - ref_edges[-1 - cycles])
    return 1e6 * (f_fb / f_ref - 1)


def periods_per_feedback(dco_edges, fb_edges):
    """DCO rising edges between each pair of successive feedback edges."""
    dco_edges, fb_edges = np.asarray(dco_edges), np.asarray(fb_edges)
    if fb_edges.size < 2:
        raise ValueError("a count needs two feedback edges or more")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(dco_edges) <= 0):
        raise ValueError("edge times must rise strictly")
    if dco_edges.size == 0 or dco_edges[0] > fb_edges[0] or dco_edges[-1] < fb_edges[-1]:
        raise ValueError("the DCO edges do not cover the feedback edges")
    return np.diff(np.searchsorted(dco_edges, fb_edges))


def correction_sign(preset_code, fine_codes, error):
    """+1 when the fine code's mean moved from the preset in the direction that cancels the error, -1 when
    it moved the other way, 0 when it did not move. A late feedback edge (positive error) needs a faster DCO.

    The preset code carries its fraction, because the modulator alone dithers the integer codes around
    it. Over n cycles a first-order modulator's mean is within 1/n of its input, so a smaller move is
    no correction."""
    if not len(fine_codes) or not math.isfinite(error) or error == 0:
        raise ValueError("a correction needs fine codes and a non-zero error")
    moved = float(np.mean(fine_codes)) - preset_code
    if abs(moved) <= 1 / len(fine_codes):
        return 0
    return 1 if np.sign(moved) == np.sign(error) else -1


def logic_trace(log):
    """The logic's per-cycle lines as a list of dicts of integers."""
    rows = []
    for match in re.finditer(r"cycle=\d+(?: \w+=-?\d+)+", log):
        rows.append({key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", match[0])})
    return rows


def supply_power(time, current, vdd, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("the power window holds fewer than two points")
    return -vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


# RUNS
def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


class Run:
    """One ngspice run, with its own CPU time."""

    def __init__(self, folder, name):
        self.folder, self.name = Path(folder), name

    def __call__(self, deck):
        start = cpu_seconds()
        self.log = spicerun.run(deck, self.folder, self.name)
        self.cpu_s = cpu_seconds() - start
        return self.log


def reference_delay(setup, folder, vdd):
    """The reference source's mid-swing to the TDC's start, through the pad and the reference buffer with
    its real loads."""
    run = Run(folder, "reference")
    run(loopdeck.reference_deck(setup, vdd, 30e-9, ["v(ref_source)", "v(ref)"]))
    time, (source, ref) = spicerun.read_wrdata(folder / "waves.txt", 2)
    driven, buffered = spicerun.crossings(time, source, vdd / 2), spicerun.crossings(time, ref, vdd / 2)
    if driven.size == 0 or buffered.size == 0:
        raise RuntimeError("reference run: no edge at the source or at the TDC's start")
    return float(buffered[0] - driven[0])


def settling_run(setup, folder, vdd, offset_lsb, cycles, record, name=None):
    """One settling run on the bench models, started at 200 ps plus an offset."""
    error = START_ERROR + offset_lsb * setup["lsb"]
    delay = setup.get("settling_ref_delay", setup["ref_buffer_delay"])
    placement = {"at": PLACE_AT, "lead": setup["zero"] + error, "ref_delay": delay}
    stop = PLACE_AT + 1.5 * T_REF + cycles * T_REF
    run = Run(folder, name or f"settling_{offset_lsb:.2f}")
    log = run(loopdeck.settling_deck(setup, vdd, stop, record, placement))
    time, waves = spicerun.read_wrdata(folder / "waves.txt", len(record))
    ref_edges = spicerun.crossings(time, waves[0], vdd / 2)
    fb_edges = spicerun.crossings(time, waves[1], vdd / 2)
    if ref_edges.size < cycles:
        raise RuntimeError(f"settling run {offset_lsb:.2f}: {ref_edges.size} reference edges, {cycles} wanted")
    starts, errors = phase_errors(ref_edges, fb_edges, setup["zero"])
    np.savetxt(folder / f"settling_{offset_lsb:.2f}.txt", np.column_stack([starts, errors]),
               header="t_ref_s error_s")
    return {"starts": starts, "errors": errors, "time": time, "waves": waves, "log": log,
            "cpu_s": run.cpu_s, "ref_edges": ref_edges, "fb_edges": fb_edges, "target": error}


def settling_placement(setup, folder, vdd, record):
    """The reference buffer's delay as the settling deck itself gives it, from its first cycle.

    The settling deck steps by up to 0.3 ns around the reference edge, which delays the buffered edge
    by about 30 ps against the reference deck's reading at tt, so the start error would miss 200 ps by
    as much. One short run of the same deck measures the start and corrects the delay."""
    run = settling_run(setup, folder, vdd, 0.0, 1, record, name="placement")
    return setup["ref_buffer_delay"] + run["target"] - run["errors"][0], run["cpu_s"]


def settling(setup, folder, vdd, report):
    """The settling run of the two-run fallback: four starts, the first one run on to lock."""
    record = ["v(ref)", "v(fb)", "v(lock)"]
    setup["settling_ref_delay"], cpu_s = settling_placement(setup, folder, vdd, record)
    report("settling_ref_delay_ps", setup["settling_ref_delay"] * 1e12)
    report("settling_placement_cpu_s", cpu_s)
    runs = [settling_run(setup, folder, vdd, 0.0, FIRST_RUN_CYCLES, record)]
    first = runs[0]
    lock_levels = np.interp(first["starts"] + 0.75 * T_REF, first["time"], first["waves"][2]) > vdd / 2
    locked, worst = lock_verdict(first["starts"], first["errors"], lock_levels, setup["lsb"])
    settle_cycles = settled_cycle(first["errors"], SETTLE_BAND)
    report("settling_initial_error_ps", first["errors"][0] * 1e12)
    report("settling_final_error_ps", first["errors"][-1] * 1e12)
    report("settling_worst_lock_error_lsb", worst / setup["lsb"])
    report("settling_freq_error_ppm", frequency_error_ppm(first["fb_edges"], first["ref_edges"]))
    report("settling_run0_cpu_s", first["cpu_s"])
    report("settling_locked", locked)
    # The offset runs stop once settled: a count of cycles from the first run's settling time
    cycles = int(math.ceil(OFFSET_RUN_MARGIN * (settle_cycles if settle_cycles is not None else FIRST_RUN_CYCLES)))
    cycles = min(cycles + OFFSET_RUN_EXTRA, FIRST_RUN_CYCLES)
    for index, offset in enumerate(OFFSETS_LSB[1:], start=1):
        run = settling_run(setup, folder, vdd, offset, cycles, record)
        report(f"settling_run{index}_cpu_s", run["cpu_s"])
        runs.append(run)
    for index, run in enumerate(runs):
        if abs(run["errors"][0] - run["target"]) > 5e-12:
            raise RuntimeError(f"settling run {index}: started {run['errors'][0] * 1e12:.1f} ps against "
                               f"{run['target'] * 1e12:.1f} ps; the reference placement is off")
    return locked, runs


def settled_cycle(errors, band):
    """Index of the first cycle after which every error stays inside ±band, or None."""
    errors = np.asarray(errors)
    outside = np.nonzero(np.abs(errors) > band)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def transistor_run(setup, folder, vdd, cycles, error, name):
    """The whole transistor deck from the operating point, the reference placed so the feedback edge
    comes `error` after the TDC's zero."""
    record = ["v(xtop.ref)", "v(fb)", "v(lock)", "v(xtop.ring)", "i(vsupply)"]
    placement = {"at": PLACE_AT, "lead": setup["zero"] + error, "ref_delay": setup["ref_buffer_delay"]}
    stop = PLACE_AT + 1.5 * T_REF + cycles * T_REF
    run = Run(folder, name)
    log = run(loopdeck.transistor_deck(setup, vdd, stop, record, placement))
    time, (ref, fb, lock, ring, supply) = spicerun.read_wrdata(folder / "waves.txt", 5)
    found = re.search(r"placement fb_last (\S+) fb_period (\S+) ref_edge (\S+)", log)
    if not found:
        raise RuntimeError(f"{name}: the reference placement line is missing from the log")
    ref_edges = spicerun.crossings(time, ref, vdd / 2)
    fb_edges = spicerun.crossings(time, fb, vdd / 2)
    dco_edges = spicerun.crossings(time, ring, 0.5 * (ring.max() + ring.min()))
    starts, errors = phase_errors(ref_edges, fb_edges, setup["zero"])
    np.savetxt(folder / f"{name}_phase_error.txt", np.column_stack([starts, errors]), header="t_ref_s error_s")
    return {"time": time, "ref_edges": ref_edges, "fb_edges": fb_edges, "dco_edges": dco_edges,
            "starts": starts, "errors": errors, "lock": lock, "supply": supply, "log": log, "cpu_s": run.cpu_s}


def ten_cycles(setup, folder, vdd, report):
    """Ten reference cycles of the whole transistor deck, started in lock with a known error."""
    error = KNOWN_ERROR_LSB * setup["lsb"]
    run = transistor_run(setup, folder, vdd, TEN_CYCLES, error, "transistor")
    counts = periods_per_feedback(run["dco_edges"], run["fb_edges"][run["fb_edges"] > 20e-9])
    count_ok = int(counts.size >= TEN_CYCLES and np.all(counts == setup["n"]))
    trace = [row for row in logic_trace(run["log"])]
    if len(trace) < TEN_CYCLES - 1:
        raise RuntimeError(f"transistor run: the logic printed {len(trace)} cycle lines")
    preset_code = setup["fine"] + setup["fraction"] / 8
    sign = correction_sign(preset_code, [row["fine"] for row in trace], run["errors"][0])
    start, stop = run["ref_edges"][0], run["ref_edges"][-1]
    power = supply_power(run["time"], run["supply"], vdd, start, stop)
    report("transistor_initial_error_ps", run["errors"][0] * 1e12)
    report("transistor_initial_error_lsb", run["errors"][0] / setup["lsb"])
    report("transistor_final_error_ps", run["errors"][-1] * 1e12)
    report("transistor_periods_min", int(counts.min()))
    report("transistor_periods_max", int(counts.max()))
    report("transistor_count_ok", count_ok)
    report("transistor_fine_mean_shift", float(np.mean([row["fine"] for row in trace])) - preset_code)
    report("transistor_correction_ok", int(sign == 1))
    report("transistor_power_mw", power * 1e3)
    report("transistor_cpu_s", run["cpu_s"])
    return count_ok and sign == 1, power


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop to lock instead")
    parser.add_argument("--folder", default=None)
    options = parser.parse_args()
    whole = options.whole or float(os.environ.get("SIGNOFF_WHOLE", "0")) != 0
    here = spicerun.corner()
    vdd = here["vdd"]
    n = int(round(float(os.environ.get("SIGNOFF_N", "24"))))
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/loop/{here['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = cpu_seconds()

    def report(name, value):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    fit = corner_fit(folder, n)
    fit.save(folder / "fit.json")
    setup = presets(fit)
    setup["ref_buffer_delay"] = reference_delay(setup, folder, vdd)
    report("preset_coarse", setup["coarse"])
    report("preset_fine", setup["fine"])
    report("preset_fraction_eighths", setup["fraction"])
    report("preset_k", setup["k"])
    report("tdc_lsb_ps", setup["lsb"] * 1e12)
    report("ref_buffer_delay_ps", setup["ref_buffer_delay"] * 1e12)
    report("presets_cpu_s", cpu_seconds() - start_cpu)

    if whole:
        run = transistor_run(setup, folder, vdd, WHOLE_RUN_CYCLES, START_ERROR, "whole")
        lock_levels = np.interp(run["starts"] + 0.75 * T_REF, run["time"], run["lock"]) > vdd / 2
        locked, worst = lock_verdict(run["starts"], run["errors"], lock_levels, setup["lsb"])
        report("whole_initial_error_ps", run["errors"][0] * 1e12)
        report("whole_final_error_ps", run["errors"][-1] * 1e12)
        report("whole_worst_lock_error_lsb", worst / setup["lsb"])
        report("whole_freq_error_ppm", frequency_error_ppm(run["fb_edges"], run["ref_edges"]))
        report("whole_cpu_s", run["cpu_s"])
        if locked:
            window = run["starts"][-LOCK_CYCLES], run["starts"][-1]
            report("power_mw", supply_power(run["time"], run["supply"], vdd, *window) * 1e3)
        report("locked", locked)
        report("cpu_s", cpu_seconds() - start_cpu)
        return

    settled_locked, runs = settling(setup, folder, vdd, report)
    transistor_ok, power = ten_cycles(setup, folder, vdd, report)
    from model import stepmetrics

    # A settling run that never leaves its start or never settles has no figure to compare; the bench
    # says so and goes on, and the two agreement rows then find no figure and fail.
    try:
        figures = stepmetrics.compare_with_model(fit, setup, [run["errors"] for run in runs])
    except ValueError as error:
        print(f"loop: no agreement figures: {error}", file=sys.stderr)
        figures = {}
    for name, value in figures.items():
        report(name, value)
    report("power_mw", power * 1e3)
    report("cpu_s", cpu_seconds() - start_cpu)
    report("locked", int(settled_locked and transistor_ok))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
