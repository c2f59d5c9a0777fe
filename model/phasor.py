import math
from dataclasses import dataclass

# The equations follow "A 6.5 x 7 um2 0.98-to-1.5 mW Nonself-Oscillation-Mode Frequency
# Divider-by-2 ..." (IEEE Solid-State Circuits Letters, 2019), Section III. Conductances are
# in siemens, RO in ohms and CL in farads. The tank runs at the output frequency, so every
# edge below is an output frequency, half of the input clock's.

ETA_MAX = 2.0  # the fundamental of a non-negative tail current is at most twice its mean


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, not {value!r}")


def _injection(eta):
    _positive(eta=eta)
    if eta > ETA_MAX:
        raise ValueError(f"eta = {eta} is above {ETA_MAX}, beyond any non-negative tail current")


def injection_radius(gm1, eta):
    """The letter's injected current I_Db per volt of output, gm1 eta / 4, the radius of its circle."""
    _positive(gm1=gm1)
    _injection(eta)
    return gm1 * eta / 4


def _radius(gm1, gm5, radius):
    _positive(gm1=gm1, gm5=gm5, radius=radius)
    if radius >= math.hypot(gm5, gm1):
        raise ValueError(f"an injection of {radius:.4g} S/V reaches the origin, beyond the letter's analysis")
    return radius


# ANGLES AND FREE-RUNNING FREQUENCY
def alpha0(gm1, gm5):
    """Phase of the latch current against its output with no injection, in radians."""
    _positive(gm1=gm1, gm5=gm5)
    return math.atan(gm1 / gm5)


def theta_max(gm1, gm5, eta):
    """Largest extra phase that the injected current can add, in radians."""
    return _theta(gm1, gm5, injection_radius(gm1, eta))


def _theta(gm1, gm5, radius):
    return math.asin(_radius(gm1, gm5, radius) / math.hypot(gm5, gm1))


def f_osc(gm1, gm5, ro, cl):
    """Free-running frequency once gm5 RO is above one (SOM)."""
    _positive(gm1=gm1, gm5=gm5, ro=ro, cl=cl)
    return gm1 / (2 * math.pi * gm5 * ro * cl)


def nsom(gm5, ro):
    """True when the cross-coupled pair cannot sustain an oscillation on its own."""
    _positive(gm5=gm5, ro=ro)
    return gm5 * ro < 1


# LOCKING EDGES
def phase_limits(gm1, gm5, ro, cl, eta):
    """f_PL and f_PH of equation (2). f_PH is infinite once alpha0 + theta_max reaches 90 degrees."""
    return _phase_limits(gm1, gm5, ro, cl, injection_radius(gm1, eta))


def _phase_limits(gm1, gm5, ro, cl, radius):
    _positive(ro=ro, cl=cl)
    alpha, theta = alpha0(gm1, gm5), _theta(gm1, gm5, radius)
    scale = 2 * math.pi * ro * cl
    low = math.tan(alpha - theta) / scale
    high = math.inf if alpha + theta >= math.pi / 2 else math.tan(alpha + theta) / scale
    return low, high


def amplitude_limits(gm1, gm5, ro, cl, eta):
    """f_AL and f_AH of equation (1), or None where the tank's admittance line misses the circle.

    The letter's text calls these the amplitude-limited edges, although its typeset equation (1)
    carries the subscripts PL and PH."""
    return _amplitude_limits(gm1, gm5, ro, cl, injection_radius(gm1, eta))


def _amplitude_limits(gm1, gm5, ro, cl, radius):
    _positive(gm1=gm1, gm5=gm5, ro=ro, cl=cl, radius=radius)
    radius_squared = radius ** 2 - (gm5 - 1 / ro) ** 2
    if radius_squared < 0:
        return None
    half_width = math.sqrt(radius_squared)
    return (gm1 - half_width) / (2 * math.pi * cl), (gm1 + half_width) / (2 * math.pi * cl)


def tangent_projections(gm1, gm5, eta):
    """I_a and I_b: real parts of the upper and lower tangent points P_H and P_L, per volt of output."""
    return _tangent_projections(gm1, gm5, injection_radius(gm1, eta))


def _tangent_projections(gm1, gm5, radius):
    alpha, theta = alpha0(gm1, gm5), _theta(gm1, gm5, radius)
    tangent = math.sqrt((gm5 ** 2 + gm1 ** 2) - radius ** 2)
    return tangent * math.cos(alpha + theta), tangent * math.cos(alpha - theta)


def v_ck_min(idc, gm1, gm5, gmb, ro):
    """Least peak-to-peak swing at the tail's gate for the flat part of the sensitivity curve (NSOM only)."""
    _positive(idc=idc, gm1=gm1, gmb=gmb)
    if not nsom(gm5, ro):
        raise ValueError(f"gm5 RO = {gm5 * ro:.3g}: the minimum swing is defined in NSOM only")
    return 8 * idc * (1 - gm5 * ro) / (gm1 * gmb * ro)


def injection_ratio(gmb, idc, v_ck_pp):
    """eta = Iac / Idc for a peak-to-peak swing v_ck_pp at the tail's gate."""
    _positive(gmb=gmb, idc=idc, v_ck_pp=v_ck_pp)
    eta = gmb * v_ck_pp / (2 * idc)
    _injection(eta)
    return eta


@dataclass
class LockingRange:
    low_hz: float
    high_hz: float
    case: str  # "PL-PH" (SOM), "PL-AH" (hybrid NSOM) or "AL-AH" (NSOM)

    @property
    def input_low_hz(self):
        return 2 * self.low_hz

    @property
    def input_high_hz(self):
        return 2 * self.high_hz


def locking_range(gm1, gm5, ro, cl, eta):
    """The range that the tank's conductance 1/RO selects among the three cases of the letter."""
    return range_for_injection(gm1, gm5, ro, cl, injection_radius(gm1, eta))


def range_for_injection(gm1, gm5, ro, cl, radius):
    """locking_range with the injected current per volt of output given as it is measured, in siemens,
    in place of the letter's gm1 eta / 4."""
    _positive(ro=ro)
    conductance = 1 / ro
    projection_high, projection_low = _tangent_projections(gm1, gm5, radius)
    f_pl, f_ph = _phase_limits(gm1, gm5, ro, cl, radius)
    amplitude = _amplitude_limits(gm1, gm5, ro, cl, radius)
    if conductance < projection_high:
        return LockingRange(f_pl, f_ph, "PL-PH")
    if amplitude is None:
        raise ValueError("no locking range: the injected current cannot meet the tank's loss")
    f_al, f_ah = amplitude
    if conductance <= projection_low:
        return LockingRange(f_pl, f_ah, "PL-AH")
    return LockingRange(f_al, f_ah, "AL-AH")


def least_injection(gm1, gm5, ro, cl):
    """(injection in S/V, output Hz) where the amplitude window of an NSOM latch first opens: the
    circle's radius reaches |gm5 - 1/RO| at omega CL = gm1. None in SOM, which has no such tip."""
    _positive(gm1=gm1, cl=cl)
    if not nsom(gm5, ro):
        return None
    return 1 / ro - gm5, gm1 / (2 * math.pi * cl)


# KIT DEVICES AT A CORNER
@dataclass
class SmallSignal:
    gm1: float  # one input-pair device
    gm5: float  # one XCPP device
    gmb: float  # tail
    idc: float  # tail current
    ro: float   # one output node to ground, XCPP gm excluded
    cl: float   # one output node to ground

    @property
    def gm5_ro(self):
        _positive(gm5=self.gm5, ro=self.ro)
        return self.gm5 * self.ro


def predict(point, v_ck_pp):
    """Locking range predicted from small-signal values of the kit devices at the latch's sensing bias."""
    eta = injection_ratio(point.gmb, point.idc, v_ck_pp)
    return locking_range(point.gm1, point.gm5, point.ro, point.cl, eta)


def small_signal(devices, cl):
    """SmallSignal from ngspice operating-point values of one latch half.

    `devices` maps "pair", "xcpp", "load" and "tail" to dicts with the BSIM keys gm, gds and
    (for the tail) id. The output node sees the drain conductances of the pair device, the
    load and the XCPP device.
    """
    try:
        pair, xcpp, load, tail = (devices[name] for name in ("pair", "xcpp", "load", "tail"))
        conductance = pair["gds"] + xcpp["gds"] + load["gds"]
        point = SmallSignal(gm1=pair["gm"], gm5=xcpp["gm"], gmb=tail["gm"], idc=abs(tail["id"]),
                            ro=1 / conductance if conductance > 0 else -1.0, cl=cl)
    except (KeyError, TypeError) as error:
        raise ValueError(f"incomplete operating point: {error}") from error
    _positive(**vars(point))
    return point
