import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import restart  # noqa: E402

VDD = 1.71
STEP = 10e-12


def square(time, period, delay=0.0):
    return np.where(((time - delay) / period) % 1.0 < 0.5, VDD, 0.0)


def waves(stop, clock_period, out_period, q_delay=None):
    time = np.arange(0, stop + STEP, STEP)
    q_delay = out_period / 4 if q_delay is None else q_delay
    return time, {"ckt": square(time, clock_period), "out_i": square(time, out_period),
                  "out_q": square(time, out_period, q_delay)}


# ONE WINDOW
def test_outputs_at_half_the_clock_divide():
    time, w = waves(100e-9, 0.8e-9, 1.6e-9)
    verdict, period = restart.divides(time, w["ckt"], w["out_i"], w["out_q"], VDD, 50e-9, 100e-9)
    assert verdict == 1
    assert period == pytest.approx(0.8e-9, rel=1e-3)


def test_outputs_at_the_clock_rate_do_not_divide():
    time, w = waves(100e-9, 0.8e-9, 0.8e-9)
    assert restart.divides(time, w["ckt"], w["out_i"], w["out_q"], VDD, 50e-9, 100e-9)[0] == 0


def test_outputs_at_a_quarter_do_not_divide():
    time, w = waves(100e-9, 0.8e-9, 3.2e-9)
    assert restart.divides(time, w["ckt"], w["out_i"], w["out_q"], VDD, 50e-9, 100e-9)[0] == 0


def test_flat_output_does_not_divide_either_way_round():
    time, w = waves(100e-9, 0.8e-9, 1.6e-9)
    for name in ("out_i", "out_q"):
        flat = dict(w, **{name: np.full(time.size, VDD / 2)})
        assert restart.divides(time, flat["ckt"], flat["out_i"], flat["out_q"], VDD, 50e-9, 100e-9)[0] == 0


def test_small_swing_does_not_count():
    time, w = waves(100e-9, 0.8e-9, 1.6e-9)
    small = dict(w, out_i=0.4 * w["out_i"] + 0.3 * VDD)
    assert restart.divides(time, small["ckt"], small["out_i"], small["out_q"], VDD, 50e-9, 100e-9)[0] == 0


def test_stopped_clock_is_a_failed_measurement():
    time, w = waves(100e-9, 0.8e-9, 1.6e-9)
    with pytest.raises(restart.MeasurementError):
        restart.divides(time, np.zeros(time.size), w["out_i"], w["out_q"], VDD, 50e-9, 100e-9)


# THE WHOLE SCHEDULE
def schedule_waves(dividing):
    phases = restart.schedule()
    time = np.arange(0, phases[-1][4] + STEP, STEP)
    clock = square(time, 0.8e-9)
    outs = {"out_i": np.full(time.size, VDD), "out_q": np.zeros(time.size)}
    for name, _, _, start, end in phases:
        inside = (time >= start) & (time < end)
        if name in dividing:
            outs["out_i"][inside] = square(time[inside], 1.6e-9)
            outs["out_q"][inside] = square(time[inside], 1.6e-9, 0.4e-9)
    return time, {"ckt": clock, **outs}


def test_inband_needs_both_bypass_codes():
    time, w = schedule_waves({"first_start", "bypass_c9", "bypass_c8"})
    found = restart.figures(time, w, VDD)
    assert found["inband_divides"] == 1
    assert found["restart_divides"] == 0
    assert found["first_start_divides"] == 1
    assert found["restart_dco_mhz"] == pytest.approx(1250, rel=1e-3)

    time, w = schedule_waves({"first_start", "bypass_c8"})
    assert restart.figures(time, w, VDD)["inband_divides"] == 0
    time, w = schedule_waves({"first_start", "bypass_c9"})
    assert restart.figures(time, w, VDD)["inband_divides"] == 0


def test_short_or_garbled_run_fails():
    time, w = schedule_waves(set())
    cut = time < 0.5e-6
    with pytest.raises(restart.MeasurementError):
        restart.figures(time[cut], {k: v[cut] for k, v in w.items()}, VDD)
    bad = time.copy()
    bad[10] = np.nan
    with pytest.raises(restart.MeasurementError):
        restart.figures(bad, w, VDD)


def test_code_schedule():
    names = [p[0] for p in restart.schedule()]
    assert names[:3] == ["first_start", "en_low", "restart"]
    assert restart.bits(9, 5) == [0, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        restart.bits(32, 5)
