import dataclasses
import importlib
import inspect
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

from model import stepmetrics, timedomain  # noqa: E402
from model.params import CornerFit  # noqa: E402

PARTS = ("dco", "tdc", "fbdiv", "divider", "bias")

# Stand-ins for benches that are not built yet; each one used is listed in the fit's notes
PLACEHOLDERS = {
    "fb_delay_s": 200e-12,     # the bench models' feedback delay
    "ref_delay_s": 0.0,
}

# The divider is searched in from two ends, and an end that locks is taken as the edge. The top end is
# the DCO's highest band or 1.5 GHz, whichever is higher, as nothing faster reaches the divider. The
# bottom end stays at the divider bench's own lowest frequency, because the DCO passes through every
# lower frequency while the bias starts up, and the cold start counts edges only inside the range.
DIVIDER_SPECIFIED_TOP_HZ = 1.5e9

# FIT UNCERTAINTY
# The model's fine step is the band table's average slope. It is trusted to 5 %, or to its
# difference from the step the DCO bench reads over 32 codes around 1.2 GHz where that is more.
# A TDC threshold is found on an 8 ps walk, so each is trusted to half of that. The DCO at the
# preset code is trusted to a tenth of a fine step.
FINE_STEP_TOLERANCE = 0.05
THRESHOLD_TOLERANCE_S = 4e-12
PRESET_TOLERANCE_STEPS = 0.1
AGREEMENT_LIMIT_PCT = 20.0


class FitError(RuntimeError):
    pass


def _bench(name):
    try:
        return importlib.import_module(name)
    except ImportError:
        return None


def _call(function, folder, **optional):
    """Call a bench function with the optional arguments it takes."""
    accepted = inspect.signature(function).parameters
    return function(folder, **{key: value for key, value in optional.items() if key in accepted})


def _seconds(result, *names):
    """The first of the names that the result holds, in seconds (keys ending _ps are converted)."""
    for name in names:
        if name in result:
            return float(result[name])
        scaled = name[:-2] + "_ps"
        if name.endswith("_s") and scaled in result:
            return float(result[scaled]) * 1e-12
    raise FitError(f"the bench result has none of {names}: {sorted(result)}")


# FIT

def fit_corner(folder, n=24, parts=PARTS):
    """Run the corner's block benches afresh in folder and collect their figures in a CornerFit.

    notes["placeholders"] lists every value that no bench gave.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    unknown = set(parts) - set(PARTS)
    if unknown or not {"dco", "tdc"} <= set(parts):
        raise FitError(f"the fit needs the dco and tdc parts and knows only {PARTS}")
    placeholders = []
    cpu = {}

    # DCO
    dco = _bench("dco")
    if dco is None or not hasattr(dco, "band_table"):
        raise FitError("benches/dco.py has no band_table(folder)")
    start = _cpu()
    table = dco.band_table(folder / "dco")
    cpu["dco"] = _cpu() - start
    low, high = [list(map(float, table[key])) for key in ("low_hz", "high_hz")]
    if len(low) != 32 or len(high) != 32 or not all(np.isfinite(low + high)):
        raise FitError("the DCO band table needs 32 finite low and high frequencies")

    # TDC
    tdc = _bench("tdc")
    start = _cpu()
    timing = tdc.characterise(folder / "tdc")
    cpu["tdc"] = _cpu() - start
    thresholds = [float(value) for value in timing["thresholds_s"]]
    if len(thresholds) != 16 or np.any(np.diff(thresholds) <= 0):
        raise FitError("the TDC needs 16 rising thresholds")

    fit = CornerFit(corner=corner, n=n, band_low_hz=low, band_high_hz=high, tdc_thresholds_s=thresholds)
    coarse, fine = timedomain.preset_codes(fit, 24)
    band_step = timedomain.fine_step_hz(fit, coarse) / fit.dco_hz(coarse, fine)
    fit.notes.update({"fine_step": float(table["fine_step"]), "fine_step_band": band_step})

    # FEEDBACK AND REFERENCE DELAYS
    fbdiv = _bench("fbdiv") if "fbdiv" in parts else None
    if fbdiv is not None and hasattr(fbdiv, "timing"):
        start = _cpu()
        delays = _call(fbdiv.timing, folder / "fbdiv", m=n // 2)
        cpu["fbdiv"] = _cpu() - start
        fit.fb_delay_s = _seconds(delays, "fb_delay_s")
        fit.ref_delay_s = _seconds(delays, "ref_delay_s")
    else:
        fit.fb_delay_s, fit.ref_delay_s = PLACEHOLDERS["fb_delay_s"], PLACEHOLDERS["ref_delay_s"]
        placeholders += ["fb_delay_s", "ref_delay_s"]

    # DIVIDER LOCK RANGE
    divider = _bench("divider") if "divider" in parts else None
    if divider is not None and hasattr(divider, "lock_range"):
        start = _cpu()
        span = (divider.LOWEST_GHZ * 1e9, max(max(high), DIVIDER_SPECIFIED_TOP_HZ))
        found = _call(divider.lock_range, folder / "divider", span_hz=span)
        cpu["divider"] = _cpu() - start
        if isinstance(found, dict):
            found = (found.get("low_hz"), found.get("high_hz"))
        fit.divider_low_hz, fit.divider_high_hz = float(found[0]), float(found[1])
        if not 0 < fit.divider_low_hz < fit.divider_high_hz:
            raise FitError(f"the divider's lock range {found} is not a range")
    else:
        placeholders += ["divider_low_hz", "divider_high_hz"]

    # BIAS START-UP
    bias = _bench("bias") if "bias" in parts else None
    if bias is not None and hasattr(bias, "startup"):
        start = _cpu()
        startup = _call(bias.startup, folder / "bias", bands=(low, high))
        cpu["bias"] = _cpu() - start
        fit.bias_delay_s = _seconds(startup, "delay_s")
        fit.bias_tau_s = _seconds(startup, "tau_s")
    else:
        placeholders += ["bias_delay_s", "bias_tau_s"]

    placeholders += ["skew_step_s", "skew_untrimmed_s", "detector_offset_s", "period_jitter_s"]
    fit.notes.update({"placeholders": placeholders, "cpu_s": cpu, "tdc_lsb_s": fit.tdc_lsb_s})
    return fit


def _cpu():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# UNCERTAINTY

def perturbed(fit, threshold_s):
    """A copy of the fit with each TDC threshold moved by its own shift."""
    copy = dataclasses.replace(fit, notes=dict(fit.notes))
    copy.tdc_thresholds_s = [value + shift for value, shift in zip(fit.tdc_thresholds_s, threshold_s)]
    return copy


def step_sensitivity(fit, n=24, seed=1, cases=8):
    """How far the fit's stated uncertainty moves the model's phase-step figures, in percent.

    The codes and the coefficients in the registers stay those of the nominal fit, as they do in
    a transistor run, and only the plant moves: the fine step pivots on the preset code, the DCO
    at the preset code moves by a tenth of a step, and the TDC thresholds move at random.
    """
    point = timedomain.step_point(fit, n)
    nominal = _figures(fit, point)
    variants = {}
    for sign, label in ((1, "+"), (-1, "-")):
        scale = 1 + sign * fine_step_tolerance(fit)
        variants["fine_step" + label] = (fit, dataclasses.replace(point, step_hz=point.step_hz * scale,
                                                                  k_true=point.k_true * scale))
        shift = sign * PRESET_TOLERANCE_STEPS * point.step_hz
        variants["preset" + label] = (fit, dataclasses.replace(point, f_preset_hz=point.f_preset_hz + shift))
    rng = np.random.default_rng(seed)
    for case in range(cases):
        moved = perturbed(fit, rng.uniform(-THRESHOLD_TOLERANCE_S, THRESHOLD_TOLERANCE_S, len(fit.tdc_thresholds_s)))
        scale = fit.tdc_lsb_s / moved.tdc_lsb_s
        variants[f"thresholds{case}"] = (moved, dataclasses.replace(point, k_true=point.k_true * scale))
    moves = {}
    for name, (variant_fit, variant_point) in variants.items():
        figures = _figures(variant_fit, variant_point)
        moves[name] = {key: stepmetrics.relative_error_pct(figures[key], nominal[key]) for key in nominal}
    worst = {key: max(move[key] for move in moves.values()) for key in nominal}
    return {"nominal": nominal, "moves": moves, "worst_pct": worst,
            "within_limit": all(value < AGREEMENT_LIMIT_PCT for value in worst.values())}


def fine_step_tolerance(fit):
    measured, band = fit.notes.get("fine_step"), fit.notes.get("fine_step_band")
    if not (measured and band):
        return FINE_STEP_TOLERANCE
    return max(FINE_STEP_TOLERANCE, abs(measured / band - 1))


def _figures(fit, point):
    runs = timedomain.phase_step(fit, point)
    figures = stepmetrics.step_figures([run.errors_s for run in runs])
    return {"settle_s": figures["settle_s"], "overshoot_s": figures["overshoot_s"]}
