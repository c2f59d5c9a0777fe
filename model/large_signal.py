import math
from dataclasses import dataclass

import numpy as np

# A run's fundamentals are taken over whole periods of the output, so the window must hold
# at least this many samples a period for the trapezoid sums to stay within about 0.1 %.
MIN_SAMPLES_PER_PERIOD = 16
PERIOD_TOLERANCE = 1e-6        # of one period, for "a whole number of periods"
SPLIT_TOLERANCE = 0.03         # terminal parts of a device current against the current itself


# WINDOW
def _checked(time, frequency, start, stop, *waves):
    time = np.asarray(time, float)
    arrays = [np.asarray(wave, float) for wave in waves]
    if time.ndim != 1 or time.size < 2 or any(array.shape != time.shape for array in arrays):
        raise ValueError("a waveform needs a flat time array and values of the same length")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time points must rise strictly")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the frequency must be positive and finite, not {frequency!r}")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"the window holds {periods:.6f} periods, not a whole number")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) + 1 < MIN_SAMPLES_PER_PERIOD * round(periods):
        raise ValueError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples a period in the window")

    # end points interpolated, so the sums run over exactly the window
    edges = np.array([start, stop])
    window = np.concatenate([edges[:1], time[inside], edges[1:]])
    return window, [np.concatenate([np.interp(edges[:1], time, array), array[inside], np.interp(edges[1:], time, array)])
                    for array in arrays]


# FUNDAMENTALS
def fundamental(time, values, frequency, start, stop):
    """Complex amplitude X of the component at `frequency`, so that values ~ Re(X exp(j 2 pi f t)).

    The window from start to stop must hold a whole number of periods."""
    window, (values,) = _checked(time, frequency, start, stop, values)
    kernel = np.exp(-2j * np.pi * frequency * window)
    return complex(2 * np.trapezoid(values * kernel, window) / (stop - start))


def mean(time, values, frequency, start, stop):
    """Time average over a window of whole periods of `frequency`."""
    window, (values,) = _checked(time, frequency, start, stop, values)
    return float(np.trapezoid(values, window) / (stop - start))


def driven_fundamental(time, conductance, voltage, frequency, start, stop):
    """Fundamental of the current that a voltage's movement drives through a conductance, the integral of g dv.

    It is summed from g dv/dt, whose fundamental is j omega times the current's, so the little that
    the split of a device current into terminal parts leaves over from one cycle to the next (a ramp)
    does not leak into it."""
    window, (conductance, voltage) = _checked(time, frequency, start, stop, conductance, voltage)
    omega = 2 * np.pi * frequency
    middle = (window[1:] + window[:-1]) / 2
    step = (conductance[1:] + conductance[:-1]) / 2 * np.diff(voltage)
    return complex(2 * np.sum(step * np.exp(-1j * omega * middle)) / (stop - start) / (1j * omega))


# ONE SIDE OF THE LATCH
@dataclass
class Side:
    """Fundamentals of one output node of the sensing latch, as admittances in siemens.

    Each is a current into the node per volt of the node's own fundamental V_O, but for `xcpp`,
    which is per volt of its gate's fundamental with the sign turned, since its gate falls as it
    adds current."""
    output: complex          # V_O (V)
    drain: complex           # what the node's swing draws through the pair, load and XCPP
    xcpp: complex            # XCPP current driven by its gate (the opposite node)
    load_gate: complex       # load current driven by its clocked gate
    steered: complex         # I_Da, the pair's mean current steered by the other latch
    injected: complex        # I_Db, the rest of the pair's current
    devices: complex         # all three channel currents, which the rest of the net must take
    idc: float               # mean of the pair's two currents (A)
    eta: float               # the pair's summed current at the input frequency over its mean
    gate_swing: float        # |V_Q|, half the differential fundamental at the pair's gates (V)


def split_error(current, parts):
    """Largest gap between a device current's fundamental and the sum of its terminal parts, relative."""
    scale = max(abs(current), *(abs(part) for part in parts))
    if scale == 0:
        raise ValueError("a device carries no current at the output frequency")
    return abs(current - sum(parts)) / scale


def latch_side(waves, frequency, start, stop):
    """Fundamentals of one output node from a locked run, at the output frequency `frequency`.

    `waves` maps names to arrays on one time base "time": node voltages "node", "opposite", "load_gate",
    "pair_gate" and "pair_gate_opposite"; the channel currents that the pMOS devices bring into the
    node ("xcpp", "load") and that the pair takes out of the node and the opposite node ("pair",
    "pair_opposite"), all positive; and the conductances "xcpp_gm", "xcpp_gds",
    "load_gm", "load_gds" and "pair_gds". The pMOS currents come from vdd, so each is split exactly
    into a gate part (-integral of gm dv_gate) and a drain part (-integral of gds dv_node); the split
    must add up to the current within SPLIT_TOLERANCE.
    """
    needed = ("time", "node", "opposite", "load_gate", "pair_gate", "pair_gate_opposite", "xcpp", "load", "pair",
              "pair_opposite", "xcpp_gm", "xcpp_gds", "load_gm", "load_gds", "pair_gds")
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    time = waves["time"]

    def f1(name):
        return fundamental(time, waves[name], frequency, start, stop)

    def driven(conductance, voltage):
        return -driven_fundamental(time, waves[conductance], waves[voltage], frequency, start, stop)

    output = f1("node")
    if abs(output) == 0:
        raise ValueError("the node does not swing at the output frequency")

    # PMOS DEVICES, GATE AND DRAIN PARTS
    parts = {}
    for device, gate in (("xcpp", "opposite"), ("load", "load_gate")):
        parts[device] = driven(f"{device}_gm", gate), driven(f"{device}_gds", "node")
        error = split_error(f1(device), parts[device])
        if error > SPLIT_TOLERANCE:
            raise ValueError(f"the {device} current's gate and drain parts miss it by {100 * error:.1f} %")
    pair_drain = driven("pair_gds", "node")

    # PAIR AS A MIXER
    # The pair's summed current is the tail current it steers, and s is the share that reaches this node.
    leaving, opposite = np.asarray(waves["pair"], float), np.asarray(waves["pair_opposite"], float)
    total = leaving + opposite
    if np.any(leaving < 0) or np.any(opposite < 0) or np.any(total <= 0):
        raise ValueError("the pair's currents must leave both nodes and sum to a positive tail current")
    share = leaving / total
    idc = mean(time, total, frequency, start, stop)
    steered = -idc * fundamental(time, share, frequency, start, stop)
    injected = -fundamental(time, (total - idc) * share, frequency, start, stop)
    eta = abs(fundamental(time, total, 2 * frequency, start, stop)) / idc
    gate_swing = abs(fundamental(time, (np.asarray(waves["pair_gate"], float) - waves["pair_gate_opposite"]) / 2,
                                 frequency, start, stop))
    if gate_swing == 0:
        raise ValueError("the pair's gates do not swing at the output frequency")

    xcpp_gate = f1("opposite")
    if abs(xcpp_gate) == 0:
        raise ValueError("the XCPP gate does not swing at the output frequency")
    return Side(output=output, drain=(parts["xcpp"][1] + parts["load"][1] + pair_drain) / output,
                xcpp=-parts["xcpp"][0] / xcpp_gate, load_gate=parts["load"][0] / output,
                steered=steered / output, injected=injected / output,
                devices=(f1("xcpp") + f1("load") - f1("pair")) / output, idc=idc, eta=eta, gate_swing=gate_swing)


# EFFECTIVE VALUES
@dataclass
class Effective:
    """The letter's gm1, gm5, RO, CL and eta as the running divider shows them (siemens, ohms, farads).

    Each is the mean over the two output nodes of the sensing latch:
      gm1     |I_Da| / |V_Q|: the pair's mean current Idc times the fundamental of the share s of it
              that reaches the node (the tail's mean current steered by the other latch), over half
              the differential fundamental at the pair's gates
      gm5     the part of the XCPP device's gate-driven current that is in phase with its falling gate,
              per volt of the gate's fundamental
      RO      1/RO is the part of the current that the node's own swing draws through the output
              conductances of the pair, the load and the XCPP that is in phase with the node
      eta     the pair's summed current at the input frequency over Idc (I_ac / I_dc)
      CL      the loaded node's capacitance, from port_capacitance
    `injected` is |I_Db| / |V_O|, the pair's current that the tail's swing adds, which the letter
    writes as gm1 eta / 4, and `clock_driven` adds the load's gate-driven current to it (siemens).
    `run_capacitance` is the imaginary part of the three channel currents over omega V_O: what the
    rest of the net takes in the run if it is a capacitance, a check on CL."""
    gm1: float
    gm5: float
    ro: float
    cl: float
    eta: float
    idc: float
    output_volts: float
    injected: float
    clock_driven: float
    run_capacitance: float

    @property
    def gm5_ro(self):
        return self.gm5 * self.ro

    @property
    def letter_injection(self):
        return self.gm1 * self.eta / 4


def effective_values(sides, cl, frequency):
    """Effective from the Side of each output node of the sensing latch, run at the output `frequency`."""
    if not sides:
        raise ValueError("no side of the latch to average")
    if not (isinstance(cl, (int, float)) and math.isfinite(cl) and cl > 0):
        raise ValueError(f"the node capacitance must be positive and finite, not {cl!r}")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the frequency must be positive and finite, not {frequency!r}")

    def average(values):
        return float(np.mean(values))

    conductance = -average([side.drain.real for side in sides])
    values = Effective(
        gm1=average([abs(side.steered) * abs(side.output) / side.gate_swing for side in sides]),
        gm5=average([side.xcpp.real for side in sides]),
        ro=1 / conductance if conductance > 0 else -1.0,
        cl=cl,
        eta=average([side.eta for side in sides]),
        idc=average([side.idc for side in sides]),
        output_volts=average([abs(side.output) for side in sides]),
        injected=average([abs(side.injected) for side in sides]),
        clock_driven=average([abs(side.injected + side.load_gate) for side in sides]),
        run_capacitance=average([side.devices.imag for side in sides]) / (2 * np.pi * frequency))
    bad = [name for name in ("gm1", "gm5", "ro", "eta", "injected") if not (math.isfinite(getattr(values, name)) and getattr(values, name) > 0)]
    if bad:
        raise ValueError(f"the run gives no positive {', '.join(bad)}: {values}")
    return values


# LOADED NODE
def port_capacitance(responses, frequency):
    """Capacitance of one node of the sensing latch, from the differential port responses of an AC run.

    responses[k][m] is the differential voltage of port k (the sensing latch's outputs, then the
    other latch's) for a unit differential current into port m. The admittance matrix is the inverse,
    and the sensing port's own entry, with the other latch's outputs held, is doubled to give one
    node's admittance to ground: CL is its imaginary part over omega. Returns (CL, that admittance)."""
    try:
        matrix = np.array(responses, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"port responses are not a matrix of numbers: {error}") from None
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise ValueError(f"port responses must be a finite 2 x 2 matrix, not {matrix.shape}")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the frequency must be positive and finite, not {frequency!r}")
    if abs(np.linalg.det(matrix)) <= 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise ValueError("the port responses are singular")
    admittance = 2 * np.linalg.inv(matrix)[0, 0]
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise ValueError(f"the node shows no capacitance: admittance {admittance:.4g} S")
    return float(capacitance), complex(admittance)
