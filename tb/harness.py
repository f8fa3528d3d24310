"""Drivers and checks shared by the cases of the logic bench."""
import atexit
import bisect
import json
import os
import resource
from pathlib import Path

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_steps, get_sim_time

from waimea import constants
from waimea.model import Plant, SampledLoop

CONSTANTS = constants.load()
DIVISION = 32
FS = 1e15

# REGISTER MAP
CONTROL, MANUAL_BAND, MANUAL_CODE, K_LOW, K_HIGH, STATUS, READBACK, UNUSED = range(8)
RESTART, RECAL_ON_LOSS, MANUAL, BAND_RISING = 0x01, 0x02, 0x04, 0x08
ITEM_SEARCH, ITEM_LOW, ITEM_HIGH, ITEM_LOCK, ITEM_SUM, ITEM_TRIM = range(6)


def report_cpu(path):
    usage = resource.getrusage(resource.RUSAGE_SELF)
    Path(path).write_text(f"{usage.ru_utime + usage.ru_stime:.6f}\n")


# The simulator's whole process is the case's, so its CPU is written as the process ends.
if os.environ.get("WAIMEA_CPU_FILE"):
    atexit.register(report_cpu, os.environ["WAIMEA_CPU_FILE"])


def plant_folder():
    folder = os.environ.get("WAIMEA_PLANT_DIR")
    if not folder:
        raise RuntimeError("WAIMEA_PLANT_DIR is not set")
    return Path(folder)


def load_plant(corner, rising=False):
    """The plant of a corner. With rising set its bands are reversed, so that frequency rises with the code."""
    path = plant_folder() / f"plant_{corner}.json"
    plant = Plant.load(path)
    if not rising:
        return plant
    data = json.loads(path.read_text())
    data["vco_hz"] = [list(row) for row in reversed(data["vco_hz"])]
    data["made_by"] += ", bands reversed by the logic bench"
    return Plant.from_dict(data, f"{path} reversed")


# PLANT FIGURES
class Expect:
    """What a plant and a reference imply for the counts, the lock point and the trim."""

    def __init__(self, plant, reference_hz):
        self.plant = plant
        self.reference_hz = reference_hz
        self.target_hz = DIVISION * reference_hz
        self.low = plant.preset_v["low"]
        self.high = plant.preset_v["high"]
        self.middle = plant.preset_v["middle"]

    def frequency(self, band, vctrl):
        return self.plant.vco_hz(band, vctrl)

    def point(self, band):
        low, high = self.frequency(band, self.low), self.frequency(band, self.high)
        return (self.target_hz - low) / (high - low)

    def count(self, window, vco_hz):
        return window * vco_hz / (DIVISION * self.reference_hz)

    def difference(self, band):
        return self.count(CONSTANTS["GAIN_WINDOW"], self.frequency(band, self.high) - self.frequency(band, self.low))

    def exact_code(self, band, k=None):
        k = CONSTANTS["K_DEFAULT"] if k is None else k
        return k / self.difference(band)


def reference_at(plant, band, point):
    """Reference that puts the lock point of a band at p = point of the preset span."""
    low = plant.vco_hz(band, plant.preset_v["low"])
    high = plant.vco_hz(band, plant.preset_v["high"])
    return (low + point * (high - low)) / DIVISION


def midband_reference(plant, band, counts_off):
    """Reference whose search count in a band at the middle preset is the window plus counts_off."""
    window = CONSTANTS["SEARCH_WINDOW"]
    vco = plant.vco_hz(band, plant.preset_v["middle"])
    return vco * window / (DIVISION * (window + counts_off))


# CLOSED LOOP
class ClosedLoop:
    """Runs the model one reference period at a time and drives clk and fb_clk from it.

    clk is the reference divided by four and fb_clk the model's feedback divided by four. The logic's
    band, icp, preset and cp_en are read at the start of each period.
    """

    def __init__(self, dut, plant, reference_hz, band=8, vctrl=None):
        self.dut = dut
        self.plant = plant
        self.reference_hz = reference_hz
        start = plant.preset_v["middle"] if vctrl is None else vctrl
        self.loop = SampledLoop(plant, reference_hz, start, band=band)
        self.clk_period_fs = 4 * FS / reference_hz
        self.periods = 0
        self.task = None

    def clamp(self):
        # The model's filter has no rails. Hold its nodes within the supply, as the pump's output would be.
        # Clipping is skipped while every node lies inside the rails, where it would change nothing.
        state = self.loop.state
        nodes = state.tolist()
        if min(nodes) <= 0.0 or max(nodes) > self.plant.vdd:
            np.clip(state, 0.0, self.plant.vdd, out=state)

    async def run(self):
        dut = self.dut
        loop = self.loop
        clk, fb_clk = dut.clk, dut.fb_clk
        outputs = (dut.band, dut.icp, dut.preset, dut.cp_en)
        # Timers are set in simulator steps, which the build's 1 fs precision makes femtoseconds.
        if get_sim_steps(1, "fs") != 1:
            raise RuntimeError("the logic bench needs a simulator precision of 1 fs")
        now = get_sim_time("fs")
        origin = now - round(loop.time * FS)
        reference_edges = 0
        feedback_edges = 0
        clk_level = 0
        fb_level = 0
        clk.value = 0
        fb_clk.value = 0
        stale = True
        while True:
            # The logic's outputs move only on a rising edge of clk.
            if stale:
                band, code, preset, cp_en = (int(signal.value) for signal in outputs)
                stale = False
            reference = loop.time + loop.reference_delay_s
            edges = sorted(loop.advance(band, code, preset, cp_en))
            self.clamp()
            self.periods += 1

            # A feedback edge at the reference edge's time goes first.
            split = bisect.bisect_right(edges, reference)
            for index, time in enumerate(edges[:split] + [reference] + edges[split:]):
                if index == split:
                    reference_edges += 1
                    if reference_edges % 2:
                        continue
                    clk_level ^= 1
                    stale = stale or clk_level == 1
                    signal, value = clk, clk_level
                else:
                    feedback_edges += 1
                    if feedback_edges % 2:
                        continue
                    fb_level ^= 1
                    signal, value = fb_clk, fb_level
                due = origin + round(time * FS)
                if due > now:
                    await Timer(due - now, unit="step")
                    now = due
                signal.value = value

            # Let the logic answer a rising clk before its outputs are read again.
            due = origin + round(loop.time * FS)
            if stale and due > now:
                await Timer(due - now, unit="step")
                now = due

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self


# FREE-RUNNING CLOCKS
async def free_clocks(dut, clk_hz, fb_hz, fb_delay_fs=0):
    """Starts clk and fb_clk as plain clocks. Returns both clocks and their periods in fs."""
    clk_period = 2 * round(FS / clk_hz / 2)
    fb_period = 2 * round(FS / fb_hz / 2)
    clk_clock = Clock(dut.clk, clk_period, unit="fs")
    fb_clock = Clock(dut.fb_clk, fb_period, unit="fs")
    clk_clock.start()
    dut.fb_clk.value = 0
    if fb_delay_fs:
        await Timer(fb_delay_fs, unit="fs")
    fb_clock.start()
    return (clk_clock, fb_clock), clk_period, fb_period


# BUS
class Bench:
    def __init__(self, dut, clk_hz):
        self.dut = dut
        self.clk_period_fs = FS / clk_hz
        self.failures = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error(message)
        return condition

    def finish(self):
        assert not self.failures, "; ".join(self.failures)

    async def reset(self, cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        await ClockCycles(dut.clk, cycles)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

        # The logic leaves reset two edges of clk later, and a write before then is lost.
        await ClockCycles(dut.clk, 3)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return int(dut.reg_rdata.value)

    async def readback(self, item):
        control = await self.read(CONTROL) & (RECAL_ON_LOSS | MANUAL | BAND_RISING)
        await self.write(CONTROL, control | item << 4)
        low = await self.read(READBACK)
        await self.write(CONTROL, control | item << 4 | 0x80)
        high = await self.read(READBACK)
        value = high << 8 | low
        return value - 0x10000 if value & 0x8000 else value

    async def until(self, waits, cycles):
        """Cycles of clk until one of the (signal, value) pairs holds, or None when the bound runs out."""
        start = get_sim_time("fs")
        deadline = start + round(cycles * self.clk_period_fs)
        while True:
            now = get_sim_time("fs")
            if any(int(signal.value) == value for signal, value in waits):
                return (now - start) / self.clk_period_fs
            if now >= deadline:
                return None
            await First(*(ValueChange(signal) for signal, _ in waits), Timer(deadline - now, unit="fs"))
