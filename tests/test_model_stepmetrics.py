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
    with pytest.raises(stepmetrics.NotSettled):
        stepmetrics.settling_time(np.array([200, 150, 100, 70], float) * PS)
    with pytest.raises(ValueError) as garbled:
        stepmetrics.settling_time(np.array([200, np.nan, 0, 0], float) * PS)
    # only a run that ends outside the band is the model bench's unsettled step; a garbled one is an error
    assert not isinstance(garbled.value, stepmetrics.NotSettled)
    with pytest.raises(ValueError):
        stepmetrics.overshoot(np.array([200e-12]))
    with pytest.raises(ValueError):
        stepmetrics.settling_time(ramp_run(), times=np.zeros(ramp_run().size))
    with pytest.raises(ValueError):
        stepmetrics.settling_time(ramp_run(), times=np.arange(3) * T)
    with pytest.raises(ValueError):
        stepmetrics.overshoot(np.zeros(5))


# UNDERSHOOT AND STOP CYCLE
def test_undershoot_cycle_of_a_known_ramp():
    # crosses zero at cycle 10 and turns at -40 ps on cycle 12
    assert stepmetrics.undershoot_cycle(ramp_run()) == 12
    assert stepmetrics.undershoot_cycle(-ramp_run()) == 12


def test_undershoot_turn_is_the_deepest_point_after_the_crossing():
    # a wobble of 5 ps on a slow undershoot: the turn judged cycle to cycle would fire at cycle 5,
    # where the trace rises briefly; the deepest point is at cycle 9
    errors = np.array([200, 120, 40, -10, -22, -20, -25, -27, -26, -28, -24, -15, -8, -3, 0, 0], float) * PS
    assert stepmetrics.undershoot_cycle(errors) == 9
    # before the crossing nothing counts, however low a later rise makes it look
    errors = np.array([200, 230, 60, -5, -12, -4, 30, 0], float) * PS
    assert stepmetrics.undershoot_cycle(errors) == 4


def test_undershoot_needs_a_crossing():
    with pytest.raises(ValueError, match="never crosses"):
        stepmetrics.undershoot_cycle(np.array([200, 100, 50, 10, 1], float) * PS)
    with pytest.raises(ValueError):
        stepmetrics.undershoot_cycle(np.array([200, np.nan, -10], float) * PS)


def test_stop_cycle_from_the_mean_of_the_runs():
    early = ramp_run()                      # turns at cycle 12, -40 ps
    late = np.concatenate([[200 * PS, 200 * PS], ramp_run()[:-2]])   # turns at cycle 14
    # the mean turns at cycle 14 (-30 ps), past the first run's turn and on the second's
    assert stepmetrics.stop_cycle([early, late]) == 14 + 20
    assert stepmetrics.stop_cycle([late, early]) == 14 + 20
    assert stepmetrics.stop_cycle([early], margin=5) == 17


# MEAN TRACE
def test_mean_trace_aligns_by_cycle():
    first = np.array([200, 100, 0, -20], float) * PS
    second = np.array([220, 80, -20, -40], float) * PS
    assert stepmetrics.mean_trace([first, second]) == pytest.approx(np.array([210, 90, -10, -30]) * PS)


def test_mean_trace_of_unequal_runs_in_both_orders():
    long = ramp_run()
    short = ramp_run()[:8]
    for runs in ([long, short], [short, long]):
        assert stepmetrics.mean_trace(runs).size == 8
        assert stepmetrics.mean_trace(runs, 6) == pytest.approx(long[:6])
        with pytest.raises(ValueError, match="holds 8 cycles, 9 are compared"):
            stepmetrics.mean_trace(runs, 9)


def test_mean_trace_refuses_runs_from_both_sides_and_garbled_runs():
    with pytest.raises(ValueError, match="both sides"):
        stepmetrics.mean_trace([ramp_run(), -ramp_run()])
    with pytest.raises(ValueError):
        stepmetrics.mean_trace([])
    with pytest.raises(ValueError):
        stepmetrics.mean_trace([ramp_run(), np.array([[1, 2], [3, 4]], float)])


# FIGURES AND AGREEMENT
def test_overshoot_is_that_of_the_mean_trace():
    early = ramp_run()
    late = np.concatenate([[200 * PS, 200 * PS], ramp_run()[:-2]])
    figures = stepmetrics.step_figures([early, late], stop=18)
    # each run undershoots by 40 ps, two cycles apart; their mean only to 30 ps
    assert figures["overshoot_each_s"] == pytest.approx([40 * PS, 40 * PS])
    assert figures["overshoot_s"] == pytest.approx(30 * PS)
    assert figures["settle_s"] == pytest.approx(0.5 * (7.5 + 9.5) * T)
    assert figures["stop"] == 18 and figures["mean_s"].size == 19


def test_figures_without_a_stop_take_the_runs_own_turn():
    run = np.concatenate([ramp_run(), np.zeros(20)])
    assert stepmetrics.step_figures([run])["stop"] == 32
    with pytest.raises(ValueError, match="needs 33"):
        stepmetrics.step_figures([ramp_run()])


def test_figures_use_cycles_up_to_the_stop_only():
    # a late excursion after the stop is not part of the comparison
    run = np.concatenate([ramp_run(), [-60 * PS, 0.0]])
    assert stepmetrics.step_figures([run], stop=20)["overshoot_s"] == pytest.approx(40 * PS)
    assert stepmetrics.step_figures([run], stop=22)["overshoot_s"] == pytest.approx(60 * PS)


def test_agreement_in_both_orders():
    slow = [ramp_run()] * 2
    fast = [np.array([200, 40, 0, -20] + [0] * 17, float) * PS] * 2
    result = stepmetrics.agreement(slow, fast, stop=20)
    settle_fast = 150 / 160
    assert result["settle_error_pct"] == pytest.approx(100 * (7.5 - settle_fast) / settle_fast)
    assert result["overshoot_error_pct"] == pytest.approx(100.0)
    result = stepmetrics.agreement(fast, slow, stop=20)
    assert result["settle_error_pct"] == pytest.approx(100 * (7.5 - settle_fast) / 7.5)
    assert result["overshoot_error_pct"] == pytest.approx(50.0)


def test_agreement_needs_every_run_up_to_the_stop():
    stopped = [ramp_run()[:11]]     # stopped before the undershoot
    for model, transistor in (([ramp_run()], stopped), (stopped, [ramp_run()])):
        with pytest.raises(ValueError, match="holds 11 cycles, the comparison needs 21"):
            stepmetrics.agreement(model, transistor, stop=20)
    result = stepmetrics.agreement([ramp_run()], [ramp_run()[:14]], stop=13)
    assert result["overshoot_error_pct"] == pytest.approx(0.0)


def test_agreement_needs_matching_runs():
    with pytest.raises(ValueError):
        stepmetrics.agreement([ramp_run()], [ramp_run(), ramp_run()], stop=15)
    with pytest.raises(ValueError):
        stepmetrics.agreement([], [], stop=15)


# MODEL FROM THE SETTLING SETUP
def nominal_setup():
    # the preset an eighth of a code below the target, as the loop bench sets it
    fit = params.nominal(n=24, lsb_s=30e-12, fine_step=5e-4)
    point = timedomain.operating_point(fit, 24)
    setup = {"n": 24, "coarse": point.coarse, "fine": 127, "k": point.k_true, "fraction": 3,
             "offsets_lsb": [0.0, 0.25, 0.5, 0.75], "start_error_s": 200e-12, "pipeline_sample": 7}
    setup["stop_cycle"] = stepmetrics.plan_stop(fit, setup)
    return fit, setup


def test_model_runs_start_from_the_runs_pipeline():
    fit, setup = nominal_setup()
    loaded = stepmetrics.model_runs(fit, setup)
    empty = stepmetrics.model_runs(fit, dict(setup, pipeline_sample=0))
    # a saturated sample already in the pipeline turns the error sooner
    assert max(loaded[0][:5]) < max(empty[0][:5])
    with pytest.raises(ValueError, match="pipeline_sample"):
        stepmetrics.model_runs(fit, {key: value for key, value in setup.items() if key != "pipeline_sample"})


def test_compare_with_model_agrees_with_itself():
    fit, setup = nominal_setup()
    stop = setup["stop_cycle"]
    assert stop - 20 == stepmetrics.undershoot_cycle(stepmetrics.mean_trace(stepmetrics.model_runs(fit, setup)))
    transistor = [errors[:stop + 1] for errors in stepmetrics.model_runs(fit, setup)]
    result = stepmetrics.compare_with_model(fit, setup, transistor)
    assert result["figures"]["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["figures"]["overshoot_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["stop"] == stop


def test_compare_with_model_sees_a_different_start():
    fit, setup = nominal_setup()
    stop = setup["stop_cycle"]
    transistor = [errors[:stop + 1] for errors in stepmetrics.model_runs(fit, setup)]
    # runs started 50 ps later: the model from the setup undershoots a third less than they do
    later = dict(setup, start_error_s=250e-12)
    moved = [errors[:stop + 1] for errors in stepmetrics.model_runs(fit, later)]
    assert stepmetrics.compare_with_model(fit, setup, moved)["figures"]["overshoot_error_pct"] > 25
    # and a run one cycle short of the stop cycle fails
    with pytest.raises(ValueError, match="needs"):
        stepmetrics.compare_with_model(fit, setup, [transistor[0][:stop]] + transistor[1:])


def test_compare_with_model_refuses_a_changed_stop():
    fit, setup = nominal_setup()
    transistor = [errors[:setup["stop_cycle"] + 3] for errors in stepmetrics.model_runs(fit, setup)]
    with pytest.raises(ValueError, match="planned"):
        stepmetrics.compare_with_model(fit, dict(setup, stop_cycle=setup["stop_cycle"] + 1), transistor)


# SIDE BY SIDE
def test_side_by_side_table():
    table = stepmetrics.side_by_side([ramp_run()], [ramp_run()[:5]], ["+0 LSB"])
    lines = table.splitlines()
    assert len(lines) == 1 + ramp_run().size
    assert lines[1].split() == ["0", "200.0", "200.0"]
    assert lines[-1].split() == [str(ramp_run().size - 1), "0.0"]
    with pytest.raises(ValueError):
        stepmetrics.side_by_side([ramp_run()], [])


def test_side_by_side_with_the_mean_up_to_the_stop():
    late = np.concatenate([[200 * PS, 200 * PS], ramp_run()[:-2]])
    table = stepmetrics.side_by_side([ramp_run(), late], [ramp_run(), late], ["a", "b"], stop=13)
    lines = table.splitlines()
    assert len(lines) == 1 + 14 and "mean model" in lines[0]
    assert lines[-1].split() == ["13", "-30.0", "-30.0", "-20.0", "-20.0", "-25.0", "-25.0"]


def test_comparison_lines_give_the_table_and_the_figures():
    fit, setup = nominal_setup()
    stop = setup["stop_cycle"]
    transistor = [errors[:stop + 1] for errors in stepmetrics.model_runs(fit, setup)]
    lines = stepmetrics.comparison_lines(stepmetrics.compare_with_model(fit, setup, transistor), setup["offsets_lsb"])
    figures = [line for line in lines if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in figures] == [
        "settle_error_pct", "overshoot_error_pct", "model_settle_ns", "model_overshoot_ps",
        "transistor_settle_ns", "transistor_overshoot_ps"]
    assert sum(line.startswith("# ") for line in lines) == 1 + 1 + stop + 1
