import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import large_signal  # noqa: E402

F = 0.5e9
T = 1 / F
W = 2 * math.pi * F


def grid(periods=24, points=200, seed=3):
    """Time points with uneven steps, as a simulator leaves them."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * periods * T / time[-1]


# FUNDAMENTAL
def test_fundamental_of_a_known_signal():
    time = grid()
    values = 0.9 + 0.2 * np.cos(W * time + 0.7) + 0.05 * np.cos(3 * W * time - 1.0)
    found = large_signal.fundamental(time, values, F, 4 * T, 20 * T)
    assert abs(found) == pytest.approx(0.2, rel=1e-4)
    assert cmath.phase(found) == pytest.approx(0.7, abs=1e-4)


def test_second_harmonic_and_mean():
    time = grid()
    values = 30e-6 * (1 + 1.3 * np.cos(2 * W * time - 0.4)) + 5e-6 * np.cos(W * time)
    assert large_signal.mean(time, values, F, 4 * T, 20 * T) == pytest.approx(30e-6, rel=1e-4)
    found = large_signal.fundamental(time, values, 2 * F, 4 * T, 20 * T)
    assert abs(found) == pytest.approx(39e-6, rel=1e-4)
    assert cmath.phase(found) == pytest.approx(-0.4, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(4 * T, 9.5 * T), (-T, 4 * T), (20 * T, 30 * T), (8 * T, 4 * T)])
def test_window_must_be_whole_periods_inside_the_run(start, stop):
    time = grid()
    with pytest.raises(ValueError):
        large_signal.fundamental(time, np.cos(W * time), F, start, stop)


def test_garbled_waveforms_raise():
    time = grid()
    values = np.cos(W * time)
    with pytest.raises(ValueError):
        large_signal.fundamental(time, np.where(time > 10 * T, np.nan, values), F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.fundamental(time[::-1], values, F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.fundamental(time, values[:-1], F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.fundamental(time, values, 0.0, 4 * T, 20 * T)
    coarse = grid(points=10)
    with pytest.raises(ValueError):
        large_signal.fundamental(coarse, np.cos(W * coarse), F, 4 * T, 20 * T)


# DRIVEN CURRENT
def test_constant_conductance_drives_g_v():
    time = grid()
    voltage = 1.2 + 0.25 * np.cos(W * time + 0.3)
    found = large_signal.driven_fundamental(time, np.full_like(time, 40e-6), voltage, F, 4 * T, 20 * T)
    assert found == pytest.approx(40e-6 * 0.25 * cmath.exp(0.3j), rel=1e-3)


def test_conductance_at_twice_the_frequency():
    # g = G0 + G2 cos(2 w t) driven by V cos(w t) gives (G0 - G2 / 2) V at the fundamental
    time = grid()
    conductance = 50e-6 + 40e-6 * np.cos(2 * W * time)
    found = large_signal.driven_fundamental(time, conductance, 0.2 * np.cos(W * time), F, 4 * T, 20 * T)
    assert found == pytest.approx(30e-6 * 0.2, rel=1e-3)


def test_a_ramp_left_over_each_cycle_does_not_leak():
    time = grid()
    voltage = 0.2 * np.cos(W * time) + 0.01 * time / T
    found = large_signal.driven_fundamental(time, np.full_like(time, 1e-4), voltage, F, 4 * T, 20 * T)
    assert found == pytest.approx(2e-5, rel=1e-3)
    assert abs(large_signal.fundamental(time, 1e-4 * voltage, F, 4 * T, 20 * T) - 2e-5) > 1e-7


# ONE SIDE OF A LINEAR LATCH
A = 0.2                      # output fundamental
GM5, GDS5 = 12e-6, 3e-6
GML, GDSL, LOAD_RIPPLE = 150e-6, 40e-6, 0.3
GDSP = 20e-6
IDC, ETA, SHARE, BETA, CHI = 30e-6, 0.8, 0.3, -1.4, 0.5
CLOCK, PSI = 0.15, 0.9


def integral(time, derivative):
    return np.concatenate([[0.0], np.cumsum((derivative[1:] + derivative[:-1]) / 2 * np.diff(time))])


def side_waves(time, gm5=GM5):
    node = 1.2 + A * np.cos(W * time)
    opposite = 1.2 - A * np.cos(W * time)
    load_gate = 1.0 + CLOCK * np.cos(2 * W * time + PSI)
    load_gm = GML * (1 + LOAD_RIPPLE * np.cos(W * time))
    xcpp = 2e-6 - gm5 * (opposite - 1.2) - GDS5 * (node - 1.2)
    load = 20e-6 - integral(time, load_gm * np.gradient(load_gate, time)) - GDSL * (node - 1.2)
    total = IDC * (1 + ETA * np.cos(2 * W * time + CHI))
    share = 0.5 + SHARE * np.cos(W * time + BETA)
    return {"time": time, "node": node, "opposite": opposite, "load_gate": load_gate,
            "pair_gate": 1.2 + A * np.cos(W * time + BETA), "pair_gate_opposite": 1.2 - A * np.cos(W * time + BETA),
            "xcpp": xcpp, "load": load, "pair": total * share, "pair_opposite": total * (1 - share),
            "xcpp_gm": np.full_like(time, gm5), "xcpp_gds": np.full_like(time, GDS5), "load_gm": load_gm,
            "load_gds": np.full_like(time, GDSL), "pair_gds": np.full_like(time, GDSP)}


def test_side_of_a_linear_latch():
    time = grid(points=1000)
    side = large_signal.latch_side(side_waves(time), F, 4 * T, 20 * T)
    assert side.output == pytest.approx(A, rel=1e-4)
    assert side.drain == pytest.approx(-(GDS5 + GDSL + GDSP), rel=1e-3)
    assert side.xcpp == pytest.approx(GM5, rel=1e-3)
    # the load's gm ripple at w mixes with the clock at 2 w
    assert side.load_gate == pytest.approx(-GML * LOAD_RIPPLE * CLOCK * cmath.exp(1j * PSI) / A, rel=1e-3)
    assert side.steered == pytest.approx(-IDC * SHARE * cmath.exp(1j * BETA) / A, rel=1e-4)
    assert side.injected == pytest.approx(-IDC * ETA * SHARE / 2 * cmath.exp(1j * (CHI - BETA)) / A, rel=1e-4)
    assert side.eta == pytest.approx(ETA, rel=1e-4)
    assert side.idc == pytest.approx(IDC, rel=1e-4)
    assert side.gate_swing == pytest.approx(A, rel=1e-4)


def test_effective_values_of_a_linear_latch():
    time = grid(points=1000)
    side = large_signal.latch_side(side_waves(time), F, 4 * T, 20 * T)
    values = large_signal.effective_values([side], 36e-15, F)
    assert values.gm1 == pytest.approx(IDC * SHARE / A, rel=1e-4)
    assert values.gm5 == pytest.approx(GM5, rel=1e-3)
    assert values.ro == pytest.approx(1 / (GDS5 + GDSL + GDSP), rel=1e-3)
    assert values.eta == pytest.approx(ETA, rel=1e-4)
    assert values.injected == pytest.approx(IDC * ETA * SHARE / 2 / A, rel=1e-4)
    assert values.letter_injection == pytest.approx(values.gm1 * ETA / 4)
    assert values.cl == 36e-15


def test_sides_are_averaged_in_either_order():
    time = grid(points=1000)
    strong = large_signal.latch_side(side_waves(time), F, 4 * T, 20 * T)
    weak = large_signal.latch_side(side_waves(time, gm5=4e-6), F, 4 * T, 20 * T)
    one = large_signal.effective_values([strong, weak], 36e-15, F)
    other = large_signal.effective_values([weak, strong], 36e-15, F)
    assert one.gm5 == pytest.approx(other.gm5) == pytest.approx(8e-6, rel=1e-3)


def test_xcpp_that_opposes_the_output_is_caught():
    time = grid(points=1000)
    side = large_signal.latch_side(side_waves(time, gm5=-GM5), F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.effective_values([side], 36e-15, F)


def test_a_current_twice_its_conductances_is_caught():
    time = grid(points=1000)
    waves = side_waves(time)
    waves["xcpp"] = 2 * waves["xcpp"]
    with pytest.raises(ValueError):
        large_signal.latch_side(waves, F, 4 * T, 20 * T)


def test_missing_or_garbled_waves_raise():
    time = grid(points=1000)
    waves = side_waves(time)
    with pytest.raises(ValueError):
        large_signal.latch_side({name: value for name, value in waves.items() if name != "load_gm"}, F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.latch_side({**waves, "pair": -waves["pair"]}, F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.latch_side({**waves, "node": np.full_like(time, 1.2)}, F, 4 * T, 20 * T)
    with pytest.raises(ValueError):
        large_signal.effective_values([], 36e-15, F)
    side = large_signal.latch_side(waves, F, 4 * T, 20 * T)
    for cl in (0.0, math.nan, None):
        with pytest.raises(ValueError):
            large_signal.effective_values([side], cl, F)


# LOADED NODE
def port_matrix(capacitance, frequency):
    """Differential port responses of two latches with known half-circuit admittances."""
    omega = 2 * math.pi * frequency
    half = np.array([[60e-6 + 1j * omega * capacitance, 150e-6 - 4e-6j],
                     [-150e-6 + 1e-6j, 55e-6 + 1j * omega * 30e-15]])
    return np.linalg.inv(half / 2)


def test_port_capacitance_of_a_known_network():
    cl, admittance = large_signal.port_capacitance(port_matrix(36.8e-15, F), F)
    assert cl == pytest.approx(36.8e-15, rel=1e-9)
    assert admittance.real == pytest.approx(60e-6, rel=1e-9)


def test_port_capacitance_holds_the_other_latch():
    # the other latch's own capacitance and the coupling stay out of this node's CL
    matrix = port_matrix(36.8e-15, F)
    plain = 2 / matrix[0][0]
    assert abs(plain.imag / (2 * math.pi * F) / 36.8e-15 - 1) > 0.1


@pytest.mark.parametrize("matrix", [[[1, 2], [2, 4]], [[1, 2, 3], [4, 5, 6]], [[math.nan, 1], [1, 1]], "garbled", [[1, 0], [0, -1j]]])
def test_garbled_port_responses_raise(matrix):
    with pytest.raises(ValueError):
        large_signal.port_capacitance(matrix, F)


def test_port_capacitance_needs_a_frequency():
    with pytest.raises(ValueError):
        large_signal.port_capacitance(port_matrix(36.8e-15, F), 0.0)
