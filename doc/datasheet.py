#!/usr/bin/env python3
import argparse
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THIQUAD_REPORT = ROOT / "build/signoff/thiquad/report.json"
DIVIDER_REPORT = ROOT / "build/signoff/divider/report.json"
THIQUAD_CONFIG = ROOT / "signoff/thiquad.toml"
DIVIDER_CONFIG = ROOT / "signoff/divider.toml"
RECORDS = ROOT / "doc/records/long_runs.toml"
OUTPUT = ROOT / "doc/datasheet.md"
README = ROOT / "README.md"
TOP_NETLIST = ROOT / "spice/thiquad.spice"
CTRL_RTL = ROOT / "rtl/thiquad_ctrl.sv"
REGS_RTL = ROOT / "rtl/regs.sv"
SPINE = ROOT / "benches/spine.spice"

UNITS = {"us": "µs", "uW": "µW", "uV": "µV", "uA": "µA", "um": "µm", "um2": "µm²", "deg": "°", "ohm": "Ω"}
BENCH_TITLES = {
    "dco": "DCO",
    "bias": "Bias",
    "divider": "Divider",
    "tdc": "TDC",
    "fbdiv": "Reference buffer and feedback divider",
    "quad": "Quadrature, duty cycle and output buffer",
    "model": "Loop model",
    "loop": "Closed loop on transistors",
    "logic": "Logic",
    "flow": "Logic through the OpenROAD flow",
}
# Benches whose rows do not come from a transistor netlist
NAMED_SOURCES = {"model": "model", "logic": "RTL and plant model", "flow": "routed logic"}

MEASURED = re.compile(r"^(?P<figure>.+?) \((?P<limit>[^)]*)\) at (?P<corner>[^;]+?)"
                      r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>[^,]+)(?:, (?P<outside>\d+) outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<outcome>\w+) on the [^:]+: (?P<text>.+)$")


class DatasheetError(Exception):
    pass


# REPORTS
def load_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the report {path}: {error.strerror}") from error
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"the report {path} is not JSON: {error}") from error
    check_report(report, path)
    return report


def check_report(report, path):
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"the report {path} has no verdict")
    if not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"the report {path} has no figures")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise DatasheetError(f"the report {path} has no spec check")
    for name, check in checks.items():
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list):
            raise DatasheetError(f"the {name} check of {path} has no list of items")
        for item in items:
            if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))):
                raise DatasheetError(f"the {name} check of {path} holds an item without name, status and text: {item!r}")


def bench_log(report_path, bench, corner):
    """The figures that one bench printed at one corner, from the log beside the report."""
    log = Path(report_path).parent / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if not equals or line.startswith("#"):
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            pass
    return figures


# LIMITS
@dataclass
class Config:
    rows: dict
    sources: dict
    benches: list


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_config(path):
    """The rows and benches of a sign-off configuration, with the rows of the limits file it includes."""
    config = read_toml(path)
    parts = []
    if "include" in config:
        include = Path(config["include"])
        if not include.is_absolute():
            include = ROOT / include if (ROOT / include).is_file() else Path(path).parent / include.name
        parts.append(read_toml(include))
    parts.append(config)
    rows = {spec["name"]: spec for part in parts for spec in part.get("spec", [])}
    return Config(rows, bench_sources(config), [bench["name"] for bench in config.get("bench", [])])


def bench_sources(config):
    library = config.get("library", {})
    extracted = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    if "layout" in library:
        extracted |= set(library.get("cells", []))
    sources = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        sources[bench["name"]] = source_label(bench["name"], cells, extracted)
    return sources


def source_label(bench, cells, extracted):
    if bench in NAMED_SOURCES:
        return NAMED_SOURCES[bench]
    if not cells:
        return "no transistor netlist"
    drawn = [cell for cell in cells if cell in extracted]
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells):
        return "extracted layout"
    return f"extracted {', '.join(drawn)}, other blocks schematic"


def bench_of(spec):
    return spec.get("figure", "").partition(".")[0]


# FORMATTING
def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(value, unit):
    unit = unit_text(unit)
    if not unit:
        return value
    return f"{value}{unit}" if unit == "°" else f"{value} {unit}"


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if low is not None and high is not None:
        text = with_unit(f"{number(low)} to {number(high)}", unit)
    elif low is not None:
        text = with_unit(f"at least {number(low)}", unit)
    elif high is not None:
        text = with_unit(f"at most {number(high)}", unit)
    else:
        text = "none, reported"
    if spec.get("stretch") and (low is not None or high is not None):
        text += " (stretch goal)"
    if spec.get("samples"):
        text += f", {spec['samples']} mismatch samples"
    if spec.get("corners"):
        text += ", at " + ", ".join(spec["corners"])
    return text


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def prose(text):
    return textwrap.fill(" ".join(text.split()), 110)


def display_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# SPECIFICATION ROWS
@dataclass
class Row:
    name: str
    about: str
    bench: str
    limit: str
    figure: str
    corner: str
    spread: str
    source: str
    run: str
    verdict: str


def stretch_notes(report):
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            notes[match["name"]] = match
    return notes


def measured_cells(text, unit):
    """Figure, corner and spread from a spec item's text; None when the row has no figure."""
    match = MEASURED.match(text)
    if not match:
        return None
    value = match["figure"].split()[0]
    spread = ""
    if match["count"] and int(match["count"]) > 1:
        spread = f"{match['low']} to {match['high']} ({match['count']} values"
        spread += f", {match['outside']} outside)" if match["outside"] else ")"
    return with_unit(value, unit), match["corner"], spread


def specification_rows(report, config, run):
    """Every row of the configuration in its order, then any row that only the report holds."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = stretch_notes(report)
    not_run = set(report.get("not_run") or [])
    rows = []
    for name, spec in config.rows.items():
        rows.append(specification_row(name, spec, items.get(name), notes.get(name), name in not_run, config, run))
    for name, item in items.items():
        if name not in config.rows and name != "corners":
            rows.append(Row(name, "", "", "not in the limits", item["text"], "", "", "", run, item["status"]))
    return rows


def specification_row(name, spec, item, note, not_run, config, run):
    bench = bench_of(spec)
    unit = spec.get("unit", "")
    source = config.sources.get(bench, "none, no such bench yet")
    row = Row(name, spec.get("about", ""), bench, limit_text(spec), "not run", "", "", source, run, "**not run**")
    has_limit = spec.get("min") is not None or spec.get("max") is not None

    # Stretch rows
    if spec.get("stretch"):
        text = note["text"] if note else item["text"] if item else None
        measured = measured_cells(text, unit) if text and not not_run else None
        if measured is None:
            row.verdict = "**not run**, stretch row absent from the report"
            return row
        row.figure, row.corner, row.spread = measured
        if not has_limit:
            row.verdict = "reported"
        elif (note["outcome"] == "met" if note else item["status"] == "pass"):
            row.verdict = "reported, stretch goal met"
        else:
            row.verdict = "reported, stretch goal not met"
        return row

    # Rows the run did not measure
    if not_run:
        row.verdict = "**not run**, listed as not run in the report"
        return row
    if item is None:
        row.verdict = "**not run**, absent from the report"
        return row

    measured = measured_cells(item["text"], unit)
    if measured is not None:
        row.figure, row.corner, row.spread = measured
    elif item["status"] == "pass":
        row.figure = item["text"]
    else:
        row.figure = f"not run: {item['text']}"
    if item["status"] == "pass":
        row.verdict = "met"
    elif item.get("pending"):
        row.verdict = f"**not met**: {item['pending']}"
    else:
        row.verdict = f"**not met**, and the report gives no reason (status {item['status']})"
    return row


def row_line(row):
    about = f"{row.about} (`{row.name}`)" if row.about else f"`{row.name}`"
    cells = [about, row.limit, row.figure, row.corner, row.spread, row.source, row.run, row.verdict]
    return "| " + " | ".join(cell(value) for value in cells) + " |"


ROW_HEADER = ["Row", "Limit", "Worst figure", "Corner", "Range", "Source", "Run", "Verdict"]


def row_table(rows):
    lines = ["| " + " | ".join(ROW_HEADER) + " |", "|" + "---|" * len(ROW_HEADER)]
    return "\n".join(lines + [row_line(row) for row in rows])


def rows_by_bench(rows, order):
    groups = {bench: [] for bench in order}
    for row in rows:
        groups.setdefault(row.bench, []).append(row)
    return {bench: group for bench, group in groups.items() if group}


# PORTS AND REGISTERS
TOP_PORTS = {
    "vdd": ("supply", "1.8 V ±5 %"),
    "vss": ("supply", "ground"),
    "ref_in": ("input", "50 MHz reference from a 50 Ω source"),
    "out_i": ("output", "I clock, 400 to 600 MHz, onto the clock spine"),
    "out_q": ("output", "Q clock, 90° after out_i, onto the clock spine"),
    "en": ("input", "bias and DCO enable"),
    "c": ("input", "coarse band code of the DCO DAC"),
    "f": ("input", "fine code of the DCO DAC"),
    "t": ("input", "skew adjuster code ahead of the divider, 128 at reset"),
    "m": ("input", "feedback divider modulus M, 8 to 12 (N = 2 M)"),
    "chop": ("input", "swaps the quadrature detector's XOR and XNOR"),
    "clk_logic": ("output", "logic clock, the inverted reference"),
    "fb": ("output", "feedback edge, the output tap divided by M; stops the TDC"),
    "tdc_q": ("output", "TDC thermometer code, held from the feedback edge"),
    "qdec": ("output", "quadrature decision of the StrongARM comparator"),
}

CTRL_PORTS = {
    "clk": ("clk_logic", "inverted reference, 50 MHz"),
    "rst_n": ("", "asynchronous reset, active low"),
    "fb": ("fb", "feedback edge, counted by the Gray counter"),
    "qdec": ("qdec", "quadrature decision, sampled each cycle"),
    "tdc_q": ("tdc_q[15:0]", "TDC code, read each cycle"),
    "psel": ("", "APB3 select"),
    "penable": ("", "APB3 enable"),
    "pwrite": ("", "APB3 write"),
    "paddr": ("", "APB3 address"),
    "pwdata": ("", "APB3 write data"),
    "prdata": ("", "APB3 read data"),
    "pready": ("", "APB3 ready, tied high (no wait states)"),
    "pslverr": ("", "APB3 error, tied low"),
    "en": ("en", "bias and DCO enable, high from the first clock after reset"),
    "coarse": ("c[4:0]", "coarse band code"),
    "fine": ("f[7:0]", "fine code, dithered by the ΣΔ"),
    "trim": ("t[7:0]", "skew adjuster code, 128 neutral"),
    "chop": ("chop", "detector chop, high in the second trim search"),
    "m": ("m[3:0]", "feedback modulus M from DIVIDE"),
    "lock": ("", "lock flag"),
}

# Address, register, bits, field, reset, access
REGISTERS = [
    (0, "CTRL", "0", "enable", "0", "read-write"),
    (0, "CTRL", "2:1", "mode: 0 normal, 1 hold, 2 bypass", "0", "read-write"),
    (0, "CTRL", "3", "restart", "0", "write, reads 0"),
    (0, "CTRL", "4", "chop_en: second trim search with chop 1", "1", "read-write"),
    (0, "CTRL", "5", "start_at_track", "0", "read-write"),
    (1, "DIVIDE", "3:0", "M, held to 8 to 12; N = 2 M; a write restarts from BAND", "12", "read-write"),
    (2, "GAIN", "7:0", "K × 256", "84", "read-write, written by GAIN"),
    (2, "GAIN", "8", "gain_cal_en", "1", "read-write"),
    (2, "GAIN", "15:9", "coarse step / 2 in fine codes", "64", "read-write, written by GAIN"),
    (3, "COEF", "7:0", "ALPHA (α × 256)", "22", "read-write"),
    (3, "COEF", "15:8", "BETA (β × 8192)", "15", "read-write"),
    (4, "LOCKCFG", "2:0", "lock window in LSB", "2", "read-write"),
    (4, "LOCKCFG", "8:3", "lock count", "32", "read-write"),
    (4, "LOCKCFG", "12:9", "loss count", "8", "read-write"),
    (4, "LOCKCFG", "15:13", "TRACK time-out t, 100 (t + 1) cycles", "5", "read-write"),
    (5, "MANUAL_DCO", "4:0, 12:5, 15:13", "coarse, fine and fine fraction in eighths, held in a shadow", "16, 128, 0",
     "read-write"),
    (6, "MANUAL_TRIM", "7:0", "trim; the write also applies the MANUAL_DCO shadow", "128", "read-write"),
    (7, "STATUS", "3:0", "state: RESET 0, BAND 1, FREQ 2, TRACK 3, GAIN 4, TRIM 5, LOCK 6", "0", "read-only"),
    (7, "STATUS", "4", "lock", "0", "read-only"),
    (7, "STATUS", "5", "lost, sticky", "0", "write 1 to clear"),
    (7, "STATUS", "6, 7, 8", "band_fail, acq_fail, trim_fail", "0", "read-only"),
    (7, "STATUS", "9, 10", "K register is 0, qdec", "0", "read-only"),
    (8, "READBACK0", "4:0, 12:5", "coarse, fine at the outputs", "16, 128", "read-only"),
    (9, "READBACK1", "7:0, 12:8", "trim at the outputs, TDC count", "128, live", "read-only"),
    (10, "READBACK2", "7:0, 15:8", "K in use × 256, coarse step in fine codes", "84, 128", "read-only"),
]


def top_ports(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+thiquad\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"no .subckt thiquad in {netlist}")
    ports = []
    for name in match.group(1).replace("\n+", " ").split():
        bit = re.fullmatch(r"(?P<base>[a-z_]+?)(?P<index>\d+)", name)
        if name in TOP_PORTS or not bit:
            ports.append([name, None, None])
        elif ports and ports[-1][0] == bit["base"]:
            ports[-1][2] = int(bit["index"])
        else:
            ports.append([bit["base"], int(bit["index"]), int(bit["index"])])
    rows = []
    for base, high, low in ports:
        if base not in TOP_PORTS:
            raise DatasheetError(f"the analog top's port {base} has no description in the datasheet generator")
        direction, about = TOP_PORTS[base]
        rows.append((f"{base}[{high}:{low}]" if high is not None else base, direction, about))
    return rows


def ctrl_ports(rtl):
    text = Path(rtl).read_text()
    header = re.search(r"module\s+thiquad_ctrl\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"no module thiquad_ctrl in {rtl}")
    rows = []
    for direction, width, name in re.findall(r"(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", header.group(1)):
        if name not in CTRL_PORTS:
            raise DatasheetError(f"the logic's port {name} has no description in the datasheet generator")
        top, about = CTRL_PORTS[name]
        rows.append((name + width, direction, top, about))
    return rows


def check_register_map(rtl):
    """The register table above against the addresses that the register block decodes."""
    decoded = {name: int(address) for name, address in
               re.findall(r"localparam\s+logic\s*\[3:0\]\s*ADDR_(\w+)\s*=\s*4'd(\d+)", Path(rtl).read_text())}
    typed = {name: address for address, name, *_ in REGISTERS}
    if decoded != typed:
        raise DatasheetError(f"the register table does not match {rtl}: it decodes {decoded}")


def readme_diagram(readme):
    match = re.search(r"^```\n(.*?)^```", Path(readme).read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"no block diagram in {readme}")
    return match.group(1).rstrip("\n")


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise DatasheetError(f"cannot read the SPICE value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1)


def spine_load(netlist):
    resistors, wires, gates = [], [], 0.0
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) != 4 or line.startswith("*"):
            continue
        if parts[0].lower().startswith("r"):
            resistors.append(spice_value(parts[3]))
        elif parts[0].lower().startswith("cgate"):
            gates += spice_value(parts[3])
        elif parts[0].lower().startswith("c"):
            wires.append(spice_value(parts[3]))
    if not resistors or not wires:
        raise DatasheetError(f"no RC sections in {netlist}")
    return resistors, wires, gates


# LONG RUNS
def load_records(path):
    records = read_toml(path)
    for entry in records.get("loop", []):
        for key in ("corner", "commit", "run", "source", "verdict"):
            if key not in entry:
                raise DatasheetError(f"a loop record in {path} has no {key}")
    return records


def signed(value, digits=1):
    return f"{value:+.{digits}f}".replace("-", "−")


def loop_runs_table(records):
    rows = []
    for entry in records.get("loop", []):
        def field(key, form):
            return form(entry[key]) if key in entry else "none"
        cpu = f"{entry['cpu_run_s']} s, {entry['cpu_bench_s']} s" if "cpu_run_s" in entry else "none"
        rows.append((entry["corner"], entry["commit"], field("start_error_ps", lambda v: f"{v:.1f} ps"),
                     field("final_error_ps", lambda v: f"{signed(v)} ps"),
                     field("worst_last_64_lsb", lambda v: f"{v:.2f} LSB"),
                     field("frequency_error_ppm", lambda v: f"{signed(v)} ppm"),
                     field("power_mw", lambda v: f"{v:.2f} mW"), entry["verdict"], cpu,
                     field("wall_min", lambda v: f"{v} min"), entry["source"], entry["run"]))
    header = ["Corner", "Commit", "Start error", "Final error", "Worst over the last 64 cycles",
              "Mean frequency error", "Power in lock", "Verdict", "CPU (whole run, bench)", "Wall", "Source", "Run"]
    return table(header, rows)


# DOCUMENT
def section_design(readme):
    return f"""# Thiquad datasheet

Thiquad is a 400 to 600 MHz quadrature clock IP on SKY130 for 1.8 V ±5 % and −40 to 105 °C. It is an
all-digital PLL: a 50 MHz reference and a 16-stage TDC close the loop around a three-stage current-starved
ring DCO at 800 to 1200 MHz, and a non-self-oscillating divide-by-2 made of two load-modulated latches gives
I and Q. An 8-bit skew adjuster ahead of the divider trims quadrature, and an XOR detector with a StrongARM
comparator reads it back at the output pins for the logic's trim search.

```
{readme_diagram(readme)}
```
"""


def section_ports(netlist, ctrl):
    return f"""## Ports

The analog top is the subcircuit `thiquad`. Its code inputs come from the logic, and it has no port of its
own for the registers.

{table(["Port", "Direction", "Function"], top_ports(netlist))}

The logic, `thiquad_ctrl`, runs on `clk_logic` and carries the APB3 register port. The third column names
the analog top's port that each signal meets.

{table(["Port", "Direction", "Analog top", "Function"], ctrl_ports(ctrl))}
"""


def section_registers(regs):
    check_register_map(regs)
    rows, last = [], None
    for address, name, bits, field, reset, access in REGISTERS:
        rows.append((str(address) if name != last else "", name if name != last else "", bits, field, reset, access))
        last = name
    return f"""## Registers

The register block is APB3 with 16-bit data and a 4-bit address, no wait states and no errors. Reset
values are those after `rst_n`; the readbacks show the codes at the outputs, which sit at their RESET
values until the sequencer leaves RESET.

{table(["Address", "Register", "Bits", "Field", "Reset", "Access"], rows)}
"""


def section_sequence():
    states = [
        ("RESET", "codes at mid-scale (coarse 16, fine 128, trim 128) while the bias settles", "64 reference cycles after enable"),
        ("BAND", "counts feedback edges in 32-cycle windows, upward from coarse 0", "a band counts more than 32"),
        ("FREQ", "acquisition gear: slip kicks, steering and gear PI gains", "64 cycles without a slip and 16 unsaturated samples in a row"),
        ("TRACK", "unwrapped detector at the preset or scaled gains", "16 samples in a row within ±2 LSB, with no slip"),
        ("GAIN", "measures K and the coarse step around the locked point, then TRACK again", "both measured, or given up"),
        ("TRIM", "two 8-bit searches of the skew code, one in each chop state; the mean of the two codes is applied", "both searches done"),
        ("LOCK", "tracking with lock detection and coarse hand-over", "lock lost for the TRACK time-out, back to FREQ"),
    ]
    return f"""## Start-up and modes

The logic runs on the inverted reference. It reads the TDC and the feedback counter at each of its
clock's rising edges and updates the codes on the same edge, so a TDC sample reaches the DCO half a
reference cycle after its feedback edge. After `enable` is set, a cold start runs RESET, BAND, FREQ, TRACK,
GAIN, TRACK, TRIM and LOCK.

{table(["State", "What it does", "Leaves when"], states)}

Lock rises after 32 good samples in a row and drops after 8 bad ones, setting the sticky `lost`. In LOCK
the coarse code steps by one, with the integrator jumping by the measured step, whenever the fine code
comes within 16 codes of either end.

A trim search that ends at code 0 or 255 sets `trim_fail`. The mean of the two codes is applied all the
same, because such a search found the null beyond its end. When the two searches end at opposite ends, as
a stuck comparator makes them, the trim returns to 128. The PLL stays locked in every case.

- **Hold** (mode 1) freezes the filter, the ΣΔ, every code and every counter, and pauses the sequencer in
  its state.
- **Bypass** (mode 2) drives coarse, fine and trim from MANUAL_DCO and MANUAL_TRIM with the loop open. Both
  halves of a code reach the outputs together on the MANUAL_TRIM write.
- **start_at_track** loads the preset codes and K, enters TRACK at once and goes on to LOCK without GAIN
  and TRIM. The transistor loop runs start this way. The PI gains are scaled by K as the GAIN register
  holds it (84 after reset), so the bandwidth and peaking figures hold only when that register holds the
  K that GAIN measured on the same chip at the same N.
- A write of DIVIDE restarts from BAND, and `restart` goes back to RESET. Both clear the flags
  `band_fail`, `acq_fail` and `trim_fail`.
"""


def section_specification(thiquad, divider, thiquad_config, divider_config, run):
    rows = specification_rows(thiquad, thiquad_config, run)
    groups = rows_by_bench(rows, thiquad_config.benches)
    extracted = "the divider's extracted layout, capacitance only, and every other block's schematic"
    intro = f"""Every figure below comes from the {run}. That run's thiquad configuration ended
        **{thiquad['verdict']}** and the divider's own configuration ended **{divider['verdict']}**. Each row gives
        the worst figure over the corners that the row is judged at, the corner where it fell and the range over
        those corners. A row marked "extracted divider" was simulated with {extracted}. The model rows come from
        the loop model fitted to the same run's block benches, and the logic rows from the RTL in Icarus around
        the event-level plant model."""
    reasons = """A row that the run did not measure says so. The reason given for an open row is the one that
        the pending list held when the run was made, so it can quote the figures of an earlier run."""
    parts = [f"## Specification\n\n{prose(intro)}\n\n{prose(reasons)}\n"]
    for bench, bench_rows in groups.items():
        title = BENCH_TITLES.get(bench, bench or "Rows outside the limits")
        parts.append(f"### {title}\n\n{row_table(bench_rows)}\n")
        if bench == "loop":
            parts.append(prose("""The agreement rows compare the model with the settling runs, in which the DCO, the
                divider and the feedback divider's first cells are bench models fitted to the corner. The lock rows
                need those runs to lock and ten cycles of the whole deck on transistors to count and correct
                rightly.""") + "\n")
    parts.append(section_divider(divider, divider_config, run))
    faults = thiquad["checks"].get("faults", {}).get("items", []) + divider["checks"].get("faults", {}).get("items", [])
    if faults:
        parts.append(f"""### Planted faults

Sign-off applies each planted fault and expects the named check to fail. In the {run}:

{table(["Fault", "Status", "What caught it"], [(f"`{item['name']}`", item["status"], item["text"]) for item in faults])}
""")
    return "\n".join(parts)


def section_divider(divider, config, run):
    checks = divider["checks"]
    rows = specification_rows(divider, config, run)
    corners = next((item["text"] for item in checks["spec"]["items"] if item["name"] == "corners"), "none")
    physical = []
    for name in ("drc", "lvs", "pex"):
        for item in checks.get(name, {}).get("items", []):
            physical.append((name.upper(), item["status"], item["text"]))
    figures = divider["figures"]
    if "divider.area_um2" in figures:
        physical.append(("Area", "", f"{figures['divider.area_um2']:.1f} µm²"))
    intro = f"""The divider is the one drawn block. Its own configuration checks the layout and simulates the
        extracted netlist in the divider bench, which loads it with the output buffer's schematic, at {corners}."""
    return f"""### The drawn divider on its own

{prose(intro)}

{table(["Check", "Status", "Result"], physical)}

{row_table(rows)}
"""


def section_spine(netlist):
    resistors, wires, gates = spine_load(netlist)
    total_r = sum(resistors)
    total_c = sum(wires) + gates
    text = f"""Each output drives one copy of the clock-spine load in the divider, quad and loop benches. It
        stands for 1 mm of the integrating chip's spine and its receivers: {len(resistors)} sections of
        {resistors[0]:g} Ω and {wires[0] * 1e15:g} fF, then {gates * 1e15:g} fF of receiver gates at the far end,
        so {total_r:g} Ω and {total_c * 1e12:g} pF in all. It is plain R and C because it is a bench load, not part
        of the IP."""
    return f"## Clock-spine load\n\n{prose(text)}\n"


POWER_LIMIT_MW = 20


def tt_figure(report_path, report, bench, name, row):
    """A bench's figure from its tt log beside the report, else the report's figure of its row at tt."""
    figures = bench_log(report_path, bench, "tt") or {}
    return figures.get(name, report["figures"].get(f"spec.{row}"))


def power_rows(report_path, report, run):
    source = {"loop": "extracted divider, other blocks schematic", "divider": "extracted layout",
              "fbdiv": "schematic"}
    rows = []
    analog = tt_figure(report_path, report, "loop", "power_mw", "power")
    rows.append(("Analog top with both spine buffers and loads, N = 24, over the ten transistor cycles",
                 f"{analog:.2f} mW" if analog is not None else "not run", "tt", source["loop"], run))
    for corner in ("ss", "ff"):
        figures = bench_log(report_path, "loop", corner)
        if figures and "power_mw" in figures:
            rows.append(("The same", f"{figures['power_mw']:.2f} mW", corner, source["loop"], run))
    # the square-clock runs may have a bench of their own (divider.py --part full_swing)
    divider = {**(bench_log(report_path, "divider_swing", "tt") or {}), **(bench_log(report_path, "divider", "tt") or {})}
    rows.append(("Divider, 1.2 GHz rail-to-rail square clocks, as the skew adjuster drives it",
                 f"{divider['power_full_swing_mw']:.2f} mW" if "power_full_swing_mw" in divider else "not in the logs",
                 "tt", source["divider"], run))
    rows.append(("Divider, 1.2 GHz sine clocks of 0.6 Vpp",
                 f"{divider['power_mw']:.3f} mW" if "power_mw" in divider else "not in the logs",
                 "tt", source["divider"], run))
    fbdiv = bench_log(report_path, "fbdiv", "tt") or {}
    rows.append(("Reference buffer at 50 MHz with its TDC, comparator and logic clock loads",
                 f"{fbdiv['refbuf_power_uw']:.2f} µW" if "refbuf_power_uw" in fbdiv else "not in the logs",
                 "tt", source["fbdiv"], run))
    logic = tt_figure(report_path, report, "flow", "logic_power_mw", "logic_power")
    rows.append(("Logic in LOCK at 50 MHz, routed, with the switching activity of its own simulation",
                 f"{logic:.3f} mW" if logic is not None else "not run", "tt Liberty, 25 °C, 1.80 V",
                 "routed netlist in Icarus with the kit's cell models, around the plant model", run))
    return rows, analog, logic


def total_text(analog, logic, run):
    if analog is None or logic is None:
        missing = " and ".join(name for name, value in (("the analog top's", analog), ("the logic's", logic))
                               if value is None)
        return f"The IP's total is not known, because the {run} gave no figure for {missing} power."
    total = analog + logic
    verdict = "within" if total <= POWER_LIMIT_MW else "**over**"
    return (f"The IP draws {total:.2f} mW at tt, the analog top's {analog:.2f} mW and the logic's {logic:.3f} mW, "
            f"{verdict} the specification's {POWER_LIMIT_MW} mW limit ({run}).")


def section_power(report_path, report, run):
    rows, analog, logic = power_rows(report_path, report, run)
    return f"""## Power by block

The analog figure is the supply power of the analog top over the loop bench's ten transistor cycles, with
both spine buffers and loads. The logic is not in it, because the RTL runs through d_cosim and its output
cells sit on a supply of their own in that deck. The logic's figure is the flow bench's power report of the
routed design at the typical Liberty, with the switching activity of a window of LOCK cycles from a
simulation of the routed netlist around the typed-in tt plant. Glitches are not in that activity, because
the gates switch in zero time there. The bias, the DCO DAC and ring, the splitter, the skew adjuster, the
output buffer, the feedback divider, the TDC, the quadrature detector and the comparator have no separate
figure yet, and are counted only in the whole.

{table(["Block", "Power", "Corner", "Source", "Run"], rows)}

{prose(total_text(analog, logic, run))}
"""


def section_long_runs(records, records_path):
    parts = [f"""## Long runs outside CI

These runs cost too much for CI and were each made once, outside it. Their figures are kept in the record of
long runs, typed in from the project overview.

### Whole transistor loop

`make loop` runs the whole deck, the analog top with both spine loads and the RTL through d_cosim, from a
200 ps phase error at N = 24, since commit 38e9f4b until the lock flag has been high for 66 reference
cycles (at most 250 cycles), before it for 150 cycles.

{loop_runs_table(records)}
"""]
    notes = [f"- {entry['corner']} at {entry['commit']}: {entry['note']}." for entry in records.get("loop", []) if "note" in entry]
    if notes:
        parts.append("\n".join(notes) + "\n")

    sweep = records.get("divider_lr")
    if sweep:
        rows = []
        for corner in sweep.get("corner", []):
            def span(prefix):
                low, high = corner[f"{prefix}_from_ghz"], corner[f"{prefix}_to_ghz"]
                return f"{low:g} GHz" if low == high else f"{low:g} to {high:g} GHz"
            rows.append((corner["corner"], f"{corner['least_swing_vpp']:.2f} Vpp at {span('least_swing')}",
                         f"{corner['model_least_swing_vpp']:.2f} Vpp at {span('model_least_swing')}",
                         corner.get("note", "")))
        text = f"""`make divider-lr` finds the least differential sine that still divides at ten input
            frequencies. The simulation is of the {sweep['source']}, and the prediction comes from the
            {sweep['model_source']}. It took {sweep['runs']} runs and {sweep['cpu_s']} CPU-seconds
            ({sweep['run']}). The divider needs at most {sweep['most_swing_0p6_to_1p5_ghz_vpp']:g} Vpp across 0.6
            to 1.5 GHz at both corners, against the divider bench's {sweep['bench_swing_vpp']:g} Vpp."""
        parts.append(f"""### Divider sensitivity

{prose(text)}

{table(["Corner", "Least swing, simulated", "Least swing, model", "Note"], rows)}
""")

    mismatch = records.get("mismatch_sweep")
    if mismatch:
        if "run" not in mismatch or "source" not in mismatch:
            raise DatasheetError(f"the mismatch_sweep record in {records_path} needs run and source")
        figures = [(key, str(value)) for key, value in mismatch.items() if key not in ("run", "source")]
        parts.append(f"""### Mismatch sweep

From the {mismatch['run']}, {mismatch['source']}:

{table(["Figure", "Value"], figures)}
""")
    else:
        parts.append("""### Mismatch sweep

`make mismatch-sweep` has not been run yet. The only mismatch figures are the ten samples at tt that
sign-off runs, in the rows `quad_trimmed_mismatch` and `duty_mismatch` above.
""")
    return "\n".join(parts)


PLOTS = [
    ("dco_tuning_tt.png", "DCO tuning at tt",
     "The settled band table, each band's ends, that `make loop CORNER=tt` measured at commit 5c13978 on the "
     "schematic, with simulated points across the fine code of the three bands nearest 1.2 GHz "
     "(`benches/dco_sweep.py` at tt, commit 5639d78) and their distance above the line between the band's ends, "
     "the fine DAC's bow; drawn by `benches/plot_dco.py`."),
    ("lock_tt.png", "Lock transient at tt",
     "The phase error of the whole transistor run at tt at commit 5c13978 (`make loop`, extracted divider, "
     "other blocks schematic), drawn by `benches/plot_lock.py`; the whole deck's DCO runs slower at the preset "
     "than the DCO bench's probes, so the error first grows to about 215 ps before the loop pulls it in."),
    ("phase_noise_ss.png", "Phase noise by source at ss",
     "The model bench's estimate by source at ss from the CI run of commit 6c04a51, a model estimate from the "
     "schematic's simulated device noise, drawn by `benches/plot_phase_noise.py`."),
    ("divider_lr.png", "Divider sensitivity",
     "`make divider-lr` at commit c191d2a on the extracted layout at tt and ss, over the phasor model's locking "
     "range with the loaded node, from the running divider's large-signal values (solid) and from the devices' "
     "small-signal values (dashed)."),
    ("mismatch_sweep.png", "Mismatch sweep at ss",
     "`make mismatch-sweep SAMPLES=100` at commit 09cf4d6 at ss (1.71 V, 105 C), the quad bench with its trim "
     "on the extracted divider and the other blocks' schematics, drawn by `benches/mismatch_sweep.py`; four "
     "samples gave no figure and one missed the quadrature limit after trim (the mismatch sweep, above)."),
    ("divider_layout.png", "Divider layout",
     "The drawn divider, `build/layout/divider.gds` from `layout/divider.tcl`, drawn by `layout/plot_layout.py` "
     "(`make layout-plot`)."),
]


def section_plots(plot_folder):
    parts = ["## Plots\n"]
    for name, title, about in PLOTS:
        if not (Path(plot_folder) / name).is_file():
            raise DatasheetError(f"the plot {name} is not in {plot_folder}")
        parts.append(f"![{title}](plots/{name})\n\n{about}\n")
    return "\n".join(parts)


def datasheet(thiquad_path, divider_path, run, records_path=RECORDS, thiquad_config=THIQUAD_CONFIG,
              divider_config=DIVIDER_CONFIG):
    thiquad = load_report(thiquad_path)
    divider = load_report(divider_path)
    records = load_records(records_path)
    header = (f"Generated by `make datasheet` (doc/datasheet.py) from {display_path(thiquad_path)} and "
              f"{display_path(divider_path)}, the {run}, and from {display_path(records_path)}; "
              "regenerate it rather than edit it.")
    sections = [
        header + "\n",
        section_design(README),
        section_ports(TOP_NETLIST, CTRL_RTL),
        section_registers(REGS_RTL),
        section_sequence(),
        section_specification(thiquad, divider, load_config(thiquad_config), load_config(divider_config), run),
        section_spine(SPINE),
        section_power(thiquad_path, thiquad, run),
        section_long_runs(records, records_path),
        section_plots(ROOT / "doc/plots"),
    ]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off reports and the long-run record.")
    parser.add_argument("--thiquad", default=THIQUAD_REPORT, help="report.json of signoff/thiquad.toml")
    parser.add_argument("--divider", default=DIVIDER_REPORT, help="report.json of signoff/divider.toml")
    parser.add_argument("--run", required=True, help='the run that made the reports, e.g. "CI run of commit e6e881f"')
    parser.add_argument("--records", default=RECORDS, help="the record of long runs")
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = datasheet(args.thiquad, args.divider, args.run, args.records)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {display_path(args.out)}")


if __name__ == "__main__":
    main()
