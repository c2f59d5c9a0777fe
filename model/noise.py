import os
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import spicerun  # noqa: E402

from model import timedomain  # noqa: E402
from model.params import F_REF  # noqa: E402

BAND_HZ = (100e3, 25e6)
OSCILLATOR_CELLS = ["bias", "dco_dac", "dco_ring", "splitter", "skew_adj"]
GROUPS = {"xring": "ring", "xsplit": "ring", "xskew": "ring", "xbias": "bias", "xdac": "dac"}
SOURCES = ("ring_thermal", "ring_flicker", "bias", "dac")
RAILS = {"0", "vss", "vdd", "vlogic"}

# ISF kicks. At tt, kicks of 4 fC gave each node's mean and rms ISF within 7 % of those of 2 fC.
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_PHASES = 12        # a ring node
SUPPLY_KICK_PHASES = 6  # vtop, whose sensitivity hardly moves over the cycle
KICK_SPACING = 2        # cycles for a ring node's kick to settle
SUPPLY_KICK_SPACING = 4
KICK_START_S = 8e-9
ISF_STEP_S = 4e-12
NOISE_POINTS = 24       # frozen points a cycle
FREQUENCY_TOLERANCE = 0.03
DRIFT_TOLERANCE = 0.002  # four fine steps over the kicks
BIAS_TOLERANCE_V = 0.05
NOISE_FREQUENCIES = "dec 3 1e4 3e9"


class NoiseError(RuntimeError):
    pass


# NETLIST

def statements(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def subcircuits(text):
    """Subcircuit name -> (ports, body lines), all lower case."""
    found, current = {}, None
    for line in statements(text.lower()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word:
                    break
                ports.append(word)
            current = words[1]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _instance(words):
    """Nodes and model of an instance line."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    return plain[:-1], plain[-1]


def flatten(cells, cell, prefix, mapping, devices):
    """Transistors of one instance as flattened path -> (drain, gate, source)."""
    ports, body = cells[cell]
    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes, model = _instance(words)
        names = [mapping.get(node, f"{prefix}.{node}") for node in nodes]
        path = f"{prefix}.{words[0]}"
        if model in cells:
            flatten(cells, model, path, dict(zip(cells[model][0], names)), devices)
        elif "fet" in model and len(names) >= 4:
            devices[path] = (names[0], names[1], names[2])
    return devices


def stage_nodes(devices, prefix="xring", static=("vtop", "vss", "en", "vdd", "0")):
    """Ring nodes that drive a gate and are a drain: the stage outputs."""
    inside = {path: terms for path, terms in devices.items() if path.startswith(prefix + ".")}
    gates = {gate for _, gate, _ in inside.values()}
    drains = {drain for drain, _, source in inside.values()} | {source for _, _, source in inside.values()}
    nodes = sorted((gates & drains) - set(static))
    if len(nodes) < 3:
        raise NoiseError(f"found {len(nodes)} ring stage nodes ({nodes}), a ring needs three or more")
    return nodes


def netlist_text():
    """Leaf-cell netlists as the bench includes them."""
    paths = []
    for line in spicerun.header_lines(OSCILLATOR_CELLS):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include":
            if os.environ.get("SIGNOFF_HEADER") and Path(words[1]) == Path(os.environ["SIGNOFF_HEADER"]):
                continue
            paths.append(Path(words[1]))
    text = "\n".join(path.read_text() for path in paths if path.exists())
    if ".subckt dco_ring" not in text.lower():
        raise NoiseError("the leaf-cell netlist holds no dco_ring")
    return text


# DECKS

def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def oscillator_lines(tag, coarse, fine, vdd, drivers=True):
    """One DCO (bias, DAC, ring, splitter, skew adjuster at code 128) with its code drivers and divider-input load.
    Without drivers the codes are ideal sources at the rails."""
    lines = []
    code_nets = []
    for name, value, width in (("c", coarse, 5), ("f", fine, 8), ("t", 128, 8)):
        for position, level in zip(range(width - 1, -1, -1), bits(value, width)):
            net = f"{name}{position}{tag}"
            if drivers:
                lines.append(f"xd{net} d{net} vss vss vdd vdd {net} sky130_fd_sc_hd__inv_1")
                lines.append(f"vd{net} d{net} 0 {0 if level else vdd}")
            else:
                lines.append(f"vd{net} {net} 0 {vdd if level else 0}")
            code_nets.append(net)
    coarse_nets, fine_nets, trim_nets = code_nets[:5], code_nets[5:13], code_nets[13:]
    lines += [
        f"xbias{tag} vdd vss en pbias{tag} bias",
        f"xdac{tag} vdd vss pbias{tag} {' '.join(coarse_nets + fine_nets)} vtop{tag} dco_dac",
        f"xring{tag} vtop{tag} vss en ring{tag} dco_ring",
        f"xsplit{tag} vdd vss vtop{tag} ring{tag} ck{tag} ckb{tag} splitter",
        f"xskew{tag} vdd vss ck{tag} ckb{tag} {' '.join(trim_nets)} ckt{tag} ckbt{tag} skew_adj",
    ]
    for phase in ("ckt", "ckbt"):
        for j in range(2):
            lines.append(f"xln{phase}{tag}{j} vss {phase}{tag} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2")
            lines.append(f"xlp{phase}{tag}{j} vdd {phase}{tag} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1")
    return lines


def bias_nodesets(tag, vdd, bias_nets):
    """Guide the bias away from its zero-current state, as the DCO bench does, on the nets it has."""
    guide = {"pbias": vdd - 0.6, "b": min(1.45, vdd - 0.25), "a": 0.7, "s": 0.0, "k": vdd}
    found = [f"v(pbias{tag})={guide['pbias']:.3f}"]
    found += [f"v(xbias{tag}.{net})={value:.3f}" for net, value in guide.items() if net in bias_nets and net != "pbias"]
    return ".nodeset " + " ".join(found)


def bias_internal_nets(cells):
    ports, body = cells["bias"]
    nets = set()
    for words in body:
        if words[0][0] in "xmrc":
            nets.update(_instance(words)[0] if words[0].startswith("x") else words[1:3])
    return nets - set(ports)


def _header(title):
    lines = [title, *spicerun.header_lines(OSCILLATOR_CELLS)]
    lines += spicerun.kit_cells(["sky130_fd_sc_hd__inv_1"], lines)
    return lines


def top_net(node, tag):
    """A flattened DCO node in the copy with this tag."""
    if node == "vtop":
        return f"vtop{tag}"
    if node == "xring.out":
        return f"ring{tag}"
    head, rest = node.split(".", 1)
    return f"{head}{tag}.{rest}"


def kick_schedule(nodes, period):
    """Kick times: each ring node at KICK_PHASES phases, then vtop, the phase advancing a step each kick."""
    kicks, time = [], KICK_START_S
    for node in nodes:
        phases, spacing = (SUPPLY_KICK_PHASES, SUPPLY_KICK_SPACING) if node == "vtop" else (KICK_PHASES, KICK_SPACING)
        for _ in range(phases):
            kicks.append((node, time))
            time += (spacing + 1 / phases) * period
    return kicks, time + 2 * period


def isf_deck(point, nodes, vdd, period, bias_nets=()):
    """Two identical DCOs, one kicked and one not, in one transient from the operating point."""
    lines = _header("* DCO impulse sensitivity")
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    # The codes come from ideal sources here, which moves no kick's reading by more than 0.2 % and
    # takes a quarter off the run.
    for tag in ("a", "b"):
        lines += oscillator_lines(tag, point.coarse, point.fine, vdd, drivers=False)
        lines.append(f".ic v(ring{tag})=0")
        lines.append(bias_nodesets(tag, vdd, bias_nets))
    kicks, stop = kick_schedule(nodes, period)
    current = KICK_CHARGE / KICK_WIDTH
    for index, node in enumerate(nodes):
        points = ["0 0"]
        for target, time in kicks:
            if target == node:
                points += [f"{time:.6e} 0", f"{time + 1e-12:.6e} {current:.4e}",
                           f"{time + KICK_WIDTH + 1e-12:.6e} {current:.4e}", f"{time + KICK_WIDTH + 2e-12:.6e} 0"]
        lines.append(f"ikick{index} 0 {top_net(node, 'a')} pwl({' '.join(points)})")
    probes = ["v(cka)", "v(ckb)"] + [f"v({top_net(node, 'b')})" for node in nodes] + ["v(pbiasb)"]
    # KLU takes another quarter off and gives the same waves. The frozen-point deck must keep the
    # default solver, because KLU breaks .noise.
    lines += [
        ".options method=trap reltol=1e-4 klu",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {ISF_STEP_S:g} {stop:.6e} 0 {ISF_STEP_S:g}",
        f"wrdata isf.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", kicks


@dataclass
class Sensitivity:
    nodes: list
    phases: dict          # node -> kick phases (fractions of a cycle from a ck rising edge)
    isf_s_per_c: dict     # node -> time shift of the later edges per charge into the node
    period_s: float
    voltages: np.ndarray  # frozen points x nodes, from the unkicked copy
    points: np.ndarray    # phases of the frozen points
    bias_v: float = 0.0   # pbias over the last cycle

    def at(self, node, phase):
        """Periodic linear interpolation of a node's ISF."""
        order = np.argsort(self.phases[node])
        x = np.asarray(self.phases[node])[order]
        y = np.asarray(self.isf_s_per_c[node])[order]
        return np.interp(np.mod(phase, 1.0), np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def measure_isf(time, ck_kicked, ck_reference, waves, kicks, nodes, vdd, expected_hz, points=NOISE_POINTS):
    """ISF of each node from the edge shift between the kicked and the unkicked copy.

    The unkicked DCO must run within FREQUENCY_TOLERANCE of the band table's frequency and drift
    by less than DRIFT_TOLERANCE over the kicks, or the DCO was not at its operating point.
    """
    kicked = spicerun.crossings(time, ck_kicked, vdd / 2)
    reference = spicerun.crossings(time, ck_reference, vdd / 2)
    count = min(kicked.size, reference.size)
    if count < len(kicks) + 10:
        raise NoiseError(f"only {count} DCO edges in the ISF run")
    kicked, reference = kicked[:count], reference[:count]
    if np.max(np.abs(kicked - reference)) > 0.25 * np.median(np.diff(reference)):
        raise NoiseError("the kicked DCO lost its pairing with the unkicked one")
    shift = kicked - reference
    period = float(np.median(np.diff(reference)))
    if abs(1 / (period * expected_hz) - 1) > FREQUENCY_TOLERANCE:
        raise NoiseError(f"the DCO runs at {1e-6 / period:.1f} MHz in the ISF run, the fit expects {expected_hz / 1e6:.1f}")
    during = reference[reference >= kicks[0][1]]
    first, last = np.mean(np.diff(during[:11])), np.mean(np.diff(during[-11:]))
    if abs(last / first - 1) > DRIFT_TOLERANCE:
        raise NoiseError(f"the DCO drifts by {100 * (first / last - 1):.3f} % during the kicks")

    def shift_before(moment):
        index = np.searchsorted(kicked, moment) - 1
        if index < 1:
            raise NoiseError("a kick comes before the DCO's first edges")
        return shift[index]

    ends = [time for _, time in kicks[1:]] + [reference[-1] + 0.5 * period]
    phases = {node: [] for node in nodes}
    isf = {node: [] for node in nodes}
    for (node, moment), end in zip(kicks, ends):
        delta = shift_before(end) - shift_before(moment)
        previous = reference[np.searchsorted(reference, moment) - 1]
        phases[node].append(((moment + 0.5 * KICK_WIDTH - previous) / period) % 1.0)
        isf[node].append(delta / KICK_CHARGE)

    # frozen points over one settled cycle of the unkicked copy, after the last kick has settled
    start = reference[-3]
    grid = np.arange(points) / points
    voltages = np.array([[np.interp(start + phase * period, time, wave) for wave in waves[:len(nodes)]]
                         for phase in grid])
    bias = float(np.mean(waves[len(nodes)][time >= start]))
    return Sensitivity(nodes, phases, isf, period, voltages, grid, bias)


def noise_deck(point, nodes, sensitivity, vdd, bias_nets=()):
    """The DCO frozen at each point of its cycle: stage nodes and vtop held at their voltages, and the
    output the sum of the holding currents weighted by each node's ISF at that point."""
    lines = _header("* DCO noise at frozen points of the cycle")
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    lines += oscillator_lines("", point.coarse, point.fine, vdd)
    previous = "0"
    for index, node in enumerate(nodes):
        lines.append(f"vhold{index} {top_net(node, '')} 0 dc {sensitivity.voltages[0][index]:.6f}")
        lines.append(f"hsum{index} sum{index} {previous} vhold{index} 1")
        previous = f"sum{index}"
    lines += ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
    lines.append(bias_nodesets("", vdd, bias_nets).replace(f"v(pbias)={vdd - 0.6:.3f}", f"v(pbias)={sensitivity.bias_v:.6f}"))
    lines += [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    # the bias has a zero-current state, so the operating point is checked against the transient
    for index, node in enumerate(nodes):
        lines.append(f"alter vhold{index} dc = {sensitivity.voltages[0][index]:.6f}")
    lines += ["op", "print v(pbias)", "destroy all"]
    for row, phase in enumerate(sensitivity.points):
        for index, node in enumerate(nodes):
            lines.append(f"alter vhold{index} dc = {sensitivity.voltages[row][index]:.6f}")
            lines.append(f"alter hsum{index} gain = {sensitivity.at(node, phase):.6e}")
        lines += [f"noise v({previous}) vinput {NOISE_FREQUENCIES} 1", "setplot previous",
                  f"write frozen{row}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """An ASCII raw file: the scale and every vector, by name."""
    text = Path(path).read_text()
    header, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    count = re.search(r"No\. Points:\s*(\d+)", header)
    if not names or not count or not values.strip():
        raise NoiseError(f"{path}: not an ASCII raw file")
    points = int(count[1])
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if numbers.size != points * (len(names) + 1):
        raise NoiseError(f"{path}: {numbers.size} values for {points} points of {len(names)} vectors")
    table = numbers.reshape(points, len(names) + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


# COMBINATION

def contributions(vectors):
    """Leaf noise generators: name -> (path, group, flicker, density)."""
    names = [name for name in vectors if name.startswith("onoise.")]
    inner = {name[:index] for name in names for index, letter in enumerate(name) if letter == "."}
    leaves = {}
    for name in names:
        if name in inner:
            continue
        parent = name.rsplit(".", 1)[0]
        tokens = name.split(".")
        body = tokens[2:-2] if parent in vectors else tokens[2:-1]
        if not body:
            continue
        path = ".".join(body)
        group = GROUPS.get(body[0])
        if group is None:
            continue
        leaves[name] = (path, group, name.endswith(".1overf"), np.clip(vectors[name], 0, None))
    return leaves


def device_sign(path, devices, sensitivity, phase):
    """Sign of a device's effective ISF at a phase: the ISF difference of the held nodes across its channel,
    or of the held node reached through other channels, or vtop's."""
    held = set(sensitivity.nodes)

    def isf(node):
        return sensitivity.at(node, phase) if node in held else 0.0

    terms = devices.get(path)
    if terms is None:
        return np.sign(sensitivity.at("vtop", phase)) or 1.0
    drain, _, source = terms
    value = isf(drain) - isf(source)
    if value == 0:
        reached = _nearest_held(path, devices, held)
        value = sensitivity.at(reached, phase) if reached else sensitivity.at("vtop", phase)
    return np.sign(value) or 1.0


def _nearest_held(path, devices, held):
    start = [node for node in devices[path][::2] if node not in RAILS]
    seen, queue = set(start), deque(start)
    while queue:
        node = queue.popleft()
        if node in held:
            return node
        for other, (drain, _, source) in devices.items():
            if other == path or node not in (drain, source):
                continue
            nxt = source if drain == node else drain
            if nxt not in seen and nxt not in RAILS:
                seen.add(nxt)
                queue.append(nxt)
    return None


@dataclass
class Spectrum:
    """One-sided fractional frequency noise of the free-running DCO, by source (1/Hz)."""
    frequency_hz: np.ndarray
    sources: dict
    f_dco_hz: float
    notes: dict = field(default_factory=dict)

    def density(self, source, frequency_hz):
        log_f = np.log(self.frequency_hz)
        log_s = np.log(np.maximum(self.sources[source], 1e-300))
        return np.exp(np.interp(np.log(np.asarray(frequency_hz, float)), log_f, log_s))

    def phase_density(self, source, frequency_hz):
        """Free-running time deviation, s^2/Hz."""
        frequency_hz = np.asarray(frequency_hz, float)
        return self.density(source, frequency_hz) / (2 * np.pi * frequency_hz) ** 2


def combine(frames, devices, sensitivity, f_dco):
    """Per-source fractional frequency noise from the frozen points.

    A generator's effect through the cycle adds coherently at low frequency and incoherently
    for what its noise holds near the harmonics:
        S(f) = |<s sqrt(C(x, f))>|^2 + <C(x, f_h)> - |<s sqrt(C(x, f_h))>|^2
    where C(x, f) is its output density at frozen point x, s the sign of its effective ISF and
    f_h the DCO frequency. The sign is taken as fixed through the cycle where the device
    conducts, so slow noise is not underestimated.
    """
    frequency = frames[0]["frequency"]
    high = np.argmin(np.abs(np.log(frequency / f_dco)))
    totals = {source: np.zeros_like(frequency) for source in SOURCES}
    leaves = [contributions(frame) for frame in frames]
    for name, (path, group, flicker, _) in leaves[0].items():
        if any(name not in leaf for leaf in leaves):
            raise NoiseError(f"noise generator {name} is missing from a frozen point")
        densities = np.array([leaf[name][3] for leaf in leaves])       # points x frequencies
        signs = np.array([device_sign(path, devices, sensitivity, phase) for phase in sensitivity.points])
        coherent = np.mean(signs[:, None] * np.sqrt(densities), axis=0) ** 2
        harmonics = max(np.mean(densities[:, high]) - coherent[high], 0.0)
        source = (("ring_flicker" if flicker else "ring_thermal") if group == "ring" else group)
        totals[source] += coherent + harmonics
    return Spectrum(frequency, totals, f_dco)


# Top-level nets of each cell's ports in the DCO decks, by port order
PORT_NETS = {
    "bias": ("xbias", ["vdd", "vss", "en", "pbias"]),
    "dco_dac": ("xdac", ["vdd", "vss", "pbias"] + [f"code{k}" for k in range(13)] + ["vtop"]),
    "dco_ring": ("xring", ["vtop", "vss", "en", "xring.out"]),
    "splitter": ("xsplit", ["vdd", "vss", "vtop", "xring.out", "ck", "ckb"]),
}


def oscillator_devices(cells):
    devices = {}
    for cell, (instance, nets) in PORT_NETS.items():
        if cell not in cells:
            raise NoiseError(f"the netlist has no {cell}")
        if len(cells[cell][0]) != len(nets):
            raise NoiseError(f"{cell} has {len(cells[cell][0])} ports, the DCO deck wires {len(nets)}")
        flatten(cells, cell, instance, dict(zip(cells[cell][0], nets)), devices)
    return devices


def oscillator_spectrum(point, folder, f_dco):
    """ISF transient and frozen-point .noise of the DCO at the operating point's codes."""
    folder = Path(folder)
    vdd = spicerun.corner()["vdd"]
    cells = subcircuits(netlist_text())
    devices = oscillator_devices(cells)
    bias_nets = bias_internal_nets(cells)
    nodes = stage_nodes(devices) + ["vtop"]

    period = 1 / f_dco
    deck, kicks = isf_deck(point, nodes, vdd, period, bias_nets)
    spicerun.run(deck, folder, "isf")
    time, waves = spicerun.read_wrdata(folder / "isf.txt", 3 + len(nodes))
    sensitivity = measure_isf(time, waves[0], waves[1], waves[2:], kicks, nodes, vdd, f_dco)

    log = spicerun.run(noise_deck(point, nodes, sensitivity, vdd, bias_nets), folder, "frozen")
    match = re.search(rf"(?m)^\s*v\(pbias\)\s*=\s*({spicerun.NUMBER})", log)
    found = float(match[1]) if match else None
    if found is None or abs(found - sensitivity.bias_v) > BIAS_TOLERANCE_V:
        raise NoiseError(f"the frozen DCO's pbias is {found} V, the running one's {sensitivity.bias_v:.3f} V")
    frames = [read_raw(folder / f"frozen{row}.raw") for row in range(len(sensitivity.points))]
    spectrum = combine(frames, devices, sensitivity, 1 / sensitivity.period_s)
    isf = {node: (list(sensitivity.phases[node]), list(sensitivity.isf_s_per_c[node])) for node in nodes}
    spectrum.notes.update({"nodes": nodes, "isf_period_s": sensitivity.period_s, "isf": isf})
    return spectrum


# SEEDED SEQUENCES

def synthesise(density, count, sample_rate, rng):
    """A sequence with the one-sided density (a function of frequency, 1/Hz) below sample_rate / 2."""
    if count < 16 or count & (count - 1):
        raise ValueError("the sequence length must be a power of two, 16 or more")
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    level = np.zeros_like(frequency)
    level[1:] = np.sqrt(np.asarray(density(frequency[1:]), float) * count * sample_rate / 2)
    if not np.all(np.isfinite(level)):
        raise ValueError("the density is not finite")
    spectrum = level * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)) / np.sqrt(2)
    spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


# JITTER

def time_density(errors_s, sample_rate=F_REF, segment=8192):
    """One-sided density of a time deviation sequence (s^2/Hz), Welch with a Hann window."""
    from scipy.signal import welch
    errors_s = np.asarray(errors_s, float)
    if errors_s.ndim != 1 or errors_s.size < 2 * segment or not np.all(np.isfinite(errors_s)):
        raise ValueError(f"the jitter sequence needs {2 * segment} finite samples or more")
    frequency, density = welch(errors_s - errors_s.mean(), fs=sample_rate, window="hann",
                               nperseg=segment, detrend="linear", scaling="density")
    return frequency, density


def integrate_band(frequency, density, band=BAND_HZ):
    """rms of a one-sided density over the band, trapezoidal on the given grid."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    low, high = band
    if frequency[0] > low or frequency[-1] < high - 1e-6 * high:
        raise ValueError("the density does not cover the band")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def jitter_runs(fit, point, spectrum, cycles=1 << 16, seed=1, settle=2048):
    """Time-domain runs from lock: every source together, and each on its own.

    Quantisation runs keep the RTL's TDC and sigma-delta without DCO noise; a DCO source runs with
    an unquantised TDC and modulator, so each figure is one source alone. The total keeps every
    source and the quantisers, so it is not the root sum of squares of the parts.
    """
    rng = np.random.default_rng(seed)
    length = 1 << int(np.ceil(np.log2(2 * (cycles + settle))))
    sequences = {source: synthesise(lambda f, s=source: spectrum.density(s, f), length, 2 * F_REF, rng)
                 for source in SOURCES}
    together = np.sum([sequences[source] for source in SOURCES], axis=0)
    runs = {
        "total": dict(oscillator_noise=together),
        "tdc": dict(modulator_ideal=True),
        "modulator": dict(tdc_ideal=True),
        "quantisation": {},
    }
    for source in SOURCES:
        runs[source] = dict(oscillator_noise=sequences[source], tdc_ideal=True, modulator_ideal=True)
    results = {}
    for name, options in runs.items():
        trace = timedomain.run(fit, point, cycles + settle, 0.0, **options)
        frequency, density = time_density(trace.errors_s[settle:])
        results[name] = {"jitter_s": integrate_band(frequency, density), "frequency": frequency, "density": density}
    return results
