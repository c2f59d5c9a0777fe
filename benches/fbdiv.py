#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import tdc  # noqa: E402

MODULI = (8, 10, 12)
NOMINAL_HZ = 600e6             # fbtap from a 1.2 GHz DCO
MARGIN_HZ = 750e6
SETTLE_PERIODS = 2             # output periods left out after each start from the operating point
COUNT_PERIODS = 3
REFERENCE_CYCLES = 3           # whole reference cycles for the refbuf power
PROBES = ["v(fbtap)", "v(xfbdiv.c1)", "v(xfbdiv.c2)", "v(stop)", "v(ref_in)", "v(start)", "v(clk_logic)", "i(vdd_ref)"]


class MeasurementError(ValueError):
    pass


# DECK
def clock_source(vdd, frequency):
    period = 1 / frequency
    return f"pulse(0 {vdd} 1n {tdc.TAP_EDGE:g} {tdc.TAP_EDGE:g} {period / 2 - tdc.TAP_EDGE:.6e} {period:.6e})"


def modulus_levels(vdd, m):
    """m[2:0] for a modulus of 8 to 15; m[3] is not wired in fbdiv."""
    if not 8 <= m <= 15:
        raise ValueError(f"fbdiv divides by 8 to 15, not {m}")
    return [vdd if (m - 8) >> bit & 1 else 0 for bit in (2, 1, 0)]


def runs_plan(cases):
    """Length of each transient: settling and counted output periods, and whole reference cycles when the
    reference runs. A case is (modulus, input frequency, reference running, periods counted)."""
    plan = []
    for m, frequency, reference, count in cases:
        length = (SETTLE_PERIODS + count + 1) * m / frequency + 1e-9
        if reference:
            length = max(length, (REFERENCE_CYCLES + 1) * tdc.PERIOD + 3e-9)
        plan.append((m, frequency, reference, count, length))
    return plan


def device(nodes, kind, width):
    """A kit transistor with the junction areas that the kit's schematic symbols give one finger."""
    return (f"{nodes} sky130_fd_pr__{kind}_01v8 L=0.15 W={width} ad={width * 0.29:.4f} as={width * 0.29:.4f} "
            f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")


def stop_input_lines(vdd):
    """fb's load in the period runs: a copy of the TDC's stop input (its first inverter and the clock
    driver's gates) and the logic's input cell, so these cases run without the TDC's 470 devices."""
    lines = spicerun.header_lines(["div23"])
    lines += [f".include {spicerun.ROOT / 'spice/fbdiv.spice'}"]
    lines += spicerun.kit_cells([tdc.LOGIC_INPUT], lines)
    return lines + [
        f"vdd vdd 0 {vdd}",
        device("xstop_p stopb stop vdd vdd", "pfet", 1.68),
        device("xstop_n stopb stop 0 0", "nfet", 0.84),
        device("xclock_p ck stopb vdd vdd", "pfet", 6.72),
        device("xclock_n ck stopb 0 0", "nfet", 3.36),
        "cclock ck 0 80f",
        f"xlogic_fb stop 0 0 vdd vdd fb_logic {tdc.LOGIC_INPUT}",
    ]


def deck(vdd, cases, whole=True):
    """With whole, fb drives the TDC and the reference runs through refbuf; otherwise fb drives a copy
    of the TDC's stop input and only the divider's periods and delays are read."""
    stop_source = [
        "* fbtap comes from the output buffer's tap inverter. The buffer itself is left out: with I",
        "* and Q switching its eight stages at 600 MHz it costs about 150 CPU-seconds a case.",
        f"vtap tap_source 0 {clock_source(vdd, cases[0][1])}",
        f"rtap tap_source fbtap {tdc.TAP_OHMS}",
        "vm3 m3 0 0",
        *(f"vm{bit} m{bit} 0 pwl(0 0 0.3n 0 0.5n 0)" for bit in (2, 1, 0)),
        "xfbdiv vdd 0 fbtap m3 m2 m1 m0 stop fbdiv",
    ]
    if whole:
        lines = ["Feedback divider and reference buffer timing"] + tdc.bench_lines(vdd, stop_source)
    else:
        lines = ["Feedback divider at its margin frequency"] + stop_input_lines(vdd) + stop_source
    probes = PROBES if whole else PROBES[:4]
    lines += ["", ".control", "set num_threads=1", "option reltol=1e-3 trtol=1"]
    for index, (m, frequency, reference, _, length) in enumerate(runs_plan(cases)):
        # The operating point is found at M = 8 and the modulus set before the clock starts: with
        # m[2] high the divider's DC solution does not converge.
        lines += [f"alter @vm{bit}[pwl] = [ 0 0 3e-10 0 5e-10 {level} ]" for bit, level in zip((2, 1, 0), modulus_levels(vdd, m))]
        lines.append(f"alter @vtap[pulse] = [ {' '.join(clock_source(vdd, frequency)[6:-1].split())} ]")
        if whole:
            # the reference is held low where a case does not need it, which saves the TDC's line events
            pulse = tdc.reference_source(vdd if reference else 0, 2e-9)
            lines.append(f"alter @vref[pulse] = [ {' '.join(pulse[6:-1].split())} ]")
        lines += [f"tran 10p {length:.6e} 0 0.2n", f"wrdata case{index}.txt " + " ".join(probes)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def edges(time, voltage, level, rising=True):
    found = spicerun.crossings(time, voltage, level, rising)
    if found.size == 0:
        raise MeasurementError("a waveform has no edge")
    return found


def counts(clock, output):
    """Input edges in each output period (from one output edge to the next)."""
    clock, output = np.asarray(clock, float), np.asarray(output, float)
    if output.size < 2:
        raise MeasurementError("fewer than two output edges")
    return np.array([np.count_nonzero((clock > start) & (clock <= end)) for start, end in zip(output[:-1], output[1:])])


def cause(effect, candidates):
    """The last candidate edge before each effect edge."""
    candidates = np.asarray(candidates, float)
    found = []
    for edge in np.atleast_1d(effect):
        before = candidates[candidates < edge]
        if before.size == 0:
            raise MeasurementError("an edge has no earlier edge to come from")
        found.append(before[-1])
    return np.array(found)


def chain_delay(fbtap, first, second, output):
    """fbtap to output through the ripple of the three cells: each output edge is traced back to the
    first cell's clock edge that started it, so a delay longer than one input period is read right."""
    return np.asarray(output, float) - cause(cause(cause(output, second), first), fbtap)


def reference_delays(time, pad, start, clock, vdd):
    """ref_in rising to the TDC start, and ref_in falling to the logic clock's rising edge."""
    level = vdd / 2
    rises, falls = edges(time, pad, level), edges(time, pad, level, False)
    start_delay = edges(time, start, level) - cause(edges(time, start, level), rises)
    clock_delay = edges(time, clock, level) - cause(edges(time, clock, level), falls)
    return float(np.mean(start_delay)), float(np.mean(clock_delay))


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop]; the source current is negative when it delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the power window is outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(values, grid) / (stop - start))


def read_case(folder, index, m, frequency, reference, count, vdd, whole=True):
    time, waves = spicerun.read_wrdata(Path(folder) / f"case{index}.txt", len(PROBES) if whole else 4)
    fbtap, first, second, output = waves[:4]
    level = vdd / 2
    clock_edges, output_edges = edges(time, fbtap, level), edges(time, output, level)
    kept = output_edges[SETTLE_PERIODS:]
    if kept.size < count + 1:
        raise MeasurementError(f"M = {m} at {frequency / 1e6:.0f} MHz: {kept.size} output edges after settling")
    periods = counts(clock_edges, kept[:count + 1])
    result = {"m": m, "frequency_hz": frequency, "counts": periods.tolist(), "count_ok": bool(np.all(periods == m)),
              "fb_delay_s": float(np.mean(chain_delay(clock_edges, edges(time, first, level), edges(time, second, level), kept)))}
    if reference:
        pad, start, clock, current = waves[4:]
        result["ref_delay_s"], result["clock_delay_s"] = reference_delays(time, pad, start, clock, vdd)
        first_edge = edges(time, pad, level)[0] - tdc.REF_EDGE
        result["refbuf_power_w"] = average_power(time, current, vdd, first_edge, first_edge + REFERENCE_CYCLES * tdc.PERIOD)
    return result


def simulate(folder, cases, name, whole=True):
    vdd = spicerun.corner()["vdd"]
    if not whole and any(reference for _, _, reference, _ in cases):
        raise ValueError("the reference runs only with the whole TDC as fb's load")
    folder = Path(folder) / name
    spicerun.run(deck(vdd, cases, whole), folder, name)
    return [read_case(folder, index, m, frequency, reference, count, vdd, whole)
            for index, (m, frequency, reference, count, _) in enumerate(runs_plan(cases))]


def timing(folder, m, frequency=NOMINAL_HZ):
    """One modulus at one input frequency, with the reference running."""
    return simulate(folder, [(m, frequency, True, COUNT_PERIODS)], f"fbdiv_m{m}")[0]


def characterise(folder):
    # N = 24 with the whole TDC and the reference, then every modulus at both rates into a copy of the
    # TDC's stop input; the M = 12 delay from both shows that the copy loads fb like the TDC.
    whole = simulate(folder, [(MODULI[-1], NOMINAL_HZ, True, COUNT_PERIODS)], "whole")[0]
    periods = simulate(folder, [(m, frequency, False, COUNT_PERIODS) for frequency in (NOMINAL_HZ, MARGIN_HZ) for m in MODULI],
                       "periods", whole=False)
    nominal = {case["m"]: case["fb_delay_s"] for case in periods if case["frequency_hz"] == NOMINAL_HZ}
    return {
        "count_ok": whole["count_ok"] and all(case["count_ok"] for case in periods),
        "cases": [whole, *periods],
        "fb_delay_s": whole["fb_delay_s"],
        "fb_delay_by_m_s": nominal,
        "copy_error_s": nominal[MODULI[-1]] - whole["fb_delay_s"],
        "ref_delay_s": whole["ref_delay_s"],
        "clock_delay_s": whole["clock_delay_s"],
        "refbuf_power_w": whole["refbuf_power_w"],
    }


def main():
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/fbdiv" / spicerun.corner()["name"]
    result = characterise(folder)
    print(f"count_ok = {int(result['count_ok'])}")
    print(f"wrong_periods = {sum(np.count_nonzero(np.array(case['counts']) != case['m']) for case in result['cases'])}")
    print(f"fb_delay_ps = {result['fb_delay_s'] * 1e12:.2f}")
    for m, value in result["fb_delay_by_m_s"].items():
        print(f"fb_delay_m{m}_ps = {value * 1e12:.2f}")
    print(f"copy_error_ps = {result['copy_error_s'] * 1e12:.2f}")
    print(f"ref_delay_ps = {result['ref_delay_s'] * 1e12:.2f}")
    print(f"clock_delay_ps = {result['clock_delay_s'] * 1e12:.2f}")
    print(f"refbuf_power_uw = {result['refbuf_power_w'] * 1e6:.2f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    main()
