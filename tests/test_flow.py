import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import flow  # noqa: E402

TIMING = """\
corner slow
tns max -1042.118
worst slack max -12.3456
worst slack min 0.0871
cell_count = 6120
core_area_um2 = 126221.056
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

POWER = """\
==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Startpoint: tdc_q[0] (input port clocked by clk)
Endpoint: fine_held[6]$_DFFE_PN0P_
Path Type: max
Corner: fast

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.25e-03   1.74e-04   1.25e-05   1.43e-03  14.1%
Combinational          3.39e-03   4.09e-03   2.51e-05   7.51e-03  74.1%
Clock                  6.83e-04   5.13e-04   2.03e-06   1.20e-03  11.8%
----------------------------------------------------------------
Total                  5.32e-03   4.77e-03   3.96e-05   1.01e-02 100.0%
                          52.5%      47.1%       0.4%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  7.74e-03   7.09e-03   1.73e-06   1.48e-02 100.0%
                          52.2%      47.8%       0.0%
"""


def test_worst_slack_lines():
    assert flow.worst_slack(TIMING, "max") == -12.3456
    assert flow.worst_slack(TIMING, "min") == 0.0871


def test_worst_slack_refuses_missing_infinite_and_garbled_lines():
    with pytest.raises(flow.BenchError):
        flow.worst_slack("corner slow\ntns max 0.000\n", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack("worst slack max -1.2.3\n", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack("worst slack min 0.1\nworst slack min 0.2\n", "min")


def test_worst_over_corners_in_either_order():
    assert flow.worst_over_corners({"slow": -1.5, "fast": 0.2}) == -1.5
    assert flow.worst_over_corners({"slow": 0.2, "fast": -1.5}) == -1.5
    assert flow.worst_over_corners({"slow": 0.31, "fast": 0.07}) == 0.07
    with pytest.raises(flow.BenchError):
        flow.worst_over_corners({"slow": 0.2})


def test_route_violations_of_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG) == 3
    clean = ROUTE_LOG.replace("= 3.", "= 0.")
    assert flow.route_violations(clean) == 0
    after_antennas = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(after_antennas) == 1


def test_route_violations_refuse_an_unfinished_or_uncounted_log():
    with pytest.raises(flow.BenchError):
        flow.route_violations(ROUTE_LOG.replace("Complete detail routing.", ""))
    with pytest.raises(flow.BenchError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.BenchError):
        flow.route_violations(ROUTE_LOG.replace("= 3.", "= three."))


def test_corner_power_totals():
    power = flow.corner_power(POWER)
    assert power == {"slow": pytest.approx(1.01e-2), "fast": pytest.approx(1.48e-2)}


def test_corner_power_refuses_a_missing_corner_or_total():
    with pytest.raises(flow.BenchError):
        flow.corner_power(POWER[: POWER.rindex("Corner: fast")])
    with pytest.raises(flow.BenchError):
        flow.corner_power(POWER.replace("finish report_power", "finish report_area"))
    with pytest.raises(flow.BenchError):
        flow.corner_power(POWER.replace("1.48e-02 100.0%", "nan 100.0%"))
    with pytest.raises(flow.BenchError):
        flow.corner_power("")


def test_design_figures():
    assert flow.design_figures(TIMING) == {"cell_count": 6120, "core_area_um2": 126221.056}
    with pytest.raises(flow.BenchError):
        flow.design_figures(TIMING.replace("cell_count = 6120\n", ""))
    with pytest.raises(flow.BenchError):
        flow.design_figures(TIMING.replace("126221.056", "0"))


def test_make_variables():
    text = "RESULTS_DIR: /tmp/run/results/sky130hd/thiquad/base\nSLOW_LIB_FILES: /pdk/ss.lib\n"
    assert flow.make_variables(text, ["SLOW_LIB_FILES"]) == {"SLOW_LIB_FILES": "/pdk/ss.lib"}
    with pytest.raises(flow.BenchError):
        flow.make_variables(text, ["FAST_LIB_FILES"])
    with pytest.raises(flow.BenchError):
        flow.make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
