import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import loopdeck  # noqa: E402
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


# SETTLING AND POWER
def test_settled_cycle_last_entry_into_the_band():
    errors = np.array([200, 120, 60, 40, -55, -30, 10, 5]) * 1e-12
    assert loop.settled_cycle(errors, 50e-12) == 5
    assert loop.settled_cycle(errors[::-1], 50e-12) is None
    assert loop.settled_cycle(np.zeros(4), 50e-12) == 0


def test_supply_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -2e-3, -4e-3)
    assert loop.supply_power(time, current, 1.8, 0, 0.4e-6) == pytest.approx(3.6e-3)
    assert loop.supply_power(time, current, 1.8, 0, 1e-6) == pytest.approx(5.4e-3, rel=1e-2)
    with pytest.raises(ValueError):
        loop.supply_power(time, current, 1.8, 2e-6, 3e-6)
