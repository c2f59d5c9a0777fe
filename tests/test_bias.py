import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402
import dco  # noqa: E402


def ring_edges(final, delay, tau, stop, trigger=0.0):
    """Rising edges of a ring that approaches `final` with `tau` from `delay` after the trigger; the first
    edge comes when it reaches a fifth of `final`, as a real ring starts at a finite frequency."""
    edges, t = [], trigger + delay + tau * np.log(1.25)
    while t < stop:
        edges.append(t)
        t += 1.0 / (final * (1 - np.exp(-(t - trigger - delay) / tau)))
    return np.array(edges)


# SETTLING TIME

def test_settle_time_of_known_exponential():
    # within 5e-4 of f once exp(-(t - 30 ns)/20 ns) < 5e-4, at 30 + 20 ln(2000) = 182 ns
    edges = ring_edges(1.2e9, 30e-9, 20e-9, 600e-9)
    final, settle = bias.settle_time(edges, 0.0)
    assert final == pytest.approx(1.2e9, rel=1e-5)
    assert settle == pytest.approx(182e-9, abs=10e-9)


def test_settle_time_counts_from_the_trigger():
    early = bias.settle_time(ring_edges(1.0e9, 30e-9, 20e-9, 700e-9, trigger=100e-9), 100e-9)[1]
    late = bias.settle_time(ring_edges(1.0e9, 30e-9, 20e-9, 700e-9, trigger=100e-9), 0.0)[1]
    assert late - early == pytest.approx(100e-9, abs=2e-9)


def test_slower_start_settles_later():
    fast = bias.settle_time(ring_edges(1.0e9, 30e-9, 10e-9, 600e-9), 0.0)[1]
    slow = bias.settle_time(ring_edges(1.0e9, 30e-9, 20e-9, 600e-9), 0.0)[1]
    assert slow > 1.7 * fast


def test_settle_time_of_ring_settled_at_once_is_zero():
    edges = np.arange(0.0, 100e-9, 1e-9)
    assert bias.settle_time(edges, 0.0) == (pytest.approx(1e9), 0.0)


def test_unsettled_or_dead_ring_fails():
    with pytest.raises(dco.NotSettled):
        bias.settle_time(ring_edges(1.0e9, 30e-9, 200e-9, 400e-9), 0.0)
    with pytest.raises(dco.NotSettled):
        bias.settle_time(np.array([]), 0.0)


# START-UP LAG FIT

def test_fit_lag_recovers_delay_and_tau():
    edges = ring_edges(1.1e9, 40e-9, 25e-9, 500e-9, trigger=20e-9)
    centres, hz = dco.windows(edges, 8)
    delay, tau = bias.fit_lag(centres, hz, 1.1e9, 20e-9)
    assert delay == pytest.approx(40e-9, abs=3e-9)
    assert tau == pytest.approx(25e-9, rel=0.1)


def test_fit_lag_tells_delay_from_tau():
    a = bias.fit_lag(*dco.windows(ring_edges(1e9, 60e-9, 15e-9, 500e-9), 8), 1e9, 0.0)
    b = bias.fit_lag(*dco.windows(ring_edges(1e9, 30e-9, 30e-9, 500e-9), 8), 1e9, 0.0)
    assert a[0] > b[0] and a[1] < b[1]


def test_fit_lag_rejects_garbled_input():
    with pytest.raises(bias.StartupError):
        bias.fit_lag([1e-8, 2e-8], [1e9, 1e9], 1e9, 0.0)
    with pytest.raises(bias.StartupError):
        bias.fit_lag([1e-8, 2e-8, 3e-8], [1e9, np.nan, 1e9], 1e9, 0.0)


# PROBE CODE FROM A BAND TABLE

def test_table_codes_pick_the_grid_point_nearest_1200_mhz():
    low = [0.4e9 + 50e6 * c for c in range(32)]
    high = [value + 60e6 for value in low]
    (coarse, fine), hz = bias.table_codes(low, high)
    assert fine in (64, 128, 192)
    assert hz == pytest.approx(low[coarse] + 60e6 * fine / 255)
    assert abs(hz - 1.2e9) <= 60e6 * 64 / 255


def test_table_codes_need_a_whole_table():
    with pytest.raises(bias.StartupError):
        bias.table_codes([1e9] * 31, [1.1e9] * 31)
