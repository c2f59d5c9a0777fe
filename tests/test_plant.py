import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402
from model.plant import T_REF, Plant  # noqa: E402


def running(fit=None, coarse=16, fine=128, **options):
    plant = Plant(fit or params.nominal(), seed=3, **options)
    plant.apply(0.0, True, coarse, fine)
    return plant


def edge_times(plant, cycles):
    return [edge.time_s for edge in plant.run_until(cycles * T_REF)]


def test_feedback_period_is_n_dco_periods():
    fit = params.nominal(n=24)
    plant = running(fit, fine=200)
    times = edge_times(plant, 40)
    period = 24 / fit.dco_hz(16, 200)
    assert len(times) == pytest.approx(40 * T_REF / period, abs=1)
    assert all(b - a == pytest.approx(period, rel=1e-9) for a, b in zip(times, times[1:]))


def test_modulus_from_the_logic_sets_n():
    fit = params.nominal(n=24)
    plant = running(fit)
    plant.apply(1e-9, True, 16, 128, m=8)
    times = edge_times(plant, 20)
    assert times[-1] - times[-2] == pytest.approx(16 / fit.dco_hz(16, 128), rel=1e-9)


def test_tdc_count_rises_with_a_late_stop():
    fit = params.nominal(lsb_s=30e-12)
    plant = Plant(fit)
    zero = fit.tdc_zero_s
    assert bin(plant.tdc_code(zero)).count("1") == 8
    assert bin(plant.tdc_code(zero + 3 * 30e-12)).count("1") == 11
    assert bin(plant.tdc_code(zero - 3 * 30e-12)).count("1") == 5
    assert plant.tdc_code(zero + 1e-9) == 0xFFFF
    assert plant.tdc_code(zero - 1e-9) == 0
    assert plant.tdc_code(zero + 2 * T_REF) == plant.tdc_code(zero)


def test_tdc_reads_the_falling_half_beyond_half_a_period():
    plant = Plant(params.nominal())
    assert plant.tdc_code(plant.fit.tdc_zero_s + 0.5 * T_REF + 1e-9) == 0
    assert plant.tdc_code(plant.fit.tdc_zero_s + 0.5 * T_REF - 1e-9) == 0xFFFF
    # the falling edge halfway down the line leaves the upper stages high
    assert plant.tdc_code(plant.fit.tdc_zero_s + 0.5 * T_REF) == 0xFF00


def test_reference_delay_moves_the_zero():
    fit = replace(params.nominal(), ref_delay_s=100e-12)
    plant = Plant(fit)
    assert bin(plant.tdc_code(fit.tdc_zero_s + 100e-12)).count("1") == 8


def test_no_feedback_outside_the_divider_range():
    fit = replace(params.nominal(), divider_high_hz=1.1e9)
    assert edge_times(running(fit), 20) == []
    fit = replace(params.nominal(), divider_low_hz=1.3e9)
    assert edge_times(running(fit), 20) == []
    assert len(edge_times(running(params.nominal()), 20)) >= 19


def test_bias_lag_delays_and_slows_the_start():
    fit = replace(params.nominal(), bias_delay_s=200e-9, bias_tau_s=100e-9)
    plant = running(fit)
    times = edge_times(plant, 200)
    # nothing before the delay plus the time the DCO takes to reach the divider's range
    reach = 200e-9 - 100e-9 * math.log(1 - fit.divider_low_hz / fit.dco_hz(16, 128))
    assert times[0] > reach
    settled = 24 / fit.dco_hz(16, 128)
    assert times[-1] - times[-2] == pytest.approx(settled, rel=1e-6)
    assert times[1] - times[0] > times[-1] - times[-2]


def test_disabled_plant_gives_nothing():
    plant = Plant(params.nominal())
    plant.apply(0.0, False, 16, 128)
    assert plant.run_until(10 * T_REF) == []


def test_skew_falls_with_trim_and_chop_inverts_the_output_and_the_offset():
    fit = replace(params.nominal(), skew_untrimmed_s=5e-12, skew_step_s=0.5e-12, detector_offset_s=2e-12)
    plant = Plant(fit)
    assert plant.skew_s(128) == pytest.approx(5e-12)
    assert plant.skew_s(138) == pytest.approx(0.0)
    assert plant.skew_s(148) == pytest.approx(-5e-12)
    plant.apply(0.0, True, 16, 128, trim=132)                # 3 ps left, offset +2 ps
    assert plant.decision(2e-6)
    plant.apply(2e-6, True, 16, 128, trim=144)               # -3 ps + 2 ps
    assert not plant.decision(4e-6)
    plant.apply(4e-6, True, 16, 128, trim=136, chop=0)       # 1 ps + 2 ps
    assert plant.decision(6e-6)
    plant.apply(6e-6, True, 16, 128, trim=136, chop=1)       # 1 ps - 2 ps, read inverted
    assert plant.decision(8e-6)
    plant.apply(8e-6, True, 16, 128, trim=128, chop=1)       # 5 ps - 2 ps, read inverted
    assert not plant.decision(10e-6)


def test_trim_codes_run_from_0_to_255_about_128():
    plant = Plant(params.nominal())
    assert plant.trim == 128 and plant.skew_s(128) == 0.0
    assert plant.skew_s(0) == pytest.approx(64e-12) and plant.skew_s(255) == pytest.approx(-63.5e-12)
    plant.apply(0.0, True, 16, 128, trim=255)
    plant.apply(1e-6, True, 16, 128, trim=0)
    for code in (256, -1):
        with pytest.raises(ValueError, match="trim code"):
            plant.apply(2e-6, True, 16, 128, trim=code)


def test_detector_filter_lags_a_trim_step():
    fit = replace(params.nominal(), skew_untrimmed_s=0.0, skew_step_s=0.5e-12)
    plant = Plant(fit)
    plant.apply(0.0, True, 16, 128, trim=108)                # +10 ps
    plant.decision(2e-6)
    plant.apply(2e-6, True, 16, 128, trim=148)               # -10 ps
    assert plant.decision(2e-6 + 20e-9)                      # still above zero after 0.2 tau
    assert not plant.decision(2e-6 + 320e-9)


def test_jitter_is_seeded_and_scales():
    fit = replace(params.nominal(), period_jitter_s=1e-12)
    first = edge_times(running(fit), 2000)
    assert first == edge_times(running(fit), 2000)
    period = 24 / fit.dco_hz(16, 128)
    deviations = [b - a - period for a, b in zip(first, first[1:])]
    rms = math.sqrt(sum(value * value for value in deviations) / len(deviations))
    # white period jitter of 1 ps over the 24 DCO periods of one feedback period
    assert rms == pytest.approx(math.sqrt(24) * 1e-12, rel=0.1)
    assert edge_times(running(fit, jitter=False), 20) == pytest.approx([period * (k + 1) for k in range(20)])


def test_scale_and_start_phase():
    fit = params.nominal()
    plant = running(fit)
    plant.scale = 0.88
    times = edge_times(plant, 40)
    assert times[-1] - times[-2] == pytest.approx(24 / (0.88 * fit.dco_hz(16, 128)), rel=1e-9)
    shifted = running(fit)
    shifted.shift_phase(0.5)
    assert edge_times(shifted, 3)[0] == pytest.approx(0.5 * 24 / fit.dco_hz(16, 128), rel=1e-9)
    with pytest.raises(ValueError):
        shifted.shift_phase(1.0)


def test_garbled_fits_and_inputs_fail():
    fit = params.nominal()
    with pytest.raises(ValueError):
        Plant(replace(fit, band_low_hz=fit.band_low_hz[:-1]))
    with pytest.raises(ValueError):
        Plant(replace(fit, tdc_thresholds_s=list(reversed(fit.tdc_thresholds_s))))
    with pytest.raises(ValueError):
        Plant(replace(fit, band_high_hz=[0.0] * 32))
    with pytest.raises(ValueError):
        Plant(replace(fit, bias_tau_s=-1e-9))
    plant = running(fit)
    with pytest.raises(ValueError):
        plant.apply(1e-9, True, 32, 0)
    with pytest.raises(ValueError):
        plant.apply(1e-9, True, 16, 256)
    with pytest.raises(ValueError):
        plant.apply(1e-9, True, 16, 128, m=13)
    plant.run_until(1e-6)
    with pytest.raises(ValueError):
        plant.run_until(0.5e-6)
