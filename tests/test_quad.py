import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import quad  # noqa: E402
import quadrature  # noqa: E402


# DCO CODES

def band_model(coarse, fine):
    return 700e6 * 1.045 ** coarse * (1 + 0.0005 * fine)


def current_model(coarse, fine):
    offset, step = quad.DAC_UNITS
    return 13.9e6 * (offset + step * coarse + fine) ** 0.62


def test_codes_land_near_the_target():
    probed = []

    def frequency(coarse, fine):
        probed.append((coarse, fine))
        return current_model(coarse, fine)
    coarse, fine = quad.find_codes(frequency)
    assert abs(current_model(coarse, fine) / quad.TARGET_DCO_HZ - 1) < 0.001
    # the guess from the two bands needs no secant
    assert probed[-1] == (coarse, fine) and len(set(probed)) <= 2 * quad.COARSE_BITS + 1


def test_secants_mend_a_poor_first_guess():
    coarse, fine = quad.find_codes(band_model)
    assert abs(band_model(coarse, fine) / quad.TARGET_DCO_HZ - 1) <= quad.FREQUENCY_TOLERANCE / 2
    assert 0 <= fine <= quad.FINE_TOP
    coarse, fine = quad.find_codes(band_model, tolerance=5e-4)
    assert abs(band_model(coarse, fine) / quad.TARGET_DCO_HZ - 1) <= 5e-4


def test_codes_out_of_reach_raise():
    with pytest.raises(quad.BenchError):
        quad.find_codes(band_model, target=5e9)
    with pytest.raises(quad.BenchError):
        quad.find_codes(band_model, target=100e6)
    with pytest.raises(quad.BenchError):
        quad.find_codes(lambda coarse, fine: 1.2e9 * (1 + 0.01 * coarse) * (1 - 1e-4 * fine))


def recording(model):
    """The model, and the list of coarse bands it was asked for."""
    probed = []

    def frequency(coarse, fine):
        probed.append(coarse)
        return model(coarse, fine)
    return frequency, probed


@pytest.mark.parametrize("target", [0.8e9, 0.9e9, 1.2e9, 1.5e9, 2.4e9])
def test_coarse_bands_hold_the_target(target):
    frequency, probed = recording(band_model)
    low, high = quad.coarse_band(frequency, target, 128)
    assert high == low + 1
    assert band_model(low, 128) < target <= band_model(high, 128)
    assert len(probed) == len(set(probed)) <= 2 * quad.COARSE_BITS


@pytest.mark.parametrize("first", [0, 4, 9, 12, 31])
def test_codes_do_not_depend_on_the_first_band(first):
    frequency, probed = recording(current_model)
    assert quad.find_codes(frequency, first=first) == quad.find_codes(current_model)

    # from the band next to the target the bracket takes two probes
    low, _ = quad.coarse_band(current_model, quad.TARGET_DCO_HZ, 128)
    probed.clear()
    quad.coarse_band(frequency, quad.TARGET_DCO_HZ, 128, first=low)
    assert len(probed) == 2


def test_known_frequencies_leave_the_last_code_to_the_caller():
    known = {}

    def frequency(coarse, fine):
        known[coarse, fine] = band_model(coarse, fine)
        return known[coarse, fine]
    coarse, fine = quad.find_codes(frequency, known=known)
    assert (coarse, fine) not in known
    assert (coarse, fine) == quad.find_codes(band_model)

    # once the caller has measured it, the search ends there
    known[coarse, fine] = band_model(coarse, fine)
    assert quad.find_codes(frequency, known=known) == (coarse, fine)


class ModelChain:
    """A chain whose DCO follows a frequency model: probes and starts are counted."""

    def __init__(self, model):
        self.model, self.probes, self.starts, self.codes = model, [], [], None
        self.vdd = 1.8

    def probe(self, coarse, fine):
        self.probes.append((coarse, fine))
        return self.model(coarse, fine)

    def start(self, coarse, fine):
        self.starts.append((coarse, fine))
        self.codes = (coarse, fine)

    def hold(self, holds):
        return [(holds[0][0], 0.0, 1.0)]

    def read(self):
        return None, None


@pytest.fixture
def model_windows(monkeypatch):
    def windows(chain):
        monkeypatch.setattr(quad, "measure_windows", lambda *args: [{"period": 2 / chain.model(*chain.codes)}])
    return windows


def test_a_close_guess_skips_the_probes(model_windows):
    chain = ModelChain(current_model)
    model_windows(chain)
    searched = quad.find_codes(current_model)
    near = (searched[0], searched[1] - 3)
    assert abs(current_model(*near) / quad.TARGET_DCO_HZ - 1) < quad.FREQUENCY_TOLERANCE / 2
    codes, windows = quad.operating_codes(chain, guess=near)
    assert codes == near and chain.probes == [] and chain.starts == [near]
    assert windows[0][0] == quad.NEUTRAL


@pytest.mark.parametrize("guess", [None, (2, 100), (12, 200)])
def test_a_missed_guess_falls_back_on_the_search(model_windows, guess):
    chain = ModelChain(current_model)
    model_windows(chain)
    codes, _ = quad.operating_codes(chain, guess=guess)
    assert abs(current_model(*codes) / quad.TARGET_DCO_HZ - 1) <= quad.FREQUENCY_TOLERANCE / 2
    assert codes == quad.find_codes(current_model)
    assert chain.probes and chain.starts[-1] == codes
    assert len(chain.starts) == 1 + (guess is not None)


# DIVISION

def test_division_check():
    dco = 1 / 1.2e9
    rows = np.column_stack([np.arange(4) * 2 * dco, np.arange(4) * 2 * dco + dco, np.arange(1, 5) * 2 * dco])
    quad.check_division(rows, dco, "out_i")
    slow = rows * 1.5
    with pytest.raises(quad.BenchError):
        quad.check_division(slow, dco, "out_i")


# BUFFER DELAYS

PERIOD = 1 / 600e6
LOW, HIGH = 0.35, 1.85


def periodic(time, knots, shift=0.0):
    """A waveform that repeats every PERIOD, from (time, value) knots over one period."""
    times, values = zip(*knots)
    return np.interp((time - shift) % PERIOD, times, values)


def divider_output(time, shift=0.0):
    # 300 ps rising edge, 100 ps falling edge starting 150 ps after the half period: i - ib then
    # crosses zero 187.5 ps into each half period, and i is high for 53 % at its mid-swing
    knots = [(0.0, LOW), (300e-12, HIGH), (PERIOD / 2 + 150e-12, HIGH), (PERIOD / 2 + 250e-12, LOW), (PERIOD, LOW)]
    return periodic(time, knots, shift)


def pin(time, rise_delay, fall_delay, shift=0.0, vdd=1.8):
    rise, fall = 187.5e-12 + rise_delay, PERIOD / 2 + 187.5e-12 + fall_delay
    knots = [(0.0, 0.0), (rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0), (PERIOD, 0.0)]
    return periodic(time, knots, shift)


def chain_waves(delays=(250e-12, 280e-12, 260e-12, 240e-12)):
    time = np.arange(0, 10 * PERIOD, 1e-12)
    quarter = PERIOD / 4
    waves = {"i": divider_output(time), "ib": divider_output(time, PERIOD / 2),
             "q": divider_output(time, quarter), "qb": divider_output(time, quarter + PERIOD / 2),
             "out_i": pin(time, *delays[:2]), "out_q": pin(time, *delays[2:], shift=quarter)}
    return time, waves


def test_buffer_delays_run_from_the_differential_crossing():
    time, waves = chain_waves()
    found = quad.buffer_delays(time, waves, 2 * PERIOD, 8 * PERIOD, 1.8)
    assert found["out_i_rise"] == pytest.approx(250e-12, abs=0.5e-12)
    assert found["out_i_fall"] == pytest.approx(280e-12, abs=0.5e-12)
    assert found["out_q_rise"] == pytest.approx(260e-12, abs=0.5e-12)
    assert found["out_q_fall"] == pytest.approx(240e-12, abs=0.5e-12)
    for name in ("i", "q"):
        assert found[f"divider_differential_duty_{name}"] == pytest.approx(0.5, abs=1e-3)
        assert found[f"divider_duty_{name}"] == pytest.approx(0.53, abs=1e-3)
    assert quad.delay_difference(found) == pytest.approx(30e-12, abs=1e-12)


def test_delay_difference_takes_the_worse_chain_in_either_order():
    wide, narrow = {"rise": 300e-12, "fall": 250e-12}, {"rise": 260e-12, "fall": 270e-12}
    for first, second in ((wide, narrow), (narrow, wide)):
        delays = {f"out_i_{edge}": first[edge] for edge in first} | {f"out_q_{edge}": second[edge] for edge in second}
        assert quad.delay_difference(delays) == pytest.approx(50e-12)
    # a fall delay longer than the rise delay counts the same
    assert quad.delay_difference({"out_i_rise": 250e-12, "out_i_fall": 300e-12,
                                  "out_q_rise": 1e-10, "out_q_fall": 1e-10}) == pytest.approx(50e-12)


def test_buffer_delays_of_missing_or_garbled_waveforms_fail():
    time, waves = chain_waves()
    with pytest.raises(quad.BenchError):
        quad.buffer_delays(time, {name: wave for name, wave in waves.items() if name != "ib"}, 2 * PERIOD, 8 * PERIOD, 1.8)
    garbled = dict(waves, out_q=np.where(time > 5 * PERIOD, np.nan, waves["out_q"]))
    with pytest.raises(quadrature.MeasurementError):
        quad.buffer_delays(time, garbled, 2 * PERIOD, 8 * PERIOD, 1.8)
    stuck = dict(waves, out_i=np.full(time.size, 1.8))
    with pytest.raises(quadrature.MeasurementError):
        quad.buffer_delays(time, stuck, 2 * PERIOD, 8 * PERIOD, 1.8)
    with pytest.raises(quad.BenchError):
        quad.delay_difference({"out_i_rise": 1e-10, "out_i_fall": 1e-10, "out_q_rise": 1e-10})


# DIVISION OVER THE END STEPS

def step_waves(dropped=None, vdd=1.8):
    """Clock at 1.2 GHz and divided pins, out_q a quarter of an output period after out_i."""
    dco = 1 / 1.2e9
    time = np.arange(0, 60 * dco, dco / 50)
    clock = vdd * (((time / dco) % 1) < 0.5)
    phase_i = (time / (2 * dco)) % 1
    phase_q = (time / (2 * dco) - 0.25) % 1
    waves = {"ck": clock, "out_i": vdd * (phase_i < 0.5), "out_q": vdd * (phase_q < 0.5)}
    if dropped:
        name, start, stop = dropped
        waves[name] = np.where((time > start * dco) & (time < stop * dco), 0.0, waves[name])
    return time, waves


def test_step_division_of_a_clean_run():
    time, waves = step_waves()
    assert quad.step_division(time, waves, 10 / 1.2e9, 55 / 1.2e9, 1.8) == {"out_i": 0, "out_q": 0}


def test_step_division_names_the_pin_that_lost_a_pulse():
    time, waves = step_waves(("out_q", 20, 24.5))
    wrong = quad.step_division(time, waves, 10 / 1.2e9, 55 / 1.2e9, 1.8)
    assert wrong["out_i"] == 0 and wrong["out_q"] > 0
    time, waves = step_waves(("out_i", 30, 34.5))
    wrong = quad.step_division(time, waves, 10 / 1.2e9, 55 / 1.2e9, 1.8)
    assert wrong["out_q"] == 0 and wrong["out_i"] > 0


def test_step_division_without_its_waveforms_fails():
    time, waves = step_waves()
    with pytest.raises(quad.BenchError):
        quad.step_division(time, {name: wave for name, wave in waves.items() if name != "out_q"}, 0.0, 5e-8, 1.8)
    waves["ck"] = np.zeros_like(time)
    with pytest.raises(quad.BenchError):
        quad.step_division(time, waves, 10 / 1.2e9, 55 / 1.2e9, 1.8)


# DETECTOR FIT

def first_order(gain, null, tau, span=2.0, rate=0.01, period=1 / 600e6):
    phase, _, stop, jumps = quad.trajectory(span, rate)
    time = np.arange(0, stop, 1e-11)
    level = np.zeros_like(time)
    level[0] = gain * (phase(0.0) - null)
    for k in range(1, time.size):
        drive = gain * (phase(time[k - 1]) - null)
        level[k] = level[k - 1] + (drive - level[k - 1]) * (1 - math.exp(-(time[k] - time[k - 1]) / tau))
    edges = np.arange(0, stop - period, period)
    means = quad.period_means(time, level, edges)
    centres = 0.5 * (edges[1:] + edges[:-1])
    return phase, time, level, centres, means, jumps


def away_from(centres, jumps, period=1 / 600e6):
    used = np.ones(centres.size, bool)
    for start, stop in jumps:
        used &= (centres < start - 2 * period) | (centres > stop + 2 * period)
    return used


@pytest.mark.parametrize("gain", [0.02, -0.02])
@pytest.mark.parametrize("tau", [80e-9, 100e-9, 140e-9])
def test_filter_fit_recovers_gain_null_and_tau(gain, tau):
    phase, _, _, centres, means, jumps = first_order(gain, 0.3, tau)
    fitted_gain, null, fitted_tau = quad.fit_filter(centres, phase(centres), means, away_from(centres, jumps))
    assert fitted_gain == pytest.approx(gain, rel=0.02)
    assert null == pytest.approx(0.3, abs=0.01)
    assert fitted_tau == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("tau", [80e-9, 90e-9, 130e-9, 140e-9])
def test_sweep_covers_the_span_both_ways_at_the_ramp_rate(tau):
    span, rate, period = 1.5, 0.01, 1 / 600e6
    phase, _, _, centres, means, _ = first_order(0.02, 0.0, tau, span, rate)
    turn = np.argmax(means)
    # x - xb passes +-span (less the filter's settling at the slowest) in each direction
    reach = 0.1 if tau > quad.TAU_GUESS else 0.0
    assert means[turn] / 0.02 >= span - reach
    assert means[turn:].min() / 0.02 <= -span + reach
    # and crosses zero no faster than the ramp where the filter is at least as slow as TAU_SHORT, so
    # the threshold's resolution is as fine
    slopes = np.abs(np.diff(means)) / period / 0.02
    rising = np.nonzero((means[:-1] < 0) & (means[1:] >= 0))[0]
    falling = np.nonzero((means[:-1] >= 0) & (means[1:] < 0))[0]
    assert rising.size == 1 and falling.size == 1
    limit = 1.01 if tau >= quad.TAU_SHORT else 1.05
    assert slopes[rising[0]] <= limit * rate * 1e9
    assert slopes[falling[0]] <= limit * rate * 1e9


def test_filter_fit_of_garbled_samples_raises():
    with pytest.raises(quadrature.MeasurementError):
        quad.fit_filter([0, 1, 2], [0, 1, 2], [0, 1, 2])
    phase, _, _, centres, means, _ = first_order(0.02, 0.3, 100e-9)
    with pytest.raises(quadrature.MeasurementError):
        quad.fit_filter(centres, phase(centres), means, np.arange(centres.size) < 5)
    means[40] = np.nan
    with pytest.raises(quadrature.MeasurementError):
        quad.fit_filter(centres, phase(centres), means)


def test_period_means():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    means = quad.period_means(time, wave, np.arange(0, 10e-9 + 1e-15, 1e-9))
    assert np.allclose(means, 0.9, atol=1e-4)
    with pytest.raises(quadrature.MeasurementError):
        quad.period_means(time, wave, [5e-9, 2e-9])
    with pytest.raises(quadrature.MeasurementError):
        quad.period_means(time, wave[:-1], [0, 1e-9])


# THRESHOLD

def test_threshold_in_both_orders():
    levels = np.linspace(-5e-3, 5e-3, 21)
    decisions = levels > 1.2e-3
    found, width = quad.threshold(levels, decisions)
    assert found == pytest.approx(1.25e-3)
    assert width == pytest.approx(0.25e-3)
    assert quad.threshold(levels[::-1], decisions[::-1]) == pytest.approx((found, width))


def test_threshold_without_a_change_raises():
    levels = np.linspace(-5e-3, 5e-3, 21)
    with pytest.raises(quadrature.MeasurementError):
        quad.threshold(levels, levels > 1.0)
    with pytest.raises(quadrature.MeasurementError):
        quad.threshold(levels, levels[:-1] > 0)


def test_thresholds_of_a_sweep_with_hysteresis():
    # a slow sweep, so that consecutive decisions lie 0.8 mV apart
    period = 1 / 600e6
    phase, time, level, centres, means, jumps = first_order(0.02, 0.0, 100e-9, span=1.0, rate=0.002)
    clocks = np.arange(5e-9, time[-1] - 20e-9, 20e-9)
    # comparator at +1 mV with 0.5 mV of hysteresis
    decisions, state = [], False
    for value in np.interp(clocks, time, level):
        if abs(value - 1e-3) > 0.5e-3:
            state = value > 1e-3
        decisions.append(state)
    qdec = np.zeros_like(time)
    for clock, decision in zip(clocks, decisions):
        qdec[(time > clock) & (time <= clock + 20e-9)] = 1.8 * decision
    ref = 1.8 * (((time - 5e-9) % 20e-9) < 10e-9)
    found = quad.detector_thresholds(time, level + 0.9, np.full_like(time, 0.9), qdec, ref, phase, period, 1.8, jumps)
    assert found["level"] == pytest.approx(1e-3, abs=0.3e-3)
    assert found["hysteresis"] == pytest.approx(0.5e-3, abs=0.3e-3)
    assert found["threshold"] == pytest.approx(0.05, abs=0.02)


# DETECTOR STATES

class BehaviouralDetector:
    """Stands in for the detector deck: a first-order filter of gain (phase - null), started from
    the deck's initial level, and a comparator at offset_v that decides on the reference's edges.
    An initial level beyond false_start leaves the outputs far outside the supplies, as a false
    operating point does."""

    def __init__(self, null, offset_v, tau=120e-9, gain=0.02, false_start=math.inf):
        self.null, self.offset_v, self.tau, self.gain, self.false_start = null, offset_v, tau, gain, false_start
        self.runs = []

    def deck(self, shapes, duties, period, expression, stop, chop, start_level, corner, step=quad.DETECTOR_STEP_S):
        knots = [float(value) for value in expression[len("pwl(time, "):-1].split(",")]
        return {"knots": knots, "stop": stop, "chop": chop, "start": start_level}

    def run(self, deck, folder, name):
        self.runs.append(deck)
        times, values = np.array(deck["knots"][0::2]), np.array(deck["knots"][1::2])
        gain = self.gain if deck["chop"] == 0 else -self.gain
        time = np.arange(0, deck["stop"], 0.25e-9)
        level = np.empty_like(time)
        level[0] = deck["start"]
        keep = math.exp(-0.25e-9 / self.tau)
        for k in range(1, time.size):
            drive = gain * (np.interp(time[k - 1], times, values) - self.null)
            level[k] = drive + (level[k - 1] - drive) * keep
        if abs(deck["start"]) > self.false_start:
            level = level + 600 * time / time[-1]
        ref = 1.71 * (((time - 5e-9) % 20e-9) < 10e-9)
        clocks = np.arange(5e-9, time[-1], 20e-9)
        qdec = np.zeros_like(time)
        for clock, value in zip(clocks, np.interp(clocks, time, level)):
            qdec[(time > clock) & (time <= clock + 20e-9)] = 1.71 * (value > self.offset_v)
        data = np.column_stack([time, 0.84 + level / 2, 0.84 - level / 2, qdec, ref])
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "detector.txt", data)


def detector_states(monkeypatch, tmp_path, detector):
    monkeypatch.setattr(quad, "detector_deck", detector.deck)
    monkeypatch.setattr(quad.spicerun, "run", detector.run)
    return quad.detector_states(tmp_path, None, None, 1 / 600e6, {"name": "ss", "vdd": 1.71})


@pytest.mark.parametrize("null", [-2.9, 2.9])
def test_a_threshold_beyond_the_fine_sweep_is_found(monkeypatch, tmp_path, null):
    # the fine sweep around the wide sweep's threshold starts where the detector settles, below it
    # on the way up, so that direction crosses it too
    detector = BehaviouralDetector(null, 0.005)
    states = detector_states(monkeypatch, tmp_path, detector)
    assert states[0]["threshold"] == pytest.approx(null + 0.005 / 0.02, abs=0.15)
    assert states[1]["threshold"] == pytest.approx(null - 0.005 / 0.02, abs=0.15)
    assert all(abs(run["start"]) < 0.2 for run in detector.runs)


def test_outputs_beyond_the_supplies_repeat_the_run_from_a_smaller_level(monkeypatch, tmp_path):
    detector = BehaviouralDetector(0.0, -0.04, false_start=0.15)
    states = detector_states(monkeypatch, tmp_path, detector)
    assert states[0]["threshold"] == pytest.approx(-2.0, abs=0.15)
    assert states[1]["threshold"] == pytest.approx(2.0, abs=0.15)
    starts = [abs(run["start"]) for run in detector.runs]
    assert max(starts) > 0.15 and sum(start > 0.15 for start in starts) == 2


def test_outputs_always_beyond_the_supplies_fail_the_bench(monkeypatch, tmp_path):
    with pytest.raises(quad.BenchError):
        detector_states(monkeypatch, tmp_path, BehaviouralDetector(0.0, -0.04, false_start=0.0))


# TRIM SEARCH

STEP_DEG = 0.125


def linear_curve(zero_code=140.4):
    return lambda code: STEP_DEG * (zero_code - code)


def state(gain, offset_v=0.0, hysteresis=0.0, null=0.0):
    return {"gain": gain, "null": null, "tau": 1e-9, "level": offset_v, "hysteresis": hysteresis,
            "threshold": null + offset_v / gain}


STUCK = {"gain": 0.02, "null": 0.0, "tau": 1e-9, "level": math.inf, "hysteresis": 0.0,
         "threshold": math.nan, "resolution": math.nan}


def test_chopped_searches_cancel_the_comparator_offset():
    curve = linear_curve()
    offset = 0.02 * 1.0  # 1 degree at 20 mV/deg
    states = [state(0.02, offset), state(-0.02, offset)]
    applied, codes, trials, failed = quad.trim(curve, states)
    assert not failed
    # each search alone lands eight codes off, in opposite directions
    assert codes == [132, 148]
    assert applied == 140
    assert abs(curve(applied)) < STEP_DEG
    assert all(len(tried) == quad.TRIM_BITS and tried[0] == quad.NEUTRAL for tried in trials)


def test_single_state_searches_follow_the_threshold():
    curve = linear_curve()
    code, *_ = quad.search(curve, state(0.02), 0, 0.0, False, 1e-6)
    assert code == 140
    late, *_ = quad.search(curve, state(0.02, 0.02 * 0.5), 0, 0.0, False, 1e-6)
    assert late == 136


def test_mean_rounds_half_up():
    curve = linear_curve(128.0)
    states = [state(0.02, 0.02 * 0.1875), state(-0.02, 0.02 * 0.1875)]
    applied, codes, _, failed = quad.trim(curve, states)
    assert codes == [126, 129]
    assert applied == 128 and not failed


@pytest.mark.parametrize("offset_deg, codes", [(2.0, [228, 255]), (-2.0, [255, 228])])
def test_a_clipped_search_keeps_the_mean_and_fails(offset_deg, codes):
    # a null 11 codes from the top with a 2 degree comparator offset sends one search to the end
    curve = linear_curve(244.4)
    states = [state(0.02, 0.02 * offset_deg), state(-0.02, 0.02 * offset_deg)]
    applied, found, _, failed = quad.trim(curve, states)
    assert found == codes
    assert applied == 242
    assert failed


def test_a_null_beyond_the_range_keeps_the_end():
    applied, codes, _, failed = quad.trim(linear_curve(270.0), [state(0.02), state(-0.02)])
    assert codes == [255, 255]
    assert applied == quad.TOP_CODE and failed


def test_wrong_detector_polarity_runs_to_a_rail():
    curve = linear_curve()
    applied, codes, _, failed = quad.trim(curve, [state(-0.02), state(0.02)])
    assert failed
    assert codes == [0, 0] and applied == 0
    assert abs(curve(applied)) > 10


def test_searches_at_opposite_ends_return_to_neutral():
    # a comparator stuck at one level reads as opposite decisions in the two chop states
    applied, codes, _, failed = quad.trim(linear_curve(), [STUCK, STUCK])
    assert codes == [0, quad.TOP_CODE]
    assert applied == quad.NEUTRAL
    assert failed


def test_detector_that_never_flips_fails_the_trim():
    curve = linear_curve()
    applied, codes, _, failed = quad.trim(curve, [STUCK, state(-0.02)])
    assert failed
    assert codes == [0, 140]
    assert applied == 70


def test_unsettled_trials_wait_for_the_first():
    curve = linear_curve()
    states = [state(0.02), state(-0.02)]
    measured = {code: curve(code) for code in (64, 128, 192)}
    _, _, trials, _ = quad.trim(quad.code_curve(measured), states)
    # 128 and 192 are simulated; 160 lies between them on either side of the threshold
    assert quad.unsettled_codes(measured, states, trials) == {160}
    for _ in range(10):
        _, _, trials, _ = quad.trim(quad.code_curve(measured), states)
        wanted = quad.unsettled_codes(measured, states, trials)
        if not wanted:
            break
        measured.update({code: curve(code) for code in wanted})
    applied, codes, _, _ = quad.trim(quad.code_curve(measured), states)
    assert codes == [140, 140] and applied == 140
    assert {140, 141} <= set(measured)


def test_trials_beyond_the_guard_are_decided_by_their_neighbours():
    measured = {64: 8.0, 128: 3.0, 192: -5.0}
    states = [state(0.02)]
    # 96 lies between codes that both clear the guard on the same side; 160 does not
    assert quad.unsettled_codes(measured, states, [[128, 64, 96]]) == set()
    assert quad.unsettled_codes(measured, states, [[128, 192, 160]]) == {160}
    # beyond the simulated codes the extended curve decides
    assert quad.unsettled_codes({128: 3.0, 192: -5.0}, states, [[224, 240]]) == set()
    assert quad.unsettled_codes({128: 0.5, 132: 0.2}, states, [[140]]) == {140}


def test_trim_holds_settle_after_jumps():
    holds = quad.trim_holds([72, 74, 83], 96)
    assert [held for _, held, _ in holds] == [quad.HOLD_PERIODS + quad.SETTLE_PERIODS, quad.HOLD_PERIODS,
                                               quad.HOLD_PERIODS + quad.SETTLE_PERIODS]
    assert all(measured == quad.MEASURE_PERIODS for _, _, measured in holds)


def test_code_curve():
    curve = quad.code_curve({0: 16.0, 128: 0.5, 255: -15.0, 129: 0.2})
    assert curve(128) == 0.5
    assert curve(129) == 0.2
    assert curve(64) == pytest.approx(8.25)
    with pytest.raises(quadrature.MeasurementError):
        quad.code_curve({128: 0.5})


def test_code_curve_extends_past_the_simulated_codes():
    curve = quad.code_curve({64: 8.0, 128: 0.5, 192: -7.5})
    assert curve(0) == pytest.approx(15.5)
    assert curve(255) == pytest.approx(-15.375)
    assert curve(96) == pytest.approx(4.25)


# REPLICA PINS

def test_trajectory_holds_jumps_then_sweeps_up_and_down():
    phase, expression, stop, jumps = quad.trajectory(2.0, 0.01)
    lag, slack = 0.01e9 * quad.TAU_SHORT, 0.01e9 * (quad.TAU_GUESS - quad.TAU_SHORT)
    start, turn = (jump[0] for jump in jumps)
    assert phase(0.0) == pytest.approx(-2.0)
    assert start == quad.DETECTOR_START_S and phase(start) == pytest.approx(-2.0)
    assert phase(start + quad.JUMP_S) == pytest.approx(-2.0 + lag)
    assert phase(turn) == pytest.approx(2.0 + lag + slack)
    assert phase(turn + quad.JUMP_S) == pytest.approx(2.0 - lag + slack)
    assert phase(stop) == pytest.approx(-2.0 - lag - slack)
    # the ramps run at the rate
    middle = 0.5 * (start + turn)
    assert phase(middle + 1e-9) - phase(middle) == pytest.approx(0.01)
    assert expression.startswith("pwl(time,")


def test_pin_table_and_its_limits():
    rise = [(-40e-12, 0.0), (0.0, 0.9), (40e-12, 1.8)]
    fall = [(-40e-12, 1.8), (0.0, 0.9), (40e-12, 0.0)]
    period = 1 / 600e6
    table = [float(value) for value in quad._pin_table(0.5, period, rise, fall).split(",")]
    times = table[0::2]
    assert times[0] == 0.0 and times[-1] == pytest.approx(period)
    assert np.all(np.diff(times) > 0)
    with pytest.raises(quad.BenchError):
        quad._pin_table(0.9, period, rise, fall)


def test_edge_shape_of_a_trapezoid():
    time = np.linspace(0, 10e-9, 20001)
    wave = 1.8 * np.clip(((time % 2e-9) - 0.5e-9) / 100e-12 + 0.5, 0, 1) * ((time % 2e-9) < 1.5e-9)
    shape = quad.edge_shape(time, wave, 2e-9, 8e-9, True, 0.9)
    offsets = np.array([point[0] for point in shape])
    values = np.array([point[1] for point in shape])
    assert np.allclose(offsets, quad.EDGE_OFFSETS_S)
    assert values[offsets == 0][0] == pytest.approx(0.9, abs=0.02)
    assert values[0] == pytest.approx(0.0, abs=1e-6) and values[-1] == pytest.approx(1.8, abs=1e-6)


# NEUTRAL SETTLING

def test_settled_window_is_the_first_that_agrees_with_the_one_before():
    assert quad.settled_window([-25.9, -7.8, -2.1, -0.9, -0.85, -0.84]) == 4
    assert quad.settled_window([0.30, 0.25]) == 1
    assert quad.settled_window([-2.4, -1.2, -0.6]) is None
    # a fall and a rise count alike
    assert quad.settled_window([1.0, 0.5, 0.45]) == quad.settled_window([-1.0, -0.5, -0.45]) == 2


def test_settled_window_of_garbled_means_fails():
    with pytest.raises(quadrature.MeasurementError):
        quad.settled_window([0.1, float("nan"), 0.1])
    with pytest.raises(quadrature.MeasurementError):
        quad.settled_window([[0.1, 0.1]])


# CPU LEDGER

def test_process_cpu_reads_a_busy_child():
    child = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                              "while time.process_time() < end: pass\ntime.sleep(5)"])
    try:
        time.sleep(3)
        spent = quad.process_cpu(child.pid)
        assert 0.35 <= spent <= 0.65
    finally:
        child.kill()
        child.wait()
    with pytest.raises(OSError):
        quad.process_cpu(child.pid)


class CountingSession:
    def __init__(self):
        self.seconds = 0.0

    def cpu(self):
        return self.seconds


def test_ledger_charges_each_step_its_own_time(monkeypatch):
    own = [10.0]
    monkeypatch.setattr(quad, "cpu_seconds", lambda: own[0])
    ledger = quad.Ledger()
    session = ledger.session = CountingSession()
    session.seconds = 5.0
    ledger.charge("search")
    own[0], session.seconds = 12.0, 8.0
    ledger.charge("detector")
    session.seconds = 9.5
    ledger.charge("search")
    assert ledger.spent == {"search": pytest.approx(6.5), "detector": pytest.approx(5.0)}
