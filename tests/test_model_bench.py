import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
from model import params, timedomain, zdomain  # noqa: E402


def start(k_code, alpha=zdomain.ALPHA, beta=zdomain.BETA):
    kp, ki = zdomain.rtl_coefficients(k_code, alpha, beta)
    return {"k_code": k_code, "alpha_code": alpha, "beta_code": beta, "kp_raw": kp, "ki_raw": ki}


def points_at(ks):
    fit = params.nominal(n=24)
    points = {}
    for n, k in zip(model_bench.RATIOS, ks):
        point = timedomain.operating_point(fit, 24)
        point.k_true = k
        points[n] = point
    return points


# WORST OF THE RATIOS
@pytest.mark.parametrize("values", [[1.0e6, 1.9e6, 0.75e6], [0.75e6, 1.9e6, 1.0e6]])
def test_worst_bandwidth_is_nearest_a_limit_in_either_order(values):
    assert model_bench.worst_bandwidth(values) == 0.75e6
    assert model_bench.worst_bandwidth([value + 0.2e6 for value in values]) == 2.1e6


# COEFFICIENT SCALING
def test_scaling_of_the_logic_is_accepted():
    model_bench.check_scaling(start(84))


@pytest.mark.parametrize("change", [{"ki_raw": (15 << 12) // 84}, {"kp_raw": 17163}, {"beta_code": 13}])
def test_other_scaling_is_refused(change):
    with pytest.raises(ValueError):
        model_bench.check_scaling({**start(84), **change})


def test_missing_coefficient_is_refused():
    result = start(84)
    del result["ki_raw"]
    with pytest.raises(KeyError):
        model_bench.check_scaling(result)


# GAIN ERROR
@pytest.mark.parametrize("ks", [(0.66, 0.46, 0.33), (0.33, 0.46, 0.66)])
def test_gain_error_figures_move_the_right_way(ks):
    points = points_at(ks)
    starts = {n: start(zdomain.k_register(point.k_true)) for n, point in points.items()}
    figures = model_bench.gain_error_figures(points, starts)
    for n, point in points.items():
        nominal = zdomain.figures_with_k_error(point.k_true, 0.0)
        # a K read low raises the gain, a K read high lowers it and adds peaking
        assert figures["m40"][n][0] > 1.5 * nominal[0]
        assert figures["p35"][n][0] < 0.8 * nominal[0]
        assert figures["p35"][n][1] > nominal[1]


@pytest.mark.parametrize("ks", [(0.66, 0.46, 1.1), (1.1, 0.46, 0.66)])
def test_tolerated_gain_error_is_the_narrowest(ks):
    points = points_at(ks)
    starts = {n: start(zdomain.k_register(point.k_true, clamp=True)) for n, point in points.items()}
    low, high = model_bench.tolerated_gain_error(points, starts)
    singles = [zdomain.tolerated_k_error(point.k_true) for point in points.values()]
    assert low == max(single[0] for single in singles)
    assert high == min(single[1] for single in singles)
    assert -0.5 < low < -0.3 and 0.3 < high < 0.6


# LOGIC PIPELINE
def pipeline_point():
    preset = model_bench.PIPELINE_PRESET
    return timedomain.operating_point(params.nominal(), 24, coarse=preset["coarse"], fine=preset["fine"],
                                      k_code=preset["k_code"], fraction=preset["fraction"])


def test_pipeline_counts_stay_unsaturated_and_reach_the_clamp():
    counts = model_bench.pipeline_counts()
    assert counts == model_bench.pipeline_counts()
    assert min(counts) == 1 and max(counts) == 15 and len(counts) >= model_bench.PIPELINE_LEAST
    codes = timedomain.filter_codes(pipeline_point(), [count - 8 for count in counts])
    assert codes[0] == model_bench.PIPELINE_PRESET["fine"]
    assert codes.count(0) > 10


def test_pipeline_mismatches_find_a_latency_of_one_cycle_more():
    point = pipeline_point()
    errors = [count - 8 for count in model_bench.pipeline_counts()]
    codes = timedomain.filter_codes(point, errors)
    assert model_bench.pipeline_mismatches(point, errors, codes) == []
    later = timedomain.filter_codes(dataclasses.replace(point, latency=zdomain.Latency(2.5, 4.5)), errors)
    found = model_bench.pipeline_mismatches(point, errors, later)
    assert found and found[0][0] >= 1
    earlier = timedomain.filter_codes(dataclasses.replace(point, latency=zdomain.HALF_CYCLE), errors)
    assert model_bench.pipeline_mismatches(point, errors, earlier)
