"""Self-checking cases of the control logic, closed around the event-level plant."""

import math
from dataclasses import replace

import cocotb
from harness import (BAND, BYPASS, CHOP_EN, CTRL, DIVIDE, ENABLE, FREQ, GAIN, GAIN_STATE,
                     HOLD, LOCK, MANUAL_DCO, MANUAL_TRIM, RESET, RESTART, START_AT_TRACK, STATE_NAMES,
                     STATUS, TRACK, TRIM, Bench, locked, record)

from cases import (ACQUISITION_ERRORS_PCT, ACQUISITION_PLANTS, COLD_START_LIMIT_S, K_TOLERANCE,
                   START_PHASES, STEP_TOLERANCE_CODES)
from corner_plants import corner_plant
from model.params import F_REF, TRIM_NEUTRAL
from model.plant import T_REF

CYCLES_40US = round(COLD_START_LIMIT_S / T_REF)


# EXPECTED VALUES FROM THE PLANT
def fine_at(fit, coarse, frequency_hz):
    low, high = fit.band_low_hz[coarse], fit.band_high_hz[coarse]
    return 255 * (frequency_hz - low) / (high - low)


def loop_gain(fit, coarse, scale=1.0):
    slope_hz = scale * (fit.band_high_hz[coarse] - fit.band_low_hz[coarse]) / 255
    return slope_hz / (fit.n * F_REF) * T_REF / fit.tdc_lsb_s


def coarse_step(fit, lower, scale=1.0):
    """Fine codes that band lower + 1 needs less than band lower at the target."""
    target = fit.n * F_REF / scale
    return fine_at(fit, lower, target) - fine_at(fit, lower + 1, target)


def ideal_trim(fit):
    return TRIM_NEUTRAL + fit.skew_untrimmed_s / fit.skew_step_s


def search_code(fit, chop):
    """Code that one search ends on with the filter settled: the highest code below the null seen
    through the offset of that chop state, held to the range."""
    offset = fit.detector_offset_s if chop == 0 else -fit.detector_offset_s
    null = TRIM_NEUTRAL + (fit.skew_untrimmed_s + offset) / fit.skew_step_s
    return min(max(math.ceil(null) - 1, 0), 255)


def skew_for_null(fit, code):
    """Untrimmed skew that puts the mean null at a code, which may lie outside the range."""
    return fit.skew_step_s * (code - TRIM_NEUTRAL)


def flags(status):
    return {"band_fail": (status >> 6) & 1, "acq_fail": (status >> 7) & 1, "trim_fail": (status >> 8) & 1}


async def enable(bench, control=ENABLE | CHOP_EN):
    await bench.power_up()
    await bench.write(CTRL, control)


def first_cycle(bench, state):
    return next((sample.cycle for sample in bench.trace if sample.state == state), None)


def state_cycles(bench):
    """Cycles from the first entry of each state to the first entry of the next new one."""
    entries = []
    for sample in bench.trace:
        if sample.state not in [state for state, _ in entries]:
            entries.append((sample.state, sample.cycle))
    ends = [cycle for _, cycle in entries[1:]] + [bench.trace[-1].cycle]
    return {STATE_NAMES[state]: end - start for (state, start), end in zip(entries, ends)}


def summary(bench):
    return " ".join(STATE_NAMES[state] for state in bench.states_seen())


# ACQUISITION FROM +-6 %
@cocotb.test()
@cocotb.parametrize(plant=ACQUISITION_PLANTS, error_pct=ACQUISITION_ERRORS_PCT, phase=list(range(START_PHASES)))
async def acquisition(top, plant, error_pct, phase):
    """Cold start in which the DCO sits the given error off target when FREQ begins, at a start phase."""
    fit = corner_plant(plant)
    bench = Bench(top, fit, seed=phase + 1)
    injected = {}

    def inject(sample):
        if sample.state == FREQ and not injected:
            now_hz = fit.dco_hz(sample.coarse, sample.fine)
            bench.plant.scale = fit.n * F_REF * (1 + error_pct / 100) / now_hz
            bench.plant.shift_phase(phase / START_PHASES)
            injected["scale"] = bench.plant.scale

    bench.hooks.append(inject)
    await enable(bench)
    taken = await bench.until(locked, CYCLES_40US + 200)
    status = await bench.read(STATUS)
    gain_cycle = first_cycle(bench, GAIN_STATE)
    gain_coarse = bench.trace[gain_cycle].coarse if gain_cycle is not None else None
    k_read = int(top.dut.k.value) / 256
    figures = dict(plant=plant, error_pct=error_pct, phase=phase, states=summary(bench), **flags(status))
    if taken is not None:
        figures["time_to_lock_us"] = 1e6 * (bench.trace[-1].time_s - bench.en_time_s())
    if gain_coarse is not None:
        figures["k_measured"] = k_read
        figures["k_plant"] = loop_gain(fit, gain_coarse, injected.get("scale", 1.0))
    figures["trim"] = int(top.trim.value)
    figures["state_cycles"] = state_cycles(bench)
    figures["freq_coarse_steps"] = sum(1 for a, b in zip(bench.trace, bench.trace[1:])
                                       if a.state == FREQ and b.state == FREQ and a.coarse != b.coarse)
    record(f"acquisition {plant} {error_pct:+d} % phase {phase}", **figures)

    assert taken is not None, f"no lock within 40 us: {figures}"
    assert figures["time_to_lock_us"] <= 1e6 * COLD_START_LIMIT_S, figures
    assert not (figures["band_fail"] or figures["acq_fail"] or figures["trim_fail"]), figures
    assert abs(k_read / figures["k_plant"] - 1) <= K_TOLERANCE, figures
    assert abs(figures["trim"] - ideal_trim(fit)) <= 1.0, figures


# HOLD IN EVERY STATE
@cocotb.test()
async def cold_start_every_state_held(top):
    """Hold entered in each state of a cold start: codes and state stay put, and the start goes on."""
    fit = corner_plant("tt")
    bench = Bench(top, fit, seed=7)
    await enable(bench)
    held = []
    for state in (RESET, BAND, FREQ, TRACK, GAIN_STATE, TRIM, LOCK):
        entered = await bench.until(lambda sample, state=state: sample.state == state, 3000)
        assert entered is not None, f"{STATE_NAMES[state]} not reached: {summary(bench)}"
        await bench.cycles(5)
        if bench.trace[-1].state != state:
            raise AssertionError(f"{STATE_NAMES[state]} left within 5 cycles, too soon to hold it")
        await bench.write(CTRL, ENABLE | CHOP_EN | HOLD)
        start = len(bench.trace)
        await bench.cycles(40)
        frozen = bench.trace[start + 1:]
        codes = {(sample.state, sample.coarse, sample.fine, sample.trim, sample.lock) for sample in frozen}
        assert len(codes) == 1, f"hold in {STATE_NAMES[state]} let codes or state move: {sorted(codes)}"
        await bench.write(CTRL, ENABLE | CHOP_EN)
        held.append(STATE_NAMES[state])
    relocked = await bench.until(locked, 400)
    status = await bench.read(STATUS)
    k_read = int(top.dut.k.value) / 256
    k_plant = loop_gain(fit, bench.trace[first_cycle(bench, GAIN_STATE)].coarse)
    record("cold start with a hold in every state", held=held, k_measured=k_read, k_plant=k_plant,
           trim=int(top.trim.value), **flags(status))
    assert relocked is not None, "lock not back within 400 cycles of the last hold"
    assert abs(k_read / k_plant - 1) <= K_TOLERANCE
    assert abs(int(top.trim.value) - ideal_trim(fit)) <= 1.0
    assert not any(flags(status).values())


# BYPASS
@cocotb.test()
async def bypass_code_in_two_halves(top):
    """A bypass code written as MANUAL_DCO then MANUAL_TRIM reaches the outputs whole, in one cycle."""
    bench = Bench(top, corner_plant("tt"), seed=3)
    await bench.power_up()
    await bench.write(MANUAL_DCO, (200 << 5) | 3)
    await bench.write(MANUAL_TRIM, 10)
    await bench.write(CTRL, ENABLE | BYPASS)
    await bench.cycles(30)
    assert {(s.coarse, s.fine, s.trim) for s in bench.trace[-25:]} == {(3, 200, 10)}, "first code"
    start = len(bench.trace)
    await bench.write(MANUAL_DCO, (50 << 5) | 20)
    await bench.cycles(20)
    await bench.write(MANUAL_TRIM, 201)
    await bench.cycles(10)
    codes = [(s.coarse, s.fine, s.trim) for s in bench.trace[start:]]
    record("bypass code in two halves", codes=sorted(set(codes)))
    assert set(codes) == {(3, 200, 10), (20, 50, 201)}, f"a mixed code reached the outputs: {sorted(set(codes))}"
    assert codes.index((20, 50, 201)) > 20, "the MANUAL_DCO write alone changed the code"
    assert all(s.state == RESET for s in bench.trace[start:]), "the sequencer ran in bypass"


# DRIFT IN LOCK
@cocotb.test()
async def drift_in_lock_steps_coarse(top):
    """Locked near the top of a band, a 1 % drift makes LOCK step the coarse code with the measured step."""
    fit = corner_plant("tt", coarse=178, low_end=460e6)
    bench = Bench(top, fit, seed=11)
    await enable(bench)
    assert await bench.until(locked, CYCLES_40US) is not None, f"cold start did not lock: {summary(bench)}"
    band = bench.trace[-1].coarse
    step_read = int(top.dut.coarse_step.value)
    step_plant = coarse_step(fit, band - 1)
    preset = round(fine_at(fit, band - 1, fit.n * F_REF))
    assert 224 <= preset <= 239, f"the plant no longer puts band {band - 1} near its top ({preset})"

    # restart from presets one band lower, near the top of the fine range
    await bench.write(MANUAL_DCO, (preset << 5) | (band - 1))
    await bench.write(MANUAL_TRIM, int(top.trim.value))
    await bench.write(CTRL, ENABLE | CHOP_EN | START_AT_TRACK | RESTART)
    await bench.write(CTRL, ENABLE | CHOP_EN | START_AT_TRACK)
    assert await bench.until(locked, 400) is not None, "no lock from the presets"
    start = len(bench.trace)
    ramp = 2000
    for cycle in range(ramp + 600):
        bench.plant.scale = 1 - 0.01 * min(cycle, ramp) / ramp
        await bench.next_sample()
    drift = bench.trace[start:]
    bands = sorted({s.coarse for s in drift})
    record("drift of 1 % in LOCK", step_measured=step_read, step_plant=step_plant, bands=bands,
           fine_range=[min(s.fine for s in drift), max(s.fine for s in drift)],
           lock_lost=sum(1 for a, b in zip(drift, drift[1:]) if a.lock and not b.lock))
    assert abs(step_read - step_plant) <= STEP_TOLERANCE_CODES, "coarse step mis-measured"
    assert bands == [band - 1, band], f"coarse codes during the drift: {bands}"
    assert all(s.state == LOCK and s.lock for s in drift), "lock dropped during the drift"
    assert 8 <= min(s.fine for s in drift) and max(s.fine for s in drift) <= 247, "fine code near its end"


# BAND SEARCH AND THE DIVIDER'S RANGE
@cocotb.test()
async def band_above_divider_range(top):
    """Bands above the divider's range give no feedback; the search turns back and finds the target."""
    base = corner_plant("tt")
    middles = [base.dco_hz(coarse, 128) for coarse in range(32)]
    first_above = 12
    fit = replace(base, divider_high_hz=0.5 * (middles[first_above - 1] + middles[first_above]))
    bench = Bench(top, fit, seed=5)
    await enable(bench)
    taken = await bench.until(locked, CYCLES_40US)
    tried = sorted({s.coarse for s in bench.trace if s.state == BAND})
    status = await bench.read(STATUS)
    record("band above the divider's range", tried=tried, first_above=first_above, **flags(status))
    assert first_above in tried, "the case did not reach a band above the divider's range"
    assert max(tried) <= first_above + 3, f"the search went on past the divider's range: {tried}"
    assert taken is not None and not any(flags(status).values()), summary(bench)


# CALIBRATION THAT CANNOT SUCCEED
async def failing_calibration(top, fit, name):
    bench = Bench(top, fit, seed=9)
    await enable(bench)
    limit = 3 * 1024 + 3 * 600 + 1000
    failed = await bench.until(lambda sample: sample.state == TRACK and int(top.dut.acq_fail.value), limit)
    status = await bench.read(STATUS)
    await bench.cycles(50)
    parked = {s.state for s in bench.trace[-50:]}
    await bench.write(CTRL, ENABLE | CHOP_EN | RESTART)
    await bench.write(CTRL, ENABLE | CHOP_EN)
    restarted = await bench.until(lambda sample: sample.state == BAND, 100)
    after = await bench.read(STATUS)
    record(name, cycles_to_flags=failed, parked=[STATE_NAMES[s] for s in parked], **flags(status))
    assert failed is not None, f"acq_fail not set within {limit} cycles: {summary(bench)}"
    assert not any(s.lock for s in bench.trace), "lock asserted by a calibration that failed"
    assert flags(status)["band_fail"] and flags(status)["acq_fail"], flags(status)
    assert parked == {TRACK}, "the sequencer did not settle in TRACK after acq_fail"
    assert restarted is not None, "a restart did not reach the band search"
    assert not flags(after)["acq_fail"] and not flags(after)["band_fail"], "restart left the flags set"


@cocotb.test()
async def calibration_without_band(top):
    """No band reaches the target: band_fail, then acq_fail after three tries, and a restart works."""
    await failing_calibration(top, corner_plant("tt", coarse=10, low_end=300e6), "calibration with no band")


@cocotb.test()
async def calibration_without_feedback(top):
    """The divider never divides: band_fail and acq_fail, and a restart works."""
    fit = replace(corner_plant("tt"), divider_low_hz=5e9, divider_high_hz=6e9)
    await failing_calibration(top, fit, "calibration with no feedback")


# TRIM AT AND BEYOND THE ENDS
async def trim_case(top, fit, name, seed, control=ENABLE | CHOP_EN, stuck=None):
    """A cold start to lock and 300 cycles on; the trim applied, the flags, and whether lock held."""
    bench = Bench(top, fit, seed=seed)
    bench.qdec_stuck = stuck
    await enable(bench, control)
    taken = await bench.until(locked, CYCLES_40US)
    await bench.cycles(300)
    status = await bench.read(STATUS)
    after = bench.trace[-300:]
    figures = dict(trim=int(top.trim.value), ideal=ideal_trim(fit),
                   first_search=int(top.dut.quadrature.first_result.value),
                   chopped=any(s.chop for s in bench.trace), states=summary(bench), **flags(status))
    if taken is not None:
        figures["time_to_lock_us"] = 1e6 * (bench.trace[-1].time_s - bench.en_time_s())
    record(name, **figures)
    assert taken is not None, f"no lock within 40 us: {figures}"
    assert all(s.lock and s.state == LOCK for s in after), "lock dropped after the trim"
    assert not (figures["band_fail"] or figures["acq_fail"]), figures
    return figures


@cocotb.test()
async def trim_out_of_range(top):
    """A skew far beyond the adjuster's reach: both searches clip, code 255 applied, trim_fail set."""
    base = corner_plant("tt")
    fit = replace(base, skew_untrimmed_s=90e-12)
    figures = await trim_case(top, fit, "trim out of range", seed=13)
    assert figures["ideal"] > 300, "the case no longer puts the null far beyond the range"
    assert figures["trim_fail"], figures
    assert figures["trim"] == 255, f"the end code was not applied: {figures}"


@cocotb.test()
async def trim_null_beyond_top(top):
    """The null 2.5 codes above code 255 (2 and 3 in the two chop states): code 255 applied, trim_fail set."""
    base = replace(corner_plant("tt"), detector_offset_s=0.25e-12)
    fit = replace(base, skew_untrimmed_s=skew_for_null(base, 257.5))
    assert search_code(fit, 0) == search_code(fit, 1) == 255
    figures = await trim_case(top, fit, "trim null just beyond the top", seed=31)
    assert figures["trim_fail"], figures
    assert figures["trim"] == 255 and figures["first_search"] == 255, figures


@cocotb.test()
async def trim_null_beyond_bottom(top):
    """The null 2.5 codes below code 0 (2 and 3 in the two chop states): code 0 applied, trim_fail set."""
    base = replace(corner_plant("tt"), detector_offset_s=0.25e-12)
    fit = replace(base, skew_untrimmed_s=skew_for_null(base, -2.5))
    assert search_code(fit, 0) == search_code(fit, 1) == 0
    figures = await trim_case(top, fit, "trim null just beyond the bottom", seed=37)
    assert figures["trim_fail"], figures
    assert figures["trim"] == 0 and figures["first_search"] == 0, figures


@cocotb.test()
async def trim_one_search_clips(top):
    """The null 3 codes inside the top with a 4-code offset: the chop 0 search clips at 255, the
    other ends inside, and their mean is applied with trim_fail set."""
    base = corner_plant("tt")
    fit = replace(base, skew_untrimmed_s=skew_for_null(base, 252))
    codes = [search_code(fit, chop) for chop in (0, 1)]
    assert codes[0] == 255 and codes[1] < 252, codes
    expected = (codes[0] + codes[1] + 1) // 2
    figures = await trim_case(top, fit, "trim with one search clipped", seed=41)
    assert figures["trim_fail"], figures
    assert figures["first_search"] == 255, figures
    assert abs(figures["trim"] - expected) <= 1 and figures["trim"] < 255, (expected, figures)


@cocotb.test()
async def trim_searches_at_opposite_ends(top):
    """A comparator stuck high: read through the chop, the two searches end at 255 and 0, so the
    trim returns to 128 with trim_fail set."""
    figures = await trim_case(top, corner_plant("tt"), "trim with a stuck comparator", seed=43, stuck=1)
    assert figures["trim_fail"], figures
    assert figures["first_search"] == 255, figures
    assert figures["trim"] == TRIM_NEUTRAL, figures


@cocotb.test()
async def trim_one_search_beyond_end(top):
    """chop_en low and the null below code 0: one search, no chop, code 0 applied, trim_fail set.
    The offset is cut to half a code, since with chop_en low nothing cancels it."""
    base = replace(corner_plant("tt"), detector_offset_s=0.25e-12)
    fit = replace(base, skew_untrimmed_s=skew_for_null(base, -2.5))
    assert search_code(fit, 0) == 0
    figures = await trim_case(top, fit, "trim, one search beyond the bottom", seed=47, control=ENABLE)
    assert not figures["chopped"], "chop rose with chop_en low"
    assert figures["trim_fail"], figures
    assert figures["trim"] == 0, figures


# L17: A LATE SATURATED EDGE
@cocotb.test()
async def late_saturated_edge_reads_late(top):
    """DCO 12 % slow from presets: every saturated sample of a late feedback edge must read +7,
    including edges more than half a period late, which the TDC reads as count 0."""
    fit = corner_plant("tt")
    bench = Bench(top, fit, seed=17, jitter=False)
    target = 0.88 * fit.n * F_REF
    coarse = max(c for c in range(32) if fit.band_low_hz[c] <= target <= fit.band_high_hz[c])
    fine = round(fine_at(fit, coarse, target))
    await bench.power_up()
    await bench.cycles(80)                      # bias settled
    await bench.write(MANUAL_DCO, (fine << 5) | coarse)
    await bench.write(MANUAL_TRIM, TRIM_NEUTRAL)
    await bench.write(CTRL, ENABLE | START_AT_TRACK)
    await bench.until(lambda sample: sample.state == TRACK, 20)
    await bench.cycles(120)

    # unwrapped phase of each sample from the plant, paired at the detector's baseline
    entry = first_cycle(bench, TRACK)
    baseline = bench.trace[entry + 4]
    zero = fit.ref_delay_s + fit.tdc_zero_s
    first = bench.feedback_s[baseline.edge_index]
    reference = round((first - zero) / T_REF)
    wrong, wrapped = [], 0
    for sample in bench.trace[entry + 4: entry + 120]:
        if sample.edge_index < 0 or not sample.saturated:
            continue
        late = bench.feedback_s[sample.edge_index] - zero - (reference + sample.edge_index
                                                             - baseline.edge_index) * T_REF
        if late > 0 and sample.count == 0:
            wrapped += 1
        if (late > 0) != (sample.error > 0):
            wrong.append((sample.cycle - entry, round(late * 1e12), sample.count, sample.error))
    record("late saturated edge (L17)", wrapped_samples=wrapped, wrong_sign=wrong)
    assert wrapped >= 3, f"the case did not produce late edges read as count 0 ({wrapped})"
    assert not wrong, f"saturated samples with the wrong sign (cycle, ps late, count, e): {wrong}"


# PRESETS
@cocotb.test()
async def start_at_track_from_presets(top):
    """start_at_track with the corner's codes and K: TRACK then LOCK, skipping GAIN and TRIM."""
    fit = corner_plant("tt")
    bench = Bench(top, fit, seed=19)
    target = fit.n * F_REF
    coarse = 8 if fit.band_low_hz[8] <= target <= fit.band_high_hz[8] else 9
    fine = round(fine_at(fit, coarse, target))
    await bench.power_up()
    await bench.cycles(80)
    k = round(256 * loop_gain(fit, coarse))
    await bench.write(GAIN, (64 << 9) | k)
    await bench.write(MANUAL_DCO, (fine << 5) | coarse)
    await bench.write(MANUAL_TRIM, 170)
    await bench.write(CTRL, ENABLE | START_AT_TRACK)
    taken = await bench.until(locked, 150)
    states = bench.states_seen()
    record("start_at_track from presets", cycles_to_lock=taken, states=summary(bench))
    assert taken is not None, summary(bench)
    assert states == [RESET, TRACK, LOCK], summary(bench)
    assert int(top.trim.value) == 170


# LOSS OF LOCK
@cocotb.test()
async def frequency_step_in_lock(top):
    """A 3 % DCO step in LOCK: lock drops, lost is set, and the loop locks again."""
    fit = corner_plant("tt")
    bench = Bench(top, fit, seed=29)
    await enable(bench)
    assert await bench.until(locked, CYCLES_40US) is not None, summary(bench)
    start = len(bench.trace)
    bench.plant.scale = 1.03
    dropped = await bench.until(lambda sample: not sample.lock, 200)
    relocked = await bench.until(locked, 3000)
    status = await bench.read(STATUS)
    states = summary(bench)
    after = [STATE_NAMES[s.state] for s in bench.trace[start:]]
    record("frequency step of 3 % in LOCK", cycles_to_drop=dropped, cycles_to_relock=relocked,
           states_after=sorted(set(after)), lost=(status >> 5) & 1)
    assert dropped is not None, "lock held through a 3 % step"
    assert relocked is not None, f"no lock again within 3000 cycles: {states}"
    assert (status >> 5) & 1, "lost not set"


# DIVIDE WRITE
@cocotb.test()
async def divide_write_restarts_band(top):
    """A DIVIDE write in lock restarts from BAND and locks again at the new ratio."""
    fit = corner_plant("tt")
    bench = Bench(top, fit, seed=23)
    await enable(bench)
    assert await bench.until(locked, CYCLES_40US) is not None
    before = bench.trace[-1].coarse
    await bench.write(DIVIDE, 10)
    restarted = await bench.until(lambda sample: sample.state == BAND, 5)
    relocked = await bench.until(locked, CYCLES_40US)
    after = bench.trace[-1].coarse
    hz = fit.dco_hz(after, bench.trace[-1].fine)
    record("DIVIDE write restarts the band search", coarse_before=before, coarse_after=after,
           dco_mhz=hz / 1e6, m=int(top.m.value))
    assert restarted is not None, "no band search after the DIVIDE write"
    assert relocked is not None, summary(bench)
    assert int(top.m.value) == 10 and abs(hz / 1.0e9 - 1) < 0.01, f"locked at {hz / 1e6:.1f} MHz"
