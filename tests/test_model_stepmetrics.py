import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params, stepmetrics, timedomain  # noqa: E402

T = 20e-9
PS = 1e-12


def ramp_run():
    # falls 20 ps a cycle from 200 ps to -40 ps, then back to 0 at 10 ps a cycle
    fall = [200 - 20 * k for k in range(13)]
    rise = [-30, -20, -10, 0, 0, 0, 0, 0]
    return np.array(fall + rise, float) * PS


# SETTLING
def test_settling_of_a_known_ramp():
    errors = ramp_run()
    # last sample outside +-50 ps is 60 ps at cycle 7; the ramp crosses 50 ps half way to cycle 8
    assert stepmetrics.settling_time(errors) == pytest.approx(7.5 * T)


def test_settling_on_the_undershoot_counts_the_last_entry():
    errors = np.array([200, 100, 0, -60, -55, -40, -20, 0, 0], float) * PS
    # -55 ps at cycle 4 is the last outside; -40 ps at cycle 5 is inside; -50 is crossed a third of the way
    assert stepmetrics.settling_time(errors) == pytest.approx((4 + 1 / 3) * T)


def test_settling_uses_the_given_times_and_step():
    errors = ramp_run()
    times = 2 * T * np.arange(errors.size) + 5e-6
    assert stepmetrics.settling_time(errors, times) == pytest.approx(15 * T)
    # a 400 ps step has a 100 ps band: 100 ps is reached at cycle 5
    assert stepmetrics.settling_time(errors, step=400 * PS) == pytest.approx(5 * T)


def test_negative_step_is_measured_the_same_way():
    errors = -ramp_run()
    assert stepmetrics.settling_time(errors) == pytest.approx(7.5 * T)
    assert stepmetrics.overshoot(errors) == pytest.approx(40 * PS)


def test_overshoot_is_the_largest_excursion_past_zero():
    assert stepmetrics.overshoot(ramp_run()) == pytest.approx(40 * PS)
    assert stepmetrics.overshoot(np.array([200, 100, 20, 5, 0], float) * PS) == 0.0


def test_unsettled_or_garbled_runs_raise():
    with pytest.raises(ValueError):
        stepmetrics.settling_time(np.array([200, 150, 100, 70], float) * PS)
    with pytest.raises(ValueError):
        stepmetrics.settling_time(np.array([200, np.nan, 0, 0], float) * PS)
    with pytest.raises(ValueError):
        stepmetrics.overshoot(np.array([200e-12]))
    with pytest.raises(ValueError):
        stepmetrics.settling_time(ramp_run(), times=np.zeros(ramp_run().size))
    with pytest.raises(ValueError):
        stepmetrics.settling_time(ramp_run(), times=np.arange(3) * T)
    with pytest.raises(ValueError):
        stepmetrics.overshoot(np.zeros(5))


# AVERAGES AND AGREEMENT
def test_figures_average_the_runs():
    short = np.array([200, 40, 0, -10, 0, 0], float) * PS   # settles 0.9375 cycles, overshoot 10 ps
    figures = stepmetrics.step_figures([ramp_run(), short])
    assert figures["settle_s"] == pytest.approx(0.5 * (7.5 + 150 / 160) * T)
    assert figures["overshoot_s"] == pytest.approx(25 * PS)


def test_agreement_in_both_orders():
    slow = [ramp_run()] * 2
    fast = [np.array([200, 40, 0, -20] + [0] * 17, float) * PS] * 2
    result = stepmetrics.agreement(slow, fast)
    settle_fast = 150 / 160
    assert result["settle_error_pct"] == pytest.approx(100 * (7.5 - settle_fast) / settle_fast)
    assert result["overshoot_error_pct"] == pytest.approx(100.0)
    result = stepmetrics.agreement(fast, slow)
    assert result["settle_error_pct"] == pytest.approx(100 * (7.5 - settle_fast) / 7.5)
    assert result["overshoot_error_pct"] == pytest.approx(50.0)


def test_agreement_sees_only_the_cycles_both_runs_have():
    model = [ramp_run()]
    stopped = [ramp_run()[:11]]     # stopped after settling, before the undershoot
    with pytest.raises(ValueError):
        # the stopped run shows no excursion past zero, so there is nothing to compare against
        stepmetrics.agreement(model, stopped)
    longer = [ramp_run()[:14]]
    result = stepmetrics.agreement(model, longer)
    assert result["overshoot_error_pct"] == pytest.approx(0.0)


def test_agreement_needs_matching_runs():
    with pytest.raises(ValueError):
        stepmetrics.agreement([ramp_run()], [ramp_run(), ramp_run()])
    with pytest.raises(ValueError):
        stepmetrics.agreement([], [])


def test_compare_with_model_agrees_with_itself():
    fit = params.nominal(n=24, lsb_s=30e-12, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24)
    transistor = [run.errors_s[:80] for run in timedomain.phase_step(fit, point, cycles=80)]
    setup = {"n": 24, "coarse": point.coarse, "fine": point.fine, "k": point.k_true}
    result = stepmetrics.compare_with_model(fit, setup, transistor)
    assert result["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["overshoot_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # a preset one code away starts the model half a step the other side of the target
    setup["fine"] -= 1
    assert stepmetrics.compare_with_model(fit, setup, transistor)["overshoot_error_pct"] > 5


def test_side_by_side_table():
    table = stepmetrics.side_by_side([ramp_run()], [ramp_run()[:5]], ["+0 LSB"])
    lines = table.splitlines()
    assert len(lines) == 1 + ramp_run().size
    assert lines[1].split() == ["0", "200.0", "200.0"]
    assert lines[-1].split() == [str(ramp_run().size - 1), "0.0"]
    with pytest.raises(ValueError):
        stepmetrics.side_by_side([ramp_run()], [])
