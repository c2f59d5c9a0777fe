import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import spicerun  # noqa: E402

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

    coarse, fine = loop.choose_codes(frequency, 1200e6)
    low = frequency(coarse, 0)
    assert low <= 1200e6 <= frequency(coarse, 255)
    assert abs(fine - 128) <= 50
    assert frequency(coarse, fine) == pytest.approx(1200e6, abs=0.5e6)


def test_choose_codes_fails_out_of_range():
    with pytest.raises(ValueError):
        loop.choose_codes(lambda coarse, fine: 500e6 + fine * 1e5, 1200e6)


def test_loop_gain_known_answer():
    k, step = loop.loop_gain(1200e6 * (1 - 16 * 5e-4), 1200e6 * (1 + 16 * 5e-4), 32, 30e-12)
    assert step == pytest.approx(5e-4, rel=1e-3)
    assert k == pytest.approx(5e-4 * 20e-9 / 30e-12, rel=1e-3)
    with pytest.raises(ValueError):
        loop.loop_gain(1.2e9, 1.1e9, 32, 30e-12)


def test_logic_trace_parses_cycle_lines():
    log = "noise\ncycle=1 t_ps=100 count=14 e=6 fine=130 coarse=16 lock=0 state=1\ncycle=2 t_ps=200 count=7 e=-1 fine=128 coarse=16 lock=1 state=2\n"
    rows = loop.logic_trace(log)
    assert [row["e"] for row in rows] == [6, -1]
    assert rows[1]["lock"] == 1


def test_measures_reads_last_value():
    log = "x = 1.0\nfoo = 2e-3\nx = 3\n"
    assert spicerun.measures(log) == {"x": 3.0, "foo": 2e-3}


def test_corrected_codes_scale_the_band_table_then_step_the_fine_code():
    bands = {(c, f): 800e6 + c * 60e6 + f * 0.5e6 for c in range(5, 12) for f in (0, 255)}
    setup = {"bands": bands, "coarse": 7, "fine": 126, "fine_step": 5e-4}
    coarse, fine = loop.corrected_codes(setup, -0.12, 1200e6, first=True)
    settled = (800e6 + coarse * 60e6 + fine * 0.5e6) * 0.88
    assert settled == pytest.approx(1200e6, rel=2e-3)
    assert coarse > 7
    setup.update({"coarse": coarse, "fine": fine})
    assert loop.corrected_codes(setup, 1e-3, 1200e6, first=False) == (coarse, fine - 2)
    assert loop.corrected_codes(setup, -1e-3, 1200e6, first=False) == (coarse, fine + 2)


def test_corrected_codes_refuse_a_fine_code_off_the_band():
    setup = {"bands": {}, "coarse": 7, "fine": 250, "fine_step": 5e-4}
    with pytest.raises(RuntimeError):
        loop.corrected_codes(setup, -0.01, 1200e6, first=False)
