"""The routed logic in LOCK around the event-level plant, with a window of LOCK cycles dumped as VCD."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time
from harness import CTRL, ENABLE, GAIN, LOCK, MANUAL_DCO, MANUAL_TRIM, START_AT_TRACK, STATUS, Bench
from sequencer_cases import fine_at, ideal_trim, loop_gain

from corner_plants import corner_plant
from model.params import F_REF

PLANT = "tt"
SEED = 19
LOCK_LIMIT = 300       # cycles from the CTRL write


class Unobserved:
    value = -1


class NetlistSignals:
    """The RTL's internal signals that the bench samples; the netlist keeps none of them under
    these names, so the samples carry -1 there and the workload judges the lock port and STATUS."""

    state = error = saturated = count = Unobserved()


@cocotb.test()
async def lock_window(top):
    """start_at_track from the plant's own presets, then the VCD window over LOCK cycles."""
    settle = int(os.environ["THIQUAD_SETTLE_CYCLES"])
    window = int(os.environ["THIQUAD_WINDOW_CYCLES"])
    fit = corner_plant(PLANT)
    bench = Bench(top, fit, seed=SEED)
    bench.dut = NetlistSignals()

    # PRESETS AND START
    target = fit.n * F_REF
    coarse = 8 if fit.band_low_hz[8] <= target <= fit.band_high_hz[8] else 9
    fine = round(fine_at(fit, coarse, target))
    k = round(256 * loop_gain(fit, coarse))
    trim = round(ideal_trim(fit))
    await bench.power_up()
    await bench.cycles(80)
    await bench.write(GAIN, (64 << 9) | k)
    await bench.write(MANUAL_DCO, (fine << 5) | coarse)
    await bench.write(MANUAL_TRIM, trim)
    await bench.write(CTRL, ENABLE | START_AT_TRACK)
    taken = await bench.until(lambda sample: sample.lock == 1, LOCK_LIMIT)
    result = dict(plant=PLANT, seed=SEED, presets=dict(coarse=coarse, fine=fine, k=k, trim=trim),
                  cycles_to_lock=taken)

    # SETTLED LOCK
    if taken is not None:
        await bench.cycles(settle)
        status = await bench.read(STATUS)
        result.update(status_state=status & 0xF, status_lock=(status >> 4) & 1)

    # WINDOW
    # A sample is taken at each rising edge, so the window's samples are those of its first
    # edge up to the one before its last
    if taken is not None and result["status_state"] == LOCK:
        await RisingEdge(top.clk)
        top.window.value = 1
        start_ps = get_sim_time("ps")
        samples = [await bench.next_sample() for _ in range(window)]
        await RisingEdge(top.clk)
        end_ps = get_sim_time("ps")
        # the last edge's changes reach the dump once its time step is over
        await Timer(1, "ps")
        result.update(window_start_ps=start_ps, window_end_ps=end_ps, window_cycles=len(samples),
                      window_unlocked=sum(1 for sample in samples if sample.lock != 1),
                      fine_low=min(sample.fine for sample in samples),
                      fine_high=max(sample.fine for sample in samples),
                      coarse_codes=sorted({sample.coarse for sample in samples}))

    with open(os.environ["THIQUAD_WORKLOAD_RESULT"], "w") as stream:
        json.dump(result, stream)
    assert taken is not None, f"no lock within {LOCK_LIMIT} cycles"
    assert result["status_state"] == LOCK, f"STATUS reads state {result['status_state']}, not LOCK"
    assert result["window_unlocked"] == 0, f"lock low in {result['window_unlocked']} cycles of the window"
