import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

PERIOD = 1e-9


def edges(count, output_period, start=0.0):
    return start + output_period * np.arange(count)


def test_two_input_periods_lock():
    out = edges(60, 2 * PERIOD)
    assert divider.locked(out, out + PERIOD / 2, PERIOD, 20e-9, 100e-9)


def test_divide_by_three_does_not_lock():
    out = edges(60, 3 * PERIOD)
    assert not divider.locked(out, out, PERIOD, 20e-9, 100e-9)


def test_one_slipped_cycle_fails():
    out = edges(60, 2 * PERIOD)
    out[30:] += PERIOD
    assert not divider.divides_by_two(out, PERIOD, 20e-9, 100e-9)


def test_silent_q_fails():
    out = edges(60, 2 * PERIOD)
    assert not divider.locked(out, np.array([]), PERIOD, 20e-9, 100e-9)


def test_output_that_stops_fails():
    out = edges(20, 2 * PERIOD)
    assert not divider.locked(out, out, PERIOD, 20e-9, 100e-9)


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        divider.divides_by_two([3e-9, 1e-9, 5e-9], PERIOD, 0, 10e-9)
    with pytest.raises(ValueError):
        divider.divides_by_two([1e-9, np.nan], PERIOD, 0, 10e-9)
    with pytest.raises(ValueError):
        divider.divides_by_two(edges(10, 2 * PERIOD), 0, 0, 10e-9)


def test_differential_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 4001)
    wave = 0.5 * np.sin(2 * np.pi * 0.5e9 * time)
    rising = divider.differential_edges(time, wave)
    assert np.allclose(np.diff(rising), 2e-9, rtol=1e-3)
    assert rising.size == 4


def test_small_ripple_gives_no_edges():
    time = np.linspace(0, 10e-9, 4001)
    ripple = 0.05 * np.sin(2 * np.pi * 1e9 * time) + 0.02
    assert divider.count_edges(time, ripple, 0, 10e-9) == 0


def test_mismatched_waveform_fails():
    with pytest.raises(ValueError):
        divider.differential_edges(np.arange(5.0), np.arange(4.0))
