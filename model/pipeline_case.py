"""The control logic's fine code for a fixed sequence of TDC counts from start_at_track, for model.coldstart."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from harness import COEF, CTRL, ENABLE, GAIN, MANUAL_DCO, MANUAL_TRIM, START_AT_TRACK, Bench

from model import params

TDC_SETTLE_PS = 150     # reference edge to a settled q[15:0], as the plant gives it
FB_DELAY_PS = 300       # every feedback edge just after its reference edge, so no cycle slips
FB_WIDTH_PS = 4000
ZERO_COUNT = 8
SCALE_CYCLES = 30


def thermometer(count):
    return (1 << count) - 1


async def present(top, counts, presented, started):
    """At each reference edge (clk falling): a count on tdc_q, zero error until the sequence is
    started and then the next count of it, and one feedback pulse."""
    while True:
        await FallingEdge(top.clk)
        count = counts.pop(0) if started and counts else ZERO_COUNT
        presented.append(count)
        await Timer(TDC_SETTLE_PS, "ps")
        top.tdc_q.value = thermometer(count)
        await Timer(FB_DELAY_PS - TDC_SETTLE_PS, "ps")
        top.fb.value = 1
        await Timer(FB_WIDTH_PS, "ps")
        top.fb.value = 0


async def watch(top, presented, records):
    """At each logic clock edge: the reference edge whose count it registers, the state and the fine code."""
    while True:
        await RisingEdge(top.clk)
        await ReadOnly()
        records.append({"sample": len(presented) - 1, "state": int(top.dut.state.value), "fine": int(top.fine.value)})


@cocotb.test()
async def pipeline(top):
    setup = json.loads(Path(os.environ["THIQUAD_PIPELINE"]).read_text())
    bench = Bench(top, params.nominal())     # for its register writes; its plant is not run
    counts, presented, records, started = list(setup["counts"]), [], [], []

    top.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(top.clk)
    await FallingEdge(top.clk)
    top.rst_n.value = 1
    cocotb.start_soon(present(top, counts, presented, started))
    cocotb.start_soon(watch(top, presented, records))

    # gain_scale keeps its old kp and ki for the 24 steps of its division
    await bench.write(GAIN, (64 << 9) | setup["k_code"])
    await bench.write(COEF, (setup["beta"] << 8) | setup["alpha"])
    for _ in range(SCALE_CYCLES):
        await RisingEdge(top.clk)
    await bench.write(MANUAL_DCO, (setup["fraction"] << 13) | (setup["fine"] << 5) | setup["coarse"])
    await bench.write(MANUAL_TRIM, 128)
    await bench.write(CTRL, ENABLE | START_AT_TRACK)
    started.append(True)
    while counts:
        await RisingEdge(top.clk)
    for _ in range(4):
        await RisingEdge(top.clk)
    Path(os.environ["THIQUAD_RESULT"]).write_text(json.dumps({"presented": presented, "records": records}) + "\n")
