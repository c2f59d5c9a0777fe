#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BITS = 16
PERIOD = 20e-9                 # reference period
PAD_OHMS = 50
PAD_FARADS = 2e-12
REF_EDGE = 1e-9
TAP_OHMS = 2000                # about the output buffer's tap inverter
TAP_EDGE = 40e-12
READ_WINDOW = (-0.5e-9, 0.5e-9)  # around the logic clock edge
RAIL_SHARE = 0.1               # a settled bit is this close to a rail, as a share of vdd

# One walk of the stop edge, wide enough for every corner's window
WALK_FIRST = -250e-12
WALK_STEP = 45e-12
WALK_CYCLES = 20
SETTLE_CYCLES = 1

# Sampler k of cells/tdc.sch compares the two rails of stage k + 3
FIRST_SAMPLED_STAGE = 3
CLOCK_NET = "ck"

LOGIC_INPUT = "sky130_fd_sc_hd__inv_1"
LOGIC_CLOCK = "sky130_fd_sc_hd__clkbuf_4"


class MeasurementError(ValueError):
    pass


# DECKS
def rails(k):
    """The rail that rises and the rail that falls at sampler k when the start edge rises."""
    stage = FIRST_SAMPLED_STAGE + k
    return (f"b{stage}", f"a{stage}") if stage % 2 == 0 else (f"a{stage}", f"b{stage}")


def reference_source(vdd, delay):
    return f"pulse(0 {vdd} {delay:.6e} {REF_EDGE:g} {REF_EDGE:g} {PERIOD / 2 - REF_EDGE:g} {PERIOD:g})"


def bench_lines(vdd, stop_source, cells=(), includes=()):
    """Reference through the pad into refbuf, stop from a divider, and the TDC with its real loads.
    refbuf has a supply of its own (vdd_ref) so that its power can be read."""
    outputs = " ".join(f"q{k}" for k in range(BITS - 1, -1, -1))
    lines = spicerun.header_lines(["refbuf", "div23", "tdc", "strongarm", *cells])
    lines += [f".include {path}" for path in (spicerun.ROOT / "spice/fbdiv.spice", *includes)]
    lines += spicerun.kit_cells([LOGIC_INPUT, LOGIC_CLOCK], lines)
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vdd_ref vdd_ref 0 {vdd}",
        "",
        "* REFERENCE THROUGH THE PAD",
        f"vref ref_source 0 {reference_source(vdd, 2e-9)}",
        f"rref ref_source ref_in {PAD_OHMS}",
        f"cpad ref_in 0 {PAD_FARADS:g}",
        "xrefbuf vdd_ref 0 ref_in start clk_logic refbuf",
        f"xlogic_clock clk_logic 0 0 vdd vdd clock_tree {LOGIC_CLOCK}",
        "* the quadrature comparator is clocked from the same net as the TDC start",
        f"vcomparator_p comparator_p 0 {vdd / 2 + 0.005:g}",
        f"vcomparator_n comparator_n 0 {vdd / 2 - 0.005:g}",
        "xcomparator vdd 0 start comparator_p comparator_n decision decisionb strongarm",
        "",
        "* STOP",
        *stop_source,
        f"xlogic_fb stop 0 0 vdd vdd fb_logic {LOGIC_INPUT}",
        "",
        "* TDC AND THE LOGIC INPUTS",
        f"xtdc vdd 0 start stop {outputs} tdc",
    ]
    lines += [f"xlogic_q{k} q{k} 0 0 vdd vdd q{k}_logic {LOGIC_INPUT}" for k in range(BITS)]
    lines += ["* wire from each output to the logic"] + [f"cwire_q{k} q{k} 0 5f" for k in range(BITS)]
    return lines


def cell_stop(vdd, walk):
    """The feedback divider's last cell dividing by three: the same output stage and load as fb, and a
    stop that falls a third of the way through the cycle, before the logic reads the code."""
    period = (PERIOD + walk) / 3
    return [
        f"vtap tap_source 0 pulse(0 {vdd} 1n {TAP_EDGE:g} {TAP_EDGE:g} {period / 2 - TAP_EDGE:.6e} {period:.6e})",
        f"rtap tap_source divider_in {TAP_OHMS}",
        "xstop vdd 0 divider_in stop vdd unused vdd div23",
    ]


def aligned_run(lines, vdd, walk, first, cycles, name):
    """Two transients in one run: the first finds the divider's first output edge from its operating
    point, the second moves the reference so that the first stop edge lands `first` after a start edge."""
    stop_period = PERIOD + walk
    length = 30e-9 + (cycles + 2) * PERIOD
    probes = ["v(ref_in)", "v(start)", "v(clk_logic)", "v(stop)"] + [f"v(q{k})" for k in range(BITS)]
    probes += [f"v(xtdc.{CLOCK_NET})"] + [f"v(xtdc.{net})" for k in range(BITS) for net in rails(k)]
    level = vdd / 2
    return lines + [
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-3 trtol=1",
        "tran 10p 30n 0 0.5n",
        f"meas tran first_start when v(start)={level:g} rise=1",
        f"meas tran first_stop when v(stop)={level:g} rise=1 td=4n",
        f"let delay = 2n + first_stop - {first:.6e} - first_start",
        "if delay < 1n",
        f"  let delay = delay + {stop_period:.6e}",
        "end",
        f"alter @vref[pulse] = [ 0 {vdd} $&delay {REF_EDGE:g} {REF_EDGE:g} {PERIOD / 2 - REF_EDGE:g} {PERIOD:g} ]",
        f"tran 10p {length:.6e} 0 0.5n",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]


def walk_deck(vdd):
    lines = ["TDC walk of the stop edge"] + bench_lines(vdd, cell_stop(vdd, WALK_STEP))
    return "\n".join(aligned_run(lines, vdd, WALK_STEP, WALK_FIRST, WALK_CYCLES, "walk")) + "\n"


# MEASUREMENT
def read_cycles(time, start, stop, clock, bits, vdd):
    """For every stop edge that a logic clock edge follows: the start and stop edge times, the bits
    that the logic clock reads, and whether any bit was off a rail or moved within the read window."""
    level = vdd / 2
    time = np.asarray(time, float)
    starts = spicerun.crossings(time, start, level)
    stops = spicerun.crossings(time, stop, level)
    reads = spicerun.crossings(time, clock, level)
    if starts.size == 0 or stops.size == 0 or reads.size == 0:
        raise MeasurementError("no start, stop or logic clock edge")
    bits = np.asarray(bits, float)
    if bits.shape != (BITS, time.size):
        raise MeasurementError(f"expected {BITS} outputs of {time.size} points")
    found = {"start": [], "stop": [], "bits": [], "fault": []}
    for edge in stops:
        later = reads[reads > edge]
        if later.size == 0 or later[0] + READ_WINDOW[-1] > time[-1]:
            break
        window = np.array([[np.interp(later[0] + offset, time, q) for q in bits] for offset in np.linspace(*READ_WINDOW, 5)])
        read = window[len(window) // 2] > level
        off_rail = np.any((window > RAIL_SHARE * vdd) & (window < (1 - RAIL_SHARE) * vdd))
        found["start"].append(starts[np.argmin(np.abs(starts - edge))])
        found["stop"].append(edge)
        found["bits"].append(read)
        found["fault"].append(bool(off_rail or np.any((window > level) != read)))
    if not found["stop"]:
        raise MeasurementError("no stop edge was followed by a logic clock edge")
    return {name: np.array(values) for name, values in found.items()}


def sample_codes(time, start, stop, clock, bits, vdd):
    """Rows of stop-minus-start delay, count read, read fault and bubbles, one a stop edge."""
    cycles = read_cycles(time, start, stop, clock, bits, vdd)
    read = cycles["bits"]
    bubbles = np.sum(read[:, 1:] & ~read[:, :-1], axis=1)
    return np.column_stack([cycles["stop"] - cycles["start"], read.sum(axis=1), cycles["fault"], bubbles]).astype(float)


def margins(time, clock, rail_pairs, starts, stops, vdd):
    """For each cycle and sampler: the time from the sampler clock edge back to the crossing of its two
    rails, the point where its comparator input changes sign."""
    clock_edges = spicerun.crossings(time, clock, vdd / 2)
    result = np.empty((len(stops), len(rail_pairs)))
    for k, (rising, falling) in enumerate(rail_pairs):
        crossings = spicerun.crossings(time, np.asarray(rising) - np.asarray(falling), 0.0)
        for i, (start, stop) in enumerate(zip(starts, stops)):
            after_start, after_stop = crossings[crossings > start], clock_edges[clock_edges > stop]
            if after_start.size == 0 or after_stop.size == 0:
                raise MeasurementError(f"sampler {k} has no rail crossing or clock edge in cycle {i}")
            result[i, k] = after_start[0] - after_stop[0]
    return result


def aperture(margin, bits):
    """The margin below which a sampler reads 1, common to all samplers: the cut that misclassifies
    fewest decisions, and how many it misclassifies."""
    margin, bits = np.asarray(margin, float).ravel(), np.asarray(bits, bool).ravel()
    if margin.size != bits.size or margin.size < 2 or not np.all(np.isfinite(margin)):
        raise MeasurementError("margins and bits must be matching finite arrays")
    if bits.all() or not bits.any():
        raise MeasurementError("the walk needs decisions of both kinds")
    order = np.argsort(margin)
    margin, bits = margin[order], bits[order]
    errors = np.array([np.sum(~bits[:j]) + np.sum(bits[j:]) for j in range(1, margin.size)])
    best = np.nonzero(errors == errors.min())[0]
    cut = 0.5 * (margin[best + 1] + margin[best]).mean()
    return cut, int(errors.min())


def refined_thresholds(delay, margin, cut):
    """For each sampler, the delay at which its margin meets the cut, interpolated between the two
    cycles on either side."""
    delay, margin = np.asarray(delay, float), np.asarray(margin, float)
    order = np.argsort(delay)
    delay, margin = delay[order], margin[order] - cut
    found = []
    for k in range(margin.shape[1]):
        change = np.nonzero((margin[:-1, k] > 0) & (margin[1:, k] <= 0))[0]
        if change.size == 0:
            raise MeasurementError(f"the walk does not take sampler {k} across its threshold")
        i = change[0]
        above, below = margin[i, k], margin[i + 1, k]
        found.append(delay[i] + above * (delay[i + 1] - delay[i]) / (above - below))
    return np.array(found)


def misread(delay, code, found):
    """Samples whose count is not the one that the thresholds give at their delay."""
    expected = np.searchsorted(np.asarray(found, float), np.asarray(delay, float))
    return np.asarray(code, float) != expected


def summary(found):
    """LSB, the centre of the code-8 bin and the worst DNL from the thresholds."""
    found = np.asarray(found, float)
    if found.ndim != 1 or found.size < 3 or not np.all(np.isfinite(found)) or np.any(np.diff(found) <= 0):
        raise MeasurementError("thresholds must be a rising list of three or more")
    lsb = (found[-1] - found[0]) / (found.size - 1)
    half = found.size // 2
    zero = (found[half - 1] + found[half]) / 2
    dnl = np.diff(found) / lsb - 1
    return {"lsb_s": lsb, "zero_s": zero, "dnl_max_lsb": float(np.max(np.abs(dnl)))}


def characterise(folder):
    vdd = spicerun.corner()["vdd"]
    folder = Path(folder)
    spicerun.run(walk_deck(vdd), folder, "walk")
    time, waves = spicerun.read_wrdata(folder / "walk.txt", 5 + 3 * BITS)
    cycles = read_cycles(time, waves[1], waves[3], waves[2], waves[4:4 + BITS], vdd)

    # the stop edges before the reference moved to its aligned place are not part of the walk
    keep = np.abs(cycles["stop"] - cycles["start"]) < PERIOD / 4
    keep[np.nonzero(keep)[0][:SETTLE_CYCLES]] = False
    cycles = {name: values[keep] for name, values in cycles.items()}
    delay, read = cycles["stop"] - cycles["start"], cycles["bits"]

    pairs = [(waves[5 + BITS + 2 * k], waves[6 + BITS + 2 * k]) for k in range(BITS)]
    margin = margins(time, waves[4 + BITS], pairs, cycles["start"], cycles["stop"], vdd)
    cut, misfits = aperture(margin, read)
    found = refined_thresholds(delay, margin, cut)
    if np.any(np.diff(found) <= 0):
        raise MeasurementError("thresholds are not increasing")

    result = {"thresholds_s": found.tolist(), **summary(found), "aperture_s": cut}
    result["read_faults"] = int(cycles["fault"].sum())
    result["misread_samples"] = int(misread(delay, read.sum(axis=1), found).sum()) + misfits
    result["bubble_samples"] = int(np.sum(np.any(read[:, 1:] & ~read[:, :-1], axis=1)))
    result["walk_cycles"] = int(delay.size)
    return result


def main():
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / "build/tdc" / spicerun.corner()["name"]
    result = characterise(folder)
    print(f"lsb_ps = {result['lsb_s'] * 1e12:.3f}")
    print(f"zero_ps = {result['zero_s'] * 1e12:.3f}")
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.3f}")
    print(f"aperture_ps = {result['aperture_s'] * 1e12:.3f}")
    print(f"walk_cycles = {result['walk_cycles']}")
    print(f"read_faults = {result['read_faults']}")
    print(f"misread_samples = {result['misread_samples']}")
    print(f"bubble_samples = {result['bubble_samples']}")
    for k, value in enumerate(result["thresholds_s"]):
        print(f"threshold_{k}_ps = {value * 1e12:.3f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    main()
