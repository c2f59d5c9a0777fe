#!/usr/bin/env python3
import argparse
import dataclasses
import json
import os
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model import fit as fitting  # noqa: E402
from model import coldstart, noise, params, stepmetrics, timedomain, zdomain  # noqa: E402
from model.params import CornerFit  # noqa: E402

RATIOS = (16, 20, 24)
JITTER_RATIO = 24
STEP_TABLE_CYCLES = 80
BANDWIDTH_LIMITS_HZ = zdomain.BANDWIDTH_LIMITS_HZ
GAIN_ERRORS = {"m40": -0.40, "p35": 0.35}   # K read by GAIN against the plant's

# The pipeline check starts three codes above the bottom with a large kp, so the first run of
# -7 errors holds the code at 0 while the residue and the integrator go on.
PIPELINE_PRESET = {"coarse": 16, "fine": 3, "fraction": 5, "k_code": 40}
PIPELINE_LEAST = 120    # updates that the check must compare
COLD_START_INPUTS = {"divider_low_hz", "divider_high_hz", "bias_delay_s", "bias_tau_s"}
# The feedback divider's bench is left out: its delays only move the phase at which the cold start
# finds the reference, which the loop absorbs, and it costs about three CPU-minutes.
COLD_START_PARTS = ("dco", "tdc", "divider", "bias")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# LOOP COEFFICIENTS AT EACH N

def coefficients(fit, folder):
    """Operating point at each N: codes and coefficients from the RTL's cold start."""
    points, starts = {}, {}
    for n in RATIOS:
        result = coldstart.cold_start(dataclasses.replace(fit, n=n), folder / f"cold_start_{n}")
        check_scaling(result)
        starts[n] = result
        points[n] = timedomain.operating_point(fit, n, coarse=int(result["coarse"]), fine=int(result["fine_code"]),
                                               k_code=int(result["k_code"]), kp=int(result["kp_raw"]),
                                               ki=int(result["ki_raw"]))
    return points, starts


def check_scaling(result):
    """Refuse a cold start whose kp and ki are not the model's scaling of its K and coefficient registers."""
    expected = zdomain.rtl_coefficients(int(result["k_code"]), int(result["alpha_code"]), int(result["beta_code"]))
    found = (int(result["kp_raw"]), int(result["ki_raw"]))
    if found != expected:
        raise ValueError(f"the logic holds kp, ki = {found} for K x 256 = {result['k_code']}, alpha {result['alpha_code']} "
                         f"and beta {result['beta_code']}, where the model's scaling gives {expected}")


def gain_error_figures(points, starts, errors=GAIN_ERRORS):
    """Bandwidth and peaking at each N with K read off by each error, from the plant's K and the
    logic's coefficient registers: {label: {n: (bandwidth_hz, peaking_db)}}."""
    return {label: {n: zdomain.figures_with_k_error(point.k_true, error, int(starts[n]["alpha_code"]),
                                                    int(starts[n]["beta_code"]), point.latency)
                    for n, point in points.items()}
            for label, error in errors.items()}


def tolerated_gain_error(points, starts):
    """The narrowest range of K error over the ratios inside which bandwidth and peaking hold."""
    ranges = [zdomain.tolerated_k_error(point.k_true, int(starts[n]["alpha_code"]), int(starts[n]["beta_code"]),
                                        point.latency)
              for n, point in points.items()]
    return max(low for low, _ in ranges), min(high for _, high in ranges)


def worst_bandwidth(bandwidths):
    """The bandwidth with the least margin to either limit."""
    low, high = BANDWIDTH_LIMITS_HZ
    return min(bandwidths, key=lambda value: min(value - low, high - value))


# LOGIC PIPELINE

def pipeline_counts(seed=1):
    """TDC counts for the pipeline check: a run at the bottom, a random middle and a run at the top."""
    rng = np.random.default_rng(seed)
    return [1] * 24 + [int(count) for count in rng.integers(2, 15, 100)] + [15] * 24


def pipeline_mismatches(point, errors, codes):
    """Updates at which the logic's fine code differs from the model's: (update, model, logic)."""
    expected = timedomain.filter_codes(point, errors)
    return [(update, model, logic) for update, (model, logic) in enumerate(zip(expected, codes)) if model != logic]


def check_pipeline(folder):
    """Run the logic on pipeline_counts() and refuse it unless every fine code is the model's."""
    preset = PIPELINE_PRESET
    point = timedomain.operating_point(params.nominal(), 24, coarse=preset["coarse"], fine=preset["fine"],
                                       k_code=preset["k_code"], fraction=preset["fraction"])
    errors, codes = coldstart.logic_codes(folder, pipeline_counts(), alpha=zdomain.ALPHA, beta=zdomain.BETA, **preset)
    if len(codes) < PIPELINE_LEAST:
        raise ValueError(f"the pipeline check compared {len(codes)} updates, {PIPELINE_LEAST} are needed")
    mismatches = pipeline_mismatches(point, errors, codes)
    if mismatches:
        raise ValueError(f"the logic's fine code differs from the model's at {len(mismatches)} of {len(codes)} updates, "
                         f"first (update, model, logic) {mismatches[0]}; the model's latency is {point.latency}")
    return len(codes)


# STEP TABLE

def read_transistor_runs(paths):
    """The loop bench's settling runs and the setup they started from (settling_setup.json beside them).

    Returns (setup, runs), the runs in the setup's order as (times, errors). Every run that the setup
    lists must be given, and nothing else."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise ValueError("no settling runs given")
    folders = {path.resolve().parent for path in paths}
    if len(folders) != 1:
        raise ValueError(f"the settling runs come from more than one folder: {', '.join(sorted(map(str, folders)))}")
    folder = folders.pop()
    record = folder / "settling_setup.json"
    if not record.is_file():
        raise ValueError(f"{record} is missing, so the runs' presets and offsets are not known")
    setup = json.loads(record.read_text())
    missing = [key for key in ("fit", "runs", "offsets_lsb", "stop_cycle", "n", "coarse", "fine", "k") if key not in setup]
    if missing:
        raise ValueError(f"{record}: no {', '.join(missing)}")
    given = {path.name for path in paths}
    if given != set(setup["runs"]):
        raise ValueError(f"{record} lists the runs {', '.join(setup['runs'])}, given {', '.join(sorted(given))}")
    runs = []
    for name in setup["runs"]:
        data = np.loadtxt(folder / name, ndmin=2)
        if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
            raise ValueError(f"{folder / name}: expected two columns of reference time and error")
        runs.append((data[:, 0], data[:, 1]))
    return setup, runs


def print_step_table(fit, transistor_paths=(), cycles=STEP_TABLE_CYCLES, prefix=""):
    """The model's four offset runs, error per cycle in ps; with the loop bench's settling runs given,
    the comparison that the agreement rows judge, from the runs' own presets, offsets and fit."""
    if transistor_paths:
        setup, transistors = read_transistor_runs(transistor_paths)
        folder = Path(transistor_paths[0]).resolve().parent
        try:
            loop_fit = CornerFit(**setup["fit"])
        except TypeError as error:
            raise ValueError(f"settling_setup.json holds no usable fit: {error}") from None
        comparison = stepmetrics.compare_with_model(loop_fit, setup, [errors for _, errors in transistors])
        coarse, fine = int(setup["coarse"]), int(setup["fine"]) + int(setup.get("fraction", 0)) / 8
        lines = [f"# settling runs read: {', '.join(str(folder / name) for name in setup['runs'])}",
                 f"# model run from {folder / 'settling_setup.json'}: corner {setup.get('corner')}, N = {setup['n']}, "
                 f"coarse {coarse}, fine {fine:g}, K register {setup.get('k_code')}, start "
                 f"{float(setup.get('start_error_s', stepmetrics.STEP_S)) * 1e12:g} ps plus "
                 f"{', '.join(f'{offset:g}' for offset in setup['offsets_lsb'])} LSB, on the loop bench's fit",
                 f"# at these codes the loop bench's fit gives {loop_fit.dco_hz(coarse, fine) / 1e6:.3f} MHz and an "
                 f"LSB of {loop_fit.tdc_lsb_s * 1e12:.2f} ps, this model run's fit {fit.dco_hz(coarse, fine) / 1e6:.3f} MHz "
                 f"and {fit.tdc_lsb_s * 1e12:.2f} ps"]
        lines += stepmetrics.comparison_lines(comparison, setup["offsets_lsb"])
        print("\n".join(prefix + line for line in lines))
        return
    point = timedomain.step_point(fit, JITTER_RATIO)
    runs = timedomain.phase_step(fit, point)
    labels = [f"+{offset:g} LSB" for offset in timedomain.STEP_OFFSETS]
    rows = ["cycle" + "".join(f"  {label:>10}" for label in labels)]
    for cycle in range(min(cycles, len(runs[0].errors_s))):
        rows.append(f"{cycle:5d}" + "".join(f"  {run.errors_s[cycle] * 1e12:10.1f}" for run in runs))
    print("\n".join(prefix + row for row in rows))


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", metavar="FOLDER", help="print the phase-step table from the fit a model run left in FOLDER")
    parser.add_argument("--transistor", nargs="*", default=(), help="transistor settling runs, one file a start offset")
    options = parser.parse_args()
    if options.step:
        print_step_table(CornerFit.load(Path(options.step) / "fit.json"), options.transistor)
        return

    corner = spicerun.corner()["name"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / f"build/model/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()

    # LOGIC PIPELINE
    compared = check_pipeline(folder / "pipeline")
    print(f"# the logic's fine code is the model's at each of {compared} updates from start_at_track")

    # FIT
    fit = fitting.fit_corner(folder / "fit", n=JITTER_RATIO, parts=COLD_START_PARTS)
    fit.save(folder / "fit.json")
    print(f"tdc_lsb_ps = {fit.tdc_lsb_s * 1e12:.2f}")
    print(f"fine_step_pct = {100 * fit.notes['fine_step']:.4f}")
    print(f"fine_step_band_pct = {100 * fit.notes['fine_step_band']:.4f}")
    print(f"fit_fine_step_tolerance_pct = {100 * fitting.fine_step_tolerance(fit):.2f}")

    # BANDWIDTH AND PEAKING
    points, starts = coefficients(fit, folder)
    bandwidths, peaks = [], []
    for n, point in points.items():
        bandwidth, peaking = zdomain.closed_loop_figures(point.k_true, point.kp / 65536, point.ki / 65536)
        bandwidths.append(bandwidth)
        peaks.append(peaking)
        print(f"k_n{n} = {point.k_true:.4f}")
        print(f"k_register_n{n} = {point.k_code}")
        print(f"bw_mhz_n{n} = {bandwidth / 1e6:.4f}")
        print(f"peaking_db_n{n} = {peaking:.3f}")
    print(f"bw_mhz = {worst_bandwidth(bandwidths) / 1e6:.4f}")
    print(f"peaking_db = {max(peaks):.3f}")
    latency = points[JITTER_RATIO].latency
    print(f"# latency from the reference edge to the DCO: {latency.proportional} cycles proportional, "
          f"{latency.integral} integral")

    # GAIN ERROR
    for label, figures in gain_error_figures(points, starts).items():
        print(f"bw_mhz_kerr_{label} = {worst_bandwidth([bandwidth for bandwidth, _ in figures.values()]) / 1e6:.4f}")
        print(f"peaking_db_kerr_{label} = {max(peaking for _, peaking in figures.values()):.3f}")
    low, high = tolerated_gain_error(points, starts)
    print(f"k_error_low_pct = {100 * low:.1f}")
    print(f"k_error_high_pct = {100 * high:.1f}")

    # PHASE STEP AND THE FIT'S UNCERTAINTY
    # A step that ends outside the band is a figure of its own (row model_step_settles), so the rows
    # after it, the jitter among them, are still measured on a plant whose step does not settle
    try:
        spread = fitting.step_sensitivity(fit, JITTER_RATIO)
    except stepmetrics.NotSettled as error:
        spread = {"not_settled": str(error)}
        print("step_settles = 0")
        print(f"# the model's phase step at N = {JITTER_RATIO}, or one of the fit's uncertainty cases, does not "
              f"settle ({error}), so the step's settling, overshoot and moves are not given")
    else:
        print("step_settles = 1")
        print(f"step_settle_ns = {spread['nominal']['settle_s'] * 1e9:.1f}")
        print(f"step_overshoot_ps = {spread['nominal']['overshoot_s'] * 1e12:.2f}")
        print(f"fit_settle_move_pct = {spread['worst_pct']['settle_s']:.2f}")
        print(f"fit_overshoot_move_pct = {spread['worst_pct']['overshoot_s']:.2f}")
    print("# phase step of the model, error in ps from the presets at N = 24")
    print_step_table(fit, prefix="# ")

    # JITTER ESTIMATE
    point = points[JITTER_RATIO]
    f_dco = point.f_preset_hz
    spectrum = noise.oscillator_spectrum(point, folder / "noise", f_dco)
    results = noise.jitter_runs(fit, point, spectrum)
    for name, result in results.items():
        if name != "total":
            print(f"jitter_{name}_ps = {result['jitter_s'] * 1e12:.3f}")
    print(f"jitter_ps = {results['total']['jitter_s'] * 1e12:.3f}")
    np.savez(folder / "phase_noise.npz", corner=corner, n=JITTER_RATIO, f_dco_hz=f_dco,
             spectrum_frequency_hz=spectrum.frequency_hz,
             **{f"free_{name}": spectrum.sources[name] for name in noise.SOURCES},
             **{f"loop_{name}_frequency_hz": result["frequency"] for name, result in results.items()},
             **{f"loop_{name}_density": result["density"] for name, result in results.items()},
             **{f"loop_{name}_jitter_s": result["jitter_s"] for name, result in results.items()})

    # COLD START
    missing = COLD_START_INPUTS & set(fit.notes["placeholders"])
    worst = max(result["time_to_lock_s"] for result in starts.values())
    if missing:
        print(f"# cold start on placeholder inputs ({', '.join(sorted(missing))}): {worst * 1e6:.2f} us, not judged")
    else:
        print(f"cold_start_us = {worst * 1e6:.3f}")
    if fit.notes["placeholders"]:
        print(f"# placeholders: {', '.join(fit.notes['placeholders'])}")

    (folder / "model.json").write_text(json.dumps({
        "points": {n: dataclasses.asdict(point) for n, point in points.items()},
        "cold_starts": starts, "step": spread, "isf": spectrum.notes,
    }, indent=1, default=float) + "\n")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, fitting.FitError, noise.NoiseError, ValueError, OSError, RuntimeError) as error:
        place = traceback.extract_tb(error.__traceback__)[-1]
        print(f"model: {error} ({Path(place.filename).name}:{place.lineno})", file=sys.stderr)
        sys.exit(1)
