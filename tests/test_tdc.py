import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc  # noqa: E402

LSB = 30e-12
OFFSET = 40e-12
VDD = 1.8


# THRESHOLDS
def test_summary_gives_lsb_zero_and_dnl():
    found = OFFSET + LSB * np.arange(16)
    found[5] += 6e-12
    result = tdc.summary(found)
    assert result["lsb_s"] == pytest.approx(LSB, rel=1e-6)
    assert result["zero_s"] == pytest.approx(OFFSET + 7.5 * LSB, abs=1e-15)
    assert result["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_summary_of_a_halved_line():
    result = tdc.summary(OFFSET + LSB / 2 * np.arange(16))
    assert result["lsb_s"] == pytest.approx(LSB / 2, rel=1e-6)


@pytest.mark.parametrize("found", [[1e-12, 2e-12], [3e-12, 2e-12, 4e-12], [1e-12, np.nan, 3e-12]])
def test_summary_refuses_bad_thresholds(found):
    with pytest.raises(ValueError):
        tdc.summary(found)


def test_misread_counts_samples_off_the_staircase():
    found = OFFSET + LSB * np.arange(16)
    delay = np.array([OFFSET - 1e-12, OFFSET + 1e-12, OFFSET + 2.5 * LSB, OFFSET + 2.5 * LSB])
    code = np.array([0, 1, 3, 4])
    assert tdc.misread(delay, code, found).tolist() == [False, False, False, True]


# REFINED THRESHOLDS
def ideal_walk(aperture=12e-12, clock_delay=150e-12, step=40e-12):
    """Margins and decisions of an ideal line: sampler k's rails cross at tap k * LSB after start, the
    sampler clock follows stop by clock_delay, and a sampler reads 1 when the margin is below aperture."""
    delay = np.arange(-350e-12, 800e-12, step)
    crossing = OFFSET + LSB * np.arange(16)
    margin = crossing[None, :] - (delay[:, None] + clock_delay)
    return delay, margin, margin < aperture


def test_aperture_of_an_ideal_walk():
    _, margin, bits = ideal_walk()
    cut, misfits = tdc.aperture(margin, bits)
    assert misfits == 0
    assert abs(cut - 12e-12) < 3e-12


def test_aperture_counts_a_wrong_decision():
    _, margin, bits = ideal_walk()
    bits = bits.copy()
    row, column = np.argwhere(np.abs(margin - 12e-12) > 100e-12)[0]
    bits[row, column] = ~bits[row, column]
    assert tdc.aperture(margin, bits)[1] == 1


def test_aperture_needs_both_decisions():
    _, margin, bits = ideal_walk()
    with pytest.raises(ValueError):
        tdc.aperture(margin, np.ones_like(bits))


def test_refined_thresholds_of_an_ideal_line():
    delay, margin, bits = ideal_walk()
    cut, _ = tdc.aperture(margin, bits)
    found = tdc.refined_thresholds(delay, margin, cut)
    expected = OFFSET + LSB * np.arange(16) - 150e-12 - cut
    assert found == pytest.approx(expected, abs=1e-15)
    assert tdc.summary(found)["lsb_s"] == pytest.approx(LSB, rel=1e-9)


def test_refined_thresholds_ignore_the_order_of_cycles():
    delay, margin, _ = ideal_walk()
    order = np.random.default_rng(3).permutation(delay.size)
    assert tdc.refined_thresholds(delay[order], margin[order], 10e-12) == pytest.approx(
        tdc.refined_thresholds(delay, margin, 10e-12), abs=1e-18)


def test_a_later_clock_moves_thresholds_earlier():
    delay, margin, _ = ideal_walk(clock_delay=150e-12)
    _, later, _ = ideal_walk(clock_delay=200e-12)
    shift = tdc.refined_thresholds(delay, later, 0) - tdc.refined_thresholds(delay, margin, 0)
    assert shift == pytest.approx(np.full(16, -50e-12), abs=1e-15)


def test_short_walk_fails():
    delay, margin, _ = ideal_walk()
    keep = delay < 200e-12
    with pytest.raises(ValueError):
        tdc.refined_thresholds(delay[keep], margin[keep], 0)


# SAMPLED CODES
def waveforms(stop_after=0.2e-9, ones=5, mid_bit=None, cycles=2):
    """Square start and stop, a logic clock 10 ns after start, and bits that take their value after stop."""
    time = np.linspace(0, cycles * 20e-9, cycles * 20001)
    phase = time % 20e-9
    start = np.where((phase > 2e-9) & (phase < 12e-9), VDD, 0.0)
    stop = np.where((phase > 2e-9 + stop_after) & (phase < 8e-9 + stop_after), VDD, 0.0)
    clock = np.where((phase > 12.1e-9) | (phase < 2.1e-9), VDD, 0.0)
    after = (phase > 2.3e-9 + stop_after) | (time > 20e-9)
    bits = [np.where(after, VDD if k < ones else 0.0, 0.0) for k in range(16)]
    if mid_bit is not None:
        bits[mid_bit] = np.where(after, 0.5 * VDD, 0.0)
    return time, start, stop, clock, bits


def test_sampled_codes_from_waveforms():
    rows = tdc.sample_codes(*waveforms(), VDD)
    assert rows[0, 0] == pytest.approx(0.2e-9, abs=2e-12)
    assert rows[0, 1] == 5
    assert rows[0, 2] == 0
    assert rows[0, 3] == 0


def test_an_early_stop_reads_a_negative_delay():
    rows = tdc.sample_codes(*waveforms(stop_after=-0.3e-9, ones=0), VDD)
    assert rows[0, 0] == pytest.approx(-0.3e-9, abs=2e-12)
    assert rows[0, 1] == 0


def test_a_bit_off_the_rails_at_the_read_is_a_fault():
    rows = tdc.sample_codes(*waveforms(mid_bit=9), VDD)
    assert rows[0, 2] == 1


def test_a_bubble_is_counted():
    time, start, stop, clock, bits = waveforms(ones=6)
    bits[2] = np.zeros_like(time)
    rows = tdc.sample_codes(time, start, stop, clock, bits, VDD)
    assert rows[0, 1] == 5
    assert rows[0, 3] == 1


def test_missing_edges_fail():
    time, start, stop, clock, bits = waveforms()
    with pytest.raises(ValueError):
        tdc.sample_codes(time, start, np.zeros_like(stop), clock, bits, VDD)
    with pytest.raises(ValueError):
        tdc.sample_codes(time, start, stop, clock, bits[:15], VDD)


def test_margins_from_rail_crossings():
    time = np.linspace(0, 5e-9, 5001)
    clock = np.where(time > 1.35e-9, VDD, 0.0)
    rising = np.clip((time - 1.45e-9) / 0.1e-9, 0, 1) * VDD
    falling = VDD - np.clip((time - 1.45e-9) / 0.1e-9, 0, 1) * VDD
    margin = tdc.margins(time, clock, [(rising, falling)], [1e-9], [1.2e-9], VDD)
    assert margin[0, 0] == pytest.approx(0.15e-9, abs=2e-12)
    with pytest.raises(ValueError):
        tdc.margins(time, clock, [(falling, rising)], [1e-9], [1.2e-9], VDD)


def test_rails_alternate_with_the_stage():
    assert tdc.rails(0) == ("a3", "b3")
    assert tdc.rails(1) == ("b4", "a4")
