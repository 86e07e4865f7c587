"""Training sequencer: the whole run, every time-out, the failure causes and abort."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from kakrx import registers as regs

SETTLE = 4
LOADS = ("load_trim_even", "load_trim_odd", "load_trim_error", "load_codes")
RUNNING = {}


class Blocks:
    """SAR, partner search, LMS and checker as the sequencer sees them, one answer a word."""

    def __init__(self, dut):
        self.dut = dut
        self.rng = random.Random(5)
        self.active = True                  # words with ones and zeros
        self.sar_words = 20
        self.sar_hangs = set()              # slicers whose calibration never ends
        self.sar_fails = set()              # slicers whose calibration ends on an end code
        self.partner_words = 60             # None: never done
        self.partner_found = True
        self.qualified = 1024
        self.clean = True
        self.unclean_period = None          # one unclean word in so many
        self.sar_left = self.partner_left = None
        self.slicer = None
        self.trace = []

    async def run(self):
        dut = self.dut
        words = 0
        while True:
            await FallingEdge(dut.clock)
            words += 1
            if int(dut.sar_start.value):
                self.slicer = int(dut.sar_slicer.value)
                self.sar_left = None if self.slicer in self.sar_hangs else self.sar_words
                dut.sar_done.value = 0
            elif self.sar_left is not None:
                self.sar_left -= 1
                if self.sar_left == 0:
                    dut.sar_done.value = 1
                    dut.sar_failed.value = int(self.slicer in self.sar_fails)
            if int(dut.partner_start.value):
                self.partner_left = self.partner_words
                dut.partner_done.value = 0
            elif self.partner_left is not None:
                self.partner_left -= 1
                if self.partner_left == 0:
                    dut.partner_done.value = 1
                    dut.partner_found.value = int(self.partner_found)
            dut.lms_qualified.value = self.qualified
            clean = self.clean and not (self.unclean_period and words % self.unclean_period == 0)
            dut.checker_clean.value = int(clean)
            dut.word.value = self.rng.getrandbits(64) if self.active else 1 << 9 | 1 << 40

            # outputs once the inputs have settled
            await Timer(2000, unit="ps")
            self.trace.append({name: int(getattr(dut, name).value) for name in (
                "state", "busy", "calibrating", "adapting", "lms_enable") + LOADS})


async def bring_up(dut, limit=10000):
    for name in ("start", "abort", "sar_done", "sar_failed", "partner_done", "partner_found",
                 "checker_clean", "lms_qualified", "word"):
        getattr(dut, name).value = 0
    for name in ("settle_limit", "calibration_limit", "adaptation_limit", "lock_limit"):
        getattr(dut, name).value = limit
    dut.settle.value = SETTLE
    dut.adaptation_words.value = 100
    dut.adaptation_minimum.value = 1024
    dut.lock_words.value = 16
    dut.reset_n.value = 0

    # one clock a test, and the blocks of the run before are stopped
    clock = RUNNING.get("clock")
    if clock is None or clock.done():
        RUNNING["clock"] = Clock(dut.clock, 6400, unit="ps").start()
    task = RUNNING.get("blocks")
    if task is not None and not task.done():
        task.cancel()

    await RisingEdge(dut.clock)
    dut.reset_n.value = 1
    blocks = Blocks(dut)
    RUNNING["blocks"] = cocotb.start_soon(blocks.run())
    await FallingEdge(dut.clock)
    return blocks


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clock)
    getattr(dut, name).value = 0


async def start(dut, words=3000):
    """Start and wait for the end; the words spent in each state"""
    await pulse(dut, "start")
    spent = {}
    for _ in range(words):
        state = int(dut.state.value)
        if not int(dut.busy.value):
            return spent
        spent[state] = spent.get(state, 0) + 1
        await FallingEdge(dut.clock)
    raise AssertionError("sequencer did not stop")


def status(dut):
    return (int(dut.state.value), int(dut.busy.value), int(dut.done.value), int(dut.error.value),
            int(dut.cause.value))


def loads(blocks):
    return [(row["state"], name) for row in blocks.trace for name in LOADS if row[name]]


@cocotb.test()
async def whole_run(dut):
    blocks = await bring_up(dut)
    spent = await start(dut)
    assert status(dut) == (regs.STATE_DONE, 0, 1, 0, regs.CAUSE_NONE)
    assert list(spent) == [1, 2, 3, 4, 5, 6]
    assert spent[regs.STATE_SETTLE] == SETTLE + 1
    assert spent[regs.STATE_LOCK] == 16

    # each code is loaded once, as its state ends, and trial codes drive the outputs in between
    assert loads(blocks) == [(2, "load_trim_even"), (3, "load_trim_odd"), (4, "load_trim_error"),
                             (5, "load_codes")]
    for row in blocks.trace:
        assert row["calibrating"] == (row["busy"] and row["state"] in (2, 3, 4))
        assert row["adapting"] == (row["busy"] and row["state"] == 5)
    assert sum(row["lms_enable"] for row in blocks.trace) == 100

    # lock wants its words clean in a row
    blocks.unclean_period = 10
    dut.lock_limit.value = 200
    await start(dut)
    assert status(dut) == (regs.STATE_LOCK, 0, 0, 1, regs.CAUSE_TIME_OUT)


@cocotb.test()
async def time_outs(dut):
    limit = 50
    names = {1: "settle_limit", 2: "calibration_limit", 3: "calibration_limit",
             4: "calibration_limit", 5: "adaptation_limit", 6: "lock_limit"}
    for state in range(regs.STATE_SETTLE, regs.STATE_DONE):
        blocks = await bring_up(dut)
        getattr(dut, names[state]).value = limit
        if state == regs.STATE_SETTLE:
            blocks.active = False
        elif state in (2, 3, 4):
            blocks.sar_hangs = {state - 2}
        elif state == regs.STATE_ADAPTATION:
            blocks.partner_words = None
        else:
            blocks.clean = False
        spent = await start(dut)
        assert status(dut) == (state, 0, 0, 1, regs.CAUSE_TIME_OUT), state
        assert spent[state] == limit, (state, spent)

    # each calibration state has the whole limit
    blocks = await bring_up(dut)
    dut.calibration_limit.value = limit
    blocks.sar_words = 30
    spent = await start(dut)
    assert status(dut) == (regs.STATE_DONE, 0, 1, 0, regs.CAUSE_NONE)

    # an adaptation longer than its limit times out too
    await bring_up(dut, 1000)
    dut.adaptation_words.value = 2000
    spent = await start(dut, 5000)
    assert status(dut) == (regs.STATE_ADAPTATION, 0, 0, 1, regs.CAUSE_TIME_OUT)
    assert spent[regs.STATE_ADAPTATION] == 1000


@cocotb.test()
async def causes(dut):
    for slicer in (0, 1, 2):
        blocks = await bring_up(dut)
        blocks.sar_fails = {slicer}
        await start(dut)
        assert status(dut) == (2 + slicer, 0, 0, 1, regs.CAUSE_END_CODE)
        assert [name for _, name in loads(blocks)] == list(LOADS[:slicer])

    blocks = await bring_up(dut)
    blocks.partner_found = False
    await start(dut)
    assert status(dut) == (regs.STATE_ADAPTATION, 0, 0, 1, regs.CAUSE_NO_PARTNER)

    blocks = await bring_up(dut)
    blocks.qualified = 1023
    await start(dut)
    assert status(dut) == (regs.STATE_ADAPTATION, 0, 0, 1, regs.CAUSE_TOO_FEW_SAMPLES)
    assert "load_codes" not in [name for _, name in loads(blocks)]

    # a new start after a failure runs again
    blocks.qualified = 1024
    await start(dut)
    assert status(dut) == (regs.STATE_DONE, 0, 1, 0, regs.CAUSE_NONE)


@cocotb.test()
async def abort(dut):
    for state in range(regs.STATE_SETTLE, regs.STATE_DONE):
        blocks = await bring_up(dut)
        blocks.active = state != regs.STATE_SETTLE
        blocks.sar_hangs = {state - 2} if state in (2, 3, 4) else set()
        blocks.partner_words = None if state == regs.STATE_ADAPTATION else 60
        blocks.clean = state != regs.STATE_LOCK
        await pulse(dut, "start")
        for _ in range(300):
            await FallingEdge(dut.clock)
        assert status(dut)[:2] == (state, 1)
        await pulse(dut, "abort")
        assert status(dut) == (state, 0, 0, 1, regs.CAUSE_ABORTED)
        assert not [name for row_state, name in loads(blocks) if row_state == state]

    # abort while done changes nothing
    await bring_up(dut)
    await start(dut)
    await pulse(dut, "abort")
    assert status(dut) == (regs.STATE_DONE, 0, 1, 0, regs.CAUSE_NONE)
