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
