import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import loopdeck  # noqa: E402
import model_bench  # noqa: E402
import spicerun  # noqa: E402
from model.params import CornerFit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 20e-9
LSB = 30e-12


def test_crossings_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert spicerun.crossings(time, wave, 0.5) == pytest.approx([0.5, 2.5])
    assert spicerun.crossings(time, wave, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_crossings_refuse_garbled_waveform():
    with pytest.raises(ValueError):
        spicerun.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * T_REF
    late = ref + 300e-12
    starts, errors = loop.phase_errors(ref, late, zero=250e-12)
    assert starts == pytest.approx(ref)
    assert errors == pytest.approx(np.full(10, 50e-12))
    _, errors = loop.phase_errors(ref, ref + 100e-12, zero=250e-12)
    assert errors == pytest.approx(np.full(10, -150e-12))


def test_phase_error_early_feedback_is_negative():
    ref = np.arange(1, 6) * T_REF
    _, errors = loop.phase_errors(ref, ref - 300e-12, zero=100e-12)
    assert errors == pytest.approx(np.full(5, -400e-12))
    _, errors = loop.phase_errors(ref, ref - 300e-12, zero=0)
    assert len(errors) == 5


def test_phase_error_skips_feedback_without_reference():
    ref = np.arange(1, 5) * T_REF
    feedback = np.arange(0, 5) * T_REF + 200e-12
    starts, _ = loop.phase_errors(ref, feedback, zero=0)
    assert len(starts) == 4


def test_lock_verdict_flag_and_band():
    errors = np.full(100, 10e-12)
    flags = np.ones(100, bool)
    assert loop.lock_verdict(None, errors, flags, LSB)[0] == 1
    flags[-10] = False
    assert loop.lock_verdict(None, errors, flags, LSB)[0] == 0
    flags[:] = True
    errors[-5] = 3.5 * LSB
    assert loop.lock_verdict(None, errors, flags, LSB)[0] == 0
    errors[-5] = -3.5 * LSB
    locked, worst = loop.lock_verdict(None, errors, flags, LSB)
    assert locked == 0 and worst == pytest.approx(3.5 * LSB)


def test_lock_verdict_looks_only_at_the_last_cycles():
    errors = np.concatenate([np.full(50, 10 * LSB), np.full(64, 0.5 * LSB)])
    flags = np.concatenate([np.zeros(50, bool), np.ones(64, bool)])
    assert loop.lock_verdict(None, errors, flags, LSB)[0] == 1
    assert loop.lock_verdict(None, errors[::-1], flags[::-1], LSB)[0] == 0


def test_lock_verdict_needs_enough_cycles():
    with pytest.raises(ValueError):
        loop.lock_verdict(None, np.zeros(10), np.ones(10, bool), LSB)


def test_frequency_error_sign():
    ref = np.arange(100) * T_REF
    fast = np.arange(100) * T_REF * (1 - 100e-6)
    assert loop.frequency_error_ppm(fast, ref) == pytest.approx(100, rel=1e-3)
    slow = np.arange(100) * T_REF * (1 + 100e-6)
    assert loop.frequency_error_ppm(slow, ref) == pytest.approx(-100, rel=1e-3)


def test_choose_codes_picks_band_nearest_centre():
    def frequency(coarse, fine):
        return 800e6 + coarse * 40e6 + fine * 0.4e6

    coarse, fine, fraction = loop.choose_codes(frequency, 1200e6)
    low = frequency(coarse, 0)
    assert low <= 1200e6 <= frequency(coarse, 255)
    assert abs(fine - 128) <= 50
    preset = frequency(coarse, fine) + 0.4e6 * fraction / 8
    assert 1200e6 - 0.4e6 * 0.25 < preset <= 1200e6 - 0.4e6 * 0.125


def test_choose_codes_sets_the_preset_below_the_target():
    def frequency(coarse, fine):
        return 1000e6 + coarse * 100e6 + fine * 1e6

    for target in (1150.3e6, 1150.9e6, 1151.0e6):
        coarse, fine, fraction = loop.choose_codes(frequency, target)
        below = (target - frequency(coarse, fine)) / 1e6 - fraction / 8
        assert 0.125 <= below < 0.25


def test_probed_line_passes_through_the_probe_with_its_step():
    table = {"coarse": 6, "fine": 158, "f_hz": 1203.11e6, "fine_step": 4.973e-4}
    coarse, low, high = loop.probed_line(table)
    step_hz = 4.973e-4 * 1203.11e6
    assert coarse == 6
    assert low + 158 * step_hz == pytest.approx(1203.11e6)
    assert (high - low) / 255 == pytest.approx(step_hz)


def test_presets_come_from_the_probed_line_inside_its_span():
    # a band whose ends sit five codes below its probes, as at tt: the preset follows the probes
    fit = CornerFit(corner="tt", n=24, band_low_hz=[1103.38e6] * 32, band_high_hz=[1259.70e6] * 32,
                    tdc_thresholds_s=list(np.arange(16) * 31e-12 - 250e-12))
    table = {"coarse": 6, "fine": 158, "f_hz": 1203.11e6, "fine_step": 4.973e-4,
             "low_hz": fit.band_low_hz, "high_hz": fit.band_high_hz}
    coarse, fit.band_low_hz[6], fit.band_high_hz[6] = loop.probed_line(table)
    fit.notes = {"probed_coarse": 6, "probed_span_hz": [1193.5e6, 1212.7e6]}
    setup = loop.presets(fit)
    assert setup["coarse"] == 6 and setup["trim"] == 128
    line = 1203.11e6 + (setup["fine"] + setup["fraction"] / 8 - 158) * 4.973e-4 * 1203.11e6
    assert 1200e6 * (1 - 0.25 * 4.973e-4) < line <= 1200e6 * (1 - 0.125 * 4.973e-4) + 1


def test_probed_line_needs_a_frequency_and_a_step():
    with pytest.raises(ValueError):
        loop.probed_line({"coarse": 6, "fine": 158, "f_hz": 0.0, "fine_step": 5e-4})


def test_code_nets_follow_the_cosim_vector_and_the_top_ports():
    width = int(re.search(r"output logic \[(\d+):0\] dout", (ROOT / "rtl/thiquad_cosim.sv").read_text()).group(1)) + 1
    assert len(loopdeck.LOGIC_OUT) == width == 28
    words = " ".join(loopdeck.LOGIC_OUT)
    assert words == ("en c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 t7 t6 t5 t4 t3 t2 t1 t0 chop m3 m2 m1 m0 lock")
    assert " f0 t7 t6 t5 t4 t3 t2 t1 t0 m3 " in " ".join(loopdeck.TOP_PORTS)


def test_preset_levels_put_the_trim_on_eight_nets():
    setup = {"coarse": 6, "fine": 158, "trim": 128}
    levels = loopdeck.preset_levels(setup, 1.8)
    assert [levels[f"t{k}"] for k in range(7, -1, -1)] == [1.8] + [0.0] * 7
    levels = loopdeck.preset_levels(dict(setup, trim=1), 1.8)
    assert [levels[f"t{k}"] for k in range(7, -1, -1)] == [0.0] * 7 + [1.8]
    for trim in (256, -1):
        with pytest.raises(ValueError, match="t code"):
            loopdeck.preset_levels(dict(setup, trim=trim), 1.8)


def test_choose_codes_fails_out_of_range():
    with pytest.raises(ValueError):
        loop.choose_codes(lambda coarse, fine: 500e6 + fine * 1e5, 1200e6)


def test_logic_trace_parses_cycle_lines():
    log = "noise\ncycle=1 t_ps=100 count=14 e=6 fine=130 coarse=16 lock=0 state=1\ncycle=2 t_ps=200 count=7 e=-1 fine=128 coarse=16 lock=1 state=2\n"
    rows = loop.logic_trace(log)
    assert [row["e"] for row in rows] == [6, -1]
    assert rows[1]["lock"] == 1


def test_measures_reads_last_value():
    log = "x = 1.0\nfoo = 2e-3\nx = 3\n"
    assert spicerun.measures(log) == {"x": 3.0, "foo": 2e-3}


# FEEDBACK COUNT
def test_periods_per_feedback_counts_each_interval():
    dco = np.arange(0, 200) * 1.0
    fb = np.array([10.5, 34.5, 58.5, 82.5])
    assert list(loop.periods_per_feedback(dco, fb)) == [24, 24, 24]


def test_periods_per_feedback_sees_a_dropped_edge():
    dco = np.delete(np.arange(0, 200) * 1.0, 40)
    fb = np.array([10.5, 34.5, 58.5, 82.5])
    assert list(loop.periods_per_feedback(dco, fb)) == [24, 23, 24]


def test_periods_per_feedback_refuses_garbled_edges():
    with pytest.raises(ValueError):
        loop.periods_per_feedback(np.arange(10.0), np.array([3.5]))
    with pytest.raises(ValueError):
        loop.periods_per_feedback(np.arange(10.0), np.array([5.5, 3.5]))
    with pytest.raises(ValueError):
        loop.periods_per_feedback(np.arange(5.0), np.array([3.5, 8.5]))


# CORRECTION SIGN
def test_correction_sign_late_edge_speeds_the_dco():
    assert loop.correction_sign(100, [101, 102, 101], 120e-12) == 1
    assert loop.correction_sign(100, [99, 98, 99], 120e-12) == -1


def test_correction_sign_early_edge_slows_the_dco():
    assert loop.correction_sign(100, [99, 98, 99], -120e-12) == 1
    assert loop.correction_sign(100, [101, 102], -120e-12) == -1


def test_correction_sign_fraction_dither_is_no_correction():
    # the modulator alone, preset 157 and 3/8: the integer codes rise but the mean stays on the preset
    codes = [157, 157, 158, 157, 157, 158, 157, 158]
    assert loop.correction_sign(157 + 3 / 8, codes, 4 * 31e-12) == 0
    assert loop.correction_sign(157 + 3 / 8, [159, 160, 160, 159], 4 * 31e-12) == 1


def test_correction_sign_no_move_and_bad_input():
    assert loop.correction_sign(100, [100, 100], 50e-12) == 0
    with pytest.raises(ValueError):
        loop.correction_sign(100, [], 50e-12)
    with pytest.raises(ValueError):
        loop.correction_sign(100, [101], 0.0)
    with pytest.raises(ValueError):
        loop.correction_sign(100, [101], float("nan"))


# POWER
def test_supply_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -2e-3, -4e-3)
    assert loop.supply_power(time, current, 1.8, 0, 0.4e-6) == pytest.approx(3.6e-3)
    assert loop.supply_power(time, current, 1.8, 0, 1e-6) == pytest.approx(5.4e-3, rel=1e-2)
    with pytest.raises(ValueError):
        loop.supply_power(time, current, 1.8, 2e-6, 3e-6)


# RUNS SIDE BY SIDE
def square(value):
    return value * value


def refuse(value):
    raise spicerun.SimulationError(f"deck {value}: ngspice failed")


def die(value):
    os._exit(3)


def test_side_by_side_keeps_order_and_times_each_run():
    outcomes = loop.side_by_side([("a", square, (3,)), ("b", square, (4,)), ("c", square, (5,))])
    assert [result for result, _, _ in outcomes] == [9, 16, 25]
    assert all(failure is None and cpu_s >= 0 for _, failure, cpu_s in outcomes)


def test_side_by_side_reports_a_failed_run_and_finishes_the_others():
    outcomes = loop.side_by_side([("a", square, (3,)), ("b", refuse, (7,)), ("c", square, (5,))])
    assert outcomes[0][:2] == (9, None) and outcomes[2][:2] == (25, None)
    assert outcomes[1][0] is None and "SimulationError: deck 7: ngspice failed" in outcomes[1][1]
    assert outcomes[1][2] >= 0


def test_side_by_side_reports_a_worker_that_dies():
    outcomes = loop.side_by_side([("a", die, (1,))])
    assert outcomes[0][0] is None and outcomes[0][1].startswith("worker died")


def test_runs_write_their_own_waves_files():
    setup = {"n": 24, "m": 12, "coarse": 9, "fine": 81, "fraction": 6, "trim": 128, "k": 0.156,
             "band_low_hz": [1.0e9] * 32, "band_high_hz": [1.3e9] * 32, "model_delay": 100e-12,
             "steps_per_cycle": 50}
    placement = {"at": 66e-9, "lead": 300e-12, "ref_delay": 500e-12}
    decks = [loopdeck.settling_deck(setup, 1.8, 1e-6, ["v(ref)"], placement, f"{name}_waves.txt")
             for name in ("settling_0.00", "settling_0.25")]
    writes = [re.findall(r"(?m)^wrdata (\S+)", deck) for deck in decks]
    assert writes == [["settling_0.00_waves.txt"], ["settling_0.25_waves.txt"]]


def test_only_the_transistor_runs_lift_the_truncation_tolerance():
    # The settling runs keep ngspice's trtol of 1 with XSPICE devices, as the TDC walk that fits their
    # thresholds does; the transistor runs set 2 before their analysis starts
    setup = {"n": 24, "m": 12, "coarse": 9, "fine": 81, "fraction": 6, "trim": 128, "k": 0.156,
             "band_low_hz": [1.0e9] * 32, "band_high_hz": [1.3e9] * 32, "model_delay": 100e-12,
             "steps_per_cycle": 50}
    placement = {"at": 66e-9, "lead": 300e-12, "ref_delay": 500e-12}
    transistor = loopdeck.transistor_deck(setup, 1.8, 3e-7, ["v(fb)"], placement, "waves.txt").splitlines()
    settling = loopdeck.settling_deck(setup, 1.8, 3e-7, ["v(fb)"], placement, "waves.txt").splitlines()
    first_tran = next(index for index, line in enumerate(transistor) if line.startswith("tran "))
    assert transistor.index("set xtrtol=2") < first_tran
    assert ".options klu" in transistor
    assert not any("xtrtol" in line or "klu" in line for line in settling)
    tran = next(line for line in transistor if line.startswith("tran "))
    assert tran.split()[1] == tran.split()[4] == f"{1 / (24 * 50e6 * 50):.4e}"


# MAKE MODEL'S READING OF THE SETTLING RUNS
def write_settling_folder(folder, runs, names=None):
    from model import params, stepmetrics, timedomain
    fit = params.nominal(n=24, lsb_s=30e-12, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24)
    setup = {"n": 24, "coarse": point.coarse, "fine": 127, "fraction": 3, "k": point.k_true,
             "k_code": round(point.k_true * 256), "offsets_lsb": [0.0, 0.25, 0.5, 0.75], "start_error_s": 200e-12,
             "pipeline_sample": 7}
    setup["stop_cycle"] = stepmetrics.plan_stop(fit, setup)
    names = names or [f"settling_{offset:.2f}.txt" for offset in setup["offsets_lsb"]]
    record = {"corner": "nominal", **setup, "runs": names, "fit": dataclasses.asdict(fit)}
    (folder / "settling_setup.json").write_text(json.dumps(record))
    model = stepmetrics.model_runs(fit, setup)
    for name, errors in zip(names, model if runs is None else runs):
        errors = errors[:setup["stop_cycle"] + 1]
        np.savetxt(folder / name, np.column_stack([np.arange(errors.size) * T_REF + 1e-7, errors]))
    return fit, setup, [folder / name for name in names]


def test_make_model_prints_the_comparison_from_the_runs_setup(tmp_path, capsys):
    fit, setup, paths = write_settling_folder(tmp_path, None)
    model_bench.print_step_table(fit, [str(path) for path in reversed(paths)])
    out = capsys.readouterr().out
    assert f"# settling runs read: {paths[0]}, {paths[1]}" in out
    assert "settle_error_pct = 0\n" in out and "overshoot_error_pct = 0\n" in out
    assert f"cycles 0 to {setup['stop_cycle']} " in out


def test_make_model_reads_runs_in_the_setup_order(tmp_path):
    _, setup, paths = write_settling_folder(tmp_path, None)
    read, runs = model_bench.read_transistor_runs(reversed(paths))
    assert read["stop_cycle"] == setup["stop_cycle"]
    assert [errors[0] for _, errors in runs] == pytest.approx(
        [200e-12 + offset * 30e-12 for offset in setup["offsets_lsb"]], abs=1e-15)


def test_make_model_fails_without_runs_or_with_garbled_ones(tmp_path):
    with pytest.raises(ValueError, match="no settling runs"):
        model_bench.read_transistor_runs([])
    _, _, paths = write_settling_folder(tmp_path, None)
    with pytest.raises(ValueError, match="lists the runs"):
        model_bench.read_transistor_runs(paths[:3])
    paths[2].write_text("0 1e-10 5\n1 2e-10 6\n")
    with pytest.raises(ValueError, match="two columns"):
        model_bench.read_transistor_runs(paths)
    paths[2].unlink()
    with pytest.raises(OSError):
        model_bench.read_transistor_runs(paths)
    (tmp_path / "settling_setup.json").unlink()
    with pytest.raises(ValueError, match="missing"):
        model_bench.read_transistor_runs(paths)
    (tmp_path / "settling_setup.json").write_text('{"runs": []')
    with pytest.raises(ValueError):
        model_bench.read_transistor_runs(paths)


def test_pipeline_sample_is_read_once_from_the_logics_log():
    log = "boot done t_ps=74452\r\npipeline sample=7\ncycle=0 t_ps=84564 count=16 e=7 fine=175\n"
    assert loop.pipeline_sample(log, "placement") == 7
    assert loop.pipeline_sample("pipeline sample=-8\n", "run") == -8
    with pytest.raises(RuntimeError, match="0 pipeline sample lines"):
        loop.pipeline_sample("boot done t_ps=1\ncycle=0 e=7\n", "run")
    with pytest.raises(RuntimeError, match="2 pipeline sample lines"):
        loop.pipeline_sample("pipeline sample=7\npipeline sample=7\n", "run")


def test_whole_run_holds_after_lock_and_others_run_to_the_end():
    placement = {"at": 66e-9, "lead": 1e-9, "ref_delay": 0.4e-9}
    plain = loopdeck.placed_control_lines(1e-11, 3e-6, ["v(fb)"], 1e-11, placement, 1.8, "waves.txt")
    held = loopdeck.placed_control_lines(1e-11, 3e-6, ["v(fb)"], 1e-11, placement, 1.8, "waves.txt", hold=1.32e-6)
    assert plain.count("resume") == 1 and held.count("resume") == 2
    assert not any("lock" in line for line in plain)
    assert held.index("stop when v(lock) > 0.9") < held.index("let lock_rose = time[length(time) - 1]")
    assert "let hold_end = lock_rose + 1.320000e-06" in held
    assert held[-3].startswith("wrdata") and held[-4] == "rusage all" and held[-5] == "end"
