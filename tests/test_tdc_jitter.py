import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tdc_jitter  # noqa: E402
from model import noise  # noqa: E402


def copy_sources(root):
    for name in tdc_jitter.RECORDED_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)


def test_recorded_plant_gives_the_model_benchs_jitter(tmp_path):
    fit, spectrum, run = tdc_jitter.read_record()
    assert "jitter_ps = 9.582" in run
    value, point = tdc_jitter.jitter(fit, spectrum, fit.tdc_thresholds_s, tmp_path)
    assert value * 1e12 == pytest.approx(9.582, abs=0.001)
    assert point.k_code == 83


def test_jitter_limit_is_the_rows(tmp_path):
    assert tdc_jitter.jitter_limit_ps() == 15
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "jitter_stretch"\nfigure = "model.jitter_ps"\nmax = 12\n')
    with pytest.raises(tdc_jitter.RecordError):
        tdc_jitter.jitter_limit_ps(limits)


def test_record_is_refused_once_a_recorded_block_changes(tmp_path):
    copy_sources(tmp_path)
    tdc_jitter.read_record(root=tmp_path)
    ring = tmp_path / "cells/dco_ring.sch"
    ring.write_text(ring.read_text().replace("W=", "W= ", 1))
    with pytest.raises(tdc_jitter.RecordError, match="dco_ring"):
        tdc_jitter.read_record(root=tmp_path)


def test_garbled_record_is_refused(tmp_path):
    copy_sources(tmp_path)
    record = json.loads(tdc_jitter.RECORD.read_text())
    short = dict(record, spectrum=dict(record["spectrum"], frequency_hz=record["spectrum"]["frequency_hz"][:-1]))
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(tdc_jitter.RecordError, match="do not match"):
        tdc_jitter.read_record(tmp_path / "short.json", root=tmp_path)
    (tmp_path / "bare.json").write_text(json.dumps({"run": "x", "fit": record["fit"]}))
    with pytest.raises(tdc_jitter.RecordError, match="sources, spectrum"):
        tdc_jitter.read_record(tmp_path / "bare.json", root=tmp_path)


def test_record_is_made_from_a_model_run_at_the_jitter_ratio(tmp_path):
    fit, spectrum, _ = tdc_jitter.read_record()
    fit.save(tmp_path / "fit.json")
    arrays = {f"free_{name}": spectrum.sources[name] for name in noise.SOURCES}
    np.savez(tmp_path / "phase_noise.npz", corner=fit.corner, n=24, f_dco_hz=1.2e9,
             spectrum_frequency_hz=spectrum.frequency_hz, **arrays)
    made = tdc_jitter.make_record(tmp_path, "a run")
    assert made["spectrum"]["sources"]["bias"] == pytest.approx(list(spectrum.sources["bias"]))
    assert made["fit"]["tdc_thresholds_s"] == pytest.approx(fit.tdc_thresholds_s)
    np.savez(tmp_path / "phase_noise.npz", corner=fit.corner, n=20, f_dco_hz=1.0e9,
             spectrum_frequency_hz=spectrum.frequency_hz, **arrays)
    with pytest.raises(tdc_jitter.RecordError, match="N = 20"):
        tdc_jitter.make_record(tmp_path, "a run")
