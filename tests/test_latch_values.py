import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import latch_values  # noqa: E402
import spicerun  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases/latch_roles.spice").read_text()


def names(devices):
    return sorted(device.name for device in devices)


# ROLES
def test_roles_by_nets_with_fingers_and_swapped_ends():
    ib, i = latch_values.sensing_latch(CASE)
    assert (ib.node, names(ib.xcpp), names(ib.load), names(ib.pair)) == ("ib", ["x2"], ["x0", "x1"], ["x3"])
    assert (ib.load_gate, ib.pair_gate, ib.tail) == ("gl1", "qb", "tail1")
    assert (i.node, names(i.xcpp), names(i.load), names(i.pair)) == ("i", ["x5"], ["x4"], ["x6"])
    assert (i.load_gate, i.pair_gate, i.tail) == ("gl1", "q", "tail1")


def test_continuation_lines_are_joined():
    ports, devices, others = latch_values.elements(CASE)
    assert ports == ["vdd", "vss", "ck", "ckb", "i", "ib", "q", "qb"]
    assert {device.name: device.nets for device in devices}["x6"] == ("i", "q", "tail1", "vss")
    assert ("x11", ("gt1", "bn", "vss"), "sky130_fd_pr__res_xhigh_po_0p35") in others


@pytest.mark.parametrize("line, message", [
    ("X12 ib rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "x12"),
    ("R1 ib vss 10k", "r1"),
    ("X12 ib gl1 vdd vss sky130_fd_pr__pfet_01v8 w=1 l=0.15", "x12"),
    ("X12 ib q tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "pair gate"),
])
def test_a_device_outside_the_model_fails(line, message):
    text = CASE.replace(".ends divider", f"{line}\n.ends divider")
    with pytest.raises(latch_values.RoleError, match=message):
        latch_values.sensing_latch(text)


def test_missing_role_port_or_subcircuit_fails():
    without_load = "\n".join(line for line in CASE.splitlines() if not line.startswith(("X0 ", "X1 ")))
    with pytest.raises(latch_values.RoleError, match="no load"):
        latch_values.sensing_latch(without_load)
    with pytest.raises(latch_values.RoleError, match="no port"):
        latch_values.sensing_latch(CASE.replace("i ib q qb\n", "i ib q qbar\n", 1))
    with pytest.raises(latch_values.RoleError):
        latch_values.sensing_latch(CASE.replace(".ends divider", ""))
    with pytest.raises(latch_values.RoleError):
        latch_values.sensing_latch(CASE.replace("X3 tail1", "X3 tail3"))


# BENCH DECK
DECK = """* divider bench at tt
vdivider vdd_divider 0 1.8
xdiv vdd_divider 0 ck ckb i ib q qb divider
xbuf vdd 0 i ib q qb out_i out_q fbtap outbuf
"""
PORTS = ["vdd", "vss", "ck", "ckb", "i", "ib", "q", "qb"]


def test_divider_instance_and_its_nets():
    instance, nets = latch_values.divider_instance(DECK, PORTS)
    assert instance == "xdiv"
    assert nets == {"vdd": "vdd_divider", "vss": "0", "ck": "ck", "ckb": "ckb", "i": "i", "ib": "ib", "q": "q", "qb": "qb"}


def test_divider_instance_must_be_one_with_every_port():
    with pytest.raises(latch_values.RoleError):
        latch_values.divider_instance(DECK + "xdiv2 vdd_divider 0 ck ckb i2 ib2 q2 qb2 divider\n", PORTS)
    with pytest.raises(latch_values.RoleError):
        latch_values.divider_instance(DECK.replace("xdiv", "* xdiv"), PORTS)
    with pytest.raises(latch_values.RoleError):
        latch_values.divider_instance(DECK.replace("ck ckb i", "ck i"), PORTS)


# OPERATING POINT
def test_small_signal_point_sums_fingers_and_averages_sides():
    sides = latch_values.sensing_latch(CASE)
    gm = {"x0": 70e-6, "x1": 80e-6, "x2": 1e-6, "x3": 150e-6, "x4": 140e-6, "x5": 3e-6, "x6": 130e-6}
    gds = {"x0": 5e-6, "x1": 6e-6, "x2": 1e-6, "x3": 9e-6, "x4": 10e-6, "x5": 2e-6, "x6": 8e-6}

    def vector(device, quantity):
        return f"{device.name}[{quantity}]"

    values = {f"{name}[gm]": value for name, value in gm.items()} | {f"{name}[gds]": value for name, value in gds.items()}
    point = latch_values.small_signal_point(sides, values, vector, 36e-15)
    assert point.gm1 == pytest.approx(140e-6)
    assert point.gm5 == pytest.approx(2e-6)
    assert point.ro == pytest.approx(1 / 20.5e-6)
    assert point.cl == 36e-15
    with pytest.raises(KeyError):
        latch_values.small_signal_point(sides, {name: value for name, value in values.items() if name != "x1[gds]"}, vector, 36e-15)


# AC FILE
def test_port_responses_from_an_ac_file(tmp_path):
    path = tmp_path / "waves.txt"
    row = [5e8, 1.0, 2.0, 5e8, -1.0, 0.5, 5e8, 3.0, 0.0, 5e8, 1.0, -1.0]
    np.savetxt(path, [row])
    first, second = latch_values._port_responses(path)
    assert first == pytest.approx(2.0 + 1.5j)
    assert second == pytest.approx(2.0 + 1.0j)
    np.savetxt(path, [row[:9]])
    with pytest.raises(spicerun.SimulationError):
        latch_values._port_responses(path)
    path.write_text("no data\n")
    with pytest.raises(ValueError):
        latch_values._port_responses(path)
