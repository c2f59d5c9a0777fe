"""The control logic in Icarus, closed around the event-level plant, for the cocotb cases."""

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases"))
from model.plant import T_REF, Plant  # noqa: E402

T_REF_PS = round(T_REF * 1e12)
FB_WIDTH_PS = 4000

# Register map
CTRL, DIVIDE, GAIN, COEF, LOCKCFG, MANUAL_DCO, MANUAL_TRIM, STATUS = range(8)
READBACK0, READBACK1, READBACK2 = 8, 9, 10

# CTRL bits
ENABLE, HOLD, BYPASS, RESTART, CHOP_EN, START_AT_TRACK = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20

# Sequencer states
RESET, BAND, FREQ, TRACK, GAIN_STATE, TRIM, LOCK = range(7)
STATE_NAMES = ["RESET", "BAND", "FREQ", "TRACK", "GAIN", "TRIM", "LOCK"]


@dataclass
class Sample:
    cycle: int
    time_s: float
    state: int
    coarse: int
    fine: int
    trim: int
    chop: int
    lock: int
    error: int
    saturated: int
    count: int
    edge_index: int     # feedback edge whose TDC code this sample reads, -1 before the first


def signed(value, bits):
    value = int(value)
    return value - (1 << bits) if value & (1 << (bits - 1)) else value


class Bench:
    """Clock-by-clock exchange between the logic and the plant."""

    def __init__(self, top, fit, seed=1, jitter=True):
        self.top = top
        self.dut = top.dut
        self.plant = Plant(fit, seed=seed, jitter=jitter)
        self.trace = []
        self.pending = []
        self.hooks = []          # called with each Sample before the plant takes the codes
        self.running = False
        self.tick = Event()
        self.feedback_s = []     # every feedback edge the plant gave
        self.edge_index = -1
        self.qdec_stuck = None   # a broken comparator's constant output

    # PLANT LOOP
    def start(self):
        self.running = True
        cocotb.start_soon(self.exchange())

    async def exchange(self):
        cycle = 0
        while self.running:
            await RisingEdge(self.top.clk)
            await ReadOnly()
            now_ps = round(get_sim_time("ps"))
            sample = Sample(
                cycle=cycle, time_s=now_ps * 1e-12,
                state=int(self.dut.state.value), coarse=int(self.top.coarse.value),
                fine=int(self.top.fine.value), trim=int(self.top.trim.value),
                chop=int(self.top.chop.value), lock=int(self.top.lock.value),
                error=signed(self.dut.error.value, 4), saturated=int(self.dut.saturated.value),
                count=int(self.dut.count.value), edge_index=self.edge_index)
            en, m = int(self.top.en.value), int(self.top.m.value)
            self.trace.append(sample)
            for hook in self.hooks:
                hook(sample)
            cycle += 1
            tick, self.tick = self.tick, Event()
            tick.set()

            # CODES TO THE PLANT, EDGES BACK
            time_s = sample.time_s
            self.plant.apply(time_s, en, sample.coarse, sample.fine, sample.trim, sample.chop, m)
            edges = self.plant.run_until(time_s + T_REF / 2)
            decision = self.plant.decision(time_s + T_REF / 2)
            if self.qdec_stuck is not None:
                decision = self.qdec_stuck
            edges += self.plant.run_until(time_s + T_REF)
            events = self.pending + [(now_ps + T_REF_PS // 2, "qdec", int(decision))]
            for edge in edges:
                start = round(edge.time_s * 1e12)
                events += [(start, "fb", 1), (start + FB_WIDTH_PS, "fb", 0),
                           (round(edge.settled_s * 1e12), "q", (edge.code, len(self.feedback_s)))]
                self.feedback_s.append(edge.time_s)
            events.sort(key=lambda event: event[0])
            next_edge = now_ps + T_REF_PS
            self.pending = [event for event in events if event[0] >= next_edge]
            at = now_ps
            for time_ps, kind, value in (event for event in events if event[0] < next_edge):
                await Timer(max(time_ps - at, 1), "ps")
                at = max(time_ps, at + 1)
                if kind == "fb":
                    self.top.fb.value = value
                elif kind == "q":
                    self.top.tdc_q.value, self.edge_index = value
                else:
                    self.top.qdec.value = value

    # APB
    async def write(self, address, data):
        await FallingEdge(self.top.clk)
        self.top.psel.value, self.top.penable.value, self.top.pwrite.value = 1, 0, 1
        self.top.paddr.value, self.top.pwdata.value = address, data
        await FallingEdge(self.top.clk)
        self.top.penable.value = 1
        await FallingEdge(self.top.clk)
        self.top.psel.value, self.top.penable.value, self.top.pwrite.value = 0, 0, 0

    async def read(self, address):
        await FallingEdge(self.top.clk)
        self.top.psel.value, self.top.penable.value, self.top.pwrite.value = 1, 0, 0
        self.top.paddr.value = address
        await FallingEdge(self.top.clk)
        self.top.penable.value = 1
        await ReadOnly()
        data = int(self.top.prdata.value)
        await FallingEdge(self.top.clk)
        self.top.psel.value, self.top.penable.value = 0, 0
        return data

    # SEQUENCE HELPERS
    async def power_up(self):
        self.top.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(self.top.clk)
        await FallingEdge(self.top.clk)
        self.top.rst_n.value = 1
        self.start()

    async def next_sample(self):
        await self.tick.wait()
        return self.trace[-1]

    async def cycles(self, count):
        for _ in range(count):
            await self.next_sample()

    async def until(self, condition, limit):
        """Clock until condition(sample) holds; the cycles taken, or None at the limit."""
        for taken in range(limit):
            if condition(await self.next_sample()):
                return taken
        return None

    def en_time_s(self):
        return self.plant.en_time_s

    def states_seen(self):
        seen = []
        for sample in self.trace:
            if not seen or seen[-1] != sample.state:
                seen.append(sample.state)
        return seen


def locked(sample):
    return sample.state == LOCK and sample.lock == 1


def record(name, **figures):
    """One line of figures for a case, beside cocotb's own verdict."""
    folder = Path(os.environ.get("THIQUAD_CASE_DIR", "."))
    with open(folder / "cases.jsonl", "a") as stream:
        stream.write(json.dumps({"case": name, **figures}) + "\n")
