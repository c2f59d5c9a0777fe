import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fbdiv  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.8


# MODULUS
@pytest.mark.parametrize("m, levels", [(8, [0, 0, 0]), (10, [0, VDD, 0]), (12, [VDD, 0, 0]), (15, [VDD, VDD, VDD])])
def test_modulus_levels(m, levels):
    assert fbdiv.modulus_levels(VDD, m) == levels


@pytest.mark.parametrize("m", [7, 16])
def test_modulus_out_of_range_fails(m):
    with pytest.raises(ValueError):
        fbdiv.modulus_levels(VDD, m)


# PERIOD COUNT
def test_counts_of_a_clean_divider():
    clock = np.arange(200) * 1e-9 + 0.1e-9
    output = clock[::12][:10] + 0.3e-9
    assert fbdiv.counts(clock, output).tolist() == [12] * 9


def test_a_dropped_and_an_extra_edge_show_in_the_counts():
    clock = np.arange(200) * 1e-9 + 0.1e-9
    output = list(clock[::12][:10] + 0.3e-9)
    dropped = output[:4] + output[5:]
    extra = output[:4] + [output[4] - 3e-9] + output[4:]
    assert 24 in fbdiv.counts(clock, dropped).tolist()
    assert sorted(set(fbdiv.counts(clock, extra).tolist())) == [3, 9, 12]


def test_counts_need_two_output_edges():
    with pytest.raises(ValueError):
        fbdiv.counts(np.arange(10) * 1e-9, [1e-9])


# DELAYS
def test_chain_delay_longer_than_an_input_period():
    period = 1e-9
    fbtap = np.arange(100) * period
    first = fbtap[::2] + 0.45e-9
    second = first[::2] + 0.4e-9
    output = second[::3] + 0.35e-9
    assert fbdiv.chain_delay(fbtap, first, second, output) == pytest.approx(np.full(output.size, 1.2e-9), abs=1e-15)


def test_chain_delay_without_an_earlier_edge_fails():
    with pytest.raises(ValueError):
        fbdiv.chain_delay([5e-9], [1e-9], [2e-9], [3e-9])


def pad_and_buffer(start_delay, clock_delay):
    time = np.linspace(0, 60e-9, 60001)
    phase = time % 20e-9
    pad = np.clip((phase - 2e-9) / 1e-9, 0, 1) * VDD - np.clip((phase - 12e-9) / 1e-9, 0, 1) * VDD
    middle_rise, middle_fall = 2.5e-9, 12.5e-9
    start = np.where((phase > middle_rise + start_delay) & (phase < middle_fall + start_delay), VDD, 0.0)
    clock = np.where((phase > middle_rise) & (phase < middle_fall + clock_delay), 0.0, VDD)
    return time, pad, start, clock


def test_reference_delays():
    start_delay, clock_delay = fbdiv.reference_delays(*pad_and_buffer(0.3e-9, 0.5e-9), VDD)
    assert start_delay == pytest.approx(0.3e-9, abs=2e-12)
    assert clock_delay == pytest.approx(0.5e-9, abs=2e-12)


def test_reference_delays_are_not_swapped():
    start_delay, clock_delay = fbdiv.reference_delays(*pad_and_buffer(0.6e-9, 0.2e-9), VDD)
    assert start_delay > clock_delay


# POWER
def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert fbdiv.average_power(time, current, VDD, 0, 100e-9) == pytest.approx(2e-3 * VDD, rel=1e-3)
    assert fbdiv.average_power(time, current, VDD, 0, 50e-9) == pytest.approx(1e-3 * VDD, rel=1e-2)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        fbdiv.average_power(time, np.zeros_like(time), VDD, 50e-9, 150e-9)


# RUN FILES
def test_missing_run_file_fails(tmp_path):
    with pytest.raises(OSError):
        fbdiv.read_case(tmp_path, 0, 12, 600e6, True, 3, VDD)


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "case0.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(spicerun.SimulationError):
        fbdiv.read_case(tmp_path, 0, 12, 600e6, True, 3, VDD)


def test_plan_covers_the_counted_periods_and_reference_cycles():
    plan = fbdiv.runs_plan([(12, 600e6, True, 3), (8, 750e6, False, 2)])
    assert plan[0][4] >= (fbdiv.SETTLE_PERIODS + 3) * 12 / 600e6
    assert plan[0][4] >= fbdiv.REFERENCE_CYCLES * 20e-9
    assert plan[1][4] >= (fbdiv.SETTLE_PERIODS + 2) * 8 / 750e6
