#!/usr/bin/env python3
"""TDC thresholds from one transient with a slowly walking stop edge."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BITS = 16
PERIOD = 20e-9
SOURCE_EDGE = 1e-9
CLOCK_EDGE = 50e-12
FIRST_DELAY = -300e-12
STEP = 8e-12
CYCLES = 130
SETTLE = 2
SAMPLE_AFTER = (9e-9, 18e-9)   # logic read time and end of the hold window


def source_pwl(edges, high, edge, period, shift):
    """A square wave a cycle at a time, each cycle moved by its own shift."""
    points = [(0.0, 0.0)]
    for cycle, delay in enumerate(shift):
        start = cycle * period + delay + edges
        points += [(start, 0.0), (start + edge, high), (start + period / 2, high), (start + period / 2 + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(vdd):
    cycles = SETTLE + CYCLES
    start_shift = [0.0] * cycles
    walk = [FIRST_DELAY + STEP * max(cycle - SETTLE, 0) for cycle in range(cycles)]

    # the stop cell divides by two, so its clock has two cycles for every reference cycle
    clock_shift = [walk[cycle // 2] for cycle in range(2 * cycles)]
    reference = source_pwl(2e-9, vdd, SOURCE_EDGE, PERIOD, start_shift)
    clock = source_pwl(2e-9 + 0.5e-9, vdd, CLOCK_EDGE, PERIOD / 2, clock_shift)
    stop_time = (cycles + 1) * PERIOD

    outputs = " ".join(f"q{k}" for k in range(BITS - 1, -1, -1))
    probes = " ".join(["v(start)", "v(stop)"] + [f"v(q{k})" for k in range(BITS)])
    lines = ["TDC characterisation, walking stop edge"] + spicerun.header_lines() + [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* REFERENCE THROUGH THE PAD",
        f"vref ref 0 pwl({reference})",
        "rref ref pad 50",
        "cpad pad 0 2p",
        "xrefbuf vdd vss pad start logic_clock refbuf",
        "cclock logic_clock 0 5f",
        "",
        "* STOP FROM A DIVIDER CELL",
        f"vclock clock 0 pwl({clock})",
        "rclock clock divider_in 200",
        f"xstop vdd vss divider_in stop vdd unused 0 div23",
        "* start the cell in its last state, so the first clock edge gives stop its rising edge",
        f".ic v(xstop.ab)={vdd} v(xstop.bb)={vdd}",
        "",
        f"xtdc vdd vss start stop {outputs} tdc",
        "",
        ".control",
        "set num_threads=1",
        "* Tight tolerances keep the step short on the buffered start edge, which has no source breakpoint.",
        "option reltol=1e-4 trtol=1",
        f"tran 10p {stop_time:.6e} 0 0.5n",
        f"wrdata tdc.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample_codes(time, start, stop, bits, vdd):
    """Start-to-stop delay and thermometer count for every stop edge, with its hold check."""
    level = vdd / 2
    starts = spicerun.crossings(time, start, level)
    stops = spicerun.crossings(time, stop, level)
    if starts.size == 0 or stops.size == 0:
        raise ValueError("no start or stop edge")
    rows = []
    for edge in stops:
        nearest = starts[np.argmin(np.abs(starts - edge))]
        if edge + SAMPLE_AFTER[-1] > time[-1]:
            break
        reads = [[np.interp(edge + after, time, q) > level for q in bits] for after in SAMPLE_AFTER]
        codes = [sum(read) for read in reads]
        first = reads[0]
        bubbles = sum(first[k + 1] and not first[k] for k in range(len(first) - 1))
        rows.append((edge - nearest, codes[0], int(codes[0] != codes[1]), bubbles))
    return np.array(rows, float)


def thresholds(delay, code, bits=BITS):
    """Delays where the code steps from k to k+1: the cut that misclassifies fewest samples."""
    delay, code = np.asarray(delay, float), np.asarray(code, float)
    if delay.ndim != 1 or delay.shape != code.shape or delay.size < 2:
        raise ValueError("delay and code must be matching 1-D arrays")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(code))):
        raise ValueError("delay and code must be finite")
    if np.any(code < 0) or np.any(code > bits) or np.any(code != np.round(code)):
        raise ValueError(f"codes must be whole numbers from 0 to {bits}")
    order = np.argsort(delay)
    delay, code = delay[order], code[order]
    cuts = (delay[1:] + delay[:-1]) / 2
    found = []
    for k in range(bits):
        above = code > k
        if above.all() or not above.any():
            raise ValueError(f"the sweep does not reach the step from code {k} to {k + 1}")
        early = np.cumsum(above)[:-1]
        late = (~above).sum() - np.cumsum(~above)[:-1]
        errors = early + late
        best = np.nonzero(errors == errors.min())[0]
        found.append(cuts[best].mean())
    found = np.array(found)
    if np.any(np.diff(found) <= 0):
        raise ValueError("thresholds are not increasing")
    return found


def summary(found):
    """LSB, the centre of the code-8 bin and the worst DNL from the thresholds."""
    found = np.asarray(found, float)
    lsb = (found[-1] - found[0]) / (found.size - 1)
    half = found.size // 2
    zero = (found[half - 1] + found[half]) / 2
    dnl = np.diff(found) / lsb - 1
    return {"lsb_s": lsb, "zero_s": zero, "dnl_max_lsb": float(np.max(np.abs(dnl)))}


def characterise(folder):
    vdd = spicerun.corner()["vdd"]
    folder = Path(folder)
    spicerun.run(deck(vdd), folder, "tdc")
    time, waves = spicerun.read_wrdata(folder / "tdc.txt", 2 + BITS)
    rows = sample_codes(time, waves[0], waves[1], waves[2:], vdd)
    rows = rows[SETTLE:]
    found = thresholds(rows[:, 0], rows[:, 1])
    result = {"thresholds_s": found.tolist(), **summary(found)}
    result["unstable_samples"] = int(rows[:, 2].sum())
    result["bubble_samples"] = int((rows[:, 3] > 0).sum())
    return result


def main():
    folder = spicerun.ROOT / "build/benches/tdc" / spicerun.corner()["name"]
    result = characterise(folder)
    print(f"lsb_ps = {result['lsb_s'] * 1e12:.3f}")
    print(f"zero_ps = {result['zero_s'] * 1e12:.3f}")
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.3f}")
    print(f"unstable_samples = {result['unstable_samples']}")
    print(f"bubble_samples = {result['bubble_samples']}")
    for k, value in enumerate(result["thresholds_s"]):
        print(f"threshold_{k}_ps = {value * 1e12:.3f}")


if __name__ == "__main__":
    main()
