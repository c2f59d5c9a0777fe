import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import flow  # noqa: E402
import run as cocotb_run  # noqa: E402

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


# LOGIC POWER IN LOCK
POWER = """\
Annotated 20639 pin activities.
ANNOTATION
vcd         20639
unannotated     2
Unannotated pins:
 ANTENNA_1/DIODE
 ANTENNA_2/DIODE
POWER
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.5225e-03 7.9994e-06 8.5449e-09 1.5305e-03  72.0%
Combinational        4.8649e-05 4.0018e-05 1.9758e-08 8.8687e-05   4.2%
Clock                3.1000e-04 1.9100e-04 1.2000e-09 5.0100e-04  23.8%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                1.8811e-03 2.3902e-04 2.9000e-08 2.1202e-03 100.0%
                          88.7%      11.3%       0.0%
INSTANCES
   Internal  Switching    Leakage      Total
      Power      Power      Power      Power (Watts)
--------------------------------------------
 3.4947e-06 6.2905e-07 1.0463e-11 4.1237e-06 modulator.residue\\[0\\]$_DFFE_PN0P_
 2.1000e-06 0.0000e+00 1.0463e-11 2.1000e-06 band.first\\[3\\]$_DFFE_PN0P_
 3.3930e-06 4.0682e-07 1.0098e-11 3.7998e-06 dwell\\[0\\]$_DFFE_PN0P_
 5.0000e-05 4.0000e-05 1.0000e-10 9.0000e-05 clkbuf_2_1__f_clk
 1.0000e-07 2.0000e-07 1.0000e-11 3.0000e-07 _4711_
REGISTERS
modulator.residue\\[0\\]$_DFFE_PN0P_/Q 1.20000e+07 0.500 vcd
band.first\\[3\\]$_DFFE_PN0P_/Q 0.00000e+00 0.000 vcd
dwell\\[0\\]$_DFFE_PN0P_/Q 0.00000e+00 1.000 vcd
END
"""


def test_power_report_is_read():
    assert flow.annotation(POWER) == (20639, ["ANTENNA_1/DIODE", "ANTENNA_2/DIODE"])
    groups = flow.power_groups(POWER)
    assert groups["Total"] == pytest.approx((1.8811e-3, 2.3902e-4, 2.9e-8, 2.1202e-3))
    assert groups["Clock"][3] == pytest.approx(5.01e-4)
    instances = flow.instance_powers(POWER)
    assert instances["band.first[3]$_DFFE_PN0P_"] == pytest.approx(2.1e-6) and len(instances) == 5
    registers = flow.register_activities(POWER)
    assert registers == {"modulator.residue[0]$_DFFE_PN0P_/Q": 1.2e7, "band.first[3]$_DFFE_PN0P_/Q": 0.0,
                         "dwell[0]$_DFFE_PN0P_/Q": 0.0}


def test_power_report_refuses_missing_and_garbled_parts():
    with pytest.raises(flow.BenchError):
        flow.annotation(POWER.replace("vcd         20639\n", ""))
    with pytest.raises(flow.BenchError):
        flow.annotation(POWER.replace("vcd         20639", "vcd         0"))
    with pytest.raises(flow.BenchError):
        flow.annotation(POWER.replace(" ANTENNA_2/DIODE\n", ""))
    with pytest.raises(flow.BenchError):
        flow.power_groups(POWER.replace("POWER\n", ""))
    with pytest.raises(flow.BenchError):
        flow.power_groups(POWER.replace("Clock                3.1000e-04", "Clock                nan"))
    with pytest.raises(flow.BenchError):
        flow.power_groups(POWER.replace("Pad  ", "Pads "))
    with pytest.raises(flow.BenchError):
        flow.power_groups(POWER.replace("Total                1.8811e-03", "Sum                  1.8811e-03"))
    with pytest.raises(flow.BenchError):
        flow.instance_powers(POWER.replace(" _4711_", " _4711_ extra"))
    with pytest.raises(flow.BenchError):
        flow.instance_powers(POWER.replace("INSTANCES\n", ""))
    with pytest.raises(flow.BenchError):
        flow.register_activities(POWER.replace("0.000 vcd", "0.000 propagated"))
    with pytest.raises(flow.BenchError):
        flow.register_activities(POWER.replace("END\n", ""))


def test_power_by_group():
    assert flow.group_of("modulator.residue[0]$_DFFE_PN0P_") == "modulator"
    assert flow.group_of("dwell[0]$_DFFE_PN0P_") == "thiquad_ctrl, own registers"
    assert flow.group_of("fill[1]$_DFF_PN0_") == "thiquad_ctrl, own registers"
    assert flow.group_of("clkload3") == "clock tree dummy loads" and flow.group_of("FILLER_0_12") == "physical cells"
    assert flow.group_of("clkbuf_2_1__f_clk") == "clock tree"
    assert flow.group_of("_4711_") == "unnamed logic"
    assert flow.group_of("hold12") == "repair buffers" and flow.group_of("output7") == "port buffers"
    rows = flow.power_by_group(flow.instance_powers(POWER), flow.register_activities(POWER))
    assert rows[0] == ("clock tree", pytest.approx(9e-5), 0, 0)
    assert ("modulator", pytest.approx(4.1237e-6), 1, 1) in rows
    assert ("band", pytest.approx(2.1e-6), 1, 0) in rows


def vcd_file(path, times):
    header = "$timescale\n\t1ps\n$end\n$scope module power_top $end\n$var wire 1 ! clk $end\n$upscope $end\n"
    body = "".join(f"#{time}\n{index % 2}!\n" for index, time in enumerate(times))
    path.write_text(header + "$enddefinitions $end\n" + body)
    return path


def test_vcd_window(tmp_path):
    cycles = flow.WINDOW_CYCLES
    workload = {"window_cycles": cycles, "window_unlocked": 0, "window_start_ps": 2_000_000}
    times = [2_000_000 + 10_000 * step for step in range(2 * cycles + 1)] + [2_000_000 + 20_000 * cycles + 1]
    flow.check_window(workload, vcd_file(tmp_path / "lock.vcd", times))
    assert flow.vcd_span(tmp_path / "lock.vcd") == (2_000_000, 2_000_000 + 20_000 * cycles + 1, 1e-12)
    with pytest.raises(flow.BenchError):
        flow.check_window(workload, vcd_file(tmp_path / "short.vcd", times[:-10]))
    with pytest.raises(flow.BenchError):
        flow.check_window(dict(workload, window_start_ps=0), tmp_path / "lock.vcd")
    with pytest.raises(flow.BenchError):
        flow.check_window(dict(workload, window_unlocked=1), tmp_path / "lock.vcd")


def test_lock_workload_on_the_rtl(tmp_path):
    """The workload reaches LOCK from the presets and dumps exactly its window; the RTL stands in for
    the routed netlist, which only the flow makes."""
    workload, vcd = flow.simulate_lock(tmp_path, cocotb_run.sources()[1:])
    assert workload["status_state"] == 6 and workload["cycles_to_lock"] < 150
    flow.check_window(workload, vcd)


def test_placement_runs_on_one_thread_and_the_rest_on_three(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    calls = []

    def run(command, **options):
        calls.append(command)
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path)
    assert [(command[-2], command[-1]) for command in calls] == [("NUM_CORES=1", "place"), ("NUM_CORES=3", "finish")]


def test_a_stage_that_stops_fails_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda command, **options: SimpleNamespace(returncode=2))
    with pytest.raises(flow.BenchError, match="in place"):
        flow.run_flow(tmp_path)
