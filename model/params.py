"""Plant parameters of one corner, as the block benches measure them."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

F_REF = 50e6
COARSE_CODES = 32
FINE_CODES = 256
TRIM_CODES = 256
TRIM_NEUTRAL = 128
TDC_STAGES = 16


@dataclass
class CornerFit:
    corner: str
    n: int                          # feedback ratio, 2 M
    band_low_hz: list               # DCO at fine 0, one entry a coarse code
    band_high_hz: list              # DCO at fine 255
    tdc_thresholds_s: list          # stop-minus-start delay where the count steps k to k+1
    fb_delay_s: float = 0.0         # DCO edge to the TDC's stop input
    ref_delay_s: float = 0.0        # ref_in to the TDC's start input
    divider_low_hz: float = 0.6e9   # DCO range over which the divider divides by two
    divider_high_hz: float = 1.5e9
    bias_delay_s: float = 0.0       # en to the start of the DCO's rise
    bias_tau_s: float = 0.0         # time constant of the DCO's approach to its final frequency
    skew_step_s: float = 0.5e-12    # skew adjuster step, I against Q
    skew_untrimmed_s: float = 0.0   # quadrature skew at trim code 128
    detector_offset_s: float = 0.0  # comparator offset referred to skew
    period_jitter_s: float = 0.0    # white DCO period jitter, rms a cycle
    notes: dict = field(default_factory=dict)

    # DCO
    def dco_hz(self, coarse, fine):
        """DCO frequency, linear in the fine code inside a band."""
        low, high = self.band_low_hz[coarse], self.band_high_hz[coarse]
        return low + (high - low) * fine / (FINE_CODES - 1)

    def fine_step(self, coarse):
        """One fine code as a share of the band's middle frequency."""
        low, high = self.band_low_hz[coarse], self.band_high_hz[coarse]
        return (high - low) / (FINE_CODES - 1) / (0.5 * (low + high))

    # TDC
    @property
    def tdc_lsb_s(self):
        thresholds = self.tdc_thresholds_s
        return (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)

    @property
    def tdc_zero_s(self):
        """Centre of the code-8 bin, the delay that reads as zero error."""
        half = len(self.tdc_thresholds_s) // 2
        return 0.5 * (self.tdc_thresholds_s[half - 1] + self.tdc_thresholds_s[half])

    def tdc_count(self, delay_s):
        """Thermometer count for a stop-minus-start delay."""
        return sum(delay_s > threshold for threshold in self.tdc_thresholds_s)

    def loop_gain(self, coarse):
        """K: TDC LSBs of phase moved in one reference cycle by one fine code."""
        return self.fine_step(coarse) / F_REF / self.tdc_lsb_s

    # FILES
    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


def nominal(n=24, lsb_s=30e-12, fine_step=5e-4, corner="nominal"):
    """An idealised corner for tests: bands 6 % apart with 12 % of fine range each, centred on n x 50 MHz."""
    target = n * F_REF
    middles = [target * (1 + 0.06 * (coarse - 16)) for coarse in range(COARSE_CODES)]
    span = [fine_step * (FINE_CODES - 1) * middle for middle in middles]
    thresholds = [lsb_s * (k - 7.5) + 250e-12 for k in range(TDC_STAGES)]
    return CornerFit(
        corner=corner, n=n,
        band_low_hz=[middle - 0.5 * width for middle, width in zip(middles, span)],
        band_high_hz=[middle + 0.5 * width for middle, width in zip(middles, span)],
        tdc_thresholds_s=thresholds,
    )
