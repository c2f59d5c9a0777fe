"""Event-level plant of the Thiquad loop: the analog blocks as the control logic sees them."""

import math
import random
from dataclasses import dataclass

from model.params import COARSE_CODES, F_REF, FINE_CODES, TDC_STAGES, TRIM_CODES, TRIM_NEUTRAL, CornerFit

T_REF = 1 / F_REF
TDC_CLOCK_TO_Q_S = 150e-12       # stop edge to a settled q[15:0]
DETECTOR_TAU_S = 100e-9          # quadrature detector's RC filter
SETTLED_TAUS = 30                # bias lag treated as over after this many time constants
SUBSTEP_S = T_REF / 16           # integration step while the bias is still moving
RESOLUTION_S = 1e-15             # times closer than this are the same instant


@dataclass
class FeedbackEdge:
    time_s: float        # stop edge at the TDC and the Gray counter
    code: int            # q[15:0], bit k for stage k
    count: int           # ones in the code
    settled_s: float     # time at which q holds the code


def check_fit(fit):
    """Refuse a CornerFit that the plant cannot use."""
    if len(fit.band_low_hz) != COARSE_CODES or len(fit.band_high_hz) != COARSE_CODES:
        raise ValueError(f"{fit.corner}: the band table needs {COARSE_CODES} low and high frequencies")
    if any(not 0 < low < high for low, high in zip(fit.band_low_hz, fit.band_high_hz)):
        raise ValueError(f"{fit.corner}: every band needs 0 < low < high")
    thresholds = fit.tdc_thresholds_s
    if len(thresholds) != TDC_STAGES or any(b <= a for a, b in zip(thresholds, thresholds[1:])):
        raise ValueError(f"{fit.corner}: the TDC needs {TDC_STAGES} rising thresholds")
    if thresholds[-1] - thresholds[0] >= T_REF / 2:
        raise ValueError(f"{fit.corner}: the TDC line is longer than half a reference period")
    if not 0 < fit.divider_low_hz < fit.divider_high_hz:
        raise ValueError(f"{fit.corner}: the divider range must be 0 < low < high")
    if min(fit.bias_delay_s, fit.bias_tau_s, fit.period_jitter_s, fit.skew_step_s) < 0:
        raise ValueError(f"{fit.corner}: delays, time constants, steps and jitter cannot be negative")


class Plant:
    """DCO, dividers, TDC and quadrature detector, advanced one reference cycle at a time.

    Time is in seconds from the start of the run. The reference rises at k T_REF + ref_delay_s
    at the TDC's start input. The logic applies its codes with apply() and collects the
    feedback edges up to a time with run_until().
    """

    def __init__(self, fit: CornerFit, m=None, seed=None, jitter=True, tdc_delay_s=TDC_CLOCK_TO_Q_S,
                 detector_tau_s=DETECTOR_TAU_S):
        check_fit(fit)
        self.fit = fit
        self.m = fit.n // 2 if m is None else m
        self.random = random.Random(seed)
        self.jitter_s = fit.period_jitter_s if jitter else 0.0
        self.tdc_delay_s = tdc_delay_s
        self.detector_tau_s = detector_tau_s
        self.scale = 1.0                 # DCO frequency multiplier, for drift and offset cases
        self.time_s = 0.0
        self.cycles = 0.0                # DCO cycles counted by the dividers since the last edge
        self.wander_s = 0.0              # accumulated period jitter
        self.en, self.en_time_s = False, None
        self.coarse, self.fine, self.trim, self.chop = 16, 128, TRIM_NEUTRAL, 0
        self.filtered_skew_s = self.skew_s(TRIM_NEUTRAL)

    # DCO
    def bias(self, time_s):
        """Share of its final current that the bias delivers (0 before en plus the delay)."""
        if not self.en:
            return 0.0
        since = time_s - self.en_time_s - self.fit.bias_delay_s
        if since < 0:
            return 0.0
        if self.fit.bias_tau_s == 0:
            return 1.0
        return 1.0 - math.exp(-since / self.fit.bias_tau_s)

    def bias_integral(self, start_s, stop_s):
        """Integral of bias() over a span, in seconds."""
        if not self.en:
            return 0.0
        origin = self.en_time_s + self.fit.bias_delay_s
        start_s, stop_s = max(start_s, origin), max(stop_s, origin)
        if self.fit.bias_tau_s == 0:
            return stop_s - start_s
        tau = self.fit.bias_tau_s
        return (stop_s - start_s) - tau * (math.exp(-(start_s - origin) / tau) - math.exp(-(stop_s - origin) / tau))

    def dco_hz(self, time_s):
        return self.fit.dco_hz(self.coarse, self.fine) * self.scale * self.bias(time_s)

    def dividing(self, frequency_hz):
        return self.fit.divider_low_hz <= frequency_hz <= self.fit.divider_high_hz

    @property
    def n(self):
        return 2 * self.m

    # QUADRATURE
    def skew_s(self, trim):
        """I-to-Q skew left by a trim code; code 128 is neutral, a higher code lowers the skew."""
        return self.fit.skew_untrimmed_s + self.fit.skew_step_s * (TRIM_NEUTRAL - trim)

    def decision(self, time_s):
        """Comparator output qdec: true when the filtered skew, offset included, is above zero. With chop
        high the detector's XOR and XNOR trade places, so the output is inverted and the offset reverses
        against the signal."""
        self.settle_detector(time_s)
        chop_sign = -1.0 if self.chop else 1.0
        return (self.filtered_skew_s + chop_sign * self.fit.detector_offset_s > 0) != bool(self.chop)

    def settle_detector(self, time_s):
        if time_s < self.time_s - RESOLUTION_S:
            raise ValueError("the plant cannot go back in time")
        time_s = max(time_s, self.time_s)
        target = self.skew_s(self.trim)
        decay = math.exp(-(time_s - self.time_s) / self.detector_tau_s)
        self.filtered_skew_s = target + (self.filtered_skew_s - target) * decay

    # LOGIC INTERFACE
    def apply(self, time_s, en, coarse, fine, trim=TRIM_NEUTRAL, chop=0, m=None):
        """Codes from the logic, in force from time_s on; returns the feedback edges before it."""
        edges = self.run_until(time_s)
        for name, value, top in (("coarse", coarse, COARSE_CODES), ("fine", fine, FINE_CODES), ("trim", trim, TRIM_CODES)):
            if not 0 <= value < top:
                raise ValueError(f"{name} code {value} is out of range")
        if m is not None and not 8 <= m <= 12:
            raise ValueError(f"divider modulus {m} is out of range")
        if en and not self.en:
            self.en_time_s = time_s
        if not en:
            self.cycles = 0.0
        self.en = bool(en)
        self.coarse, self.fine, self.trim, self.chop = coarse, fine, trim, int(bool(chop))
        if m is not None:
            self.m = m
        return edges

    def run_until(self, time_s):
        """Advance the DCO and dividers to time_s; the feedback edges found on the way."""
        if time_s < self.time_s - RESOLUTION_S:
            raise ValueError("the plant cannot go back in time")
        edges = []
        while self.time_s < time_s:
            stop = time_s
            settled_from = None
            if self.en and self.fit.bias_tau_s > 0:
                settled_from = self.en_time_s + self.fit.bias_delay_s + SETTLED_TAUS * self.fit.bias_tau_s
            if self.en and settled_from is not None and self.time_s < settled_from:
                stop = min(time_s, self.time_s + SUBSTEP_S)
            self.settle_detector(stop)
            edges += self.count_span(self.time_s, stop)
            self.time_s = stop
        return edges

    def count_span(self, start_s, stop_s):
        """Divider edges in a span over which the frequency changes only through the bias lag."""
        if not self.en or stop_s <= start_s:
            return []
        if not (self.dividing(self.dco_hz(start_s)) and self.dividing(self.dco_hz(stop_s))):
            return []
        full_hz = self.fit.dco_hz(self.coarse, self.fine) * self.scale
        counted = full_hz * self.bias_integral(start_s, stop_s)
        edges = []
        while self.cycles + counted >= self.n:
            # within a short span the frequency is taken as constant to place the edge
            share = (self.n - self.cycles) / counted
            edge_s = start_s + share * (stop_s - start_s)
            counted -= self.n - self.cycles
            start_s = edge_s
            self.cycles = 0.0
            edges.append(self.feedback_edge(edge_s))
        self.cycles += counted
        return edges

    # FEEDBACK AND TDC
    def feedback_edge(self, dco_edge_s):
        if self.jitter_s:
            self.wander_s += self.random.gauss(0.0, self.jitter_s * math.sqrt(self.n))
        stop_s = dco_edge_s + self.fit.fb_delay_s + self.wander_s
        code = self.tdc_code(stop_s)
        return FeedbackEdge(stop_s, code, bin(code).count("1"), stop_s + self.tdc_delay_s)

    def tdc_code(self, stop_s):
        """The line carries the reference itself, so stage k reads high for half a period after
        the reference's rising edge has passed its threshold, and a stop more than half a period
        late samples the falling half (count 0)."""
        delay_s = stop_s - self.fit.ref_delay_s
        code = 0
        for stage, threshold_s in enumerate(self.fit.tdc_thresholds_s):
            if (delay_s - threshold_s) % T_REF < T_REF / 2:
                code |= 1 << stage
        return code

    def shift_phase(self, share):
        """Move the divider's phase by a share of a feedback cycle (a start phase)."""
        if not 0 <= share < 1:
            raise ValueError("a start phase is a share of a cycle in [0, 1)")
        self.cycles = (self.cycles + share * self.n) % self.n
