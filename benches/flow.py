"""Flow bench: the control logic through the stock OpenROAD flow on sky130hd, timed again once routed."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
THREADS = 3  # OpenROAD averages about 2.6 cores with 3 threads
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "RESULTS_DIR")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# One corner at a time, as sign-off times it; the SDC brings the derates and the port budgets
TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]

puts "corner {corner}"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_tns -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{![$master isFiller] && [$master getType] ne "CORE_WELLTAP"}} {{ incr cells }}
}}
puts "cell_count = $cells"
puts "core_area_um2 = [expr {{double([$core dx]) * [$core dy] / $micron / $micron}}]"
"""


class BenchError(RuntimeError):
    pass


# REPORT READERS
def make_variables(text, names):
    """The values that make prints for print-NAME targets, as 'NAME: value' lines."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}: (\S.*?)\s*$", text)
        if len(lines) != 1:
            raise BenchError(f"make printed no single value for {name}")
        found[name] = lines[0]
    return found


def worst_slack(report, side):
    """OpenSTA's 'worst slack max|min' line in ns; an infinite or missing slack raises."""
    lines = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", report)
    if len(lines) != 1:
        raise BenchError(f"the timing report has no single 'worst slack {side}' line")
    if not re.fullmatch(NUMBER, lines[0]):
        raise BenchError(f"worst {side} slack reads '{lines[0]}': nothing was timed")
    return float(lines[0])


def worst_over_corners(slacks):
    """The smallest slack of {corner: ns}; every corner must be present."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise BenchError(f"no slack at {', '.join(missing)}")
    return min(slacks[corner] for corner in CORNERS)


def route_violations(log):
    """Violations left by the detailed router: the count of the last iteration before its last finish."""
    # The router runs again after antenna repair, and each run ends with this line
    finish = log.rfind("Complete detail routing.")
    if finish < 0:
        raise BenchError("the detailed router did not finish")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\].*$", log[:finish])
    if not counts:
        raise BenchError("the routing log has no violation count")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*", counts[-1])
    if last is None:
        raise BenchError(f"the last violation count can't be read: {counts[-1]}")
    return int(last.group(1))


def corner_power(report):
    """Total power in W at each corner from the flow's final report_power sections."""
    found = {}
    # Path reports name their corner too, so only the report_power section is read
    power = re.findall(r"(?ms)^\S+ report_power\n-+\n(.*?)(?=^=+$|\Z)", report)
    if len(power) != 1:
        raise BenchError("the final report has no single report_power section")
    sections = re.split(r"(?m)^Corner: (\S+)\s*$", power[0])
    for corner, body in zip(sections[1::2], sections[2::2]):
        # Internal, switching, leakage and total power, then the total's share
        total = re.search(rf"(?m)^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%\s*$", body)
        if total is None:
            raise BenchError(f"the power report at {corner} has no Total row")
        found[corner] = float(total.group(1))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"the power report has no section for {', '.join(missing)}")
    return found


def design_figures(report):
    """cell_count and core_area_um2 as the timing session printed them."""
    found = {}
    for name in ("cell_count", "core_area_um2"):
        lines = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", report)
        if len(lines) != 1:
            raise BenchError(f"the timing report has no single {name} line")
        found[name] = float(lines[0])
    if found["cell_count"] <= 0 or found["core_area_um2"] <= 0:
        raise BenchError("the routed design has no cells or no core")
    return found


# FLOW
def flow_command(folder, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *targets]


def flow_variables(folder):
    names = (*FLOW_FOLDERS, "SLOW_LIB_FILES", "FAST_LIB_FILES")
    done = subprocess.run(flow_command(folder, *(f"print-{name}" for name in names)), cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the flow's variables can't be read: {done.stderr[-400:]}")
    found = make_variables(done.stdout, names)
    for name in FLOW_FOLDERS:
        if not Path(found[name]).resolve().is_relative_to(folder.resolve()):
            raise BenchError(f"{name} lies outside the bench's folder: {found[name]}")
    return found


def run_flow(folder):
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(flow_command(folder, "finish"), cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow stopped (exit {done.returncode}); see {folder / 'flow.log'}")


def time_corner(folder, variables, corner):
    results = Path(variables["RESULTS_DIR"])
    liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(liberty) != 1:
        raise BenchError(f"{corner} has {len(liberty)} Liberty files, one expected")
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(liberty=liberty[0], odb=results / "6_final.odb",
                                           spef=results / "6_final.spef", sdc=SDC, corner=corner))
    report = folder / f"timing_{corner}.rpt"
    with open(report, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(script)],
                              cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = report.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR", text):
        raise BenchError(f"timing at {corner} failed; see {report}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = os.times()
    try:
        variables = flow_variables(folder)
        # An earlier run's results would let make skip stages, so every stage runs again
        for name in FLOW_FOLDERS:
            shutil.rmtree(variables[name], ignore_errors=True)
        run_flow(folder)

        reports = {corner: time_corner(folder, variables, corner) for corner in CORNERS}
        setup = {corner: worst_slack(text, "max") for corner, text in reports.items()}
        hold = {corner: worst_slack(text, "min") for corner, text in reports.items()}
        worst_setup = worst_over_corners(setup)
        worst_hold = worst_over_corners(hold)
        design = design_figures(reports["slow"])

        route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
        final_report = Path(variables["REPORTS_DIR"]) / "6_finish.rpt"
        for path in (route_log, final_report):
            if not path.is_file():
                raise BenchError(f"the flow left no {path.name}")
        violations = route_violations(route_log.read_text())
        power = corner_power(final_report.read_text())
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {max(power.values()) * 1e3:.4f}")
    print(f"cell_count = {int(design['cell_count'])}")
    print(f"core_area_um2 = {design['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
