#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

# RUNS
# en rises at EN_AT_S with the supply up; the supply ramps from zero with en high, fast (a power switch,
# about as fast as the bias settles) and slow (several times the bias's settling time, so the bias
# follows it quasi-statically as it would a board supply of 100 us or more, whose ring cycles would cost
# about an hour of CPU).
EN_AT_S = 20e-9
FAST_RAMP_S = 200e-9
SLOW_RAMP_S = 1e-6
TAIL_S = 250e-9
STEPS_PER_CYCLE = 50
LONGEST_STEP = 12e-12  # longer steps beat with the ring's period at ff
WINDOW_CYCLES = 8
BAND = dco.NOMINAL_STEP  # one fine step, the settling band
AGREE = 2e-3  # every run ends at the same operating point


class StartupError(RuntimeError):
    pass


# MEASUREMENT

def settle_time(edges, trigger, cycles=WINDOW_CYCLES, band=BAND, tolerance=dco.SETTLE_TOLERANCE):
    """Settled frequency and the time from `trigger` to the end of the last window outside `band` of it.

    The final frequency is the mean of the last two windows, which must agree within `tolerance`.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges > trigger]
    final = dco.settled_frequency(edges, cycles, tolerance)
    starts = np.arange(0, edges.size - cycles, cycles)
    ends = edges[starts + cycles]
    hz = cycles / (ends - edges[starts])
    outside = np.nonzero(np.abs(hz / final - 1) > band)[0]
    if outside.size == 0:
        return final, 0.0
    return final, float(ends[outside[-1]] - trigger)


def lag(t, delay, tau):
    return np.where(t > delay, 1 - np.exp(-(t - delay) / tau), 0.0)


def fit_lag(centres, hz, final, trigger):
    """delay and tau of f(t) = final (1 - exp(-(t - delay)/tau)), t from the trigger, by least squares."""
    t = np.asarray(centres, float) - trigger
    y = np.asarray(hz, float) / final
    if t.size < 3 or not np.all(np.isfinite(y)):
        raise StartupError("too few windows to fit the start-up lag")
    guess = (max(t[0] - 20e-9, 0.0), 20e-9)
    (delay, tau), _ = curve_fit(lag, t, y, p0=guess, bounds=([0.0, 1e-10], [t[-1], 1e-5]), maxfev=5000)
    return float(delay), float(tau)


# DECK

def deck(case, codes, corner, tstop, step):
    """Bias, DAC, ring and splitter from zero current. The bias has a supply source of its own (the same
    node voltage) so its current can be read."""
    vdd = corner["vdd"]
    coarse, fine = codes
    level = {1: "one", 0: "zero"}
    code = " ".join(level[b] for b in dco.bits(coarse, dco.COARSE_BITS) + dco.bits(fine, dco.FINE_BITS))
    if case == "en":
        supply = f"{vdd}"
        enable = f"pwl(0 {vdd} {EN_AT_S:g} {vdd} {EN_AT_S + 50e-12:g} 0)"
    else:
        ramp = FAST_RAMP_S if case == "fast" else SLOW_RAMP_S
        supply = f"pwl(0 0 {EN_AT_S:g} 0 {EN_AT_S + ramp:g} {vdd})"
        enable = "0"
    lines = [f"* bias start-up, {case}", *spicerun.header_lines(["bias", "dco_dac", "dco_ring", "splitter"]),
             ".options klu trtol=2"]
    lines += spicerun.kit_cells(["sky130_fd_sc_hd__inv_1"], lines)
    lines += ["vss vss 0 0", f"vdd vdd 0 {supply}", f"vbias vddb 0 {supply}", f"ven en_in 0 {enable}",
              "xen en_in vss vss vdd vdd en sky130_fd_sc_hd__inv_1",
              "xone vss vss vss vdd vdd one sky130_fd_sc_hd__inv_1",
              "xzero vdd vss vss vdd vdd zero sky130_fd_sc_hd__inv_1",
              "xbias vddb vss en pbias bias",
              f"xdac vdd vss pbias {code} vtop dco_dac",
              "xring vtop vss en ring dco_ring",
              "xsplit vdd vss vtop ring ck ckb splitter"]

    # the disabled state, so the solver does not wander onto the resistor model's high-voltage branch
    if case == "en":
        lines.append(f".nodeset v(pbias)={vdd:g} v(xbias.b)=0 v(xbias.a)=0")
    record = "v(ck) v(vdd) v(xbias.s) v(xbias.k) i(vbias)"
    lines += [f".tran {step:.4g} {tstop:.4g} 0 {step:.4g}", ".control", "set num_threads=1", f"save {record}", "run",
              "set wr_singlescale", f"wrdata {case}.txt {record}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(case, codes, corner, folder, expected_hz):
    """One start-up run: trigger time, settled frequency, settling time, windows and end state."""
    trigger = EN_AT_S + {"en": 0.0, "fast": FAST_RAMP_S, "slow": SLOW_RAMP_S}[case]
    tail = TAIL_S
    for attempt in range(2):
        step = min(1 / (STEPS_PER_CYCLE * 1.3 * expected_hz), LONGEST_STEP)
        spicerun.run(deck(case, codes, corner, trigger + tail, step),
                     folder, f"{case}{'_longer' if attempt else ''}")
        data = np.loadtxt(Path(folder) / f"{case}.txt")
        if data.ndim != 2 or data.shape[1] != 6:
            raise StartupError(f"{case}.txt holds {data.shape}, expected 6 columns")
        t = data[:, 0]
        edges = spicerun.crossings(t, data[:, 1], corner["vdd"] / 2)
        try:
            final, settle = settle_time(edges, trigger)
            break
        except dco.NotSettled:
            if attempt:
                raise
            tail *= 2
    centres, hz = dco.windows(edges[edges > (EN_AT_S if case == "en" else trigger)], WINDOW_CYCLES)
    end = t >= t[-1] - 20e-9
    before = t < EN_AT_S
    return {"trigger": trigger, "final": final, "settle": settle, "centres": centres, "hz": hz,
            "s": float(data[end, 3].mean()), "k": float(data[end, 4].mean()),
            "bias_a": float(-data[end, 5].mean()), "off_a": float(-data[before, 5].mean()) if case == "en" else None}


def probe_codes(folder, corner):
    """The code for about 1.2 GHz, from the DCO bench's frequency model fitted at this corner."""
    model = dco.calibrate(Path(folder), corner)
    best = min(((c, f) for c in range(dco.COARSE_TOP + 1) for f in (64, 128, 192)),
               key=lambda p: abs(dco.model_hz(*p, model) - dco.TARGET_HZ))
    return best, dco.model_hz(*best, model)


def table_codes(low_hz, high_hz):
    """The code for about 1.2 GHz from a band table (fine 0 and fine 255 of each coarse code), on the same
    grid as probe_codes."""
    if len(low_hz) != dco.COARSE_TOP + 1 or len(high_hz) != len(low_hz):
        raise StartupError(f"a band table needs {dco.COARSE_TOP + 1} low and high frequencies")

    def hz(coarse, fine):
        return low_hz[coarse] + (high_hz[coarse] - low_hz[coarse]) * fine / dco.FINE_TOP

    best = min(((c, f) for c in range(dco.COARSE_TOP + 1) for f in (64, 128, 192)),
               key=lambda p: abs(hz(*p) - dco.TARGET_HZ))
    return best, hz(*best)


def startup(folder, bands=None):
    """Start-up of the DCO after en at the corner in force, measured afresh in `folder`.

    Keys: settle_s (en to within one fine step of the final frequency), delay_s and tau_s (a fit of
    f(t) = f_final (1 - exp(-(t - delay)/tau)), t from en), f_final_hz, coarse, fine.
    With bands, a (low_hz, high_hz) band table measured at this corner, the code comes from the table
    and the calibration runs are left out.
    """
    folder = Path(folder)
    corner = spicerun.corner()
    if bands is None:
        codes, expected = probe_codes(folder / "probe", corner)
    else:
        codes, expected = table_codes(*bands)
    found = run_case("en", codes, corner, folder, expected)
    delay, tau = fit_lag(found["centres"], found["hz"], found["final"], found["trigger"])
    return {"settle_s": found["settle"], "delay_s": delay, "tau_s": tau, "f_final_hz": float(found["final"]),
            "coarse": codes[0], "fine": codes[1]}


def main():
    start = time.process_time()
    corner = spicerun.corner()
    out = Path(os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/bias" / corner["name"])
    out.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    codes, expected = probe_codes(out / "probe", corner)
    runs = {}
    for case in ("en", "fast", "slow"):
        try:
            runs[case] = run_case(case, codes, corner, out, expected)
        except dco.MeasurementError as error:
            print("starts = 0")
            raise StartupError(f"{case}: no settled oscillation ({error})") from error
    delay, tau = fit_lag(runs["en"]["centres"], runs["en"]["hz"], runs["en"]["final"], runs["en"]["trigger"])

    reference = runs["en"]["final"]
    released = all(r["s"] < 0.1 * vdd and r["k"] > 0.9 * vdd for r in runs.values())
    agree = all(abs(r["final"] / reference - 1) < AGREE for r in runs.values())
    print(f"coarse = {codes[0]}")
    print(f"fine = {codes[1]}")
    print(f"f_mhz = {reference / 1e6:.3f}")
    for case, found in runs.items():
        print(f"settle_{case}_ns = {found['settle'] * 1e9:.1f}")
    print(f"settle_ns = {max(r['settle'] for r in runs.values()) * 1e9:.1f}")
    print(f"delay_ns = {delay * 1e9:.1f}")
    print(f"tau_ns = {tau * 1e9:.1f}")
    print(f"bias_ua = {runs['en']['bias_a'] * 1e6:.1f}")
    print(f"off_ua = {runs['en']['off_a'] * 1e6:.4f}")
    print(f"kick_off = {int(released)}")
    print(f"starts = {int(released and agree)}")
    print(f"cpu_s = {time.process_time() - start + dco.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
