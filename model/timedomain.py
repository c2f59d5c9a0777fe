from bisect import bisect_left
from dataclasses import dataclass, field

import numpy as np

from model import zdomain
from model.params import F_REF, FINE_CODES

T_REF = 1 / F_REF
FULL = (1 << 24) - 1
SYNC_CYCLES = 2    # Gray count through the two-flop synchroniser
FILL_CYCLES = 4    # detector baseline taken after TRACK is entered
STEP_START_S = 200e-12
STEP_OFFSETS = (0.0, 0.25, 0.5, 0.75)   # of the corner's TDC LSB
PRESET_SLOW = 0.125  # fine codes


# OPERATING POINT

def preset_codes(fit, n):
    """Coarse band whose fine range holds n x F_REF nearest its middle, and the nearest fine code."""
    target = n * F_REF
    best = None
    for coarse in range(len(fit.band_low_hz)):
        low, high = fit.band_low_hz[coarse], fit.band_high_hz[coarse]
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            continue
        if low <= target <= high:
            centre = abs((target - low) / (high - low) - 0.5)
            if best is None or centre < best[0]:
                best = (centre, coarse)
    if best is None:
        raise ValueError(f"no coarse band reaches {target / 1e6:.1f} MHz")
    coarse = best[1]
    low, high = fit.band_low_hz[coarse], fit.band_high_hz[coarse]
    fine = int(round((FINE_CODES - 1) * (target - low) / (high - low)))
    return coarse, min(max(fine, 16), FINE_CODES - 17)


def fine_step_hz(fit, coarse):
    """DCO change for one fine code: the band's average slope, the same plant that the loop bench's
    presets and the cold start use."""
    return (fit.band_high_hz[coarse] - fit.band_low_hz[coarse]) / (FINE_CODES - 1)


def loop_gain(fit, coarse, fine):
    """K: TDC LSBs of phase moved in one reference cycle by one fine code."""
    return fine_step_hz(fit, coarse) / fit.dco_hz(coarse, fine) * T_REF / fit.tdc_lsb_s


@dataclass
class Operating:
    n: int
    coarse: int
    fine: int
    k_code: int        # K x 256 in the register
    kp: int            # fine codes per LSB, 16 fractional bits
    ki: int
    k_true: float      # K of the fitted plant at this point
    f_preset_hz: float
    step_hz: float
    fraction: int = 0  # preset eighths of a fine code in the integrator
    latency: zdomain.Latency = zdomain.LATENCY

    @property
    def gains(self):
        return zdomain.normalised_gains(self.k_true, self.kp, self.ki)


def operating_point(fit, n, coarse=None, fine=None, k_code=None, kp=None, ki=None, fraction=0, latency=zdomain.LATENCY):
    """Presets and coefficients at N; K defaults to the fitted K quantised as the register holds it."""
    if coarse is None or fine is None:
        coarse, fine = preset_codes(fit, n)
    k_true = loop_gain(fit, coarse, fine)
    if k_code is None:
        k_code = zdomain.k_register(k_true)
    if kp is None or ki is None:
        kp, ki = zdomain.rtl_coefficients(k_code)
    return Operating(n, coarse, fine, k_code, kp, ki, k_true, fit.dco_hz(coarse, fine), fine_step_hz(fit, coarse),
                     fraction, latency)


def step_point(fit, n, slow=PRESET_SLOW):
    """The phase-step runs' operating point, preset as the loop bench loads it: the fine code in
    eighths, `slow` of a code below n x F_REF on the band's line, so the preset's own frequency error
    stays far below the half code that a whole code can leave."""
    coarse, _ = preset_codes(fit, n)
    low, high = fit.dco_hz(coarse, 0), fit.dco_hz(coarse, FINE_CODES - 1)
    eighths = int(np.floor(8 * ((FINE_CODES - 1) * (n * F_REF - low) / (high - low) - slow)))
    fine, fraction = divmod(eighths, 8)
    return operating_point(fit, n, coarse, fine, fraction=fraction)


# LOOP FILTER

class LoopFilter:
    """The logic's PI filter, pipeline and sigma-delta in TRACK and LOCK, one update a logic cycle
    from the edge that loads the presets.

    update(sample) takes the error of the sample that the update's edge follows and returns the
    fine code driven from that edge. Sample k reaches the code at update k + p through kp and
    from update k + i on through the integrator, with p and i the whole cycles of point.latency
    less half a cycle; the pipeline holds zero errors at the start. With real=True the arithmetic
    is in floating point, for unquantised TDC samples, and with modulate=False the code is the
    filter's output unquantised.

    load_sample, when given, is the sample registered on the edge that loads the presets, one edge
    before the first sample of the run: that edge is then the filter's first update, it drives the
    preset code, and the sample goes down the pipeline as the run's samples do. The loop bench's
    deck enters TRACK so, on a boot edge before the reference's first edge.
    """

    def __init__(self, point, real=False, modulate=True, load_sample=None):
        if not modulate and not real:
            raise ValueError("an unquantised code needs real arithmetic")
        self.point = point
        self.real, self.modulate = real, modulate
        self.proportional_delay = point.latency.proportional_delay
        self.integral_delay = point.latency.integral_delay
        self.samples = []
        self.integ = (point.fine << 16) + (point.fraction << 13)
        self.residue = 0.0 if real else 0
        if load_sample is not None:
            self.update(load_sample)

    def update(self, sample):
        point = self.point
        samples = self.samples
        samples.append(sample)
        k = len(samples) - 1
        proportional = samples[k - self.proportional_delay] if k >= self.proportional_delay else 0
        integral = samples[k + 1 - self.integral_delay] if k + 1 >= self.integral_delay else 0

        # The edges before the first sample arrives load the presets: they drive the preset code
        # and clear the residue. The modulator dithers the unclamped sum and clamps only the code,
        # so its residue keeps moving while the code sits at an end.
        if k < self.proportional_delay:
            return point.fine
        if self.real:
            total = self.integ / 65536 + point.kp * proportional / 65536
            self.integ = min(max(self.integ + point.ki * integral, 0.0), float(FULL))
            if not self.modulate:
                return min(max(total, 0.0), FINE_CODES - 1.0)
            total += self.residue
            whole = np.floor(total)
            self.residue = total - whole
            return min(max(int(whole), 0), FINE_CODES - 1)
        total = self.integ + point.kp * proportional + self.residue
        self.residue = total & 0xFFFF
        self.integ = min(max(self.integ + point.ki * integral, 0), FULL)
        return min(max(total >> 16, 0), FINE_CODES - 1)


def filter_codes(point, samples):
    """Fine codes of the logic's own arithmetic for a sequence of error samples, one an update."""
    loop_filter = LoopFilter(point)
    return [loop_filter.update(int(sample)) for sample in samples]


# RUN

@dataclass
class Trace:
    times_s: np.ndarray       # reference edges
    errors_s: np.ndarray      # continuous feedback-edge error, stop - start - zero
    counts: np.ndarray
    fine: np.ndarray          # code applied from the update after each sample
    notes: dict = field(default_factory=dict)


def tdc_error(count, difference):
    """Signed error of tdc_decode and the unwrapped detector."""
    saturated = count == 0 or count == 16
    if saturated and difference > 0:
        return -8
    if saturated and difference < 0:
        return 7
    return 7 if count == 16 else count - 8


def run(fit, point, cycles, start_error_s, oscillator_noise=None, tdc_ideal=False, modulator_ideal=False,
        load_sample=None):
    """The loop from start_at_track, one sample a reference cycle, as the RTL computes it.

    The DCO phase is tracked at the code updates, half a cycle after each reference edge. Between
    updates the frequency is constant, so the feedback edge's time follows exactly from the phase.
    The codes come from LoopFilter. oscillator_noise holds the DCO's fractional frequency
    deviation over each half reference cycle (two values a cycle). tdc_ideal replaces the TDC by
    an unquantised, unsaturated one, and modulator_ideal applies the filter's output without
    quantising it to a fine code. load_sample is the sample of the edge that loads the presets
    (LoopFilter); without it the first reference edge loads them.
    """
    if cycles < 1:
        raise ValueError("the run needs one cycle or more")
    if oscillator_noise is not None and len(oscillator_noise) < 2 * cycles:
        raise ValueError(f"the DCO noise has {len(oscillator_noise)} values, {2 * cycles} are needed")
    thresholds = sorted(float(value) for value in fit.tdc_thresholds_s)
    noise = [0.0] * (2 * cycles) if oscillator_noise is None else [float(value) for value in oscillator_noise[:2 * cycles]]
    zero = fit.tdc_zero_s
    lsb = fit.tdc_lsb_s
    half = 0.5 * T_REF
    n = point.n
    loop_filter = LoopFilter(point, real=tdc_ideal or modulator_ideal, modulate=not modulator_ideal,
                             load_sample=load_sample)

    def frequency(code):
        return point.f_preset_hz + (code - point.fine) * point.step_hz

    code = float(point.fine)
    f_now = frequency(code)

    # phase in DCO cycles at the update before reference edge 0, placed so the first error is the start error
    phase = -f_now * (half + zero + start_error_s)
    slips = []
    times, errors, counts, codes = [], [], [], []
    for k in range(cycles):

        # REFERENCE EDGE k
        phase_at_edge = phase + f_now * half * (1 + noise[2 * k])
        error = (k * n - phase_at_edge) / f_now - zero
        times.append(k * T_REF)
        errors.append(error)
        slips.append(int(round(error / T_REF)))
        wrapped = error - T_REF * slips[-1]

        # TDC AND DETECTOR
        if tdc_ideal:
            count = 8
            sample = wrapped / lsb
        else:
            count = bisect_left(thresholds, zero + wrapped)
            difference = 0 if k < FILL_CYCLES + SYNC_CYCLES else -slips[k - SYNC_CYCLES]
            sample = tdc_error(count, difference)
        counts.append(count)
        code = loop_filter.update(sample)
        codes.append(code)

        # UPDATE AT THE FALLING EDGE
        phase = phase_at_edge + f_now * half * (1 + noise[2 * k + 1])
        f_now = frequency(code)

    return Trace(np.array(times), np.array(errors), np.array(counts), np.array(codes, float))


def phase_step(fit, point, cycles=200, offsets=STEP_OFFSETS, start_s=STEP_START_S, load_sample=None):
    """The agreement runs: one from each start error of start_s plus an offset in TDC LSBs."""
    return [run(fit, point, cycles, start_s + offset * fit.tdc_lsb_s, load_sample=load_sample) for offset in offsets]
