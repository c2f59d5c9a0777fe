import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc  # noqa: E402

LSB = 30e-12
OFFSET = 40e-12


def ideal_table(lsb=LSB, offset=OFFSET, step=1e-12):
    """Code against delay for a line whose k-to-k+1 step sits at offset + k * lsb."""
    delay = np.arange(offset - 3 * lsb, offset + 19 * lsb, step)
    code = np.clip(np.floor((delay - offset) / lsb) + 1, 0, 16)
    return delay, code


def test_thresholds_of_a_known_line():
    delay, code = ideal_table()
    found = tdc.thresholds(delay, code)
    assert found == pytest.approx(OFFSET + LSB * np.arange(16), abs=1e-12)


def test_summary_gives_lsb_zero_and_dnl():
    found = OFFSET + LSB * np.arange(16)
    found[5] += 6e-12
    result = tdc.summary(found)
    assert result["lsb_s"] == pytest.approx(LSB, rel=1e-6)
    assert result["zero_s"] == pytest.approx(OFFSET + 7.5 * LSB, abs=1e-15)
    assert result["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_unsorted_samples_give_the_same_thresholds():
    delay, code = ideal_table()
    order = np.random.default_rng(7).permutation(delay.size)
    assert tdc.thresholds(delay[order], code[order]) == pytest.approx(tdc.thresholds(delay, code), abs=1e-15)


def test_a_single_stray_sample_moves_no_threshold():
    delay, code = ideal_table()
    code = code.copy()
    code[np.argmin(np.abs(delay - (OFFSET + 4.5 * LSB)))] = 9
    assert tdc.thresholds(delay, code)[4] == pytest.approx(OFFSET + 4 * LSB, abs=1e-12)


def test_inverted_code_fails():
    delay, code = ideal_table()
    with pytest.raises(ValueError):
        tdc.thresholds(delay, 16 - code)


def test_short_sweep_fails():
    delay, code = ideal_table()
    keep = code < 12
    with pytest.raises(ValueError):
        tdc.thresholds(delay[keep], code[keep])


@pytest.mark.parametrize("garble", ["nan", "fraction", "range", "length", "empty"])
def test_garbled_table_fails(garble):
    delay, code = ideal_table()
    code = code.copy()
    if garble == "nan":
        code[10] = np.nan
    elif garble == "fraction":
        code[10] = 2.5
    elif garble == "range":
        code[10] = 17
    elif garble == "length":
        delay = delay[:-1]
    else:
        delay, code = delay[:0], code[:0]
    with pytest.raises(ValueError):
        tdc.thresholds(delay, code)


def test_sampled_codes_from_waveforms():
    time = np.linspace(0, 40e-9, 40001)
    start = np.where((time % 20e-9) > 2e-9, 1.8, 0.0) * ((time % 20e-9) < 12e-9)
    stop = np.where((time % 20e-9) > 2.2e-9, 1.8, 0.0) * ((time % 20e-9) < 12.2e-9)
    bits = [np.full_like(time, 1.8 if k < 5 else 0.0) for k in range(16)]
    rows = tdc.sample_codes(time, start, stop, bits, 1.8)
    assert rows[0, 0] == pytest.approx(0.2e-9, abs=2e-12)
    assert rows[0, 1] == 5
    assert rows[0, 2] == 0
