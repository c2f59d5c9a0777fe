import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params, timedomain, zdomain  # noqa: E402

LSB = 30e-12
F_REF = 50e6


def plant(latency=zdomain.LATENCY, lsb=LSB):
    fit = params.nominal(n=24, lsb_s=lsb, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24, latency=latency)
    point.f_preset_hz = 24 * F_REF     # preset exactly on frequency
    return fit, point


# DECODE
def test_detector_error_and_saturation_sign():
    assert timedomain.tdc_error(8, 0) == 0
    assert timedomain.tdc_error(11, 0) == 3
    assert timedomain.tdc_error(5, 0) == -3
    assert timedomain.tdc_error(16, 0) == 7
    assert timedomain.tdc_error(0, 0) == -8
    # a saturated sample takes the sign of the cycle difference: feedback ahead reads early
    assert timedomain.tdc_error(16, 1) == -8
    assert timedomain.tdc_error(0, -1) == 7


# OPERATING POINT
def test_presets_sit_on_the_target():
    fit = params.nominal(n=20)
    coarse, fine = timedomain.preset_codes(fit, 20)
    assert abs(fit.dco_hz(coarse, fine) - 20 * F_REF) <= 0.5 * fit.fine_step(coarse) * 20 * F_REF * 1.01


def test_loop_gain_is_step_times_period_over_lsb():
    fit, point = plant()
    assert point.k_true == pytest.approx(5e-4 * 20e-9 / LSB, rel=0.01)
    # a band half as wide has half the gain
    low, high = fit.band_low_hz[point.coarse], fit.band_high_hz[point.coarse]
    fit.band_low_hz[point.coarse] = 0.75 * low + 0.25 * high
    fit.band_high_hz[point.coarse] = 0.25 * low + 0.75 * high
    assert timedomain.loop_gain(fit, point.coarse, point.fine) == pytest.approx(0.5 * point.k_true, rel=0.01)


def test_unreachable_target_raises():
    fit = params.nominal(n=24)
    with pytest.raises(ValueError):
        timedomain.preset_codes(fit, 60)


# RUNS
def test_locked_loop_stays_in_the_zero_bin():
    fit, point = plant()
    trace = timedomain.run(fit, point, 200, 0.0)
    assert np.all(np.abs(trace.errors_s) < 0.5 * LSB)
    assert np.all(trace.counts == 8)


@pytest.mark.parametrize("latency", [zdomain.HALF_CYCLE, zdomain.Latency(1.5, 2.5), zdomain.Latency(2.5, 3.5)])
def test_first_correction_arrives_after_the_latency(latency):
    # unquantised: the code moves by kp e0 at update p, which acts for the second half of cycle p,
    # so the error holds at e0 up to edge p and is e0 (1 - a / 2) at edge p + 1, with a = K kp
    fit, point = plant(latency)
    start = 3 * LSB
    delay = latency.proportional_delay
    trace = timedomain.run(fit, point, delay + 3, start, tdc_ideal=True, modulator_ideal=True)
    a, _ = point.gains
    assert trace.errors_s[:delay + 1] == pytest.approx([start] * (delay + 1), rel=1e-9)
    assert trace.errors_s[delay + 1] == pytest.approx(start * (1 - a / 2), rel=1e-3)
    assert np.all(trace.fine[:delay] == point.fine)
    assert trace.fine[delay] == pytest.approx(point.fine + point.kp / 65536 * 3, rel=1e-9)


def test_integral_path_lags_the_proportional_one():
    # proportional path off: sample 0 reaches the integrator's output at update i
    latency = zdomain.Latency(1.5, 3.5)
    fit, point = plant(latency)
    point.kp = 0
    point.ki = 1 << 16   # one fine code per LSB
    trace = timedomain.run(fit, point, 5, 2 * LSB, tdc_ideal=True, modulator_ideal=True)
    assert np.all(trace.fine[:3] == point.fine)
    assert trace.fine[3] == pytest.approx(point.fine + 2, rel=1e-9)


def test_load_edge_holds_the_preset_and_clears_the_modulator():
    # half a code in the integrator: the load edge drives the preset code, and the cleared residue
    # makes the first carry come one update after the first sample arrives
    fit, point = plant()
    point.fraction = 4
    trace = timedomain.run(fit, point, 5, 0.0)
    assert np.all(trace.counts == 8)
    assert list(trace.fine[:5]) == [point.fine, point.fine, point.fine + 1, point.fine, point.fine + 1]


def test_code_clamps_at_both_ends():
    for fine, start, end in ((2, -1e-9, 0), (253, 1e-9, 255)):
        fit, point = plant()
        point.fine = fine
        trace = timedomain.run(fit, point, 6, start)
        assert trace.fine.min() >= 0 and trace.fine.max() <= 255
        assert end in trace.fine


def test_late_feedback_speeds_the_dco_up():
    fit, point = plant()
    delay = point.latency.proportional_delay
    late = timedomain.run(fit, point, 6, 150e-12)
    early = timedomain.run(fit, point, 6, -150e-12)
    assert late.fine[delay] > point.fine > early.fine[delay]
    assert late.errors_s[delay + 2] < late.errors_s[0]
    assert early.errors_s[delay + 2] > early.errors_s[0]


def test_saturated_start_reads_the_end_code_and_settles():
    fit, point = plant()
    trace = timedomain.run(fit, point, 300, 1e-9)
    assert trace.counts[0] == 16
    assert np.all(np.abs(trace.errors_s[-50:]) < LSB)


def test_phase_step_starts_at_the_offsets():
    fit, point = plant()
    runs = timedomain.phase_step(fit, point, cycles=10)
    starts = [run.errors_s[0] for run in runs]
    assert starts == pytest.approx([200e-12 + offset * LSB for offset in (0, 0.25, 0.5, 0.75)], abs=1e-15)


def test_bad_run_requests_raise():
    fit, point = plant()
    with pytest.raises(ValueError):
        timedomain.run(fit, point, 0, 0.0)
    with pytest.raises(ValueError):
        timedomain.run(fit, point, 10, 0.0, oscillator_noise=np.zeros(5))


# LOOP FILTER ALONE
def test_filter_codes_are_the_run_codes():
    fit, point = plant()
    trace = timedomain.run(fit, point, 60, 200e-12)
    assert np.all((trace.counts > 0) & (trace.counts < 16))
    assert timedomain.filter_codes(point, trace.counts - 8) == list(trace.fine)


def test_filter_from_a_loaded_pipeline_gives_the_logics_codes_in_the_loop_bench():
    # the logic's own codes in a settling run at ff, whose deck loads the presets on a boot edge
    rows = np.loadtxt(Path(__file__).resolve().parent / "cases" / "loop_ff_first_codes.txt", dtype=int)
    errors, codes = list(rows[:, 1]), list(rows[:, 2])
    fit, _ = plant()
    point = timedomain.operating_point(fit, 24)
    point.fine, point.fraction, point.kp, point.ki = 174, 6, 9423, 200
    loaded = timedomain.LoopFilter(point, load_sample=7)
    assert [loaded.update(int(error)) for error in errors] == codes
    # the filter loaded on the first sample's own edge is one update behind them
    assert timedomain.filter_codes(point, errors) != codes


def test_unquantised_code_needs_real_arithmetic():
    _, point = plant()
    with pytest.raises(ValueError):
        timedomain.LoopFilter(point, real=False, modulate=False)


def test_step_point_presets_an_eighth_below_the_target():
    fit = params.nominal(n=24, lsb_s=31e-12, fine_step=5e-4)
    point = timedomain.step_point(fit, 24)
    preset_hz = point.f_preset_hz + point.fraction / 8 * point.step_hz
    below = (24 * 50e6 - preset_hz) / point.step_hz
    assert timedomain.PRESET_SLOW <= below < timedomain.PRESET_SLOW + 0.125 + 1e-9
    # whole-code presets leave this fit half a code fast, which the step's tail then carries
    whole = timedomain.operating_point(fit, 24)
    assert (whole.f_preset_hz - 24 * 50e6) / whole.step_hz == pytest.approx(0.5)
