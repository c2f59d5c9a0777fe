#!/usr/bin/env python3
import argparse
import dataclasses
import hashlib
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402
from model import coldstart, noise, timedomain  # noqa: E402
from model.params import CornerFit  # noqa: E402

RECORD = ROOT / "tests/cases/model_plant_tt.json"
LIMITS = ROOT / "signoff/thiquad.limits.toml"
RATIO = model_bench.JITTER_RATIO
# Everything the record stands for but the TDC: the DCO and its noise, the divider and its drawn
# layout, the bias start-up
RECORDED_SOURCES = ["cells/bias.sch", "cells/dco_dac.sch", "cells/dco_ring.sch", "cells/splitter.sch",
                    "cells/skew_adj.sch", "cells/divider.sch", "cells/outbuf.sch", "layout/divider.tcl"]


class RecordError(RuntimeError):
    pass


# RECORD
def source_digests(paths=RECORDED_SOURCES, root=ROOT):
    return {path: hashlib.sha256((root / path).read_bytes()).hexdigest() for path in paths}


def make_record(folder, run):
    """The plant and the DCO noise that a model bench run left in its folder (fit.json, phase_noise.npz)."""
    folder = Path(folder)
    fit = CornerFit.load(folder / "fit.json")
    found = np.load(folder / "phase_noise.npz")
    if int(found["n"]) != RATIO or str(found["corner"]) != fit.corner:
        raise RecordError(f"{folder}: the noise is at N = {int(found['n'])}, {found['corner']}; "
                          f"N = {RATIO}, {fit.corner} wanted")
    spectrum = {"frequency_hz": found["spectrum_frequency_hz"].tolist(), "f_dco_hz": float(found["f_dco_hz"]),
                "sources": {source: found[f"free_{source}"].tolist() for source in noise.SOURCES}}
    return {"run": run, "sources": source_digests(), "fit": dataclasses.asdict(fit), "spectrum": spectrum}


def read_record(path=RECORD, root=ROOT):
    """The record's fit and spectrum, refused if a recorded block's source has changed since."""
    record = json.loads(Path(path).read_text())
    missing = [key for key in ("run", "sources", "fit", "spectrum") if key not in record]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    changed = [name for name, digest in record["sources"].items()
               if hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    if changed or set(record["sources"]) != set(RECORDED_SOURCES):
        raise RecordError(f"{path} was made from other sources ({', '.join(changed) or 'another list'}); "
                          "make it again from a model bench run at tt")
    spectrum = record["spectrum"]
    if set(spectrum["sources"]) != set(noise.SOURCES):
        raise RecordError(f"{path}: the spectrum holds {sorted(spectrum['sources'])}")
    frequency = np.asarray(spectrum["frequency_hz"], float)
    sources = {name: np.asarray(values, float) for name, values in spectrum["sources"].items()}
    if any(values.shape != frequency.shape for values in sources.values()) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the spectrum's frequencies and densities do not match")
    return CornerFit(**record["fit"]), noise.Spectrum(frequency, sources, spectrum["f_dco_hz"]), record["run"]


def jitter_limit_ps(path=LIMITS):
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "jitter"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise RecordError(f"{path} has no single jitter row with a max")
    return float(rows[0]["max"])


# JITTER
def jitter(fit, spectrum, thresholds, folder):
    """The model's total jitter with the recorded plant and these TDC thresholds, from its own cold start."""
    fit = dataclasses.replace(fit, n=RATIO, tdc_thresholds_s=list(thresholds), notes=dict(fit.notes))
    start = coldstart.cold_start(fit, Path(folder) / f"cold_start_{RATIO}")
    model_bench.check_scaling(start)
    point = timedomain.operating_point(fit, RATIO, coarse=int(start["coarse"]), fine=int(start["fine_code"]),
                                       k_code=int(start["k_code"]), kp=int(start["kp_raw"]), ki=int(start["ki_raw"]))
    return noise.jitter_runs(fit, point, spectrum)["total"]["jitter_s"], point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", metavar="FOLDER", help="write the record from a model bench run's folder at tt")
    parser.add_argument("--run", help="the run that made the folder, kept in the record")
    options = parser.parse_args()
    if options.record:
        if not options.run:
            parser.error("--record needs --run")
        RECORD.write_text(json.dumps(make_record(options.record, options.run), indent=1) + "\n")
        return

    fit, spectrum, run = read_record()
    corner = spicerun.corner()["name"]
    if corner != fit.corner:
        raise RecordError(f"the record is at {fit.corner}, the run at {corner}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / f"build/tdc-jitter/{corner}")
    timing = tdc.characterise(folder / "tdc")
    value, point = jitter(fit, spectrum, timing["thresholds_s"], folder)
    limit = jitter_limit_ps()
    print(f"# plant and DCO noise recorded from {run}; TDC walked afresh")
    print(f"tdc_lsb_ps = {timing['lsb_s'] * 1e12:.3f}")
    print(f"tdc_dnl_max_lsb = {timing['dnl_max_lsb']:.3f}")
    print(f"k_register = {point.k_code}")
    print(f"jitter_ps = {value * 1e12:.3f}")
    children = os.times()
    print(f"cpu_s = {children.user + children.system + children.children_user + children.children_system:.1f}")
    if value * 1e12 > limit:
        print(f"tdc_jitter: {value * 1e12:.2f} ps is over the jitter row's limit of {limit:g} ps")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, spicerun.SimulationError, tdc.MeasurementError, coldstart.ColdStartError,
            ValueError, OSError) as error:
        print(f"tdc_jitter: {error}", file=sys.stderr)
        sys.exit(1)
