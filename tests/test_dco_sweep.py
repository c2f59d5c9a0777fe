import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import dco_sweep  # noqa: E402


# BOW ABOVE THE END-TO-END LINE

def test_straight_band_has_no_bow():
    fine = [0, 64, 128, 192, 255]
    hz = [1e9 + 1e6 * f for f in fine]
    _, above = dco_sweep.bow(fine, hz)
    assert np.allclose(above, 0, atol=1e-12)


def test_known_bow_at_the_middle():
    # ends at 1000 and 1100 MHz; the middle point sits 2.2 MHz above the line's 1050.2 MHz there
    fine = [0, 128, 255]
    line_mid = 1000e6 + 100e6 * 128 / 255
    _, above = dco_sweep.bow(fine, [1000e6, line_mid + 2.2e6, 1100e6])
    assert above[1] == pytest.approx(2.2e6 / line_mid)
    assert above[0] == 0 and above[2] == 0


def test_order_of_points_does_not_matter():
    fine = [0, 64, 128, 192, 255]
    hz = [1.00e9, 1.03e9, 1.055e9, 1.08e9, 1.10e9]
    forward = dco_sweep.bow(fine, hz)
    backward = dco_sweep.bow(fine[::-1], hz[::-1])
    assert np.array_equal(forward[0], backward[0]) and np.allclose(forward[1], backward[1])


@pytest.mark.parametrize("fine, hz", [
    ([0, 128], [1e9, 1.1e9]),                       # too few points
    ([10, 128, 255], [1e9, 1.05e9, 1.1e9]),         # no fine 0
    ([0, 128, 200], [1e9, 1.05e9, 1.1e9]),          # no fine 255
    ([0, 128, 128, 255], [1e9, 1.05e9, 1.05e9, 1.1e9]),
    ([0, 128, 255], [1e9, -1.0, 1.1e9]),
])
def test_garbled_points_fail(fine, hz):
    with pytest.raises(dco.MeasurementError):
        dco_sweep.bow(fine, hz)


def test_bands_at_the_ends_of_the_code():
    assert dco_sweep.sweep_bands(0) == [0, 1]
    assert dco_sweep.sweep_bands(dco.COARSE_TOP) == [dco.COARSE_TOP - 1, dco.COARSE_TOP]
    assert dco_sweep.sweep_bands(12) == [11, 12, 13]
