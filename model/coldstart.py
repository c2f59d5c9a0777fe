"""Cold start of the RTL in Icarus under cocotb, around the plant of one corner."""

import json
import sys
from pathlib import Path

from model.params import CornerFit

ROOT = Path(__file__).resolve().parent.parent


class ColdStartError(RuntimeError):
    pass


def cold_start(fit: CornerFit, folder, seed=1):
    """Run the full sequence from en (bias lag, BAND, FREQ, TRACK, GAIN, TRACK, TRIM, LOCK).

    Works only in folder. Returns a dict with, among others:
      time_to_lock_s   en to the lock flag in LOCK, trim done
      coarse, fine     coarse code and integrator (fine codes) at lock; fine_code is the output
      k, k_code        K that GAIN measured, and K x 256 as the register holds it
      kp_raw, ki_raw   loop coefficients the RTL scaled by 1/K: fine codes per TDC LSB x 2^16
      kp, ki           the same in fine codes per TDC LSB
      trim             skew trim code applied
      band_fail, acq_fail, trim_fail
    Raises ColdStartError when the simulation fails or the logic does not lock.
    """
    sys.path.insert(0, str(ROOT / "tests/cocotb"))
    import run as runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fit_path, result_path = folder / "fit.json", folder / "cold_start.json"
    result_path.unlink(missing_ok=True)
    fit.save(fit_path)
    environment = {"THIQUAD_FIT": str(fit_path), "THIQUAD_RESULT": str(result_path), "THIQUAD_SEED": str(seed)}
    try:
        verdict = runner.run(folder, module="coldstart_case", extra_env=environment)
    except runner.CaseError as error:
        raise ColdStartError(f"{fit.corner}: {error}") from error
    if not result_path.exists():
        raise ColdStartError(f"{fit.corner}: the cold start left no result; see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if not result["locked"] or not verdict.get("cold_start"):
        raise ColdStartError(f"{fit.corner}: no lock; states {result['states']}, band_fail {result['band_fail']}, "
                             f"acq_fail {result['acq_fail']}")
    return result


# PIPELINE

RESET_STATE, TRACK_STATE = 0, 3


def logic_codes(folder, counts, coarse, fine, fraction, k_code, alpha, beta):
    """The fine codes of the RTL in Icarus for a sequence of TDC counts, from start_at_track.

    Returns (errors, codes): the error of each sample from the one that the load edge registers,
    and the fine code driven from each logic clock edge from the load edge on, over the cycles the
    logic stays in TRACK. Zero errors are presented while the registers are written, and the
    sequence starts with the write that enables the logic. Works only in folder. Raises
    ColdStartError when the simulation fails or the logic does not go from RESET to TRACK.
    """
    sys.path.insert(0, str(ROOT / "tests/cocotb"))
    import run as runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup_path, result_path = folder / "pipeline.json", folder / "pipeline_result.json"
    result_path.unlink(missing_ok=True)
    if any(not 1 <= count <= 15 for count in counts):
        raise ValueError("the pipeline's counts must be 1 to 15, where the error is the count less 8")
    setup = {"counts": [int(count) for count in counts], "coarse": coarse, "fine": fine,
             "fraction": fraction, "k_code": k_code, "alpha": alpha, "beta": beta}
    setup_path.write_text(json.dumps(setup) + "\n")
    environment = {"THIQUAD_PIPELINE": str(setup_path), "THIQUAD_RESULT": str(result_path)}
    try:
        verdict = runner.run(folder, module="model.pipeline_case", extra_env=environment)
    except runner.CaseError as error:
        raise ColdStartError(f"pipeline: {error}") from error
    if not verdict.get("pipeline") or not result_path.exists():
        raise ColdStartError(f"the pipeline case did not finish; see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    return aligned(result["records"], result["presented"])


def aligned(records, presented):
    """(errors, codes) from the load edge, the first edge out of RESET, while the logic stays in TRACK."""
    load = next((index for index, record in enumerate(records) if record["state"] != RESET_STATE), None)
    if load is None or records[load]["state"] != TRACK_STATE:
        raise ColdStartError("the logic did not go from RESET to TRACK")
    first = records[load]["sample"]
    errors, codes = [], []
    for offset, record in enumerate(records[load:]):
        if record["state"] != TRACK_STATE or first + offset >= len(presented):
            break
        if record["sample"] != first + offset:
            raise ColdStartError(f"logic clock edge {load + offset} follows sample {record['sample']}, "
                                 f"expected {first + offset}")
        errors.append(presented[first + offset] - 8)
        codes.append(record["fine"])
    return errors, codes
