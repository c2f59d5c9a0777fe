import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit as fitting  # noqa: E402
from model import params  # noqa: E402

LSB = 30e-12


def fake_benches(monkeypatch, band_table=True, with_fbdiv=False):
    nominal = params.nominal(n=24, lsb_s=LSB, fine_step=5e-4)
    dco = types.ModuleType("dco")
    if band_table:
        dco.band_table = lambda folder: {"low_hz": nominal.band_low_hz, "high_hz": nominal.band_high_hz,
                                         "fine_step": 5e-4, "supply_a": 1e-3}
    tdc = types.ModuleType("tdc")
    tdc.characterise = lambda folder: {"thresholds_s": nominal.tdc_thresholds_s, "lsb_s": LSB, "zero_s": 250e-12}
    monkeypatch.setitem(sys.modules, "dco", dco)
    monkeypatch.setitem(sys.modules, "tdc", tdc)
    fbdiv = types.ModuleType("fbdiv")
    if with_fbdiv:
        fbdiv.timing = lambda folder, m: {"fb_delay_ps": 310.0 + m, "ref_delay_s": 120e-12}
    monkeypatch.setitem(sys.modules, "fbdiv", fbdiv)
    for name in ("divider", "bias"):
        monkeypatch.setitem(sys.modules, name, types.ModuleType(name))


def test_fit_collects_the_benches_and_lists_placeholders(monkeypatch, tmp_path):
    fake_benches(monkeypatch)
    fit = fitting.fit_corner(tmp_path)
    assert fit.tdc_lsb_s == pytest.approx(LSB)
    assert fit.notes["fine_step"] == 5e-4
    assert fit.fb_delay_s == fitting.PLACEHOLDERS["fb_delay_s"]
    for name in ("fb_delay_s", "divider_low_hz", "bias_tau_s"):
        assert name in fit.notes["placeholders"]


def test_fit_reads_delays_in_either_unit(monkeypatch, tmp_path):
    fake_benches(monkeypatch, with_fbdiv=True)
    fit = fitting.fit_corner(tmp_path, n=20)
    assert fit.fb_delay_s == pytest.approx(320e-12)
    assert fit.ref_delay_s == pytest.approx(120e-12)
    assert "fb_delay_s" not in fit.notes["placeholders"]


def test_fit_brackets_the_divider_and_hands_the_bands_to_the_bias(monkeypatch, tmp_path):
    fake_benches(monkeypatch)
    calls = {}

    def lock_range(folder, span_hz=None):
        calls["span"] = span_hz
        return span_hz

    def startup(folder, bands=None):
        calls["bands"] = bands
        return {"delay_s": 18e-9, "tau_ns": 16.0, "tau_s": 16e-9}

    sys.modules["divider"].lock_range = lock_range
    sys.modules["divider"].LOWEST_GHZ = 0.2
    sys.modules["bias"].startup = startup
    fit = fitting.fit_corner(tmp_path)
    low, high = calls["span"]
    assert low == pytest.approx(0.2e9)
    assert high == max(max(fit.band_high_hz), 1.5e9)
    assert calls["bands"] == (fit.band_low_hz, fit.band_high_hz)
    assert (fit.divider_low_hz, fit.divider_high_hz) == (low, high)
    assert fit.bias_tau_s == pytest.approx(16e-9)
    assert "divider_low_hz" not in fit.notes["placeholders"]


def test_fit_without_a_band_table_raises(monkeypatch, tmp_path):
    fake_benches(monkeypatch, band_table=False)
    with pytest.raises(fitting.FitError):
        fitting.fit_corner(tmp_path)
    with pytest.raises(fitting.FitError):
        fitting.fit_corner(tmp_path, parts=("tdc",))


def test_garbled_results_raise():
    with pytest.raises(fitting.FitError):
        fitting._seconds({"delay": 1.0}, "delay_s")
    assert fitting._seconds({"tau_ps": 90.0}, "tau_s") == pytest.approx(90e-12)


def test_perturbed_moves_only_the_thresholds():
    fit = params.nominal(lsb_s=LSB)
    moved = fitting.perturbed(fit, [2e-12] * 16)
    assert moved.tdc_thresholds_s[3] == pytest.approx(fit.tdc_thresholds_s[3] + 2e-12)
    assert fit.tdc_thresholds_s[3] != moved.tdc_thresholds_s[3]
    assert moved.band_low_hz == fit.band_low_hz


def test_step_sensitivity_reports_every_case():
    fit = params.nominal(n=24, lsb_s=LSB, fine_step=5e-4)
    result = fitting.step_sensitivity(fit, cases=2)
    assert set(result["moves"]) == {"fine_step+", "fine_step-", "preset+", "preset-", "thresholds0", "thresholds1"}
    assert result["nominal"]["settle_s"] > 0
    assert result["worst_pct"]["settle_s"] == max(move["settle_s"] for move in result["moves"].values())
