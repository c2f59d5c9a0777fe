import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import spicerun  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import large_signal  # noqa: E402

# Ports of the divider that the phasor model names: the sensing latch's outputs, the other
# latch's outputs and the supply. Every device is found from the nets it connects.
SENSING = ("ib", "i")
OTHER = ("qb", "q")
SUPPLY = "vdd"

# RUNNING DIVIDER
RUN_GHZ = 1.0                  # inside the locked range at every corner
AC_POINTS = 1


class RoleError(divider.MeasurementError):
    pass


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple   # drain, gate, source, body as listed

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}


def subckt_body(text, name="divider"):
    """Element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", joined)
    if not found:
        raise RoleError(f"no .subckt {name} ... .ends in the netlist")
    ports = [word.lower() for word in found[1].split() if "=" not in word]
    lines = [line.strip() for line in found[2].splitlines()]
    return ports, [line for line in lines if line and line[0] not in "*."]


def elements(text, name="divider"):
    """(ports, MOS devices, other elements as (name, nets, model)) of one subcircuit."""
    ports, lines = subckt_body(text, name)
    devices, others = [], []
    for line in lines:
        words = []
        for word in line.split():
            if "=" in word:
                break
            words.append(word.lower())
        if len(words) < 3:
            raise RoleError(f"cannot read the element line {line[:60]!r}")
        kind = words[0][0]
        if kind == "x":
            nets, model = tuple(words[1:-1]), words[-1]
        elif kind == "m":
            nets, model = tuple(words[1:5]), words[5] if len(words) > 5 else ""
        else:
            nets, model = tuple(words[1:3]), kind
        if "fet" in model:
            if len(nets) != 4:
                raise RoleError(f"{words[0]}: a MOS device needs four nets, not {' '.join(nets)}")
            devices.append(Device(words[0], model, nets))
        else:
            others.append((words[0], nets, model))
    return ports, devices, others


def is_capacitor(element):
    _, _, model = element
    return model == "c" or "cap" in model


@dataclass
class Roles:
    """Devices of one output node of the sensing latch, by their part in the phasor model."""
    node: str
    xcpp: list
    load: list
    pair: list
    load_gate: str
    pair_gate: str
    tail: str


def latch_roles(text, node, opposite, other=OTHER, supply=SUPPLY):
    """The XCPP devices, loads and pair devices whose channel ends on `node`, found by their nets.

    XCPP: pMOS from the supply with its gate on the opposite node. Load: pMOS from the supply with
    its gate on an internal net. Pair: nMOS to an internal tail net with its gate on the other
    latch. Every MOS channel and every element but a capacitor on the node must be one of these."""
    ports, devices, others = elements(text)
    missing = [port for port in (node, opposite, *other, supply) if port not in ports]
    if missing:
        raise RoleError(f"the divider has no port {', '.join(missing)}")
    stray = [element[0] for element in others if node in element[1] and not is_capacitor(element)]
    if stray:
        raise RoleError(f"{', '.join(stray)} on {node} has no part in the phasor model")

    xcpp, load, pair = [], [], []
    for device in devices:
        if node not in device.channel:
            continue
        _, gate, _, body = device.nets
        far = next(iter(device.channel - {node}), node)
        if device.kind == "p" and far == supply and body == supply and gate == opposite:
            xcpp.append(device)
        elif device.kind == "p" and far == supply and body == supply and gate not in ports:
            load.append(device)
        elif device.kind == "n" and far not in ports and gate in other:
            pair.append(device)
        else:
            raise RoleError(f"{device.name} ({device.model} {' '.join(device.nets)}) on {node} has no part in the phasor model")
    for role, found in (("XCPP", xcpp), ("load", load), ("pair", pair)):
        if not found:
            raise RoleError(f"no {role} device on {node}")

    def single(values, what):
        values = sorted(set(values))
        if len(values) != 1:
            raise RoleError(f"the {what} on {node} spans {', '.join(values)}")
        return values[0]

    return Roles(node=node, xcpp=xcpp, load=load, pair=pair,
                 load_gate=single([device.nets[1] for device in load], "load gate"),
                 pair_gate=single([device.nets[1] for device in pair], "pair gate"),
                 tail=single([(device.channel - {node}).pop() for device in pair], "tail"))


def sensing_latch(text):
    """Roles of both output nodes of the sensing latch; the two pair halves must share one tail."""
    sides = [latch_roles(text, node, opposite) for node, opposite in (SENSING, SENSING[::-1])]
    if sides[0].tail != sides[1].tail or sides[0].pair_gate == sides[1].pair_gate:
        raise RoleError(f"the pair halves on {' and '.join(SENSING)} do not form one pair")
    return sides


def divider_instance(deck, ports):
    """Instance name and the deck's nets on each divider port, from the bench deck's text."""
    found = []
    for line in deck.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == "divider":
            found.append(words)
    if len(found) != 1:
        raise RoleError(f"the bench deck holds {len(found)} divider instances, not one")
    words = found[0]
    if len(words) - 2 != len(ports):
        raise RoleError(f"{words[0]} connects {len(words) - 2} nets to the divider's {len(ports)} ports")
    return words[0].lower(), dict(zip(ports, (word.lower() for word in words[1:-1])))


# OPERATING POINT VALUES
@dataclass
class Point:
    """The letter's values from small-signal device values (siemens, ohms, farads)."""
    gm1: float
    gm5: float
    ro: float
    cl: float

    @property
    def gm5_ro(self):
        return self.gm5 * self.ro


def small_signal_point(sides, values, vector, cl):
    """gm1, gm5 and RO from operating-point values, averaged over the sides: gm1 of the pair
    devices, gm5 of the XCPP devices, RO from the gds of every device on the node."""
    gm1, gm5, conductance = [], [], []
    for side in sides:
        def total(devices, quantity):
            return sum(values[vector(device, quantity)] for device in devices)
        gm1.append(total(side.pair, "gm"))
        gm5.append(total(side.xcpp, "gm"))
        conductance.append(sum(total(devices, "gds") for devices in (side.pair, side.load, side.xcpp)))
    point = Point(gm1=float(np.mean(gm1)), gm5=float(np.mean(gm5)), ro=1 / float(np.mean(conductance)), cl=cl)
    if not all(value > 0 for value in vars(point).values()):
        raise divider.MeasurementError(f"operating point gives no positive values: {point}")
    return point


# PROBE
class Probe:
    """The divider bench at one corner with the loaded node and the running divider's values."""

    def __init__(self, folder, netlist, swing_pp=divider.SWING_DIFF_PP, run_ghz=RUN_GHZ):
        self.netlist = Path(netlist)
        self.bench = divider.Bench(folder, swing_pp=swing_pp, netlist=self.netlist)
        self.run_ghz = run_ghz
        text = self.netlist.read_text()
        ports, _, _ = elements(text)
        self.sides = sensing_latch(text)
        self.instance, self.nets = divider_instance(self.bench.deck([], None, []), ports)

    def vector(self, device, quantity):
        return f"@m.{self.instance}.{device.name}.m{device.model}[{quantity}]"

    def voltage(self, net):
        return f"v({self.nets[net]})" if net in self.nets else f"v({self.instance}.{net})"

    @property
    def output_hz(self):
        return self.run_ghz * 1e9 / 2

    # LOADED NODE
    def node_capacitance(self):
        """CL and the small-signal Point at the clocks' common mode, from one op and two AC runs.

        A unit differential current goes into the sensing latch's outputs, then into the other latch's,
        and the four differential responses give port_capacitance's matrix."""
        middle, frequency = self.bench.vdd / 2, self.output_hz
        sensing = [self.nets[name] for name in SENSING]
        other = [self.nets[name] for name in OTHER]
        sources = [f"vck cks 0 {middle}", f"vckb ckbs 0 {middle}",
                   f"iportsp 0 {sensing[0]} dc 0 ac 1", f"iportsn {sensing[1]} 0 dc 0 ac 1",
                   f"iportop 0 {other[0]} dc 0 ac 0", f"iportom {other[1]} 0 dc 0 ac 0"]
        names = sorted({self.vector(device, quantity) for side in self.sides
                        for devices in (side.pair, side.load, side.xcpp) for device in devices for quantity in ("gm", "gds")})
        record = [f"v({net})" for net in (*sensing, *other)]
        sweep = f"ac lin {AC_POINTS} {frequency:.6e} {frequency:.6e}"
        analysis = "\n".join(["op", *[f"print {name}" for name in names], sweep, "wrdata sensing.txt " + " ".join(record),
                              "alter iportsp acmag=0", "alter iportsn acmag=0", "alter iportop acmag=1", "alter iportom acmag=1",
                              sweep])
        text = self.bench.deck(sources, analysis, record)
        folder = self.bench.folder / "node"
        log = spicerun.run(text, folder, "node")
        responses = [_port_responses(folder / file) for file in ("sensing.txt", "waves.txt")]
        matrix = [[responses[column][row] for column in range(2)] for row in range(2)]
        cl, admittance = large_signal.port_capacitance(matrix, frequency)
        point = small_signal_point(self.sides, divider.device_values(log, names), self.vector, cl)
        return cl, admittance, point

    # RUNNING DIVIDER
    def running_values(self, cl):
        """Effective values from the divider dividing at run_ghz with the bench's clocks."""
        frequency = self.run_ghz * 1e9
        period = 1 / frequency
        start, stop = divider.SETTLE_CYCLES * period, (divider.SETTLE_CYCLES + divider.MEASURE_CYCLES) * period
        record = [self.voltage(net) for net in (*SENSING, *OTHER)]
        devices = {device for side in self.sides for devices in (side.pair, side.load, side.xcpp) for device in devices}
        saves = sorted({self.vector(device, quantity) for device in devices for quantity in ("id", "gm", "gds")})
        saves += sorted({self.voltage(net) for side in self.sides for net in (side.load_gate,)} - set(record))
        text = self.bench.deck(self.bench.running_clocks(frequency), f"tran {period / divider.STEPS_PER_CYCLE:.4e} {stop:.6e}",
                               record, saves=saves)
        time, columns = self.bench.simulate("running", text, len(record) + len(saves))
        column = dict(zip(record + saves, columns))

        node = {net: column[self.voltage(net)] for net in (*SENSING, *OTHER)}
        if not divider.locked(divider.differential_edges(time, node["ib"] - node["i"]),
                              divider.differential_edges(time, node["qb"] - node["q"]), period, start, stop):
            raise divider.MeasurementError(f"the divider does not divide by two at {self.run_ghz} GHz")

        def total(devices, quantity):
            return sum(column[self.vector(device, quantity)] for device in devices)

        sides = []
        for side, opposite in zip(self.sides, self.sides[::-1]):
            waves = {"time": time, "node": column[self.voltage(side.node)], "opposite": column[self.voltage(opposite.node)],
                     "load_gate": column[self.voltage(side.load_gate)],
                     "pair_gate": column[self.voltage(side.pair_gate)], "pair_gate_opposite": column[self.voltage(opposite.pair_gate)],
                     "xcpp": total(side.xcpp, "id"), "load": total(side.load, "id"), "pair": total(side.pair, "id"),
                     "pair_opposite": total(opposite.pair, "id"), "xcpp_gm": total(side.xcpp, "gm"),
                     "xcpp_gds": total(side.xcpp, "gds"), "load_gm": total(side.load, "gm"),
                     "load_gds": total(side.load, "gds"), "pair_gds": total(side.pair, "gds")}
            sides.append(large_signal.latch_side(waves, frequency / 2, start, stop))
        return large_signal.effective_values(sides, cl, frequency / 2), sides


def _port_responses(path):
    """Differential responses (first port, second port) from an AC wrdata file of four node voltages."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (AC_POINTS, 12):
        raise spicerun.SimulationError(f"{path}: expected {AC_POINTS} rows of 12 columns, found {data.shape}")
    voltage = [data[0, 3 * k + 1] + 1j * data[0, 3 * k + 2] for k in range(4)]
    return voltage[0] - voltage[1], voltage[2] - voltage[3]


def main():
    import argparse
    import os
    import time

    import divider_lr

    parser = argparse.ArgumentParser(description="The phasor model's values of the divider at one corner, swing and frequency")
    parser.add_argument("netlist", help="divider netlist, schematic or extracted")
    parser.add_argument("--corner", default="tt", help=f"corner of {divider_lr.LIMITS.name}")
    parser.add_argument("--swing", type=float, default=divider.SWING_DIFF_PP, help="differential clock swing (Vpp)")
    parser.add_argument("--ghz", type=float, default=RUN_GHZ, help="input frequency of the running divider")
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build/latch-values"))
    args = parser.parse_args()
    started = time.process_time()

    settings = divider_lr.corner_settings(args.corner)
    divider_lr.enter_corner(settings)
    folder = Path(args.folder) / f"{args.corner}_{args.swing:.3f}vpp_{args.ghz:.3f}ghz"
    probe = Probe(folder, Path(args.netlist).resolve(), swing_pp=args.swing, run_ghz=args.ghz)
    cl, admittance, point = probe.node_capacitance()
    values, _ = probe.running_values(cl)
    print(f"netlist = {divider_lr.checked_netlist(args.netlist)}")
    print(f"cl_ff = {cl * 1e15:.2f}")
    print(f"node_conductance_us = {admittance.real * 1e6:.1f}")
    print(f"run_cl_ff = {values.run_capacitance * 1e15:.2f}")
    for name, found in (("large", values), ("small", point)):
        print(f"{name}_gm1_us = {found.gm1 * 1e6:.1f}")
        print(f"{name}_gm5_us = {found.gm5 * 1e6:.2f}")
        print(f"{name}_ro_kohm = {found.ro / 1e3:.2f}")
    print(f"eta = {values.eta:.3f}")
    print(f"idc_ua = {values.idc * 1e6:.1f}")
    print(f"output_v = {values.output_volts:.3f}")
    print(f"injected_us = {values.injected * 1e6:.1f}")
    print(f"clock_driven_us = {values.clock_driven * 1e6:.1f}")
    print(f"needed_us = {divider_lr.needed_injection(values, args.ghz * 1e9) * 1e6:.1f}")
    tip = divider_lr.least_swing(values, values.injected, args.swing)
    if tip is None:
        print("large-signal values are in SOM: no least swing")
    else:
        print(f"least_vpp = {tip[0]:.3f}")
        print(f"least_vpp_input_ghz = {tip[1] / 1e9:.3f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"latch values failed: {error}", file=sys.stderr)
        sys.exit(1)
