"""Closed-loop bench: presets from the corner's DCO and TDC, then the whole loop from a 200 ps phase error."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
F_REF = 50e6
T_REF = 1 / F_REF
START_ERROR = 200e-12
STEPS_PER_CYCLE = 50
TRACK_CYCLES = 130
LOCK_CYCLES = 64
LOCK_BAND_LSB = 3
# Bias and DCO settle to about a fine step 300 ns after en rises
PRE_DELAY = 450e-9
PRE_RUNS = 3
PRESET_TOLERANCE = 2e-4
COSIM = ROOT / "build/rtl/thiquad_cosim"

# Logic interface, in the d_cosim vector order (MSB first)
# XSPICE reads brackets as vectors, so the deck's bus nodes are named without them
LOGIC_IN = ["rst_n", "clk_logic", "fb", "qdec"] + [f"tdc_q{k}" for k in range(15, -1, -1)]
LOGIC_OUT = (["en"] + [f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(7, -1, -1)]
             + [f"t{k}" for k in range(6, -1, -1)] + ["chop"] + [f"m{k}" for k in range(3, -1, -1)] + ["lock"])
TOP_PORTS = (["vdd", "0", "ref_in", "out_i", "out_q", "en"] + [f"c{k}" for k in range(4, -1, -1)]
             + [f"f{k}" for k in range(7, -1, -1)] + [f"t{k}" for k in range(6, -1, -1)]
             + [f"m{k}" for k in range(3, -1, -1)] + ["chop", "clk_logic", "fb"]
             + [f"tdc_q{k}" for k in range(15, -1, -1)] + ["qdec"])


# PRESETS
def choose_codes(frequency, target, bands=range(32)):
    """Coarse band whose fine range holds the target nearest its middle, and the fine code by interpolation."""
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
    fine = int(round(255 * (target - low) / (high - low)))
    return coarse, min(max(fine, 16), 239)


def loop_gain(f_minus, f_plus, span, lsb):
    """K in TDC LSB per fine code per reference cycle, from two fine codes `span` apart."""
    if not (f_plus > f_minus > 0 and span > 0 and lsb > 0):
        raise ValueError("loop gain needs two rising frequencies, a span and an LSB")
    step = (f_plus - f_minus) / span / (0.5 * (f_plus + f_minus))
    return step * T_REF / lsb, step


def presets(folder, target, models=()):
    """Codes and K from the corner's own DCO and TDC runs; bench-model blocks take their nominal values."""
    import dco
    import tdc
    setup = {"coarse": 16, "fine": 128, "fine_step": 5e-4, "lsb": 30e-12, "zero": 255e-12}
    if "dco" not in models:
        # Every fourth band at mid fine code places the target; only the bands around it get their ends.
        probes = [(coarse, 128) for coarse in (*range(0, 32, 4), 31)]
        middles = [hz for hz, _ in dco.simulate(probes, folder / "dco", "probe")[0]]
        if not np.all(np.diff(middles) > 0):
            raise ValueError("the DCO's band middles do not rise with the coarse code")
        estimate = int(round(np.interp(target, middles, [coarse for coarse, _ in probes])))
        # The bench reads the ring soon after it starts, before the bias has recovered, so it reads
        # high; the bands above the estimate are kept for the correction from the pre-run.
        around = [coarse for coarse in range(estimate - 2, estimate + 5) if 0 <= coarse <= 31]
        ends = [(coarse, fine) for coarse in around for fine in (0, 255)]
        found = dco.simulate(ends, folder / "dco", "ends", slowest=0.5 * target)[0]
        table = {point: hz for point, (hz, _) in zip(ends, found)}
        coarse, fine = choose_codes(lambda c, f: table.get((c, f), float("nan")), target, around)
        near = [(coarse, fine - 16), (coarse, fine), (coarse, fine + 16)]
        f_minus, f_mid, f_plus = [hz for hz, _ in dco.simulate(near, folder / "dco", "near", slowest=0.5 * target)[0]]
        fine = int(round(fine + 16 * (target - f_mid) / ((f_plus - f_minus) / 2)))
        _, step = loop_gain(f_minus, f_plus, 32, 1.0)
        setup.update({"coarse": coarse, "fine": fine, "fine_step": step, "f_mid": f_mid, "bands": table})
    if "tdc" not in models:
        timing = tdc.characterise(folder / "tdc")
        setup.update({"lsb": timing["lsb_s"], "zero": timing["zero_s"]})
    setup["k"] = setup["fine_step"] * T_REF / setup["lsb"]
    return setup


def corrected_codes(setup, error, target, first):
    """Codes for the target from the settled DCO's relative error: the first time by scaling the bench's
    band table, after that by the fine step alone."""
    if first:
        scale = 1 + error
        bands = sorted({coarse for coarse, _ in setup["bands"]})
        return choose_codes(lambda c, f: setup["bands"].get((c, f), float("nan")) * scale, target, bands)
    fine = int(round(setup["fine"] - error / setup["fine_step"]))
    if not 0 <= fine <= 255:
        raise RuntimeError(f"pre-run: the settled DCO needs fine code {fine}, outside the band")
    return setup["coarse"], fine


# DECK
MODEL_BLOCKS = ("refbuf", "dco", "divider", "outbuf", "fbdiv", "tdc", "quad")
OSCILLATOR = ("xbias", "xdac", "xring", "xsplit", "xskew")


def statements(text):
    """SPICE lines with their continuations joined."""
    return re.sub(r"\n\+", " ", text).split("\n")


def top_with_models(models, fit):
    """The analog top with the named blocks swapped for their bench models, for bring-up."""
    unknown = set(models) - set(MODEL_BLOCKS)
    if unknown:
        raise ValueError(f"no bench model for {sorted(unknown)}")
    swaps = {"xrefbuf": "refbuf", "xdiv": "divider", "xout": "outbuf", "xfbdiv": "fbdiv", "xtdc": "tdc"}
    extra = {"dco": f" f_base={fit['f_base']} f_fine={fit['f_fine']} f_coarse={fit['f_coarse']}",
             "fbdiv": f" modulus={fit['m']} fb_delay={fit['fb_delay']}", "tdc": f" lsb={fit['lsb']}"}
    lines = []
    for line in statements((ROOT / "spice/thiquad.spice").read_text()):
        words = line.split()
        name = words[0].lower() if words else ""
        if "dco" in models and name in OSCILLATOR:
            if name == "xbias":
                lines.append("xdco_model vdd vss en c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ckt ckbt dco_model" + extra["dco"])
            continue
        if "quad" in models and name in ("xquad", "xcomp"):
            if name == "xquad":
                lines.append("xquad_model vdd vss out_i out_q chop ref qdec quad_model")
            continue
        block = swaps.get(name)
        if block in models:
            line = " ".join(words[:-1] + [f"{words[-1]}_model"]) + extra.get(block, "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def loop_deck(setup, ref_delay, stop, record, folder, models=()):
    vdd = spicerun.corner()["vdd"]
    lines = ["* thiquad closed loop", *spicerun.header_lines()]
    top = ROOT / "spice/thiquad.spice"
    if models:
        top = folder / "thiquad_models.spice"
        top.write_text(top_with_models(models, setup))
        lines.append(f".include {ROOT / 'benches/models/bench_models.spice'}")
    lines += [f".include {path}" for path in (ROOT / "spice/fbdiv.spice", top, ROOT / "benches/spine.spice")]
    lines += spicerun.kit_cells(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"], lines)
    plusargs = " ".join(f'"+{name}={setup[name] if name != "k" else round(setup["k"] * 256)}"'
                        for name in ("coarse", "fine", "trim", "m", "k"))
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    digital_out = " ".join(f"~do_{name}" for name in LOGIC_OUT)
    lines += [
        "* SUPPLIES AND REFERENCE",
        f"vsupply vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 1n 1n 9n 20n)",
        "rref ref_source ref_in 50",
        "cpad ref_in 0 2p",
        f"vreset rst_n 0 pwl(0 0 100p 0 200p {vdd})",
        "* ANALOG TOP AND SPINE LOADS",
        "xtop " + " ".join(TOP_PORTS) + " thiquad",
        "xspine_i out_i spine",
        "xspine_q out_q spine",
        "* The divider's two latches start from a set state: with no noise in the run, a",
        "* symmetric operating point would rest at the common mode.",
        ".ic v(xtop.i)={vdd} v(xtop.ib)=0 v(xtop.q)={vdd} v(xtop.qb)=0",
        "* LOGIC",
        "abridge_in [" + " ".join(LOGIC_IN) + f"] [{digital_in}] bridge_in",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{COSIM}" {plusargs}]',
        "abridge_out [" + " ".join(f"do_{name}" for name in LOGIC_OUT) + "] ["
        + " ".join(f"da_{name}" for name in LOGIC_OUT) + "] bridge_out",
    ]
    lines += [f"xcell_{index} da_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_1"
              for index, name in enumerate(LOGIC_OUT)]
    lines += [
        ".model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p input_load=1e-15",
        "* KLU loses the operating point of this deck, so the default solver is kept",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save " + " ".join(record),
        f"tran {setup['tstep']:.4e} {stop:.6e} 0 {setup['tstep']:.4e}",
        "wrdata waves.txt " + " ".join(record),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def logic_trace(log):
    """The logic's per-cycle lines as a list of dicts of integers."""
    rows = []
    for match in re.finditer(r"cycle=\d+(?: \w+=-?\d+)+", log):
        rows.append({key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", match[0])})
    return rows


# RUNS
def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", default="", help="blocks swapped for bench models, with commas, for bring-up: " + ",".join(MODEL_BLOCKS))
    parser.add_argument("--folder", default=None)
    options = parser.parse_args()
    here = spicerun.corner()
    n = int(round(float(os.environ.get("SIGNOFF_N", "24"))))
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / f"build/loop/{here['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    target = n * F_REF
    vdd = here["vdd"]
    start_cpu = cpu_seconds()

    models = [name for name in options.models.split(",") if name]
    setup = presets(folder, target, models)
    setup.update({"f_base": target, "f_fine": setup["fine_step"] * target,
                  "f_coarse": 0.06 * target, "fb_delay": 200e-12})
    setup.update({"trim": 64, "m": n // 2, "tstep": 1 / (target * STEPS_PER_CYCLE)})
    print(f"preset_coarse = {setup['coarse']}")
    print(f"preset_fine = {setup['fine']}")
    print(f"preset_k = {setup['k']:.4f}")
    print(f"tdc_lsb_ps = {setup['lsb'] * 1e12:.2f}")

    record = ["v(xtop.ref)", "v(fb)", "v(lock)", "i(vsupply)"]

    # Pre-runs: the settled DCO at the preset codes, corrected until it sits on the target, then the
    # feedback edges before the logic acts and the reference's delay to the TDC
    stop = PRE_DELAY + 3.5 * T_REF
    for attempt in range(PRE_RUNS):
        spicerun.run(loop_deck(setup, PRE_DELAY, stop, record, folder, models), folder, "prerun")
        time, (ref_wave, fb_wave, _, _) = spicerun.read_wrdata(folder / "waves.txt", 4)
        ref_edges = spicerun.crossings(time, ref_wave, vdd / 2)
        fb_edges = spicerun.crossings(time, fb_wave, vdd / 2)
        if ref_edges.size == 0 or fb_edges.size < 4:
            raise RuntimeError("pre-run: no reference or feedback edges")
        settled = fb_edges[(fb_edges > PRE_DELAY - 5 * T_REF) & (fb_edges < ref_edges[0] + 0.5 * T_REF)]
        if settled.size < 3:
            raise RuntimeError("pre-run: too few feedback edges to measure the settled DCO")
        error = n * (settled.size - 1) / (settled[-1] - settled[0]) / target - 1
        print(f"prerun_{attempt}_error_pct = {100 * error:.3f}")
        if abs(error) < PRESET_TOLERANCE or attempt == PRE_RUNS - 1 or "dco" in models:
            break
        setup["coarse"], setup["fine"] = corrected_codes(setup, error, target, first=attempt == 0)
        print(f"prerun_{attempt}_codes = {setup['coarse']}.{setup['fine']:03d}")
    (folder / "presets.txt").write_text("".join(f"{key} = {value}\n" for key, value in setup.items()))
    ref_lag = ref_edges[0] - PRE_DELAY
    wanted = fb_edges - ref_lag - setup["zero"] - START_ERROR
    usable = wanted[(wanted <= PRE_DELAY) & (wanted >= PRE_DELAY - T_REF)]
    if usable.size == 0:
        raise RuntimeError("pre-run: no feedback edge to place the reference against")
    ref_delay = float(usable[-1])

    # Main run
    stop = ref_delay + (TRACK_CYCLES + 3) * T_REF
    log = spicerun.run(loop_deck(setup, ref_delay, stop, record, folder, models), folder, "loop")
    time, (ref_wave, fb_wave, lock_wave, supply) = spicerun.read_wrdata(folder / "waves.txt", 4)
    ref_edges = spicerun.crossings(time, ref_wave, vdd / 2)
    fb_edges = spicerun.crossings(time, fb_wave, vdd / 2)
    starts, errors = phase_errors(ref_edges, fb_edges, setup["zero"])
    np.savetxt(folder / "phase_error.txt", np.column_stack([starts, errors]), header="t_ref_s error_s")
    lock_levels = np.interp(starts + 0.75 * T_REF, time, lock_wave) > vdd / 2
    locked, worst = lock_verdict(starts, errors, lock_levels, setup["lsb"])
    window = (time >= starts[-LOCK_CYCLES]) & (time <= starts[-1] + T_REF)
    power = -vdd * np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"last_cycles_power_mw = {power * 1e3:.3f}")

    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"worst_lock_error_lsb = {worst / setup['lsb']:.3f}")
    print(f"freq_error_ppm = {frequency_error_ppm(fb_edges, ref_edges):.2f}")
    # The power row is the supply in lock, so it is given only for a locked run
    if locked:
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds() - start_cpu:.1f}")
    print(f"locked = {locked}")
    trace = logic_trace(log)
    if not trace:
        raise RuntimeError("the logic printed no cycle lines")


if __name__ == "__main__":
    main()
