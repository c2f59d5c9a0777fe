"""Flow bench: the control logic through the stock OpenROAD flow on sky130hd, timed once routed, and its power in LOCK."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cocotb"))
import run as cocotb_run  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
POWER_TOP = ROOT / "flow/power_top.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
THREADS = 3  # OpenROAD averages about 2.6 cores with 3 threads
# Global placement spins its threads on a shared machine (131 CPU-s at three threads against 24 at
# one), so synthesis, floorplan and placement run on one thread
PLACE_THREADS = 1
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "RESULTS_DIR")
CLOCK_PERIOD_S = 20e-9
# dwell counts the cycles since each change of state up to 2047, so the window opens once it has stopped
SETTLE_CYCLES = 2100   # in LOCK before the VCD window
WINDOW_CYCLES = 2000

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


POWER_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
# fb runs at the reference rate in LOCK; the SDC's 10 ns bounds its timing only
create_clock -name fb -period 20.0 [get_ports fb]
set_propagated_clock [all_clocks]

read_vcd -scope {scope} {vcd}
puts "ANNOTATION"
report_activity_annotation -report_unannotated
puts "POWER"
report_power -digits 4
puts "INSTANCES"
report_power -instances [get_cells *] -digits 4
puts "REGISTERS"
foreach pin [get_pins -of_objects [all_registers -cells] -filter "direction == output"] {{
    puts "[get_full_name $pin] [get_property $pin activity]"
}}
puts "END"
"""

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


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


def section(report, start, end):
    parts = re.findall(rf"(?ms)^{start}\n(.*?)^{end}$", report)
    if len(parts) != 1:
        raise BenchError(f"the power report has no single {start.lower()} section")
    return parts[0]


def annotation(report):
    """Pins that the VCD annotated, and the pins left without activity, from report_activity_annotation."""
    text = section(report, "ANNOTATION", "POWER")
    counts = {}
    for name in ("vcd", "unannotated"):
        lines = re.findall(rf"(?m)^{name}\s+(\d+)\s*$", text)
        if len(lines) != 1:
            raise BenchError(f"the power report has no single '{name}' count of annotated pins")
        counts[name] = int(lines[0])
    if counts["vcd"] == 0:
        raise BenchError("the VCD annotated no pin")
    listed = text.partition("Unannotated pins:\n")[2].split()
    if len(listed) != counts["unannotated"]:
        raise BenchError(f"the power report lists {len(listed)} unannotated pins and counts {counts['unannotated']}")
    return counts["vcd"], listed


def power_groups(report):
    """{group: (internal, switching, leakage, total)} in W from the design's report_power table."""
    text = section(report, "POWER", "INSTANCES")
    tables = re.findall(r"(?ms)^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n.*?\n-+\n(.*?)^-+\n(.*?)\n", text)
    if len(tables) != 1:
        raise BenchError("the power report has no single design table")
    rows, total = tables[0]
    found = {}
    for line in rows.splitlines() + [total]:
        row = re.fullmatch(rf"\s*(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*", line)
        if row is None or row.group(1) not in GROUPS:
            raise BenchError(f"the power table holds a line that can't be read: {line!r}")
        found[row.group(1)] = tuple(float(value) for value in row.groups()[1:])
    if set(found) != set(GROUPS):
        raise BenchError(f"the power table lacks {', '.join(sorted(set(GROUPS) - set(found)))}")
    return found


def instance_powers(report):
    """{instance: total W} from report_power -instances; every line must be read."""
    lines = section(report, "INSTANCES", "REGISTERS").splitlines()
    if len(lines) < 3 or not lines[0].split()[:4] == ["Internal", "Switching", "Leakage", "Total"]:
        raise BenchError("the instance power table has no header")
    found = {}
    for line in lines[3:]:
        row = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+(\S+)\s*", line)
        if row is None:
            raise BenchError(f"the instance power table holds a line that can't be read: {line!r}")
        found[row.group(2).replace("\\", "")] = float(row.group(1))
    if not found:
        raise BenchError("the instance power table is empty")
    return found


def register_activities(report):
    """{register output pin: transitions per second}; every register output must come from the VCD."""
    found = {}
    for line in section(report, "REGISTERS", "END").splitlines():
        row = re.fullmatch(rf"(\S+) ({NUMBER}) ({NUMBER}) (\w+)", line.strip())
        if row is None:
            raise BenchError(f"the register activity list holds a line that can't be read: {line!r}")
        if row.group(4) != "vcd":
            raise BenchError(f"{row.group(1)} has its activity from '{row.group(4)}', not from the VCD")
        found[row.group(1).replace("\\", "")] = float(row.group(2))
    if not found:
        raise BenchError("the register activity list is empty")
    return found


def group_of(instance):
    """The RTL instance that a cell came from, where its name tells; otherwise the kind of cell."""
    if re.fullmatch(r"_\d+_", instance):
        return "unnamed logic"
    if re.match(r"(clkbuf|delaybuf)", instance):
        return "clock tree"
    if re.fullmatch(r"clkload\d+", instance):
        return "clock tree dummy loads"
    if re.fullmatch(r"(input|output)\d+", instance):
        return "port buffers"
    if re.fullmatch(r"(hold|rebuffer|split|wire|max_length|load_slew|place)\d+", instance):
        return "repair buffers"
    if re.match(r"(TAP|PHY|FILLER|ANTENNA)_", instance):
        return "physical cells"
    name = re.match(r"([^.\[$]+)(\.)?", instance)
    if name.group(2):
        return name.group(1)
    return "thiquad_ctrl, own registers" if "$_" in instance else "other cells"


def power_by_group(instances, registers):
    """[(group, W, registers, registers that toggle)], largest first."""
    groups = {}
    for instance, power in instances.items():
        entry = groups.setdefault(group_of(instance), [0.0, 0, 0])
        entry[0] += power
    for pin, density in registers.items():
        entry = groups.setdefault(group_of(pin.rpartition("/")[0]), [0.0, 0, 0])
        entry[1] += 1
        entry[2] += density > 0
    return sorted(((name, *entry) for name, entry in groups.items()), key=lambda row: -row[1])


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
def flow_command(folder, *targets, threads=THREADS):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={threads}", *targets]


def flow_variables(folder):
    names = (*FLOW_FOLDERS, "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIBERTY_DIR")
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
        for target, threads in (("place", PLACE_THREADS), ("finish", THREADS)):
            done = subprocess.run(flow_command(folder, target, threads=threads), cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise BenchError(f"the flow stopped in {target} (exit {done.returncode}); see {folder / 'flow.log'}")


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


# LOGIC POWER IN LOCK
def gate_level(netlist):
    """The routed netlist with the kit's functional cell models."""
    return [netlist, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]


def simulate_lock(folder, design):
    """thiquad_ctrl from the design's sources in LOCK around the plant; the workload's record and the
    VCD of its window."""
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "lock.vcd"
    record = folder / "workload.json"
    results = folder / "results.xml"
    for path in (vcd, record, results):
        path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    suffix = os.environ.get("SIM_CMD_SUFFIX")
    sources = [POWER_TOP, *design]
    # The runner gives the simulator this process's sys.path as its PYTHONPATH
    for part in (ROOT, ROOT / "tests/cases", ROOT / "flow"):
        if str(part) not in sys.path:
            sys.path.insert(0, str(part))
    environment = {"THIQUAD_WORKLOAD_RESULT": str(record),
                   "THIQUAD_SETTLE_CYCLES": str(SETTLE_CYCLES), "THIQUAD_WINDOW_CYCLES": str(WINDOW_CYCLES)}
    try:
        # UNIT_DELAY gives the flip-flops 1 ns from clock to output, so a clock tree without delays
        # cannot race the data; every other cell switches in zero time
        runner.build(sources=sources, hdl_toplevel="power_top", build_dir=folder / "build",
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=folder / "build.log")
        # The runner turns dumping off with -none unless waves are asked for, and then writes FST,
        # which OpenSTA cannot read; -vcd after it on the command line wins
        os.environ["SIM_CMD_SUFFIX"] = "-vcd"
        runner.test(test_module="lock_workload", hdl_toplevel="power_top", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), plusargs=[f"+vcd={vcd}"],
                    extra_env=environment, seed=1, log_file=folder / "sim.log")
    except SystemExit as stop:
        raise BenchError(f"the LOCK simulation stopped with {stop.code}; see {folder / 'sim.log'}") from None
    except Exception as error:       # a failed build or a simulator crash
        raise BenchError(f"the LOCK simulation did not run: {error}; see {folder}") from error
    finally:
        if suffix is None:
            os.environ.pop("SIM_CMD_SUFFIX", None)
        else:
            os.environ["SIM_CMD_SUFFIX"] = suffix
    try:
        verdicts = cocotb_run.verdicts(results)
        workload = json.loads(record.read_text())
    except (cocotb_run.CaseError, OSError, json.JSONDecodeError) as error:
        raise BenchError(f"the LOCK simulation left no verdict: {error}") from error
    if not all(verdicts.values()):
        raise BenchError(f"the LOCK simulation failed: {workload}; see {folder / 'sim.log'}")
    return workload, vcd


def vcd_span(path):
    """First and last time of a VCD in its own unit, and that unit in seconds."""
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    first = last = None
    unit = None
    with open(path) as stream:
        header = ""
        for line in stream:
            header += line
            if line.startswith("$enddefinitions"):
                break
        scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
        if scale is None:
            raise BenchError(f"{path.name} has no timescale that can be read")
        unit = int(scale.group(1)) * units[scale.group(2)]
        for line in stream:
            if line.startswith("#"):
                time = int(line[1:])
                first = time if first is None else first
                last = time
    if first is None or last <= first:
        raise BenchError(f"{path.name} holds no span of time")
    return first, last, unit


def check_window(workload, vcd):
    """The VCD spans the workload's window of LOCK cycles, within a nanosecond."""
    if workload.get("window_cycles") != WINDOW_CYCLES or workload.get("window_unlocked") != 0:
        raise BenchError(f"the workload's window is not {WINDOW_CYCLES} locked cycles: {workload}")
    first, last, unit = vcd_span(vcd)
    expected = WINDOW_CYCLES * CLOCK_PERIOD_S
    start = workload["window_start_ps"] * 1e-12
    if abs(first * unit - start) > 1e-9 or abs((last - first) * unit - expected) > 1e-9:
        raise BenchError(f"{vcd.name} spans {first * unit:.9e} to {last * unit:.9e} s, not the window "
                         f"of {expected * 1e6:g} us from {start:.9e} s")


def lock_power(folder, variables, vcd):
    """The routed design's power report at the typical Liberty with the activity of the VCD."""
    liberty = Path(variables["LIBERTY_DIR"]) / TYPICAL_LIBERTY
    if not liberty.is_file():
        raise BenchError(f"the typical Liberty {liberty} is missing")
    results = Path(variables["RESULTS_DIR"])
    script = folder / "power_lock.tcl"
    script.write_text(POWER_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb", spef=results / "6_final.spef",
                                          sdc=SDC, scope="power_top/dut", vcd=vcd))
    report = folder / "power_lock.rpt"
    with open(report, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                              cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = report.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR", text):
        raise BenchError(f"the power report failed; see {report}")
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
        if not route_log.is_file():
            raise BenchError(f"the flow left no {route_log.name}")
        violations = route_violations(route_log.read_text())

        power_started = os.times()
        workload, vcd = simulate_lock(folder / "lock", gate_level(Path(variables["RESULTS_DIR"]) / "6_final.v"))
        check_window(workload, vcd)
        report = lock_power(folder, variables, vcd)
        annotated, unannotated = annotation(report)
        # The written netlist leaves out the antenna diodes, which have no function; their pins'
        # capacitance is in their drivers' loads all the same
        missing = [pin for pin in unannotated if not pin.endswith("/DIODE")]
        if missing:
            raise BenchError(f"{len(missing)} pins have no activity from the VCD, {', '.join(missing[:5])} among them")
        groups = power_groups(report)
        breakdown = power_by_group(instance_powers(report), register_activities(report))
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    finished = os.times()
    cpu, power_cpu = (sum(getattr(finished, name) - getattr(since, name)
                          for name in ("user", "system", "children_user", "children_system"))
                      for since in (started, power_started))
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {int(design['cell_count'])}")
    print(f"core_area_um2 = {design['core_area_um2']:.1f}")
    print(f"logic_power_mw = {groups['Total'][3] * 1e3:.4f}")
    for group in ("Sequential", "Combinational", "Clock"):
        print(f"logic_power_{group.lower()}_mw = {groups[group][3] * 1e3:.4f}")
    print(f"logic_power_leakage_mw = {groups['Total'][2] * 1e3:.6f}")
    print(f"logic_power_annotated_pins = {annotated}")
    print(f"logic_power_diode_pins = {len(unannotated)}")
    print(f"lock_window_cycles = {workload['window_cycles']}")
    print(f"lock_cycles_to_lock = {workload['cycles_to_lock']}")
    print("# logic power in LOCK by RTL instance or kind of cell (registers, and those that toggle in the window)")
    for name, power, registers, toggling in breakdown:
        print(f"#   {name}: {power * 1e3:.4f} mW, {registers} registers, {toggling} toggling")
    print(f"power_cpu_s = {power_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
