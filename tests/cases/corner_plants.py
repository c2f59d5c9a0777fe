"""Typed-in plants for the logic's test cases, shaped like the corners but not measured by any bench.

The DCO follows f = f_op (I / I_op)^0.8, where I = I_base + coarse I_coarse + fine, in units of
one fine-code current, and band 0 starts at low_end (400 MHz unless changed). One fine code is
then a share s = 0.8 / I_op of the frequency at the operating point, and K = s T_ref / LSB. The
coarse current is not exactly 128 fine codes, so the coarse step differs from the register's
preset.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.params import COARSE_CODES, FINE_CODES, TDC_STAGES, CornerFit  # noqa: E402

EXPONENT = 0.8
F_OP = 1.2e9

CORNERS = {
    #        s at F_OP  LSB      I_coarse  divider top  bias delay, tau   jitter   skew step, untrimmed, offset
    "tt":   dict(share=5.0e-4, lsb=30e-12, coarse=120, divider_high=1.5e9, bias=(100e-9, 100e-9),
                 jitter=0.3e-12, skew=(0.5e-12, 12e-12, 2e-12)),
    "ss":   dict(share=4.0e-4, lsb=45e-12, coarse=135, divider_high=1.3e9, bias=(150e-9, 140e-9),
                 jitter=0.4e-12, skew=(0.6e-12, -20e-12, -3e-12)),
    "ff":   dict(share=6.0e-4, lsb=18e-12, coarse=112, divider_high=1.5e9, bias=(80e-9, 80e-9),
                 jitter=0.25e-12, skew=(0.4e-12, 35e-12, 1.5e-12)),
    # loop gains at the ends that the design review used
    "k010": dict(share=2.25e-4, lsb=45e-12, coarse=128, divider_high=1.5e9, bias=(100e-9, 100e-9),
                 jitter=0.3e-12, skew=(0.5e-12, 5e-12, 1e-12)),
    "k062": dict(share=5.58e-4, lsb=18e-12, coarse=110, divider_high=1.5e9, bias=(100e-9, 100e-9),
                 jitter=0.3e-12, skew=(0.5e-12, -5e-12, 1e-12)),
    # the largest gain the benches measured: ff at N = 16, where the lowest band's fine step is largest
    "k111": dict(share=1.332e-3, lsb=24e-12, coarse=112, divider_high=1.5e9, bias=(80e-9, 80e-9),
                 jitter=0.25e-12, skew=(0.4e-12, 35e-12, 1.5e-12)),
}


def corner_plant(name, n=24, **changes):
    """The CornerFit of a typed-in plant; keyword changes override its typed values."""
    typed = dict(CORNERS[name], **changes)
    current_op = EXPONENT / typed["share"]
    base = current_op * (typed.get("low_end", 400e6) / F_OP) ** (1 / EXPONENT)

    def frequency(coarse, fine):
        return F_OP * ((base + coarse * typed["coarse"] + fine) / current_op) ** EXPONENT

    lsb = typed["lsb"]
    step, untrimmed, offset = typed["skew"]
    delay, tau = typed["bias"]
    return CornerFit(
        corner=name, n=n,
        band_low_hz=[frequency(coarse, 0) for coarse in range(COARSE_CODES)],
        band_high_hz=[frequency(coarse, FINE_CODES - 1) for coarse in range(COARSE_CODES)],
        tdc_thresholds_s=[250e-12 + lsb * (k - 7.5) for k in range(TDC_STAGES)],
        ref_delay_s=100e-12,
        divider_high_hz=typed["divider_high"],
        bias_delay_s=delay, bias_tau_s=tau,
        skew_step_s=step, skew_untrimmed_s=untrimmed, detector_offset_s=offset,
        period_jitter_s=typed["jitter"],
        notes={"source": "typed-in test plant (tests/cases/corner_plants.py), not a bench result"},
    )

