"""One cold start of the control logic around the plant of a CornerFit, for model.coldstart."""

import json
import os
from pathlib import Path

import cocotb
from harness import CHOP_EN, CTRL, DIVIDE, ENABLE, STATE_NAMES, STATUS, Bench, locked

from model.params import CornerFit
from model.plant import T_REF

LIMIT_CYCLES = 10000           # 200 us, five times the specification's cold start


@cocotb.test()
async def cold_start(top):
    fit = CornerFit.load(os.environ["THIQUAD_FIT"])
    bench = Bench(top, fit, seed=int(os.environ.get("THIQUAD_SEED", "1")))
    await bench.power_up()
    if fit.n // 2 != 12:
        await bench.write(DIVIDE, fit.n // 2)
    await bench.write(CTRL, ENABLE | CHOP_EN)
    taken = await bench.until(locked, LIMIT_CYCLES)
    status = await bench.read(STATUS)
    dut = top.dut

    entries = {}
    for sample in bench.trace:
        entries.setdefault(STATE_NAMES[sample.state], sample.time_s)
    last = bench.trace[-1]
    result = {
        "locked": taken is not None,
        "time_to_lock_s": last.time_s - bench.en_time_s() if taken is not None else None,
        "state_entry_s": {name: time - bench.en_time_s() for name, time in entries.items()},
        "coarse": last.coarse,
        "fine_code": last.fine,
        "fine": int(dut.integ.value) / 65536,
        "k_code": int(dut.k.value),
        "k": int(dut.k.value) / 256,
        "coarse_step": int(dut.coarse_step.value),
        "kp_raw": int(dut.kp.value),
        "ki_raw": int(dut.ki.value),
        "kp": int(dut.kp.value) / 65536,
        "ki": int(dut.ki.value) / 65536,
        "coefficient_scaling": "kp_raw and ki_raw are fine codes per TDC LSB times 2^16; "
                               "kp = alpha/K and ki = beta/K with alpha = ALPHA/256, beta = BETA/8192, K = k_code/256",
        "alpha_code": int(dut.alpha.value),
        "beta_code": int(dut.beta.value),
        "trim": last.trim,
        "band_fail": (status >> 6) & 1,
        "acq_fail": (status >> 7) & 1,
        "trim_fail": (status >> 8) & 1,
        "states": [STATE_NAMES[state] for state in bench.states_seen()],
        "cycles": len(bench.trace),
        "t_ref_s": T_REF,
    }
    Path(os.environ["THIQUAD_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
    assert taken is not None, f"no lock within {LIMIT_CYCLES} cycles: {result['states']}"
