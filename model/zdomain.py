from dataclasses import dataclass

import numpy as np

F_REF = 50e6
T_REF = 1 / F_REF
ALPHA = 22  # alpha x 256, the RTL's default
BETA = 15   # beta x 8192
FRACTION_BITS = 16
K_REGISTER_TOP = 255
BANDWIDTH_LIMITS_HZ = (0.7e6, 2.0e6)
PEAKING_LIMIT_DB = 2.0


# LATENCY

@dataclass(frozen=True)
class Latency:
    """Reference cycles from the reference edge of a TDC sample to the DCO, on each path.

    The logic clock is the inverted reference, so every code change lands half a cycle after a
    reference edge, and each latency is a whole number of cycles plus one half. The integrator is
    a register, so its path is at least one cycle longer than that of a combinational sum.
    """
    proportional: float = 1.5
    integral: float = 3.5

    def __post_init__(self):
        for name, value, least in (("proportional", self.proportional, 0.5), ("integral", self.integral, 1.5)):
            if value < least or (value - 0.5) != int(value - 0.5):
                raise ValueError(f"the {name} latency must be {least} cycles or more in whole steps, got {value}")

    @property
    def proportional_delay(self):
        """Whole cycles from the update half a cycle after a sample's reference edge to the update
        that its proportional term reaches."""
        return int(self.proportional - 0.5)

    @property
    def integral_delay(self):
        return int(self.integral - 0.5)


LATENCY = Latency()
HALF_CYCLE = Latency(0.5, 1.5)   # the unpipelined logic, its code register fed straight from the TDC


# COEFFICIENTS AS THE RTL SCALES THEM

def k_register(k, clamp=False):
    """K as the 8-bit register holds it (K x 256). With clamp, a K beyond the register is held at
    its end as GAIN holds it."""
    if not np.isfinite(k) or k <= 0:
        raise ValueError(f"K must be positive, got {k}")
    code = int(round(k * 256))
    if clamp:
        return min(max(code, 1), K_REGISTER_TOP)
    if not 1 <= code <= K_REGISTER_TOP:
        raise ValueError(f"K = {k} does not fit the 8-bit register")
    return code


def rtl_coefficients(k_code, alpha=ALPHA, beta=BETA):
    """kp and ki in fine codes per LSB with 16 fractional bits, by the restoring division of gain_scale.

    kp = alpha / K and ki = beta / K, with alpha = ALPHA / 256 and beta = BETA / 8192.
    """
    if not 1 <= k_code <= K_REGISTER_TOP:
        raise ValueError(f"K register {k_code} is outside 1..{K_REGISTER_TOP}")
    kp = ((alpha << 16) // k_code) & 0xFFFFFF
    ki = ((beta << 11) // k_code) & 0xFFFFFF
    return kp, ki


def normalised_gains(k_true, kp, ki):
    """Proportional and integral gain of the loop in LSB per LSB, a = K kp and b = K ki."""
    scale = 2.0 ** -FRACTION_BITS
    return k_true * kp * scale, k_true * ki * scale


# TRANSFER FUNCTIONS
#
# Phases are in TDC LSB and codes in fine codes. A code applied half a cycle after a reference
# edge leaves the feedback edge k+1 half a cycle of the old code and half of the new one:
#
#   X[k+1] = X[k] - (K/2) (d[k] + d[k-1])                    plant
#   d[k]   = C(z) (X[k] - R[k])                               PI filter on the TDC error
#   C(z)   = kp z^-p + ki z^-i / (1 - z^-1)                    p, i: the latencies less half a cycle
#
# d[k] is the code applied half a cycle after reference edge k. With full_cycle=True the code acts
# on the whole next cycle, X[k+1] = X[k] - K d[k], which is the textbook loop used by the tests.

def filter_response(z, kp, ki, latency=LATENCY):
    z = np.asarray(z, complex)
    return kp * z ** -latency.proportional_delay + ki * z ** -latency.integral_delay / (1 - 1 / z)


def plant_response(z, k, full_cycle=False):
    if full_cycle:
        return k / (z - 1)
    return 0.5 * k * (1 + 1 / z) / (z - 1)


def open_loop(z, k, kp, ki, full_cycle=False, latency=LATENCY):
    return plant_response(z, k, full_cycle) * filter_response(z, kp, ki, latency)


def unit_circle(frequency_hz, f_ref=F_REF):
    return np.exp(2j * np.pi * np.asarray(frequency_hz, float) / f_ref)


def reference_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF, latency=LATENCY):
    """H: reference phase (and TDC quantisation) to output phase."""
    gain = open_loop(unit_circle(frequency_hz, f_ref), k, kp, ki, full_cycle, latency)
    return gain / (1 + gain)


def oscillator_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF, latency=LATENCY):
    """1 - H: free-running DCO phase to output phase."""
    gain = open_loop(unit_circle(frequency_hz, f_ref), k, kp, ki, full_cycle, latency)
    return 1 / (1 + gain)


def quantiser_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF, latency=LATENCY):
    """Sigma-delta quantisation q (fine codes, code = y - (1 - z^-1) q) to output phase in LSB."""
    z = unit_circle(frequency_hz, f_ref)
    gain = open_loop(z, k, kp, ki, full_cycle, latency)
    return plant_response(z, k, full_cycle) * (1 - 1 / z) / (1 + gain)


# BANDWIDTH AND PEAKING

def closed_loop_figures(k, kp, ki, full_cycle=False, f_ref=F_REF, points=20000, latency=LATENCY):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of H.

    Raises when the loop is unstable or |H| never falls to -3 dB below the Nyquist rate.
    """
    if not (k > 0 and kp >= 0 and ki >= 0 and kp + ki > 0):
        raise ValueError("the loop needs K > 0 and a positive filter gain")
    if not stable(k, kp, ki, full_cycle, latency):
        raise ValueError(f"the loop is unstable at K = {k}, kp = {kp}, ki = {ki}")
    frequency = np.linspace(f_ref * 1e-6, 0.5 * f_ref, points)
    magnitude = np.abs(reference_to_output(frequency, k, kp, ki, full_cycle, f_ref, latency))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to the Nyquist rate")
    first = below[0]
    level = 1 / np.sqrt(2)
    f0, f1 = frequency[first - 1], frequency[first]
    m0, m1 = magnitude[first - 1], magnitude[first]
    bandwidth = f0 + (level - m0) * (f1 - f0) / (m1 - m0)
    peaking = 20 * np.log10(max(magnitude.max(), 1.0))
    return bandwidth, peaking


def characteristic_polynomial(k, kp, ki, full_cycle=False, latency=LATENCY):
    """Denominator of H in powers of z, highest first."""
    # 1 + G = 0 multiplied out over z (z - 1)^2 z^m, with m the longer of the two filter delays
    p, i = latency.proportional_delay, latency.integral_delay
    m = max(p, i - 1)
    filter_part = np.polyadd(np.polymul([kp], np.polymul([1, -1], _power(m - p))), ki * _power(m + 1 - i))
    if full_cycle:
        left = np.polymul(_power(m), np.polymul([1, -1], [1, -1]))
        right = k * filter_part
    else:
        left = np.polymul(_power(m + 1), np.polymul([1, -1], [1, -1]))
        right = 0.5 * k * np.polymul([1, 1], filter_part)
    return np.polyadd(left, right)


def _power(n):
    """z^n as a coefficient list."""
    return np.concatenate([[1.0], np.zeros(n)])


def stable(k, kp, ki, full_cycle=False, latency=LATENCY):
    roots = np.roots(characteristic_polynomial(k, kp, ki, full_cycle, latency))
    return bool(np.all(np.abs(roots) < 1))


# GAIN ERROR
#
# GAIN measures K and the RTL scales kp and ki by its reciprocal, so a K read 40 % low (an error of
# -40 %) leaves the loop with 1/0.6 of its design gain.

def figures_with_k_error(k_true, error, alpha=ALPHA, beta=BETA, latency=LATENCY):
    """Bandwidth (Hz) and peaking (dB) when GAIN reads K_true (1 + error), held in the register."""
    kp, ki = rtl_coefficients(k_register(k_true * (1 + error), clamp=True), alpha, beta)
    return closed_loop_figures(k_true, kp * 2.0 ** -FRACTION_BITS, ki * 2.0 ** -FRACTION_BITS, latency=latency)


def rows_hold(bandwidth, peaking):
    low, high = BANDWIDTH_LIMITS_HZ
    return low <= bandwidth <= high and peaking <= PEAKING_LIMIT_DB


def tolerated_k_error(k_true, alpha=ALPHA, beta=BETA, latency=LATENCY, step=0.005, widest=0.9):
    """The GAIN errors, low and high, out to which bandwidth and peaking stay inside their limits,
    scanned outwards from zero in steps of `step`. Raises when the rows fail with no error at all."""

    def holds(error):
        try:
            return rows_hold(*figures_with_k_error(k_true, error, alpha, beta, latency))
        except ValueError:
            return False

    if not holds(0.0):
        raise ValueError(f"bandwidth or peaking is out of its limits at K = {k_true} with no gain error")
    ends = []
    for sign in (-1, 1):
        count = 0
        while (count + 1) * step <= widest + 1e-12 and holds(sign * (count + 1) * step):
            count += 1
        ends.append(round(sign * count * step, 9))
    return tuple(ends)
