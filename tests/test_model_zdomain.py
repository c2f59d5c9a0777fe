import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params, timedomain, zdomain  # noqa: E402

F_REF = 50e6
ALPHA = 28 / 256
BETA = 13 / 4096


# COEFFICIENTS
def test_rtl_coefficients_match_the_reset_values():
    kp, ki = zdomain.rtl_coefficients(84)
    assert kp == (28 << 16) // 84 == 21845
    assert ki == (13 << 12) // 84 == 633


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


# BANDWIDTH BY HAND
def test_first_order_loop_bandwidth_by_hand():
    # proportional only, whole-cycle latency: H = a / (z - (1 - a)), and |H| = 1/sqrt(2) where
    # cos w = (1 + p^2 - 2 a^2) / (2 p) with p = 1 - a
    a = 0.1
    p = 1 - a
    expected = math.acos((1 + p * p - 2 * a * a) / (2 * p)) / (2 * math.pi) * F_REF
    bandwidth, peaking = zdomain.closed_loop_figures(1.0, a, 0.0, full_cycle=True)
    assert expected == pytest.approx(0.8394e6, rel=1e-3)
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_scales_with_k():
    low, _ = zdomain.closed_loop_figures(0.5, 0.1, 0.0, full_cycle=True)
    high, _ = zdomain.closed_loop_figures(1.0, 0.1, 0.0, full_cycle=True)
    assert 1.8 < high / low < 2.2


def test_design_point_with_half_cycle_latency():
    bandwidth, peaking = zdomain.closed_loop_figures(1.0, ALPHA, BETA)
    assert bandwidth == pytest.approx(1.21e6, rel=0.02)
    assert peaking == pytest.approx(1.47, abs=0.05)
    # the latency adds peaking against the whole-cycle loop of the same gains
    _, whole = zdomain.closed_loop_figures(1.0, ALPHA, BETA, full_cycle=True)
    assert peaking > whole


def test_k_error_moves_bandwidth_and_peaking_the_right_way():
    slow, slow_peak = zdomain.closed_loop_figures(0.6, ALPHA, BETA)
    fast, fast_peak = zdomain.closed_loop_figures(1.35, ALPHA, BETA)
    assert slow < 1.0e6 < 1.4e6 < fast
    assert slow_peak > fast_peak


def test_unstable_or_unlimited_loops_raise():
    with pytest.raises(ValueError):
        zdomain.closed_loop_figures(1.0, 3.0, 0.0)
    with pytest.raises(ValueError):
        zdomain.closed_loop_figures(1.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        # deadbeat: |H| = 1 everywhere, no -3 dB point below the Nyquist rate
        zdomain.closed_loop_figures(1.0, 1.0, 0.0, full_cycle=True)


# AGAINST THE TIME-DOMAIN MODEL
@pytest.mark.parametrize("frequency", [0.4e6, 3e6])
def test_time_domain_loop_follows_one_minus_h(frequency):
    # a sinusoidal DCO frequency deviation, applied to the unquantised time-domain loop, must come
    # out with the amplitude of the z-domain's 1 - H times the free-running phase
    fit = params.nominal(n=24, lsb_s=30e-12, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24)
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
    shaped = abs(zdomain.oscillator_to_output(frequency, point.k_true, point.kp / 65536, point.ki / 65536)) * free
    # the half-cycle latency alone moves 1 - H by 6 % at 3 MHz
    assert measured == pytest.approx(shaped, rel=0.01)
