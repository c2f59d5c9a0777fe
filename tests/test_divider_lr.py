import math
import sys
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image, pyplot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import divider_lr  # noqa: E402
import spicerun  # noqa: E402
from model import phasor  # noqa: E402

# The letter's NSOM values, as in test_phasor.py
LETTER = phasor.SmallSignal(gm1=1.97e-3, gm5=78.18e-6, gmb=3.21e-3, idc=356.9e-6, ro=2.09e3, cl=13.95e-15)
STEP = (divider_lr.HIGHEST_VPP / divider_lr.LOWEST_VPP) ** (0.5 ** divider_lr.BISECTIONS)

PORTS = "vdd vss ck ckb i ib q qb"
SCHEMATIC = f"** sch_path: /work/cells/divider.sch\n.subckt divider {PORTS}\nXM1 i q t vss nfet\n.ends\n"
EXTRACTED = f"* divider, extracted by Magic\n.subckt divider vdd vss ck ckb\n+ i ib q qb\nM0 i q t vss nfet\n.ends divider\n"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105

[[spec]]
name = "divider_low"
max = 0.6

[[spec]]
name = "divider_high"
min = 1.5
"""


def threshold(vpp):
    calls = []

    def locks(swing):
        calls.append(swing)
        return swing >= vpp
    return locks, calls


# SEARCH
@pytest.mark.parametrize("vpp", [0.137, 0.29, 0.52, 0.93])
def test_search_lands_one_step_above_the_threshold(vpp):
    locks, calls = threshold(vpp)
    found = divider_lr.minimum_swing(locks)
    assert vpp <= found <= vpp * STEP * (1 + 1e-9)
    assert len(calls) == divider_lr.BISECTIONS


def test_search_probes_geometric_midpoints():
    locks, calls = threshold(10.0)
    divider_lr.minimum_swing(locks, low=0.1, high=1.6, bisections=2)
    assert calls == pytest.approx([0.4, 0.8, 1.6])


def test_nothing_divides_below_the_top():
    locks, calls = threshold(2.0)
    assert divider_lr.minimum_swing(locks) is None
    assert calls[-1] == divider_lr.HIGHEST_VPP
    assert len(calls) == divider_lr.BISECTIONS + 1


def test_only_the_top_divides():
    locks, _ = threshold(divider_lr.HIGHEST_VPP)
    assert divider_lr.minimum_swing(locks) == divider_lr.HIGHEST_VPP


def test_everything_divides_gives_the_lowest_probe():
    locks, _ = threshold(0.0)
    found = divider_lr.minimum_swing(locks)
    assert found == pytest.approx(divider_lr.lowest_probe())
    assert found == pytest.approx(divider_lr.LOWEST_VPP * STEP)
    assert divider_lr.table_lines({("tt", 1.0): found}, ["tt"])[1].split()[1] == "<="


@pytest.mark.parametrize("low, high, bisections", [(0.0, 1.2, 5), (1.2, 0.1, 5), (0.1, 1.2, 0)])
def test_bad_search_bounds_raise(low, high, bisections):
    with pytest.raises(ValueError):
        divider_lr.minimum_swing(lambda vpp: True, low, high, bisections)


def test_a_failed_run_stops_the_search():
    def locks(vpp):
        raise spicerun.SimulationError("no convergence")
    with pytest.raises(spicerun.SimulationError):
        divider_lr.minimum_swing(locks)


# PREDICTION
def test_prediction_at_the_reference_is_the_letters_range():
    rows = divider_lr.predicted_edges(LETTER, 1.0, 0.6, [0.6])
    assert len(rows) == 1
    vpp, low, high = rows[0]
    assert vpp == 0.6
    assert low == pytest.approx(2 * 18.15e9, rel=2e-3)
    assert high == pytest.approx(2 * 25.75e9, rel=2e-3)


def test_prediction_scales_eta_with_the_swing():
    doubled = divider_lr.predicted_edges(LETTER, 0.9, 0.3, [0.6])[0]
    expected = phasor.locking_range(LETTER.gm1, LETTER.gm5, LETTER.ro, LETTER.cl, 1.8)
    assert doubled[1:] == pytest.approx((expected.input_low_hz, expected.input_high_hz))


def test_prediction_starts_at_the_letters_minimum_swing():
    # eta closes the amplitude window at 4 (1/RO - gm5) / gm1 = 0.8128, so 0.4877 Vpp when 0.6 Vpp gives eta = 1
    swings = np.linspace(0.3, 1.0, 701)
    rows = divider_lr.predicted_edges(LETTER, 1.0, 0.6, swings)
    assert rows[0][0] == pytest.approx(0.4877, abs=1.5e-3)
    tip = phasor.v_ck_min(LETTER.idc, LETTER.gm1, LETTER.gm5, LETTER.gmb, LETTER.ro)
    assert rows[0][0] == pytest.approx(0.6 * phasor.injection_ratio(LETTER.gmb, LETTER.idc, tip), abs=1.5e-3)


def test_prediction_takes_a_measured_injection():
    letter = phasor.injection_radius(LETTER.gm1, 1.0)
    assert divider_lr.predicted_edges(LETTER, 1.0, 0.6, [0.6], injection=letter) == divider_lr.predicted_edges(LETTER, 1.0, 0.6, [0.6])
    doubled = divider_lr.predicted_edges(LETTER, 1.0, 0.3, [0.6], injection=letter)[0]
    expected = phasor.range_for_injection(LETTER.gm1, LETTER.gm5, LETTER.ro, LETTER.cl, 2 * letter)
    assert doubled[1:] == pytest.approx((expected.input_low_hz, expected.input_high_hz))
    # eta still caps the swing where the injection is given
    assert divider_lr.predicted_edges(LETTER, 1.0, 0.6, [1.19, 1.21], injection=letter / 4) == []
    with pytest.raises(ValueError):
        divider_lr.predicted_edges(LETTER, 1.0, 0.6, [0.6], injection=-letter)


def test_least_swing_is_the_letters_tip():
    vpp, input_hz = divider_lr.least_swing(LETTER, phasor.injection_radius(LETTER.gm1, 1.0), 0.6)
    assert vpp == pytest.approx(0.4877, abs=5e-4)
    # omega CL = gm1 at the output, 22.48 GHz
    assert input_hz == pytest.approx(2 * 22.476e9, rel=1e-3)
    half, _ = divider_lr.least_swing(LETTER, phasor.injection_radius(LETTER.gm1, 2.0), 0.6)
    assert half == pytest.approx(vpp / 2)
    som = phasor.SmallSignal(**{**vars(LETTER), "gm5": 2 / LETTER.ro})
    assert divider_lr.least_swing(som, 1e-4, 0.6) is None


def test_needed_injection_meets_the_amplitude_edges():
    # at the letter's f_AH for eta = 1 the tank's admittance lies on the circle of radius gm1 / 4
    _, high = phasor.amplitude_limits(LETTER.gm1, LETTER.gm5, LETTER.ro, LETTER.cl, 1.0)
    assert divider_lr.needed_injection(LETTER, 2 * high) == pytest.approx(phasor.injection_radius(LETTER.gm1, 1.0), rel=1e-9)
    # at the circle's centre frequency only the loss is left
    centre = LETTER.gm1 / (2 * math.pi * LETTER.cl)
    assert divider_lr.needed_injection(LETTER, 2 * centre) == pytest.approx(1 / LETTER.ro - LETTER.gm5)


def test_prediction_stops_at_the_largest_eta():
    rows = divider_lr.predicted_edges(LETTER, 1.0, 0.6, [1.19, 1.21])
    assert [row[0] for row in rows] == [1.19]


@pytest.mark.parametrize("field, value", [("ro", -2.09e3), ("cl", 0.0), ("gm1", math.nan)])
def test_garbled_point_raises(field, value):
    point = phasor.SmallSignal(**{**vars(LETTER), field: value})
    with pytest.raises(ValueError):
        divider_lr.predicted_edges(point, 1.0, 0.6, [0.6])


@pytest.mark.parametrize("eta, reference", [(0.0, 0.6), (2.5, 0.6), (1.0, 0.0), (math.inf, 0.6)])
def test_bad_injection_raises(eta, reference):
    with pytest.raises(ValueError):
        divider_lr.predicted_edges(LETTER, eta, reference, [0.6])
    with pytest.raises(ValueError):
        divider_lr.predicted_edges(LETTER, 1.0, 0.6, [0.6, -0.6])


# CORNERS
def test_corner_sets_the_kit_library(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    for name, value in divider_lr.corner_environment(divider_lr.corner_settings("ss", limits)).items():
        monkeypatch.setenv(name, value)
    assert spicerun.corner() == {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 105.0}
    lines = spicerun.header_lines(["divider"])
    assert lines[:3] == [f".lib {spicerun.KIT_LIB} ss", ".temp 105.0", ".param vdd=1.71"]


def test_unknown_or_incomplete_corner_raises(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(divider.MeasurementError):
        divider_lr.corner_settings("ff", limits)
    limits.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.71\n')
    with pytest.raises(divider.MeasurementError):
        divider_lr.corner_settings("ss", limits)


def test_required_band_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert divider_lr.required_band(limits) == (0.6, 1.5)
    limits.write_text(LIMITS.replace("divider_high", "divider_top"))
    with pytest.raises(divider.MeasurementError):
        divider_lr.required_band(limits)


# NETLISTS
def test_extracted_netlist_with_the_schematic_ports(tmp_path):
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    assert divider_lr.checked_netlist(extracted, schematic) == "extracted layout"
    assert divider_lr.checked_netlist(schematic, schematic) == "schematic"


def test_missing_or_garbled_netlist_raises(tmp_path):
    schematic, other = tmp_path / "schematic.spice", tmp_path / "other.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(divider.MeasurementError):
        divider_lr.checked_netlist(tmp_path / "absent.spice", schematic)
    other.write_text(EXTRACTED.replace("ck ckb", "ckb ck"))
    with pytest.raises(divider.MeasurementError):
        divider_lr.checked_netlist(other, schematic)
    other.write_text(EXTRACTED.replace("divider", "latch"))
    with pytest.raises(divider.MeasurementError):
        divider_lr.checked_netlist(other, schematic)
    other.write_text(EXTRACTED.replace("* divider, extracted by Magic", "* a divider"))
    with pytest.raises(divider.MeasurementError):
        divider_lr.checked_netlist(other, schematic)


def test_bench_swaps_in_the_netlist_and_sets_the_swing(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "extracted.spice"
    bench = divider.Bench(tmp_path, swing_pp=0.4, netlist=netlist)
    text = bench.deck(bench.running_clocks(1e9), "tran 1p 1n", ["v(i)"])
    assert f".include {netlist.resolve()}" in text
    assert ".include " + str(spicerun.ROOT / "build/netlist/divider.spice") not in text
    assert ".include " + str(spicerun.ROOT / "build/netlist/outbuf.spice") in text
    assert "vck cks ckr sin(0.9 0.1 1000000000.0)" in text
    assert "vckb ckbs ckbr sin(0.9 -0.1 1000000000.0)" in text
    with pytest.raises(ValueError):
        divider.Bench(tmp_path, swing_pp=0.0)


def test_swapped_netlist_needs_a_schematic_to_replace(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.SimulationError):
        spicerun.header_lines(["outbuf"], {"divider": "extracted.spice"})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(spicerun.SimulationError):
        spicerun.header_lines(["divider"], {"divider": "extracted.spice"})


# REPORT
RESULTS = {("tt", 0.2): None, ("tt", 1.0): 0.404, ("ss", 0.2): 0.767, ("ss", 1.0): 0.522}


def test_a_frequency_that_never_divides_is_in_the_table():
    lines = divider_lr.table_lines(RESULTS, ["tt", "ss"])
    assert lines[0].split() == ["input_ghz", "tt_min_vpp", "ss_min_vpp"]
    assert lines[1].split() == ["0.200", ">", "1.2", "0.767"]
    assert lines[2].split() == ["1.000", "0.404", "0.522"]


def test_a_frequency_that_never_divides_is_plotted():
    figure = divider_lr.draw(RESULTS, {"tt": {}, "ss": {}}, ["tt", "ss"], "schematic", "test run", (0.6, 1.5))
    lines = {line.get_label(): line for line in figure.axes[0].get_lines()}
    pyplot.close(figure)
    assert list(lines["tt: no division at 1.2 Vpp"].get_xdata()) == [0.2]
    assert list(lines["tt: simulated, schematic"].get_xdata()) == [1.0]
    assert list(lines["ss: simulated, schematic"].get_ydata()) == [0.767, 0.522]
    assert "ss: no division at 1.2 Vpp" not in lines


def test_both_models_are_drawn():
    rows = divider_lr.predicted_edges(LETTER, 1.0, 0.6, np.linspace(0.5, 1.2, 20))
    figure = divider_lr.draw(RESULTS, {"tt": {divider_lr.LARGE: rows, divider_lr.SMALL: rows[:4]}, "ss": {}},
                             ["tt", "ss"], "schematic", "test run", (0.6, 1.5))
    lines = {line.get_label(): line for line in figure.axes[0].get_lines()}
    pyplot.close(figure)
    assert len(lines["tt: phasor model, large-signal values"].get_xdata()) == 2 * len(rows)
    assert len(lines["tt: phasor model, small-signal values"].get_xdata()) == 8
    assert not any(label.startswith("ss: phasor") for label in lines)


def test_plot_size(tmp_path):
    rows = divider_lr.predicted_edges(LETTER, 1.0, 0.6, np.linspace(0.3, 1.2, 50))
    predictions = {"tt": {divider_lr.LARGE: rows, divider_lr.SMALL: rows[5:]}, "ss": {divider_lr.LARGE: [], divider_lr.SMALL: []}}
    out = divider_lr.plot(RESULTS, predictions, ["tt", "ss"], "schematic", "test run", tmp_path / "lr.png", (0.6, 1.5))
    assert image.imread(out).shape[:2] == (500, 800)
    assert out.stat().st_size < 100e3
