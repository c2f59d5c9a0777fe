import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

RUN = "CI run of commit 0000000"

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[bench]]
name = "amp"
command = "python3 benches/amp.py"
cell = ["core"]

[[spec]]
name = "gain_low"
figure = "amp.gain_db"
min = 1
unit = "dB"
about = "Gain at 1 GHz"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 2
unit = "mV"
about = "Input offset"

[[spec]]
name = "noise_stretch"
figure = "amp.noise_uv"
max = 5
stretch = true
unit = "uV"
about = "Input noise, stretch goal"

[[spec]]
name = "settle"
figure = "amp.settle_us"
max = 10
unit = "us"
corners = ["tt"]
about = "Settling time"
"""


def report(items=None, notes=None):
    if items is None:
        items = [
            {"name": "gain_low", "status": "pass", "text": "12.5 dB (at least 1) at ss; 2 values from 12.5 to 14"},
            {"name": "offset", "status": "fail", "text": "2.4 mV (at most 2) at tt; 2 values from 1.1 to 2.4, 1 outside",
             "pending": "the offset trim is not built"},
        ]
    if notes is None:
        notes = ["stretch row noise_stretch, met on the schematic: 3.2 uV (at most 5) at ss; 2 values from 2.9 to 3.2"]
    return {"verdict": "OPEN", "not_run": [], "figures": {"spec.gain_low": 12.5, "spec.offset": 2.4},
            "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "amp.toml"
    path.write_text(CONFIG)
    return datasheet.load_config(path)


def lines(config, report_):
    return {row.name: datasheet.row_line(row) for row in datasheet.specification_rows(report_, config, RUN)}


# ROW LINES
def test_met_row(config):
    assert lines(config, report())["gain_low"] == (
        f"| Gain at 1 GHz (`gain_low`) | at least 1 dB | 12.5 dB | ss | 12.5 to 14 (2 values) | schematic | {RUN} | met |")


def test_open_row_gives_its_reason(config):
    assert lines(config, report())["offset"] == (
        f"| Input offset (`offset`) | at most 2 mV | 2.4 mV | tt | 1.1 to 2.4 (2 values, 1 outside) | schematic | {RUN} "
        "| **not met**: the offset trim is not built |")


def test_stretch_row_is_reported(config):
    assert lines(config, report())["noise_stretch"] == (
        f"| Input noise, stretch goal (`noise_stretch`) | at most 5 µV (stretch goal) | 3.2 µV | ss | 2.9 to 3.2 (2 values) "
        f"| schematic | {RUN} | reported, stretch goal met |")


def test_missing_row_is_printed_as_not_run(config):
    assert lines(config, report())["settle"] == (
        f"| Settling time (`settle`) | at most 10 µs, at tt | not run |  |  | schematic | {RUN} "
        "| **not run**, absent from the report |")


def test_every_configured_row_is_kept(config):
    rows = datasheet.specification_rows(report(items=[], notes=[]), config, RUN)
    assert [row.name for row in rows] == ["gain_low", "offset", "noise_stretch", "settle"]
    assert all(row.figure == "not run" for row in rows)


def test_open_row_without_figure(config):
    item = {"name": "offset", "status": "fail", "text": "there is no [[bench]] named amp yet", "pending": "not built"}
    assert "| not run: there is no [[bench]] named amp yet |  |  |" in lines(config, report(items=[item]))["offset"]


def test_extracted_cell_sets_the_source(tmp_path):
    path = tmp_path / "amp.toml"
    path.write_text(CONFIG.replace('cell = ["core"]', 'cell = ["core", "load"]') + '\n[[cell]]\nname = "core"\nlayout = "core.gds"\n')
    assert datasheet.load_config(path).sources["amp"] == "extracted core, other blocks schematic"


# REPORTS
def test_missing_report_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(tmp_path / "report.json")


@pytest.mark.parametrize("text", [
    "{\"verdict\": \"OPEN\", \"figures\": {",
    "[]",
    json.dumps({"verdict": "OPEN", "figures": {}}),
    json.dumps({"verdict": "OPEN", "figures": {}, "checks": {"spec": {"items": [{"name": "gain_low"}]}}}),
    json.dumps({"verdict": "OPEN", "figures": {}, "checks": {"spec": {"items": "gain_low"}}}),
])
def test_garbled_report_raises(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(path)


# PROJECT SOURCES
def test_register_table_matches_the_register_block():
    datasheet.check_register_map(datasheet.REGS_RTL)


def test_coefficient_defaults_and_scales_match_the_logic():
    text = datasheet.CTRL_RTL.read_text()
    defaults = dict(re.findall(r"localparam logic \[7:0\]\s+(ALPHA|BETA|K)_DEFAULT\s*=\s*8'd(\d+);", text))
    shifts = dict(re.findall(r"localparam logic \[23:0\]\s+(KP|KI)_DEFAULT\s*=\s*24'\(\(32'\(\w+\) << (\d+)\)", text))
    assert set(defaults) == {"ALPHA", "BETA", "K"} and set(shifts) == {"KP", "KI"}
    rows = {row[3].split()[0]: row for row in datasheet.REGISTERS if row[1] in ("COEF", "GAIN")}
    # kp and ki carry 16 fractional bits and K is K x 256, so a coefficient in units of 1/scale is
    # shifted left by 24 - log2(scale) before the division by K
    for field, name, shift in (("ALPHA", "α", "KP"), ("BETA", "β", "KI")):
        assert rows[field][4] == defaults[field]
        assert f"({name} × {2 ** (24 - int(shifts[shift]))})" in rows[field][3]
    assert rows["K"][4] == defaults["K"]


def test_register_fields_fit_sixteen_bits():
    for address, name, bits, *_ in datasheet.REGISTERS:
        for field in bits.split(", "):
            high = int(field.split(":")[0])
            assert 0 <= high <= 15, (name, bits)
    trim = [row for row in datasheet.REGISTERS if row[1] in ("MANUAL_TRIM", "READBACK1")]
    assert [(row[2], row[4]) for row in trim] == [("7:0", "128"), ("7:0, 12:8", "128, live")]


def test_ports_of_the_analog_top_and_the_logic():
    top = [port for port, *_ in datasheet.top_ports(datasheet.TOP_NETLIST)]
    assert top[:2] == ["vdd", "vss"] and "c[4:0]" in top and "tdc_q[15:0]" in top
    logic = {port: top_port for port, _, top_port, _ in datasheet.ctrl_ports(datasheet.CTRL_RTL)}
    assert logic["coarse[4:0]"] == "c[4:0]" and logic["tdc_q[15:0]"] in top
    assert logic["trim[7:0]"] == "t[7:0]"


# WHOLE DOCUMENT
def test_datasheet_from_small_reports(tmp_path):
    config = tmp_path / "amp.toml"
    config.write_text(CONFIG)
    thiquad = tmp_path / "thiquad.json"
    divider = tmp_path / "divider.json"
    thiquad.write_text(json.dumps(report()))
    divider.write_text(json.dumps(report(items=[], notes=[])))
    records = tmp_path / "long_runs.toml"
    records.write_text("[mismatch_sweep]\n")
    text = datasheet.datasheet(thiquad, divider, RUN, records, config, config)
    assert text.splitlines()[0].startswith("Generated by `make datasheet` (doc/datasheet.py) from ")
    assert f"{thiquad} and {divider}, the {RUN}" in text.splitlines()[0]
    assert "`make mismatch-sweep` has not been run yet." in text
    assert "| **not run**, absent from the report |" in text


# POWER
def power_report(tmp_path, loop=None, flow=None, divider=None, divider_swing=None):
    for bench, text in (("loop", loop), ("flow", flow), ("divider", divider), ("divider_swing", divider_swing)):
        if text is not None:
            folder = tmp_path / "spec" / bench / "tt"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    return tmp_path / "report.json"


def test_power_rows_give_the_logic_and_the_total(tmp_path):
    path = power_report(tmp_path, loop="power_mw = 11.42\n",
                        flow="logic_power_mw = 2.104\n#   clock tree: 0.5 mW, 0 registers, 0 toggling\n")
    rows, analog, logic = datasheet.power_rows(path, report(), RUN)
    assert (analog, logic) == (11.42, 2.104)
    assert rows[-1][1:3] == ("2.104 mW", "tt Liberty, 25 °C, 1.80 V")
    assert datasheet.total_text(analog, logic, RUN) == (
        f"The IP draws 13.52 mW at tt, the analog top's 11.42 mW and the logic's 2.104 mW, within the "
        f"specification's 20 mW limit ({RUN}).")
    assert "**over** the specification's 20 mW" in datasheet.total_text(18.5, 2.1, RUN)


def test_power_figures_fall_back_on_the_rows(tmp_path):
    path = power_report(tmp_path)
    figures = dict(report(), figures={"spec.power": 11.0, "spec.logic_power": 1.5})
    assert datasheet.power_rows(path, figures, RUN)[1:] == (11.0, 1.5)
    assert datasheet.total_text(None, 1.5, RUN) == (
        f"The IP's total is not known, because the {RUN} gave no figure for the analog top's power.")


def test_divider_powers_come_from_either_divider_bench(tmp_path):
    path = power_report(tmp_path, divider="power_mw = 0.1733\n", divider_swing="power_full_swing_mw = 1.3273\n")
    rows = {row[0]: row[1] for row in datasheet.power_rows(path, report(), RUN)[0]}
    assert rows["Divider, 1.2 GHz rail-to-rail square clocks, as the skew adjuster drives it"] == "1.33 mW"
    assert rows["Divider, 1.2 GHz sine clocks of 0.6 Vpp"] == "0.173 mW"
