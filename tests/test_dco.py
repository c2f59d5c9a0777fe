import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import spicerun  # noqa: E402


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
    assert dco.bits(128, 8) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert dco.bits(5, 5) == [0, 0, 1, 0, 1]


# SETTLED READING

def edges_of(frequencies, cycles):
    """Rising-edge times of a ring whose frequency steps through `frequencies`, `cycles` periods each."""
    periods = np.concatenate([np.full(cycles, 1.0 / f) for f in frequencies])
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_windows_of_known_steps():
    centres, hz = dco.windows(edges_of([1.0e9, 1.1e9, 1.2e9], 8), 8)
    assert hz == pytest.approx([1.0e9, 1.1e9, 1.2e9], rel=1e-9)
    assert np.all(np.diff(centres) > 0)


def test_settled_frequency_reads_the_last_two_windows():
    edges = edges_of([0.9e9, 1.0e9, 1.2e9, 1.2e9], 8)
    assert dco.settled_frequency(edges, 8) == pytest.approx(1.2e9, rel=1e-9)
    edges = edges_of([0.9e9, 1.0e9, 1.0e9, 1.0001e9], 8)
    assert dco.settled_frequency(edges, 8) == pytest.approx(1.00005e9, rel=1e-7)


def test_settling_ring_is_not_settled():
    # 3e-4 of f between the last two windows, three times the tolerance, in either direction
    for last in (1.0003e9, 0.9997e9):
        with pytest.raises(dco.NotSettled):
            dco.settled_frequency(edges_of([1.0e9, last], 8), 8)


def test_difference_inside_tolerance_is_settled():
    assert dco.settled_frequency(edges_of([1.0e9, 1.00005e9], 8), 8) == pytest.approx(1.000025e9, rel=1e-7)


def test_too_few_or_garbled_edges_fail():
    with pytest.raises(dco.NotSettled):
        dco.settled_frequency(edges_of([1.0e9], 8), 8)
    with pytest.raises(dco.MeasurementError):
        dco.windows(np.array([0.0, 2e-9, 1e-9, 3e-9]), 1)
    with pytest.raises(ValueError):
        dco.windows(edges_of([1e9], 8), 0)


def test_settled_frequency_from_simulated_waveform():
    time = np.arange(0.0, 60e-9, 5e-12)
    edges = spicerun.crossings(time, 0.9 + 0.9 * np.sin(2 * np.pi * 1.15e9 * time), 0.9)
    assert dco.settled_frequency(edges, 8) == pytest.approx(1.15e9, rel=2e-5)


# CODE NEAR THE TARGET AND FINE STEP

def test_nearest_code_interpolates_the_fine_code():
    bands = {0: (0.8e9, 1.1e9), 1: (1.1e9, 1.3e9), 2: (1.6e9, 1.9e9)}
    assert dco.nearest_code(bands) == (1, 128)


def test_nearest_code_prefers_the_band_centred_on_the_target():
    # both bands hold 1.2 GHz; the second has it nearer its middle, whichever code it has
    assert dco.nearest_code({0: (0.9e9, 1.21e9), 1: (1.05e9, 1.35e9)})[0] == 1
    assert dco.nearest_code({0: (1.05e9, 1.35e9), 1: (0.9e9, 1.21e9)})[0] == 0


def test_nearest_code_fails_when_no_band_holds_the_target():
    with pytest.raises(dco.MeasurementError):
        dco.nearest_code({0: (0.5e9, 0.8e9), 1: (0.7e9, 1.0e9)})
    with pytest.raises(dco.MeasurementError):
        dco.nearest_code({})


def test_fine_step_known_answer_and_sign():
    assert dco.fine_step(1.2e9 * (1 - 16 * 5e-4), 1.2e9 * (1 + 16 * 5e-4), 32, 1.2e9) == pytest.approx(5e-4)
    with pytest.raises(dco.MeasurementError):
        dco.fine_step(1.21e9, 1.19e9, 32, 1.2e9)
    with pytest.raises(dco.MeasurementError):
        dco.fine_step(1.19e9, 1.21e9, 0, 1.2e9)


# BAND-TABLE CSV

def test_csv_round_trip(tmp_path):
    path = tmp_path / "bands.csv"
    dco.write_csv(path, {(31, 255): (1.9e9, 2.5e-3, 1.6), (0, 0): (400e6, 1.0e-3, 1.1)})
    rows = dco.read_csv(path)
    assert rows[1][:2] == (31, 255)
    assert rows[1][2] == pytest.approx(1.9e9)
    assert rows[0][3] == pytest.approx(1.0e-3)


def test_garbled_or_missing_csv_fails(tmp_path):
    path = tmp_path / "bands.csv"
    path.write_text("coarse,fine,f_mhz\n0,0,400\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_csv(path)
    path.write_text("coarse,fine,f_mhz,supply_ma\n40,0,400,1\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_csv(path)
    path.write_text("coarse,fine,f_mhz,supply_ma\n0,0,abc,1\n")
    with pytest.raises(ValueError):
        dco.read_csv(path)
    with pytest.raises(OSError):
        dco.read_csv(tmp_path / "absent.csv")


# RUN SIZING

def test_window_lasts_2_2_ns_or_one_period():
    assert dco.window_cycles(1.2e9) == 3
    assert dco.window_cycles(2.0e9) == 5
    assert dco.window_cycles(2.3e9) == 6
    assert dco.window_cycles(0.4e9) == 1
    assert dco.window_cycles(0.5e9) == 2


def test_model_passes_through_its_points_and_extends_its_ends():
    model = ([458, 1578, 4798], [0.5e9, 1.2e9, 2.0e9])
    assert dco.model_hz(0, 128, model) == pytest.approx(0.5e9)
    assert dco.model_hz(8, 128, model) == pytest.approx(1.2e9)
    # below the first point the log-log slope of the first segment holds
    slope = np.log(1.2 / 0.5) / np.log(1578 / 458)
    assert dco.model_hz(0, 0, model) == pytest.approx(0.5e9 * (330 / 458) ** slope)


def test_model_rises_with_the_code():
    assert dco.model_hz(0, 0) < dco.model_hz(0, 255) < dco.model_hz(1, 255) < dco.model_hz(31, 255)


def test_model_rejects_unordered_points():
    with pytest.raises(dco.MeasurementError):
        dco.model_hz(3, 0, ([1578, 458], [1.2e9, 0.5e9]))
    with pytest.raises(dco.MeasurementError):
        dco.model_hz(3, 0, ([458], [0.5e9]))


def test_window_difference_sign_and_missing_edges():
    assert dco.window_difference(edges_of([1.0e9, 1.001e9], 4), 4) == pytest.approx(1e-3, rel=1e-6)
    assert dco.window_difference(edges_of([1.001e9, 1.0e9], 4), 4) == pytest.approx(-1e-3 / 1.001, rel=1e-6)
    assert np.isnan(dco.window_difference(edges_of([1.0e9], 4), 4))


# CLOCK CHECK

def test_clock_that_follows_the_ring_at_any_delay():
    ring = edges_of([1.0e9], 8)
    for delay in (0.05e-9, 0.5e-9, 0.95e-9, 1.3e-9):
        assert dco.follows(ring + delay, ring)


def test_clock_with_a_missing_or_extra_edge_does_not_follow():
    ring = edges_of([1.0e9], 8)
    clock = ring + 0.3e-9
    assert not dco.follows(np.delete(clock, 4), ring)
    assert not dco.follows(np.sort(np.append(clock, 4.8e-9)), ring)
    assert not dco.follows(np.array([]), ring)


# PRESETS

STATE = {"vtop": 1.4, "coupling": -0.02, "pbias": 1.086, "xbias.b": 1.473, "xbias.a": 0.72}


def test_preset_puts_the_splitter_input_below_vtop_by_the_coupling():
    preset = dco.preset_of(STATE)
    assert preset["vtop"] == pytest.approx(1.4)
    assert preset["xsplit.r0"] == pytest.approx(1.42)
    assert set(preset) == set(dco.PRESET_NODES.values())


def test_state_is_interpolated_in_log_units_and_held_at_the_ends():
    low = {**STATE, "vtop": 1.2}
    high = {**STATE, "vtop": 1.6}
    known = {(0, 0): low, (31, 255): high}
    middle = np.exp(0.5 * (np.log(dco.units(0, 0)) + np.log(dco.units(31, 255))))
    code = min(((c, f) for c in range(32) for f in range(256)), key=lambda p: abs(dco.units(*p) - middle))
    assert dco.state_at(code, known)["vtop"] == pytest.approx(1.4, abs=2e-3)
    assert dco.state_at((0, 0), {(3, 0): low, (8, 0): high})["vtop"] == pytest.approx(1.2)


# DAC MODEL

def synthetic_edges(weights):
    """Band edges of a smooth log-log curve in the effective units of `weights`."""
    def hz(code):
        x = np.log(dco.effective_units(code, weights))
        return float(np.exp(20.0 + 0.9 * x - 0.04 * x ** 2))
    return {(c, f): hz((c, f)) for c in range(32) for f in (0, dco.FINE_TOP)}


def test_model_recovers_bit_weights_and_predicts_the_other_edges():
    weights = np.array([0.004, -0.006, 0.003, -0.002, 0.006])
    edges = synthetic_edges(weights)
    fitted = dco.fit_edges({code: hz for code, hz in edges.items() if code[0] in dco.TRAINING})
    assert fitted[0] == pytest.approx(weights, abs=2e-4)
    for code, hz in edges.items():
        assert dco.edge_hz(code, fitted) == pytest.approx(hz, rel=2e-5)


def test_effective_units_are_the_nominal_units_without_weights():
    zero = np.zeros(dco.COARSE_BITS)
    for code in ((0, 0), (7, 0), (16, 255), (31, 255)):
        assert dco.effective_units(code, zero) == pytest.approx(dco.units(*code))


def test_table_csv_marks_measured_edges(tmp_path):
    path = tmp_path / "table.csv"
    reading = dco.Reading(1.0e9, 1e-3, 1.4, {}, {})
    dco.write_table(path, {0: (4.0e8, 6.0e8), 1: (5.0e8, 7.0e8)}, {(0, 0): reading, (0, 255): reading})
    lines = path.read_text().splitlines()
    assert lines[0] == "coarse,low_mhz,high_mhz,measured"
    assert lines[1] == "0,400.0000,600.0000,low high"
    assert lines[2] == "1,500.0000,700.0000,"
