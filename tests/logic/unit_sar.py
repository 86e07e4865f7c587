"""Offset SAR against behavioural slicers; a code reaches the word sampled three edges after it changes."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

EVEN, ODD, ERROR = 0, 1, 2
LATENCY = 3
NOISE = 0.3                         # LSB rms at the slicer

RUNNING = {}


def start_clock(dut):
    """One clock a test; a test's tasks end with it"""
    clock = RUNNING.get("clock")
    if clock is None or clock.done():
        RUNNING["clock"] = Clock(dut.clock, 6400, unit="ps").start()


def replace_task(coroutine):
    """Start a background task in place of the one before it"""
    task = RUNNING.get("task")
    if task is not None and not task.done():
        task.cancel()
    RUNNING["task"] = cocotb.start_soon(coroutine)



class Slicers:
    """Decision 1 when the trim code plus noise exceeds the slicer's threshold (in LSB).

    The even latch decides the word bits of one parity and the odd latch the others."""

    def __init__(self, dut, thresholds, parity, seed):
        self.dut, self.thresholds, self.parity = dut, thresholds, parity
        self.rng = random.Random(seed)
        self.codes = {EVEN: [32] * LATENCY, ODD: [32] * LATENCY, ERROR: [32] * LATENCY}

    def decide(self, slicer):
        threshold = self.thresholds.get(slicer)
        if threshold is None:
            return self.rng.getrandbits(1)
        return int(self.codes[slicer][-LATENCY] + self.rng.gauss(0, NOISE) > threshold)

    async def run(self):
        while True:
            await FallingEdge(self.dut.clock)
            slicer = int(self.dut.slicer.value)
            for line in self.codes:
                self.codes[line].append(int(self.dut.code.value) if line == slicer else 32)
            word = 0
            for index in range(64):
                latch = EVEN if index % 2 == self.parity else ODD
                word |= self.decide(latch) << index
            self.dut.word.value = word
            self.dut.e_word.value = sum(self.decide(ERROR) << group for group in range(8))


async def bring_up(dut, thresholds, parity, settle=4, seed=1):
    dut.start.value = 0
    dut.slicer.value = 0
    dut.settle.value = settle
    dut.word.value = 0
    dut.e_word.value = 0
    dut.reset_n.value = 0
    start_clock(dut)
    for _ in range(2):
        await RisingEdge(dut.clock)
    dut.reset_n.value = 1
    slicers = Slicers(dut, thresholds, parity, seed)
    replace_task(slicers.run())
    return slicers


async def calibrate(dut, slicer):
    await FallingEdge(dut.clock)
    dut.slicer.value = slicer
    dut.start.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    for _ in range(200):
        await FallingEdge(dut.clock)
        if int(dut.done.value):
            return int(dut.code.value), int(dut.failed.value)
    raise AssertionError("calibration did not end")


@cocotb.test()
async def even_then_odd(dut):
    for parity, even, odd in ((0, 37.4, 20.6), (1, 12.3, 50.5)):
        await bring_up(dut, {EVEN: even, ODD: odd}, parity, seed=parity)
        assert await calibrate(dut, EVEN) == (int(even), 0)
        assert int(dut.parity.value) == parity
        assert await calibrate(dut, ODD) == (int(odd), 0)


@cocotb.test()
async def error_slicer(dut):
    await bring_up(dut, {ERROR: 44.7}, 0)
    assert await calibrate(dut, ERROR) == (44, 0)
    await bring_up(dut, {ERROR: 3.2}, 1)
    assert await calibrate(dut, ERROR) == (3, 0)


@cocotb.test()
async def end_codes(dut):
    # The even latch fails in its probe where code 0 already gives ones or code 63 still gives
    # zeros, and on the SAR's result 0 just inside the range. The error slicer fails on results.
    for slicer in (EVEN, ERROR):
        for threshold in (-3.0, 0.5, 63.5, 70.0):
            await bring_up(dut, {slicer: threshold}, 1)
            code, failed = await calibrate(dut, slicer)
            assert failed == 1, (slicer, threshold, code)


@cocotb.test()
async def probe_ignores_the_other_latch(dut):
    # the odd latch sits at its threshold and answers at random
    await bring_up(dut, {EVEN: 30.5}, 1, seed=5)
    assert await calibrate(dut, EVEN) == (30, 0)
    assert int(dut.parity.value) == 1


@cocotb.test()
async def settle_below_latency(dut):
    # Decisions taken before the trial code arrives give a wrong result.
    await bring_up(dut, {EVEN: 30.5}, 0, settle=0)
    assert await calibrate(dut, EVEN) != (30, 0)
    await bring_up(dut, {EVEN: 30.5}, 0, settle=LATENCY)
    assert await calibrate(dut, EVEN) == (30, 0)
