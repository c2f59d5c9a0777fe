import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

PERIOD = 1e-9
VDD = 1.8


def edges(count, output_period, start=0.0):
    return start + output_period * np.arange(count)


def square(time, period, low, high, delay=0.0):
    return np.where(((time - delay) / period) % 1.0 < 0.5, high, low)


# DIVISION
def test_two_input_periods_lock():
    out = edges(60, 2 * PERIOD)
    assert divider.locked(out, out + PERIOD / 2, PERIOD, 20e-9, 100e-9)


def test_divide_by_three_does_not_lock():
    out = edges(60, 3 * PERIOD)
    assert not divider.locked(out, out, PERIOD, 20e-9, 100e-9)


def test_input_rate_does_not_lock():
    out = edges(120, PERIOD)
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


# EDGES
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


def test_rail_edges_need_both_rails():
    time = np.linspace(0, 20e-9, 8001)
    full = square(time, 2 * PERIOD, 0.0, VDD)
    assert np.allclose(np.diff(divider.rail_edges(time, full, VDD)), 2 * PERIOD, rtol=1e-3)
    short_of_low = square(time, 2 * PERIOD, 0.3, VDD)
    assert divider.rail_edges(time, short_of_low, VDD).size == 0
    with pytest.raises(ValueError):
        divider.rail_edges(time, full, -VDD)


# LOCK RULE
def run_waves(buffered_period, buffered_low=0.0, swing=0.6):
    time = np.linspace(0, 80 * PERIOD, 80 * 200 + 1)
    i = 1.2 + swing / 2 * square(time, 2 * PERIOD, -1, 1)
    q = 1.2 + swing / 2 * square(time, 2 * PERIOD, -1, 1, delay=PERIOD / 2)
    ib, qb = 2.4 - i, 2.4 - q
    out_i = square(time, buffered_period, buffered_low, VDD)
    out_q = square(time, buffered_period, buffered_low, VDD, delay=buffered_period / 4)
    return time, i, ib, q, qb, out_i, out_q


def test_lock_rule_passes_a_clean_division():
    waves = run_waves(2 * PERIOD)
    assert divider.lock_rule(*waves, PERIOD, VDD, 40 * PERIOD, 80 * PERIOD)


def test_lock_rule_fails_a_buffer_at_the_input_rate():
    waves = run_waves(PERIOD)
    assert not divider.lock_rule(*waves, PERIOD, VDD, 40 * PERIOD, 80 * PERIOD)


def test_lock_rule_fails_a_buffer_that_misses_a_rail():
    waves = run_waves(2 * PERIOD, buffered_low=0.5)
    assert not divider.lock_rule(*waves, PERIOD, VDD, 40 * PERIOD, 80 * PERIOD)


def test_lock_rule_fails_a_divider_below_the_hysteresis():
    waves = run_waves(2 * PERIOD, swing=0.08)
    assert not divider.lock_rule(*waves, PERIOD, VDD, 40 * PERIOD, 80 * PERIOD)


# AVERAGES
def test_window_mean_of_an_offset_sine():
    time = np.linspace(0, 10e-9, 2001)
    current = 20e-6 + 5e-6 * np.sin(2 * np.pi * 1e9 * time)
    assert divider.window_mean(time, current, 0, 10e-9) == pytest.approx(20e-6, rel=1e-3)


def test_window_mean_needs_samples():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(divider.MeasurementError):
        divider.window_mean(time, np.ones(11), 3.1e-9, 3.2e-9)
    with pytest.raises(ValueError):
        divider.window_mean(time, np.ones(10), 0, 10e-9)


def test_injection_ratio_of_a_known_current():
    time = np.linspace(0, 20e-9, 20001)
    current = 40e-6 * (1 + 0.8 * np.cos(2 * np.pi * 1.2e9 * time + 0.3))
    assert divider.injection_ratio(time, current, 1.2e9, 5e-9, 20e-9) == pytest.approx(0.8, rel=0.01)
    assert divider.injection_ratio(time, current, 2.4e9, 5e-9, 20e-9) < 0.05


def test_injection_ratio_needs_a_positive_mean():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(divider.MeasurementError):
        divider.injection_ratio(time, -np.ones_like(time), 1e9, 0, 20e-9)
    with pytest.raises(ValueError):
        divider.injection_ratio(time, np.ones_like(time), 0, 0, 20e-9)


# SEARCH
def window(low, high, holes=()):
    visited = []

    def locks(ghz):
        visited.append(ghz)
        return low <= ghz <= high and not any(a < ghz < b for a, b in holes)
    return locks, visited


def test_band_edges_land_within_the_resolution():
    locks, _ = window(0.43, 1.87)
    low = divider.band_edge(locks, limit=0.2)
    high = divider.band_edge(locks, limit=3.0)
    assert 0.43 <= low <= 0.43 + 0.0125
    assert 1.87 - 0.0125 <= high <= 1.87


def test_band_edge_stops_at_a_hole():
    locks, _ = window(0.2, 3.0, holes=[(0.55, 0.65)])
    assert divider.band_edge(locks, limit=0.2) >= 0.65
    locks, _ = window(0.2, 3.0, holes=[(1.35, 1.45)])
    assert divider.band_edge(locks, limit=3.0) <= 1.35


def test_band_edge_reports_the_search_limit():
    locks, _ = window(0.1, 5.0)
    assert divider.band_edge(locks, limit=0.2) == pytest.approx(0.2)
    assert divider.band_edge(locks, limit=3.0) == pytest.approx(3.0)


def test_band_edge_needs_the_start_to_lock():
    locks, visited = window(1.2, 2.0)
    assert divider.band_edge(locks, limit=3.0) is None
    assert visited == [1.0]


def test_inward_edge_takes_an_end_that_locks():
    locks, visited = window(0.3, 2.5)
    assert divider.inward_edge(locks, 0.4152) == 0.4152
    assert divider.inward_edge(locks, 1.9636) == 1.9636
    assert visited == [0.4152, 1.9636]


def test_inward_edge_walks_in_from_an_end_that_fails():
    locks, visited = window(0.43, 1.87)
    low = divider.inward_edge(locks, 0.4152)
    high = divider.inward_edge(locks, 2.3)
    assert 0.43 <= low <= 0.43 + 0.0125
    assert 1.87 - 0.0125 <= high <= 1.87
    assert len(visited) < 15


def test_inward_edge_gives_up_at_the_start():
    locks, visited = window(1.2, 2.0)
    assert divider.inward_edge(locks, 0.5) is None
    assert visited[-1] == 1.0


def test_bracketed_lock_range_needs_the_start_inside(tmp_path):
    with pytest.raises(divider.MeasurementError):
        divider.lock_range(tmp_path, span_hz=(1.1e9, 1.9e9))


# OPERATING POINT
def test_device_values_are_read_by_name():
    log = "@m.xdiv.xm2_1.msky130_fd_pr__nfet_01v8[gm] = 1.25e-04\n@m.xdiv.xm6_1.msky130_fd_pr__pfet_01v8[gds] = 3e-06\n"
    found = divider.device_values(log, ["@m.xdiv.xm2_1.msky130_fd_pr__nfet_01v8[gm]"])
    assert found["@m.xdiv.xm2_1.msky130_fd_pr__nfet_01v8[gm]"] == pytest.approx(1.25e-4)


def test_missing_device_value_fails():
    with pytest.raises(divider.MeasurementError):
        divider.device_values("no operating point here\n", ["@m.xdiv.xm2_1.msky130_fd_pr__nfet_01v8[gm]"])


# NETLISTS UNDER SIGNOFF
def test_loads_missing_from_signoffs_netlist_come_from_their_schematics(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text(".subckt divider vdd vss ck ckb i ib q qb\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = divider.spicerun.header_lines(["divider", "outbuf"])
    assert lines[:2] == [f".include {header}", f".include {netlist}"]
    assert lines[2:] == [f".include {divider.spicerun.ROOT / 'build/netlist/outbuf.spice'}"]


def test_a_cell_in_signoffs_netlist_is_not_included_twice(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text(".SUBCKT Divider vdd vss ck ckb i ib q qb\n.ends\n.subckt outbuf vdd vss i ib q qb oi oq fb\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert divider.spicerun.header_lines(["divider", "outbuf"]) == [f".include {header}", f".include {netlist}"]


def test_a_missing_signoff_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        divider.spicerun.header_lines(["divider", "outbuf"])


# RUN LENGTHS
def recorded_bench(tmp_path, monkeypatch):
    """A bench whose simulations return a clean division, keeping each deck's tran line."""
    bench = divider.Bench(tmp_path)
    decks = []

    def simulate(name, text, columns):
        step, stop = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+)$", text).groups())
        decks.append((name, step, stop))
        period = 1e-9 / float(name.split("_")[1])
        time = np.linspace(0, stop, int(round(stop / period)) * 200 + 1)
        i = 1.2 + 0.3 * square(time, 2 * period, -1, 1)
        q = 1.2 + 0.3 * square(time, 2 * period, -1, 1, delay=period / 2)
        out_i = square(time, 2 * period, 0.0, bench.vdd)
        out_q = square(time, 2 * period, 0.0, bench.vdd, delay=period / 2)
        return time, [i, 2.4 - i, q, 2.4 - q, out_i, out_q, np.full(time.size, -1e-4)]

    monkeypatch.setattr(bench, "simulate", simulate)
    return bench, decks


def test_every_lock_run_settles_for_forty_cycles_and_measures_forty(tmp_path, monkeypatch):
    bench, decks = recorded_bench(tmp_path, monkeypatch)
    assert bench.locks(1.0) and bench.locks(0.5, full_swing=True)
    (_, sine_step, sine_stop), (_, _, square_stop) = decks
    assert sine_stop == pytest.approx(80e-9, rel=1e-4)
    assert square_stop == pytest.approx(160e-9, rel=1e-4)
    assert sine_step == pytest.approx(1e-9 / 60, rel=1e-3)
    assert bench.power[(1.0, False)] == pytest.approx(1e-4 * bench.vdd)


# PARTS
def fake_bench(monkeypatch, tmp_path, lowest=0.3, highest=2.0):
    """Bench methods that lock inside [lowest, highest] GHz without a simulator; the runs asked for."""
    runs = []

    def locks(self, ghz, full_swing=False):
        runs.append((ghz, full_swing))
        self.power[(ghz, full_swing)] = 1e-3 if full_swing else 1e-4
        return lowest <= ghz <= highest

    def no_values(self):
        raise divider.MeasurementError("no operating point here")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(divider.Bench, "locks", locks)
    monkeypatch.setattr(divider.Bench, "held_edges", lambda self: 0)
    monkeypatch.setattr(divider.Bench, "held_gm5_ro", no_values)
    monkeypatch.setattr(divider, "phasor_figures", lambda bench: None)
    return runs


def test_range_part_runs_no_square_clocks(tmp_path, monkeypatch, capsys):
    runs = fake_bench(monkeypatch, tmp_path)
    divider.main(["--part", "range"])
    out = capsys.readouterr().out
    assert "f_lock_low_ghz = 0.3\n" in out and "f_lock_high_ghz = 2.0\n" in out
    assert "symmetric_start_divides = 1" in out and "free_run_edges = 0" in out
    assert "full_swing" not in out
    assert not any(full for _, full in runs)


def test_full_swing_part_runs_its_four_frequencies_only(tmp_path, monkeypatch, capsys):
    runs = fake_bench(monkeypatch, tmp_path, highest=1.4)
    divider.main(["--part", "full_swing"])
    out = capsys.readouterr().out
    assert set(runs) == {(ghz, True) for ghz in divider.FULL_SWING_GHZ}
    assert "full_swing_divides = 0" in out and "power_full_swing_mw = 1.0000" in out
    assert "f_lock" not in out and "symmetric" not in out


def test_parts_are_read_and_an_unknown_part_fails():
    assert divider.arguments([]).part == "all"
    assert divider.arguments(["--part", "range"]).part == "range"
    assert divider.arguments(["--part", "full_swing"]).part == "full_swing"
    with pytest.raises(SystemExit):
        divider.arguments(["--part", "swing"])
