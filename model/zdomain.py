import numpy as np

F_REF = 50e6
T_REF = 1 / F_REF
ALPHA = 28  # alpha x 256, the RTL's default
BETA = 13   # beta x 4096
FRACTION_BITS = 16


# COEFFICIENTS AS THE RTL SCALES THEM

def k_register(k):
    """K as the 8-bit register holds it (K x 256)."""
    if not np.isfinite(k) or k <= 0:
        raise ValueError(f"K must be positive, got {k}")
    code = int(round(k * 256))
    if not 1 <= code <= 255:
        raise ValueError(f"K = {k} does not fit the 8-bit register")
    return code


def rtl_coefficients(k_code, alpha=ALPHA, beta=BETA):
    """kp and ki in fine codes per LSB with 16 fractional bits, by the restoring division of gain_scale.

    kp = alpha / K and ki = beta / (16 K), with alpha = ALPHA / 256 and beta = BETA / 256.
    """
    if not 1 <= k_code <= 255:
        raise ValueError(f"K register {k_code} is outside 1..255")
    kp = ((alpha << 16) // k_code) & 0xFFFFFF
    ki = ((beta << 12) // k_code) & 0xFFFFFF
    return kp, ki


def normalised_gains(k_true, kp, ki):
    """Proportional and integral gain of the loop in LSB per LSB, a = K kp and b = K ki."""
    scale = 2.0 ** -FRACTION_BITS
    return k_true * kp * scale, k_true * ki * scale


# TRANSFER FUNCTIONS
#
# Phases are in TDC LSB and codes in fine codes. The code computed from sample k is applied
# half a reference cycle after the reference edge, so the feedback edge k+1 sees half a cycle
# of the old code and half of the new one:
#
#   X[k+1] = X[k] - (K/2) (d[k] + d[k-1])          plant
#   d[k]   = C(z) (X[k] - R[k])                     PI filter on the TDC error
#   C(z)   = kp + ki z^-1 / (1 - z^-1)              y uses the integrator before its update
#
# With full_cycle=True the code acts on the whole next cycle, X[k+1] = X[k] - K d[k], which
# is the textbook loop used by the tests.

def filter_response(z, kp, ki):
    return kp + ki / (z - 1)


def plant_response(z, k, full_cycle=False):
    if full_cycle:
        return k / (z - 1)
    return 0.5 * k * (1 + 1 / z) / (z - 1)


def open_loop(z, k, kp, ki, full_cycle=False):
    return plant_response(z, k, full_cycle) * filter_response(z, kp, ki)


def unit_circle(frequency_hz, f_ref=F_REF):
    return np.exp(2j * np.pi * np.asarray(frequency_hz, float) / f_ref)


def reference_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF):
    """H: reference phase (and TDC quantisation) to output phase."""
    gain = open_loop(unit_circle(frequency_hz, f_ref), k, kp, ki, full_cycle)
    return gain / (1 + gain)


def oscillator_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF):
    """1 - H: free-running DCO phase to output phase."""
    gain = open_loop(unit_circle(frequency_hz, f_ref), k, kp, ki, full_cycle)
    return 1 / (1 + gain)


def quantiser_to_output(frequency_hz, k, kp, ki, full_cycle=False, f_ref=F_REF):
    """Sigma-delta quantisation q (fine codes, code = y - (1 - z^-1) q) to output phase in LSB."""
    z = unit_circle(frequency_hz, f_ref)
    gain = open_loop(z, k, kp, ki, full_cycle)
    return plant_response(z, k, full_cycle) * (1 - 1 / z) / (1 + gain)


# BANDWIDTH AND PEAKING

def closed_loop_figures(k, kp, ki, full_cycle=False, f_ref=F_REF, points=20000):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of H.

    Raises when the loop is unstable or |H| never falls to -3 dB below the Nyquist rate.
    """
    if not (k > 0 and kp >= 0 and ki >= 0 and kp + ki > 0):
        raise ValueError("the loop needs K > 0 and a positive filter gain")
    if not stable(k, kp, ki, full_cycle):
        raise ValueError(f"the loop is unstable at K = {k}, kp = {kp}, ki = {ki}")
    frequency = np.linspace(f_ref * 1e-6, 0.5 * f_ref, points)
    magnitude = np.abs(reference_to_output(frequency, k, kp, ki, full_cycle, f_ref))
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


def characteristic_polynomial(k, kp, ki, full_cycle=False):
    """Denominator of H in powers of z, highest first."""
    # 1 + G = 0 with G = plant x filter, multiplied out over z (z - 1)^2
    if full_cycle:
        # (z - 1)^2 + K (kp (z - 1) + ki)
        return np.polymul([1, -1], [1, -1]) + np.array([0, k * kp, k * (ki - kp)])
    # z (z - 1)^2 + (K/2) (z + 1) (kp (z - 1) + ki)
    left = np.polymul([1, 0], np.polymul([1, -1], [1, -1]))
    right = 0.5 * k * np.polymul([1, 1], [kp, ki - kp])
    return left + np.concatenate([[0], right])


def stable(k, kp, ki, full_cycle=False):
    roots = np.roots(characteristic_polynomial(k, kp, ki, full_cycle))
    return bool(np.all(np.abs(roots) < 1))
