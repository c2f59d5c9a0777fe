import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cocotb"))
import run as cocotb_run  # noqa: E402

GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
FLOPS = ("$dff", "$adff", "$aldff", "$dffsr")
SEQUENTIAL = ("ff", "latch", "$sr")

# Clock gates of each module. Every register of these modules is behind one, except in thiquad_ctrl,
# whose input sampling, codes, mode and saturation registers run on clk.
GATED = {"band_search": 1, "trim_search": 1, "gain_measure": 1, "ratio_divide": 1, "gain_scale": 1, "regs": 1,
         "thiquad_ctrl": 1}
PARTLY_GATED = {"thiquad_ctrl"}


@dataclass
class Proof:
    """One clock gate of a module: its register bits, whether they provably hold with the gate off,
    and whether the gate can be off at all."""

    name: str
    bits: int
    holds: bool
    can_close: bool


def sources():
    return [Path(path) for path in cocotb_run.sources()[1:]]


def yosys(script, folder, quiet=True):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    done = subprocess.run(["yosys", *(["-q"] if quiet else []), "-s", str(script)], cwd=folder,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def solve(module, design, constraints, folder):
    """The solver's answer for the netlist under the constraints: True when it holds (or a model
    exists, without a claim to prove), False when not; anything else fails the test."""
    script = folder / f"{design.stem}.ys"
    script.write_text(f"read_json {design}\nsat -ignore_unknown_cells {constraints} {module}\n")
    status, log = yosys(script, folder, quiet=False)
    answers = {"SAT proof finished - no model found: SUCCESS!": True, "SAT proof finished - model found: FAIL!": False,
               "SAT solving finished - model found:": True, "SAT solving finished - no model found.": False}
    found = [answer for line, answer in answers.items() if line in log]
    assert status == 0 and len(found) == 1, f"the solver gave no answer for {design.name}: {log[-800:]}"
    return found[0]


def netlist(module, files, folder):
    """The module as synthesis reads it, after proc, with its clock gates flattened in and every other
    submodule a black box, as a JSON netlist."""
    stub = folder / "gate_cell.v"
    stub.write_text(f"(* blackbox *)\nmodule {GATE_CELL} (input CLK, input GATE, output GCLK);\nendmodule\n")
    boxes = " ".join(f"--blackboxed-module {path.stem}" for path in files
                     if path.stem not in (module, "clock_gate"))
    output = folder / f"{module}.json"
    script = folder / f"{module}_read.ys"
    script.write_text(f"read_verilog {stub}\n"
                      f"read_slang -D SYNTHESIS --keep-hierarchy --top {module} {boxes} "
                      + " ".join(str(path.resolve()) for path in files) + "\n"
                      f"hierarchy -top {module}\nproc\nflatten\ndelete t:$scopeinfo\nwrite_json {output}\n")
    status, log = yosys(script, folder)
    assert status == 0, f"yosys could not read {module}: {log[-800:]}"
    return json.loads(output.read_text())["modules"][module]


def prove(module, files, folder):
    """For each clock gate of the module, ask the solver for any register state and inputs in which the
    gate is off and a register behind it would take a new value on the clock."""
    folder = folder.resolve()
    design = netlist(module, files, folder)
    cells = design["cells"]
    gates = {name: cell for name, cell in cells.items() if cell["type"] == GATE_CELL}
    flops = {name: cell for name, cell in cells.items() if cell["type"] in FLOPS}
    unknown = [cell["type"] for cell in cells.values() if cell["type"].startswith("$")
               and any(kind in cell["type"] for kind in SEQUENTIAL) and cell["type"] not in FLOPS]
    assert not unknown, f"{module} holds registers of a kind the proof does not read: {unknown}"
    ungated = sum(len(cell["connections"]["Q"]) for cell in flops.values()
                  if all(cell["connections"]["CLK"] != gate["connections"]["GCLK"] for gate in gates.values()))

    # Every register becomes a free state variable, its D input the next state
    for name in flops:
        del cells[name]
    last = max(bit for net in design["netnames"].values() for bit in net["bits"] if isinstance(bit, int))
    width = "{:032b}".format
    proofs = []
    for number, (name, gate) in enumerate(sorted(gates.items())):
        behind = [cell for cell in flops.values() if cell["connections"]["CLK"] == gate["connections"]["GCLK"]]
        state = [bit for cell in behind for bit in cell["connections"]["Q"]]
        following = [bit for cell in behind for bit in cell["connections"]["D"]]
        held = last + 1 + number
        check = dict(design, cells=dict(cells), netnames=dict(design["netnames"]))
        check["cells"]["proof_compare"] = {
            "hide_name": 0, "type": "$eq",
            "parameters": {"A_SIGNED": width(0), "B_SIGNED": width(0), "A_WIDTH": width(len(state)),
                           "B_WIDTH": width(len(state)), "Y_WIDTH": width(1)},
            "attributes": {}, "port_directions": {"A": "input", "B": "input", "Y": "output"},
            "connections": {"A": following, "B": state, "Y": [held]}}
        check["netnames"]["proof_holds"] = {"hide_name": 0, "bits": [held], "attributes": {}}
        check["netnames"]["proof_enable"] = {"hide_name": 0, "bits": gate["connections"]["GATE"], "attributes": {}}
        path = folder / f"{module}_{number}.json"
        path.write_text(json.dumps({"creator": "tests/test_clock_gates.py",
                                    "modules": {module: check, GATE_CELL: {"attributes": {"blackbox": width(1)},
                                                                           "ports": {}, "cells": {}, "netnames": {}}}}))
        holds = solve(module, path, "-set proof_enable 0 -prove proof_holds 1", folder)
        can_close = solve(module, path, "-set proof_enable 0", folder)
        proofs.append(Proof(name, len(state), holds, can_close))
    return proofs, ungated


@pytest.mark.parametrize("module", sorted(GATED))
def test_gated_registers_hold_while_their_gate_is_off(module, tmp_path):
    proofs, ungated = prove(module, sources(), tmp_path)
    assert len(proofs) == GATED[module]
    if module not in PARTLY_GATED:
        assert ungated == 0, f"{module} has {ungated} register bits on the ungated clock"
    for proof in proofs:
        assert proof.bits > 0
        assert proof.can_close, f"{module}: the gate {proof.name} never turns off"
        assert proof.holds, f"{module}: a register behind {proof.name} can change with the gate off"


def test_proof_finds_a_missing_enable_term(tmp_path):
    """Deliberate test bug on a copy: band_search's gate without the cycle that clears done."""
    files = sources()
    original = ROOT / "rtl/band_search.sv"
    text = original.read_text()
    term = "(busy && advance) || done;"
    assert term in text
    copy = tmp_path / "band_search.sv"
    copy.write_text(text.replace(term, "(busy && advance);"))
    proofs, _ = prove("band_search", [copy if path.name == original.name else path for path in files], tmp_path)
    assert [proof.holds for proof in proofs] == [False]


def test_unit_bench_on_the_kit_cell(tmp_path):
    """tb_clock_gate around the kit's clock gate cell, with the cell models that the flow bench's
    gate-level simulation uses."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        assert (models / name).is_file(), f"{models / name} is missing"
    binary = tmp_path / "tb_clock_gate.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DSYNTHESIS", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                               "-I", str(ROOT / "tests/rtl"), "-s", "tb_clock_gate", "-o", str(binary),
                               str(ROOT / "tests/rtl/tb_clock_gate.sv"), str(ROOT / "rtl/clock_gate.sv"),
                               str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-800:]
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "FAIL" not in log and "PASS tb_clock_gate" in log.splitlines(), log[-800:]
