#!/usr/bin/env python3
"""Closed-loop bench: presets from the corner's block benches, then the settling run and the transistor runs."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from model import stepmetrics  # noqa: E402
from model.params import FINE_CODES, CornerFit  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
START_ERROR = 200e-12
OFFSETS_LSB = (0.0, 0.25, 0.5, 0.75)
LOCK_CYCLES = 64
LOCK_BAND_LSB = 3
FIRST_RUN_CYCLES = 112
START_TOLERANCE = 5e-12
TEN_CYCLES = 10
KNOWN_ERROR_LSB = 4
WHOLE_RUN_CYCLES = 250  # at most; the run ends LOCK_CYCLES + 2 cycles after the lock flag rises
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
    """CPU time of this process and of every child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def waves_path(folder, name):
    return Path(folder) / f"{name}_waves.txt"


def reference_delay(setup, folder, vdd):
    """The reference source's mid-swing to the TDC's start, through the pad and the reference buffer with
    its real loads."""
    deck = loopdeck.reference_deck(setup, vdd, 30e-9, ["v(ref_source)", "v(ref)"], waves_path(folder, "reference").name)
    spicerun.run(deck, folder, "reference")
    time, (source, ref) = spicerun.read_wrdata(waves_path(folder, "reference"), 2)
    driven, buffered = spicerun.crossings(time, source, vdd / 2), spicerun.crossings(time, ref, vdd / 2)
    if driven.size == 0 or buffered.size == 0:
        raise RuntimeError("reference run: no edge at the source or at the TDC's start")
    return float(buffered[0] - driven[0])


def settling_run(setup, folder, vdd, offset_lsb, samples, name=None):
    """One settling run on the bench models, started at 200 ps plus an offset, with at least `samples`
    reference cycles measured from the step on."""
    name = name or f"settling_{offset_lsb:.2f}"
    record = ["v(ref)", "v(fb)", "v(lock)"]
    error = START_ERROR + offset_lsb * setup["lsb"]
    delay = setup.get("settling_ref_delay", setup["ref_buffer_delay"])
    placement = {"at": PLACE_AT, "lead": setup["zero"] + error, "ref_delay": delay}
    stop = PLACE_AT + 1.5 * T_REF + (samples + 1) * T_REF
    # every run has its own deck, log and waves file, since the runs go side by side in one folder
    deck = loopdeck.settling_deck(setup, vdd, stop, record, placement, waves_path(folder, name).name)
    log = spicerun.run(deck, folder, name)
    time, waves = spicerun.read_wrdata(waves_path(folder, name), len(record))
    ref_edges = spicerun.crossings(time, waves[0], vdd / 2)
    fb_edges = spicerun.crossings(time, waves[1], vdd / 2)
    starts, errors = phase_errors(ref_edges, fb_edges, setup["zero"])
    if errors.size < samples:
        raise RuntimeError(f"{name}: {errors.size} measured cycles, {samples} wanted")
    np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([starts, errors]), header="t_ref_s error_s")
    lock_levels = np.interp(starts + 0.75 * T_REF, time, waves[2]) > vdd / 2
    return {"name": name, "starts": starts, "errors": errors, "lock_levels": lock_levels,
            "ref_edges": ref_edges, "fb_edges": fb_edges, "target": error, "pipeline_sample": pipeline_sample(log, name),
            "solver": spicerun.solver_counts(log)}


def pipeline_sample(log, name):
    """The error sample that the logic's pipeline holds when the first reference edge arrives."""
    found = re.findall(r"pipeline sample=(-?\d+)", log)
    if len(found) != 1:
        raise RuntimeError(f"{name}: the logic printed {len(found)} pipeline sample lines, one wanted")
    return int(found[0])


def settling_placement(setup, folder, vdd):
    """The reference buffer's delay as the settling deck itself gives it, from its first cycle.

    The settling deck steps by up to 0.3 ns around the reference edge, which delays the buffered edge
    by about 30 ps against the reference deck's reading at tt, so the start error would miss 200 ps by
    as much. One short run of the same deck measures the start and corrects the delay. It also gives
    the error sample that the logic's pipeline holds at the first edge, from which the model starts."""
    run = settling_run(setup, folder, vdd, 0.0, 1, name="placement")
    return setup["ref_buffer_delay"] + run["target"] - run["errors"][0], run["pipeline_sample"]


def transistor_run(setup, folder, vdd, cycles, error, name, hold=None):
    """The whole transistor deck from the operating point, the reference placed so the feedback edge
    comes `error` after the TDC's zero. With `hold` the run ends that long after the lock flag rises,
    and `cycles` is its most."""
    record = ["v(xtop.ref)", "v(fb)", "v(lock)", "v(xtop.ring)", "i(vsupply)"]
    placement = {"at": PLACE_AT, "lead": setup["zero"] + error, "ref_delay": setup["ref_buffer_delay"]}
    stop = PLACE_AT + 1.5 * T_REF + cycles * T_REF
    deck = loopdeck.transistor_deck(setup, vdd, stop, record, placement, waves_path(folder, name).name, hold)
    log = spicerun.run(deck, folder, name)
    time, (ref, fb, lock, ring, supply) = spicerun.read_wrdata(waves_path(folder, name), 5)
    found = re.search(r"placement fb_last (\S+) fb_period (\S+) ref_edge (\S+)", log)
    if not found:
        raise RuntimeError(f"{name}: the reference placement line is missing from the log")
    ref_edges = spicerun.crossings(time, ref, vdd / 2)
    fb_edges = spicerun.crossings(time, fb, vdd / 2)
    dco_edges = spicerun.crossings(time, ring, 0.5 * (ring.max() + ring.min()))
    starts, errors = phase_errors(ref_edges, fb_edges, setup["zero"])
    np.savetxt(Path(folder) / f"{name}_phase_error.txt", np.column_stack([starts, errors]), header="t_ref_s error_s")
    rose = re.search(r"lock rose at (\S+)", log)
    return {"time": time, "ref_edges": ref_edges, "fb_edges": fb_edges, "dco_edges": dco_edges,
            "starts": starts, "errors": errors, "lock": lock, "supply": supply, "log": log,
            "lock_rose": float(rose.group(1)) if rose else None, "solver": spicerun.solver_counts(log)}


def ten_cycles(setup, folder, vdd):
    """Ten reference cycles of the whole transistor deck, started in lock with a known error."""
    error = KNOWN_ERROR_LSB * setup["lsb"]
    run = transistor_run(setup, folder, vdd, TEN_CYCLES, error, "transistor")
    counts = periods_per_feedback(run["dco_edges"], run["fb_edges"][run["fb_edges"] > 20e-9])
    count_ok = int(counts.size >= TEN_CYCLES and np.all(counts == setup["n"]))
    trace = logic_trace(run["log"])
    if len(trace) < TEN_CYCLES - 1:
        raise RuntimeError(f"transistor run: the logic printed {len(trace)} cycle lines")
    preset_code = setup["fine"] + setup["fraction"] / 8
    sign = correction_sign(preset_code, [row["fine"] for row in trace], run["errors"][0])
    start, stop = run["ref_edges"][0], run["ref_edges"][-1]
    power = supply_power(run["time"], run["supply"], vdd, start, stop)
    figures = {
        "transistor_initial_error_ps": run["errors"][0] * 1e12,
        "transistor_initial_error_lsb": run["errors"][0] / setup["lsb"],
        "transistor_final_error_ps": run["errors"][-1] * 1e12,
        "transistor_periods_min": int(counts.min()),
        "transistor_periods_max": int(counts.max()),
        "transistor_count_ok": count_ok,
        "transistor_fine_mean_shift": float(np.mean([row["fine"] for row in trace])) - preset_code,
        "transistor_correction_ok": int(sign == 1),
        "transistor_power_mw": power * 1e3,
        **{f"transistor_{key}": value for key, value in run["solver"].items()},
    }
    return {"name": "transistor", "figures": figures, "ok": bool(count_ok and sign == 1), "power": power}


# SIDE BY SIDE
def timed(function, *args):
    """A run in a worker process: its result or its error, and the CPU time of the worker and its ngspice."""
    start = cpu_seconds()
    try:
        result, failure = function(*args), None
    except Exception as error:
        result, failure = None, f"{type(error).__name__}: {error}"
    return result, failure, cpu_seconds() - start


def side_by_side(tasks):
    """Every task in a process of its own, all at once. Returns (result, failure, cpu_s) for each task
    in order once all have ended; a worker that dies gives a failure and no CPU time."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(tasks), mp_context=context) as pool:
        futures = [pool.submit(timed, function, *args) for _, function, args in tasks]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except Exception as error:
                outcomes.append((None, f"worker died: {type(error).__name__}: {error}", None))
    return outcomes


def settling_setup_record(fit, setup, stop, names):
    """What the settling runs started from, for make model to run the model from the same point."""
    keys = ("n", "m", "coarse", "fine", "fraction", "trim", "k", "k_code", "lsb", "zero", "ref_buffer_delay",
            "settling_ref_delay", "pipeline_sample", "start_error_s", "offsets_lsb", "stop_cycle")
    return {"corner": fit.corner, **{key: setup[key] for key in keys}, "runs": [f"{name}.txt" for name in names],
            "model_undershoot_cycle": stop - stepmetrics.MARGIN_CYCLES, "fit": dataclasses.asdict(fit)}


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
    start_cpu, start_wall = cpu_seconds(), time.monotonic()

    def report(name, value):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    # PRESETS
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

    if whole:
        report("presets_cpu_s", cpu_seconds() - start_cpu)
        start = cpu_seconds()
        run = transistor_run(setup, folder, vdd, WHOLE_RUN_CYCLES, START_ERROR, "whole",
                             hold=(LOCK_CYCLES + 2) * T_REF)
        lock_levels = np.interp(run["starts"] + 0.75 * T_REF, run["time"], run["lock"]) > vdd / 2
        locked, worst = lock_verdict(run["starts"], run["errors"], lock_levels, setup["lsb"])
        if run["lock_rose"] is not None:
            report("whole_lock_cycle", int(np.searchsorted(run["starts"], run["lock_rose"])))
        else:
            print("# the lock flag did not rise within the run", flush=True)
        report("whole_cycles", len(run["errors"]))
        report("whole_initial_error_ps", run["errors"][0] * 1e12)
        report("whole_final_error_ps", run["errors"][-1] * 1e12)
        report("whole_worst_lock_error_lsb", worst / setup["lsb"])
        report("whole_freq_error_ppm", frequency_error_ppm(run["fb_edges"], run["ref_edges"]))
        report("whole_cpu_s", cpu_seconds() - start)
        for key, value in run["solver"].items():
            report(f"whole_{key}", value)
        if locked:
            window = run["starts"][-LOCK_CYCLES], run["starts"][-1]
            report("power_mw", supply_power(run["time"], run["supply"], vdd, *window) * 1e3)
        report("locked", locked)
        report("cpu_s", cpu_seconds() - start_cpu)
        return

    # PLACEMENT AND THE MODEL'S STOP CYCLE
    setup["settling_ref_delay"], setup["pipeline_sample"] = settling_placement(setup, folder, vdd)
    setup["k_code"] = round(setup["k"] * 256)
    setup["start_error_s"] = START_ERROR
    setup["offsets_lsb"] = list(OFFSETS_LSB)
    stop = stepmetrics.plan_stop(fit, setup)
    setup["stop_cycle"] = stop
    report("settling_ref_delay_ps", setup["settling_ref_delay"] * 1e12)
    report("pipeline_sample", setup["pipeline_sample"])
    report("model_undershoot_cycle", stop - stepmetrics.MARGIN_CYCLES)
    report("offset_run_stop_cycle", stop)
    report("presets_cpu_s", cpu_seconds() - start_cpu)
    report("presets_wall_s", time.monotonic() - start_wall)
    names = [f"settling_{offset:.2f}" for offset in OFFSETS_LSB]
    (folder / "settling_setup.json").write_text(
        json.dumps(settling_setup_record(fit, setup, stop, names), indent=1) + "\n")

    # SETTLING RUNS AND TEN TRANSISTOR CYCLES, SIDE BY SIDE
    # The first settling run goes on to the lock verdict; the others stop at the model's stop cycle.
    tasks = [("settling_run0", settling_run, (setup, folder, vdd, OFFSETS_LSB[0], max(FIRST_RUN_CYCLES, stop + 1)))]
    tasks += [(f"settling_run{index}", settling_run, (setup, folder, vdd, OFFSETS_LSB[index], stop + 1))
              for index in range(1, len(OFFSETS_LSB))]
    tasks += [("transistor", ten_cycles, (setup, folder, vdd))]
    runs_wall = time.monotonic()
    outcomes = side_by_side(tasks)
    report("runs_wall_s", time.monotonic() - runs_wall)
    failures = []
    for (name, _, _), (_, failure, cpu_s) in zip(tasks, outcomes):
        if cpu_s is not None:
            report(f"{name}_cpu_s", cpu_s)
        if failure:
            failures.append(f"{name}: {failure}")
    report("runs_cpu_s", sum(cpu_s for _, _, cpu_s in outcomes if cpu_s is not None))
    if failures:
        for failure in failures:
            print(f"loop: run failed: {failure}", file=sys.stderr, flush=True)
        raise RuntimeError(f"{len(failures)} of {len(tasks)} runs failed")
    runs = [result for result, _, _ in outcomes[:len(OFFSETS_LSB)]]
    transistor = outcomes[-1][0]

    # SETTLING FIGURES AND LOCK
    first = runs[0]
    locked, worst = lock_verdict(first["starts"], first["errors"], first["lock_levels"], setup["lsb"])
    report("settling_initial_error_ps", first["errors"][0] * 1e12)
    report("settling_final_error_ps", first["errors"][-1] * 1e12)
    report("settling_lock_mean_error_ps", float(np.mean(first["errors"][-LOCK_CYCLES:])) * 1e12)
    report("settling_worst_lock_error_lsb", worst / setup["lsb"])
    report("settling_freq_error_ppm", frequency_error_ppm(first["fb_edges"], first["ref_edges"]))
    report("settling_locked", locked)
    for index, run in enumerate(runs):
        report(f"settling_run{index}_start_miss_ps", (run["errors"][0] - run["target"]) * 1e12)
    for index, run in enumerate(runs):
        for key, value in run["solver"].items():
            report(f"settling_run{index}_{key}", value)
    for name, value in transistor["figures"].items():
        report(name, value)

    # AGREEMENT WITH THE MODEL
    problems = [f"{run['name']}: started {run['errors'][0] * 1e12:.1f} ps against {run['target'] * 1e12:.1f} ps; "
                "the reference placement is off" for run in runs if abs(run["errors"][0] - run["target"]) > START_TOLERANCE]
    problems += [f"{run['name']}: the logic's pipeline held the error {run['pipeline_sample']} at the first edge, "
                 f"the model started from {setup['pipeline_sample']}" for run in runs
                 if run["pipeline_sample"] != setup["pipeline_sample"]]
    try:
        comparison = stepmetrics.compare_with_model(fit, setup, [run["errors"] for run in runs])
        print("\n".join(stepmetrics.comparison_lines(comparison, OFFSETS_LSB)), flush=True)
    except ValueError as error:
        problems.append(f"no agreement figures: {error}")
    report("power_mw", transistor["power"] * 1e3)
    report("locked", int(locked and transistor["ok"]))
    report("cpu_s", cpu_seconds() - start_cpu)
    report("wall_s", time.monotonic() - start_wall)
    if problems:
        raise RuntimeError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
