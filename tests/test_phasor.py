import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import phasor  # noqa: E402

# The letter's values for its NSOM case (Section III, Fig. 5)
GM1 = 1.97e-3
GM5 = 78.18e-6
GMB = 3.21e-3
IDC = 356.9e-6
RO = 2.09e3
CL = 13.95e-15


# ANGLES AND MODE
def test_letter_values_are_nsom():
    assert GM5 * RO == pytest.approx(0.1634, abs=5e-4)
    assert phasor.nsom(GM5, RO)
    assert not phasor.nsom(GM5, 3 * 1 / GM5)


def test_alpha0_is_87_7_degrees():
    assert math.degrees(phasor.alpha0(GM1, GM5)) == pytest.approx(87.73, abs=0.01)


def test_swapped_conductances_give_the_complement():
    assert math.degrees(phasor.alpha0(GM5, GM1)) == pytest.approx(2.27, abs=0.01)


def test_theta_max_uses_a_quarter_of_gm1_eta():
    # asin(0.4925 mS / 1.97155 mS) at eta = 1
    assert math.degrees(phasor.theta_max(GM1, GM5, 1.0)) == pytest.approx(14.465, abs=0.005)


def test_f_osc():
    # 1.97 mS / (2 pi 0.16340 13.95 fF)
    assert phasor.f_osc(GM1, GM5, RO, CL) == pytest.approx(137.55e9, rel=1e-3)


def test_v_ck_min_is_the_letters_0_18_vpp():
    assert phasor.v_ck_min(IDC, GM1, GM5, GMB, RO) == pytest.approx(0.1807, abs=5e-4)


def test_v_ck_min_closes_the_amplitude_window():
    eta = phasor.injection_ratio(GMB, IDC, phasor.v_ck_min(IDC, GM1, GM5, GMB, RO))
    low, high = phasor.amplitude_limits(GM1, GM5, RO, CL, eta * 1.000001)
    assert low == pytest.approx(high, rel=1e-2)
    assert phasor.amplitude_limits(GM1, GM5, RO, CL, eta * 0.99) is None


def test_v_ck_min_is_undefined_in_som():
    with pytest.raises(ValueError):
        phasor.v_ck_min(IDC, GM1, 2 / RO, GMB, RO)


# LOCKING EDGES
def test_phase_limits_at_eta_one():
    low, high = phasor.phase_limits(GM1, GM5, RO, CL, 1.0)
    # tan(87.727 - 14.465 degrees) / (2 pi 2.09 kOhm 13.95 fF)
    assert low == pytest.approx(18.15e9, rel=2e-3)
    assert math.isinf(high)


def test_amplitude_limits_at_eta_one():
    low, high = phasor.amplitude_limits(GM1, GM5, RO, CL, 1.0)
    # (1.97 mS -+ 0.2869 mS) / (2 pi 13.95 fF)
    assert low == pytest.approx(19.20e9, rel=2e-3)
    assert high == pytest.approx(25.75e9, rel=2e-3)


def test_letter_values_give_the_hybrid_range():
    result = phasor.locking_range(GM1, GM5, RO, CL, 1.0)
    assert result.case == "PL-AH"
    assert result.low_hz == pytest.approx(18.15e9, rel=2e-3)
    assert result.high_hz == pytest.approx(25.75e9, rel=2e-3)
    assert result.input_high_hz == pytest.approx(2 * result.high_hz)


def test_more_injection_widens_the_range():
    narrow = phasor.locking_range(GM1, GM5, RO, CL, 1.0)
    wide = phasor.locking_range(GM1, GM5, RO, CL, 1.8)
    assert wide.low_hz < narrow.low_hz < narrow.high_hz < wide.high_hz


def test_som_range_brackets_f_osc():
    gm5 = 1.5 / RO
    result = phasor.locking_range(GM1, gm5, RO, CL, 0.05)
    assert result.case == "PL-PH"
    assert result.low_hz < phasor.f_osc(GM1, gm5, RO, CL) < result.high_hz


def test_weak_injection_in_nsom_has_no_range():
    with pytest.raises(ValueError):
        phasor.locking_range(GM1, GM5, RO, CL, 0.5)


# MEASURED INJECTION
def test_measured_injection_matches_eta():
    radius = phasor.injection_radius(GM1, 1.0)
    assert radius == pytest.approx(0.4925e-3)
    assert phasor.range_for_injection(GM1, GM5, RO, CL, radius) == phasor.locking_range(GM1, GM5, RO, CL, 1.0)
    # an injection above 2 Idc's worth is allowed when it is measured
    wide = phasor.range_for_injection(GM1, GM5, RO, CL, 2 * phasor.injection_radius(GM1, 2.0))
    assert wide.low_hz < phasor.locking_range(GM1, GM5, RO, CL, 2.0).low_hz


def test_injection_that_reaches_the_origin_raises():
    with pytest.raises(ValueError):
        phasor.range_for_injection(GM1, GM5, RO, CL, 1.01 * math.hypot(GM1, GM5))
    with pytest.raises(ValueError):
        phasor.range_for_injection(GM1, GM5, RO, CL, 0.0)


def test_least_injection_is_the_amplitude_tip():
    needed, output_hz = phasor.least_injection(GM1, GM5, RO, CL)
    assert needed == pytest.approx(1 / RO - GM5)
    assert output_hz == pytest.approx(22.476e9, rel=1e-3)
    assert phasor.amplitude_limits(GM1, GM5, RO, CL, 4 * needed / GM1 * 0.999) is None
    assert phasor.least_injection(GM1, 2 / RO, RO, CL) is None


# INVALID INPUT
@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, math.inf, "1e-3", None])
def test_bad_conductance_raises(value):
    with pytest.raises(ValueError):
        phasor.alpha0(value, GM5)
    with pytest.raises(ValueError):
        phasor.f_osc(GM1, GM5, RO, value)


@pytest.mark.parametrize("eta", [0.0, -0.5, 2.01, math.nan])
def test_eta_outside_its_range_raises(eta):
    with pytest.raises(ValueError):
        phasor.theta_max(GM1, GM5, eta)
    with pytest.raises(ValueError):
        phasor.amplitude_limits(GM1, GM5, RO, CL, eta)


def test_swing_too_large_for_the_tail_raises():
    with pytest.raises(ValueError):
        phasor.injection_ratio(GMB, IDC, 0.5)


# KIT DEVICES
DEVICES = {
    "pair": {"gm": GM1, "gds": 200e-6},
    "xcpp": {"gm": GM5, "gds": 78.5e-6},
    "load": {"gm": 0.5e-3, "gds": 200e-6},
    "tail": {"gm": GMB, "gds": 1e-3, "id": -IDC},
}


def test_small_signal_sums_the_output_conductances():
    point = phasor.small_signal(DEVICES, CL)
    assert point.ro == pytest.approx(1 / 478.5e-6)
    assert point.idc == pytest.approx(IDC)
    assert point.gm5_ro == pytest.approx(GM5 / 478.5e-6)


def test_predict_matches_the_equations():
    point = phasor.small_signal(DEVICES, CL)
    result = phasor.predict(point, 0.2)
    eta = GMB * 0.2 / (2 * IDC)
    assert result == phasor.locking_range(GM1, GM5, point.ro, CL, eta)


def test_missing_device_raises():
    partial = {name: value for name, value in DEVICES.items() if name != "xcpp"}
    with pytest.raises(ValueError):
        phasor.small_signal(partial, CL)
    with pytest.raises(ValueError):
        phasor.small_signal({**DEVICES, "tail": {"gm": GMB}}, CL)
    with pytest.raises(ValueError):
        phasor.small_signal(DEVICES, 0.0)
