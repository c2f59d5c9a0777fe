import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402


def square(frequency, duty=0.5, stop=40e-9, step=2e-12, delay=0.3e-9):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    voltage = np.where((time >= delay) & (phase < duty), 1.8, 0.0)
    return time, voltage


# FREQUENCY FROM CROSSINGS

def test_frequency_of_known_square():
    time, voltage = square(1.2e9)
    assert dco.frequency(time, voltage, 0.9) == pytest.approx(1.2e9, rel=1e-3)


def test_frequency_ignores_duty_and_settling():
    time, voltage = square(800e6, duty=0.3)
    assert dco.frequency(time, voltage, 0.9, settle=10, count=5) == pytest.approx(800e6, rel=1e-3)


def test_frequency_of_sine_counts_rising_edges_only():
    time = np.arange(0.0, 30e-9, 1e-12)
    voltage = 0.9 + 0.9 * np.sin(2 * np.pi * 1.0e9 * time)
    assert dco.frequency(time, voltage, 0.9) == pytest.approx(1.0e9, rel=1e-4)


def test_frequency_skips_edges_before_start():
    time, voltage = square(1.0e9)
    voltage[time < 20e-9] = 0.0
    assert dco.frequency(time, voltage, 0.9, settle=2, count=8, after=20e-9) == pytest.approx(1.0e9, rel=1e-3)


def test_too_few_edges_fail():
    time, voltage = square(100e6, stop=30e-9)
    with pytest.raises(dco.MeasurementError):
        dco.frequency(time, voltage, 0.9)


def test_flat_or_garbled_waveform_fails():
    time = np.linspace(0.0, 10e-9, 1000)
    with pytest.raises(dco.MeasurementError):
        dco.frequency(time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError):
        dco.frequency(time, np.zeros(10), 0.9)


# BAND OVERLAP

BANDS = {0: (700e6, 900e6), 1: (800e6, 1000e6), 2: (950e6, 1150e6), 3: (1100e6, 1300e6), 4: (1500e6, 1700e6)}


def test_overlap_of_known_table():
    # 0-1 share 50 %, 1-2 share 25 %, 2-3 share 25 %, 3-4 lies above 1200 MHz at its lower end only
    table = dict(BANDS)
    table.pop(4)
    assert dco.band_overlap(table) == pytest.approx(25.0)


def test_overlap_is_independent_of_order():
    forward = {code: BANDS[code] for code in sorted(BANDS)}
    backward = {code: BANDS[code] for code in sorted(BANDS, reverse=True)}
    assert dco.band_overlap(forward) == dco.band_overlap(backward)


def test_gap_gives_negative_overlap():
    # 3 to 4 leaves a 200 MHz gap on a 200 MHz band, and band 3 reaches into the range
    assert dco.band_overlap(BANDS) == pytest.approx(-100.0)


def test_bands_outside_range_are_ignored():
    table = {0: (300e6, 400e6), 1: (500e6, 600e6), 2: (700e6, 900e6), 3: (800e6, 1000e6)}
    assert dco.band_overlap(table) == pytest.approx(50.0)


def test_falling_or_missing_band_fails():
    with pytest.raises(dco.MeasurementError):
        dco.band_overlap({0: (900e6, 800e6), 1: (850e6, 1000e6)})
    with pytest.raises(dco.MeasurementError):
        dco.band_overlap({0: (800e6, float("nan")), 1: (850e6, 1000e6)})
    with pytest.raises(dco.MeasurementError):
        dco.band_overlap({0: (800e6, 1000e6)})


def test_code_bits_msb_first():
    assert dco.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert dco.bits(5, 5) == [0, 0, 1, 0, 1]
