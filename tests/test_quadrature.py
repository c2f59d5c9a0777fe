import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import quadrature  # noqa: E402

PERIOD = 1 / 600e6
VDD = 1.8


def square(time, start, duty, rise=40e-12, fall=40e-12, period=PERIOD, low=0.0, high=VDD):
    """Trapezoid pulse train whose vdd/2 crossings sit at start + n*period and start + duty*period + n*period."""
    phase = (time - start) % period
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - duty * period + fall / 2) / fall, 0, 1)
    shape = np.where(phase < period / 2 + duty * period / 2, up - down, 0.0)
    wrap = np.clip((phase - period + rise / 2) / rise, 0, 1)
    return low + (high - low) * np.clip(shape + wrap, 0, 1)


def rows(start, duty, cycles=8, period=PERIOD):
    rises = start + period * np.arange(cycles + 1)
    return np.column_stack([rises[:-1], rises[:-1] + duty * period, rises[1:]])


TIME = np.linspace(0, 12 * PERIOD, 24001)


# DUTY CYCLE

def test_duty_of_a_known_wave():
    found = quadrature.duty_cycles(quadrature.waveform_pulses(TIME, square(TIME, 0.1e-9, 0.47), VDD / 2))
    assert np.allclose(found, 0.47, atol=2e-4)


def test_duty_reads_high_time_not_low_time():
    found = quadrature.duty_cycles(quadrature.waveform_pulses(TIME, square(TIME, 0.1e-9, 0.30), VDD / 2))
    assert np.allclose(found, 0.30, atol=2e-4)
    inverted = quadrature.duty_cycles(quadrature.waveform_pulses(TIME, VDD - square(TIME, 0.1e-9, 0.30), VDD / 2))
    assert np.allclose(inverted, 0.70, atol=2e-4)


def test_duty_with_unequal_edges_is_taken_at_the_level():
    wave = square(TIME, 0.1e-9, 0.5, rise=20e-12, fall=200e-12)
    found = quadrature.duty_cycles(quadrature.waveform_pulses(TIME, wave, VDD / 2))
    assert np.allclose(found, 0.5, atol=2e-4)
    # a quarter of the way up, the rise comes 5 ps earlier and the fall 50 ps later
    lower = quadrature.duty_cycles(quadrature.waveform_pulses(TIME, wave, VDD / 4))
    assert np.allclose(lower, 0.5 + 0.25 * (20e-12 + 200e-12) / PERIOD, atol=2e-4)


def test_worst_duty_in_both_orders():
    i = np.array([0.50, 0.49, 0.50])
    q = np.array([0.51, 0.515, 0.51])
    assert quadrature.worst([i, q], 0.5) == pytest.approx(0.515)
    assert quadrature.worst([q, i], 0.5) == pytest.approx(0.515)
    assert quadrature.worst([np.array([0.47]), np.array([0.52])], 0.5) == pytest.approx(0.47)
    assert quadrature.worst([np.array([0.52]), np.array([0.47])], 0.5) == pytest.approx(0.47)


# QUADRATURE

def test_exact_quadrature_reads_zero():
    errors = quadrature.quadrature_errors(rows(0.0, 0.5), rows(PERIOD / 4, 0.5))
    assert np.allclose(errors, 0.0, atol=1e-9)


def test_known_skew_and_its_sign():
    skew = 5e-12
    late = quadrature.quadrature_errors(rows(0.0, 0.5), rows(PERIOD / 4 + skew, 0.5))
    early = quadrature.quadrature_errors(rows(0.0, 0.5), rows(PERIOD / 4 - skew, 0.5))
    assert np.allclose(late, 360 * skew / PERIOD, rtol=1e-6)
    assert np.allclose(early, -360 * skew / PERIOD, rtol=1e-6)


def test_q_leading_reads_half_a_turn():
    errors = quadrature.quadrature_errors(rows(PERIOD / 4, 0.5), rows(0.0, 0.5))
    assert np.allclose(np.abs(errors), 180.0, atol=1e-6)


def test_unequal_duty_moves_rising_edges_not_centres():
    # pulse centres a quarter period apart with 50 % and 46 % duty: the rising edges are
    # 2 % of a period late, which a rising-edge measurement would read as 7.2 degrees
    duty_q = 0.46
    q_start = PERIOD / 4 + (0.5 - duty_q) * PERIOD / 2
    errors = quadrature.quadrature_errors(rows(0.0, 0.5), rows(q_start, duty_q))
    assert np.allclose(errors, 0.0, atol=1e-9)
    rising = 360 * (q_start - 0.0) / PERIOD - 90
    assert rising == pytest.approx(7.2)

    # rising edges exactly a quarter apart with the same duty difference read -7.2 degrees
    errors = quadrature.quadrature_errors(rows(0.0, 0.5), rows(PERIOD / 4, duty_q))
    assert np.allclose(errors, -7.2, atol=1e-9)


def test_ideal_xor_nulls_at_zero_pulse_centre_error():
    duty_i, duty_q = 0.52, 0.47
    q_start = PERIOD / 4 + (duty_i - duty_q) * PERIOD / 2
    wave_i = square(TIME, 0.2e-9, duty_i) > VDD / 2
    wave_q = square(TIME, 0.2e-9 + q_start, duty_q) > VDD / 2
    window = (TIME >= 2 * PERIOD) & (TIME < 10 * PERIOD)
    assert np.mean(wave_i[window] ^ wave_q[window]) == pytest.approx(0.5, abs=1e-3)
    found = quadrature.quadrature_errors(quadrature.waveform_pulses(TIME, square(TIME, 0.2e-9, duty_i), VDD / 2),
                                         quadrature.waveform_pulses(TIME, square(TIME, 0.2e-9 + q_start, duty_q), VDD / 2))
    assert np.allclose(found, 0.0, atol=0.02)


def test_quadrature_from_waveforms_with_slow_edges():
    skew = 8e-12
    wave_i = square(TIME, 0.2e-9, 0.5, rise=150e-12, fall=60e-12)
    wave_q = square(TIME, 0.2e-9 + PERIOD / 4 + skew, 0.5, rise=150e-12, fall=60e-12)
    found = quadrature.quadrature_errors(quadrature.waveform_pulses(TIME, wave_i, VDD / 2),
                                         quadrature.waveform_pulses(TIME, wave_q, VDD / 2))
    assert np.allclose(found, 360 * skew / PERIOD, atol=0.02)


def test_worst_quadrature_in_both_orders():
    assert quadrature.worst([np.array([0.3, -0.2]), np.array([-0.9, 0.1])]) == pytest.approx(-0.9)
    assert quadrature.worst([np.array([-0.9, 0.1]), np.array([0.3, -0.2])]) == pytest.approx(-0.9)
    assert quadrature.worst(np.array([1.1, -0.4, 0.2])) == pytest.approx(1.1)


# SPACING AND DELAYS

def test_spacing_of_complementary_clocks():
    ck = PERIOD / 2 * np.arange(12) + 0.1e-9
    ckb = ck + 0.47 * PERIOD / 2
    assert np.allclose(quadrature.spacing(ck, ckb), 0.47)
    assert np.allclose(quadrature.spacing(ckb, ck + PERIOD / 2), 0.53)


def test_edge_delays():
    inputs = PERIOD * np.arange(6)
    outputs = inputs + 120e-12
    assert np.allclose(quadrature.edge_delays(inputs, outputs, PERIOD), 120e-12)
    with pytest.raises(quadrature.MeasurementError):
        quadrature.edge_delays(inputs, outputs + 0.6 * PERIOD, PERIOD)


# GARBLED INPUT

def test_too_few_edges_raise():
    with pytest.raises(quadrature.MeasurementError):
        quadrature.duty_cycles(quadrature.pulses([0.0, PERIOD], [PERIOD / 2]))
    with pytest.raises(quadrature.MeasurementError):
        quadrature.waveform_pulses(TIME, np.zeros_like(TIME), VDD / 2)
    with pytest.raises(quadrature.MeasurementError):
        quadrature.quadrature_errors(rows(0.0, 0.5, cycles=4), rows(40 * PERIOD, 0.5, cycles=4))


def test_nan_and_mismatched_lengths_raise():
    wave = square(TIME, 0.1e-9, 0.5)
    wave[500] = np.nan
    with pytest.raises(quadrature.MeasurementError):
        quadrature.waveform_pulses(TIME, wave, VDD / 2)
    with pytest.raises(quadrature.MeasurementError):
        quadrature.waveform_pulses(TIME[:-1], square(TIME, 0.1e-9, 0.5), VDD / 2)
    with pytest.raises(quadrature.MeasurementError):
        quadrature.pulses([0.0, PERIOD, np.nan], [PERIOD / 2, 1.5 * PERIOD])
    with pytest.raises(quadrature.MeasurementError):
        quadrature.worst([np.array([0.5, np.nan])], 0.5)


def test_edges_out_of_order_raise():
    with pytest.raises(quadrature.MeasurementError):
        quadrature.pulses([0.0, 2 * PERIOD, PERIOD], [PERIOD / 2, 1.5 * PERIOD])
    with pytest.raises(quadrature.MeasurementError):
        # two falling edges in one period
        quadrature.pulses([0.0, PERIOD, 2 * PERIOD], [0.3 * PERIOD, 0.6 * PERIOD, 1.5 * PERIOD])


# DIVISION COUNT

CLOCK = 1 / 1.2e9


def divided(count=20, start=0.0, duty=0.5):
    rises = start + 2 * CLOCK * np.arange(count)
    return rises, rises + duty * 2 * CLOCK


def test_a_clean_division_has_no_wrong_period():
    rises, falls = divided()
    assert quadrature.wrong_periods(rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) == 0


def test_a_missing_edge_counts():
    rises, falls = divided()
    # the rising edge at 20 input periods is lost: one long period and two falls in a row
    assert quadrature.wrong_periods(np.delete(rises, 10), falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) == 2


def test_an_extra_edge_counts():
    rises, falls = divided()
    # an extra pulse inside the low half of the period that starts at 20 input periods
    rises = np.sort(np.append(rises, 21.2 * CLOCK))
    falls = np.sort(np.append(falls, 21.6 * CLOCK))
    assert quadrature.wrong_periods(rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) == 4


def test_a_swapped_edge_counts():
    rises, falls = divided()
    rises[10], falls[10] = falls[10], rises[10]
    assert quadrature.wrong_periods(rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) > 0


def test_following_the_clock_or_dividing_by_four_is_wrong_everywhere():
    rises = CLOCK * np.arange(40)
    assert quadrature.wrong_periods(rises, rises + CLOCK / 2, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) >= 60
    rises = 4 * CLOCK * np.arange(10)
    assert quadrature.wrong_periods(rises, rises + 2 * CLOCK, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) >= 16


def test_an_output_that_stops_counts_every_missing_period():
    rises, falls = divided()
    # the last edges come at 18 and 19 input periods, then nothing until 38
    assert quadrature.wrong_periods(rises[:10], falls[:10], CLOCK, 3 * CLOCK, 38 * CLOCK, 0.25) == 18


def test_a_code_step_inside_the_tolerance_is_no_wrong_period():
    rises, falls = divided()
    shift = 0.2 * 2 * CLOCK
    rises[10:] += shift
    falls[10:] += shift
    assert quadrature.wrong_periods(rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25) == 0
    assert quadrature.wrong_periods(rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.15) == 2


def test_the_period_that_holds_the_start_is_checked():
    rises, falls = divided()
    rises, falls = rises[rises != 4 * CLOCK], falls[falls != 5 * CLOCK]
    assert quadrature.wrong_periods(rises, falls, CLOCK, 5.5 * CLOCK, 36 * CLOCK, 0.25) == 2


@pytest.mark.parametrize("change", ["nan", "order", "period", "window", "tolerance"])
def test_garbled_division_inputs_fail(change):
    rises, falls = divided()
    arguments = [rises, falls, CLOCK, 3 * CLOCK, 36 * CLOCK, 0.25]
    if change == "nan":
        arguments[0] = np.where(np.arange(rises.size) == 4, np.nan, rises)
    elif change == "order":
        arguments[1] = falls[::-1]
    elif change == "period":
        arguments[2] = -CLOCK
    elif change == "window":
        arguments[3], arguments[4] = arguments[4], arguments[3]
    else:
        arguments[5] = 0.5
    with pytest.raises(quadrature.MeasurementError):
        quadrature.wrong_periods(*arguments)
