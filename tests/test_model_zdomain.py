import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params, timedomain, zdomain  # noqa: E402

F_REF = 50e6
ALPHA = 22 / 256
BETA = 15 / 8192
PLAN_ALPHA = 28 / 256   # the coefficients before the pipeline
PLAN_BETA = 13 / 4096
HALF, ONE_STAGE, TWO_STAGES = zdomain.HALF_CYCLE, zdomain.Latency(1.5, 2.5), zdomain.Latency(2.5, 3.5)


# COEFFICIENTS
def test_rtl_coefficients_match_the_reset_values():
    kp, ki = zdomain.rtl_coefficients(84)
    assert kp == (22 << 16) // 84 == 17164
    assert ki == (15 << 11) // 84 == 365


def test_normalised_gains_undo_the_scaling():
    k = 104 / 256  # exactly what the register holds
    kp, ki = zdomain.rtl_coefficients(zdomain.k_register(k))
    a, b = zdomain.normalised_gains(k, kp, ki)
    assert a == pytest.approx(ALPHA, rel=2e-3)
    assert b == pytest.approx(BETA, rel=5e-3)


def test_k_register_refuses_what_it_cannot_hold():
    assert zdomain.k_register(0.328) == 84
    for bad in (0.0, -0.2, 1.2, float("nan")):
        with pytest.raises(ValueError):
            zdomain.k_register(bad)
    with pytest.raises(ValueError):
        zdomain.rtl_coefficients(0)


def test_k_register_clamps_as_gain_does():
    assert zdomain.k_register(1.2, clamp=True) == 255
    assert zdomain.k_register(0.001, clamp=True) == 1
    assert zdomain.k_register(0.328, clamp=True) == 84
    with pytest.raises(ValueError):
        zdomain.k_register(-1.0, clamp=True)


def test_latency_takes_half_cycles_only():
    assert ONE_STAGE.proportional_delay == 1 and ONE_STAGE.integral_delay == 2
    assert HALF.proportional_delay == 0 and HALF.integral_delay == 1
    for proportional, integral in ((1.0, 2.5), (1.5, 2.0), (-0.5, 1.5), (0.5, 0.5)):
        with pytest.raises(ValueError):
            zdomain.Latency(proportional, integral)


# BANDWIDTH BY HAND
def test_first_order_loop_bandwidth_by_hand():
    # proportional only, whole-cycle plant: H = a / (z - (1 - a)), and |H| = 1/sqrt(2) where
    # cos w = (1 + p^2 - 2 a^2) / (2 p) with p = 1 - a
    a = 0.1
    p = 1 - a
    expected = math.acos((1 + p * p - 2 * a * a) / (2 * p)) / (2 * math.pi) * F_REF
    bandwidth, peaking = zdomain.closed_loop_figures(1.0, a, 0.0, full_cycle=True, latency=HALF)
    assert expected == pytest.approx(0.8394e6, rel=1e-3)
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_scales_with_k():
    low, _ = zdomain.closed_loop_figures(0.5, 0.1, 0.0, full_cycle=True, latency=HALF)
    high, _ = zdomain.closed_loop_figures(1.0, 0.1, 0.0, full_cycle=True, latency=HALF)
    assert 1.8 < high / low < 2.2


@pytest.mark.parametrize("latency", [HALF, ONE_STAGE, TWO_STAGES, zdomain.Latency(1.5, 1.5), zdomain.Latency(0.5, 3.5)])
@pytest.mark.parametrize("full_cycle", [False, True])
def test_poles_are_zeros_of_one_plus_g(latency, full_cycle):
    poles = np.roots(zdomain.characteristic_polynomial(0.8, ALPHA, BETA, full_cycle, latency))
    assert poles.size == 3 + max(latency.proportional_delay, latency.integral_delay - 1) - full_cycle
    gain = zdomain.open_loop(poles, 0.8, ALPHA, BETA, full_cycle, latency)
    assert np.all(np.abs(1 + gain) < 1e-8 * (1 + np.abs(gain)))


# FIGURES OF THE DESIGN REVIEW (FINDING M14)
# The review gives 1.39 and 2.71 MHz for the present coefficients at one stage, where this loop
# finds 1.396 and 2.717 MHz, so bandwidths are held to 0.01 MHz; its other figures agree to their
# last digit.
@pytest.mark.parametrize("latency, bandwidth_mhz, peaking_db", [
    (HALF, 1.21, 1.47), (ONE_STAGE, 1.39, 1.63), (TWO_STAGES, 1.64, 1.85)])
def test_latency_raises_bandwidth_and_peaking(latency, bandwidth_mhz, peaking_db):
    bandwidth, peaking = zdomain.closed_loop_figures(1.0, PLAN_ALPHA, PLAN_BETA, latency=latency)
    assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=0.01)
    assert peaking == pytest.approx(peaking_db, abs=0.006)


@pytest.mark.parametrize("error, bandwidth_mhz, peaking_db", [(0.0, 1.02, 1.46), (-0.40, 1.88, 1.03), (0.35, 0.76, 1.79)])
def test_new_coefficients_with_one_stage_on_both_paths(error, bandwidth_mhz, peaking_db):
    # a K read 40 % low leaves 1/0.6 of the design gain; K x 256 = 160 puts each read on a whole code
    exact = zdomain.closed_loop_figures(1 / (1 + error), ALPHA, BETA, latency=ONE_STAGE)
    registered = zdomain.figures_with_k_error(160 / 256, error, latency=ONE_STAGE)
    for bandwidth, peaking in (exact, registered):
        assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=0.006)
        assert peaking == pytest.approx(peaking_db, abs=0.006)


# THE LOGIC'S PIPELINE
# The integral term is registered once more than the proportional one, so it reaches the DCO two
# cycles after it.
@pytest.mark.parametrize("error, bandwidth_mhz, peaking_db", [(0.0, 1.00, 1.51), (-0.40, 1.82, 1.06), (0.35, 0.75, 1.85)])
def test_design_point_of_the_pipelined_loop(error, bandwidth_mhz, peaking_db):
    assert zdomain.LATENCY == zdomain.Latency(1.5, 3.5)
    exact = zdomain.closed_loop_figures(1 / (1 + error), ALPHA, BETA)
    registered = zdomain.figures_with_k_error(160 / 256, error)
    for bandwidth, peaking in (exact, registered):
        assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=0.006)
        assert peaking == pytest.approx(peaking_db, abs=0.006)
    # the latency adds peaking against the half-cycle loop of the same gains
    _, earlier = zdomain.closed_loop_figures(1 / (1 + error), ALPHA, BETA, latency=HALF)
    assert exact[1] > earlier


def test_pipelined_loop_holds_both_rows_over_the_gain_error():
    low, high = zdomain.tolerated_k_error(100 / 256, step=0.01)
    assert (low, high) == pytest.approx((-0.44, 0.44), abs=0.011)
    assert low < -0.40 and high > 0.35


def test_present_coefficients_at_one_stage_pass_two_megahertz():
    bandwidth, _ = zdomain.closed_loop_figures(1 / 0.6, PLAN_ALPHA, PLAN_BETA, latency=ONE_STAGE)
    assert bandwidth / 1e6 == pytest.approx(2.71, abs=0.01)


# The review puts the top of the first case at +35 %; the peaking reaches 2 dB at +37 %.
@pytest.mark.parametrize("alpha, beta, latency, low, high", [
    (28, 26, ONE_STAGE, -0.25, 0.37), (28, 26, TWO_STAGES, -0.13, 0.15), (22, 15, ONE_STAGE, -0.42, 0.47)])
def test_tolerated_gain_error(alpha, beta, latency, low, high):
    # K x 256 = 100 keeps every read inside the register
    found = zdomain.tolerated_k_error(100 / 256, alpha, beta, latency, step=0.01)
    assert found == pytest.approx((low, high), abs=0.011)


def test_tolerated_gain_error_stops_at_the_register_end():
    # a K of 1.1 cannot be read high: the register holds 255/256 whatever GAIN measures
    low, high = zdomain.tolerated_k_error(1.1, step=0.05)
    assert high == pytest.approx(0.9)
    assert -0.5 < low < -0.3


def test_rows_hold_judges_both_limits():
    assert zdomain.rows_hold(1.0e6, 1.9)
    assert not zdomain.rows_hold(0.69e6, 1.0)
    assert not zdomain.rows_hold(2.01e6, 1.0)
    assert not zdomain.rows_hold(1.0e6, 2.01)


def test_k_error_moves_bandwidth_and_peaking_the_right_way():
    slow, slow_peak = zdomain.closed_loop_figures(0.6, ALPHA, BETA)
    fast, fast_peak = zdomain.closed_loop_figures(1.35, ALPHA, BETA)
    assert slow < 0.8e6 < 1.3e6 < fast
    assert slow_peak > fast_peak


def test_unstable_or_unlimited_loops_raise():
    with pytest.raises(ValueError):
        zdomain.closed_loop_figures(1.0, 3.0, 0.0)
    with pytest.raises(ValueError):
        zdomain.closed_loop_figures(1.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        # deadbeat: |H| = 1 everywhere, no -3 dB point below the Nyquist rate
        zdomain.closed_loop_figures(1.0, 1.0, 0.0, full_cycle=True, latency=HALF)
    with pytest.raises(ValueError):
        zdomain.tolerated_k_error(1.0, 255, 0)


# AGAINST THE TIME-DOMAIN MODEL
@pytest.mark.parametrize("latency", [HALF, ONE_STAGE, TWO_STAGES])
@pytest.mark.parametrize("frequency", [0.4e6, 3e6])
def test_time_domain_loop_follows_one_minus_h(frequency, latency):
    # a sinusoidal DCO frequency deviation, applied to the unquantised time-domain loop, must come
    # out with the amplitude of the z-domain's 1 - H times the free-running phase
    fit = params.nominal(n=24, lsb_s=30e-12, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24, latency=latency)
    point.f_preset_hz = 24 * F_REF
    cycles = 4096
    times = (np.arange(2 * cycles) + 0.5) * 0.5 / F_REF
    amplitude = 1e-5
    deviation = amplitude * np.sin(2 * np.pi * frequency * times)
    trace = timedomain.run(fit, point, cycles, 0.0, oscillator_noise=deviation, tdc_ideal=True, modulator_ideal=True)
    tail = trace.errors_s[cycles // 2:]
    tail_times = trace.times_s[cycles // 2:]
    basis = np.column_stack([np.sin(2 * np.pi * frequency * tail_times), np.cos(2 * np.pi * frequency * tail_times),
                             np.ones_like(tail_times)])
    fitted, *_ = np.linalg.lstsq(basis, tail, rcond=None)
    measured = math.hypot(fitted[0], fitted[1])
    free = amplitude / (2 * np.pi * frequency)
    shaped = abs(zdomain.oscillator_to_output(frequency, point.k_true, point.kp / 65536, point.ki / 65536,
                                              latency=latency)) * free
    # a cycle of latency moves 1 - H by more than 10 % at 3 MHz
    assert measured == pytest.approx(shaped, rel=0.01)
