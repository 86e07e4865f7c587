"""Logic top: outputs after reset, and a whole training on a behavioural lane."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from kakrx import registers as regs
from kakrx.prbs import line_bits

CLK312_PS = 3200
OUTPUTS = ("word_clock", "prdata", "pready", "pslverr", "boost", "tap", "level", "trim_even",
           "trim_odd", "trim_error", "cal_zero", "prbs_word")


def number(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._name} is {value}"
    return int(value)


class Lane:
    """Behavioural slice behind the capture stage, in volts at the latch input.

    Groups begin with an odd bit (the dividers' other phase), so the even latch decides the odd
    word bits. The error bit of group k is the error slicer on bit 8 * (k + 1) + 1. A code driven
    right after clk312 edge c reaches the decisions of bits 32 * c + 170 on."""

    MAIN, POST = 0.2, 0.05
    TAP_STEP, LEVEL_STEP, TRIM_STEP = 2.2e-3, 5e-3, 2e-3
    OFFSETS = {"even": 0.01, "odd": -0.02, "error": 0.015}
    NOISE = 3e-3
    PHASE, ERROR_SHIFT, ERROR_BIT, LATENCY_UI = 1, 1, 1, 170

    def __init__(self, dut, idle=False, seed=3):
        self.dut = dut
        self.rng = random.Random(seed)
        self.symbols = [2 * int(bit) - 1 for bit in line_bits("victim", 127)]
        self.idle = idle
        self.codes = []
        self.data = []
        self.errors = []

    def read_codes(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("tap", "level", "trim_even", "trim_odd", "trim_error", "cal_zero")}

    def decide(self, capture):
        """decisions of the data latches and the error slicer on the bits of a capture"""
        for index in range(32):
            bit = 32 * capture + index
            codes = self.codes[max(0, (bit - self.LATENCY_UI) // 32)]
            n = bit + self.PHASE
            latch = "even" if n % 2 == 0 else "odd"
            previous = 2 * self.data[-1] - 1 if self.data else 1
            if codes["cal_zero"]:
                x = 0.0
            else:
                symbol = -1 if self.idle else self.symbols[n % 127]
                x = self.MAIN * symbol + self.POST * (-1 if self.idle else self.symbols[(n - 1) % 127])
                x -= codes["tap"] * self.TAP_STEP * previous
            trim = (codes["trim_" + latch] - 32) * self.TRIM_STEP
            self.data.append(int(x + self.OFFSETS[latch] + trim + self.rng.gauss(0, self.NOISE) > 0))
            self.errors.append(int(x - codes["level"] * self.LEVEL_STEP + self.OFFSETS["error"]
                                   + (codes["trim_error"] - 32) * self.TRIM_STEP
                                   + self.rng.gauss(0, self.NOISE) > 0))

    async def run(self):
        """After edge t, capture t + 1 goes on q and e 1.8 ns later, and capture t + 3 is decided."""
        dut = self.dut
        await RisingEdge(dut.clk312)
        await Timer(1800, unit="ps")
        self.codes.append(self.read_codes())
        for capture in range(4):
            self.decide(capture)
        edge = 0
        while True:
            first = 32 * (edge + 1)
            dut.q.value = sum(self.data[first + index] << index for index in range(32))
            dut.e.value = sum(self.errors[first + 8 * (group + self.ERROR_SHIFT) + self.ERROR_BIT] << group
                              for group in range(4))
            await RisingEdge(dut.clk312)
            await Timer(1800, unit="ps")
            edge += 1
            self.codes.append(self.read_codes())
            self.decide(edge + 3)


async def bring_up(dut):
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "q", "e"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    Clock(dut.clk312, CLK312_PS, unit="ps").start()
    for _ in range(3):
        await RisingEdge(dut.clk312)
    dut.reset_n.value = 1


async def transfer(dut, address, data=None):
    await FallingEdge(dut.word_clock)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.word_clock)
    dut.penable.value = 1
    result = number(dut.prdata), number(dut.pslverr)
    await FallingEdge(dut.word_clock)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    assert result[1] == 0, f"pslverr at {address:#x}"
    return result[0]


def field(word, name):
    return (word >> getattr(regs, name + "_SHIFT")) & ((1 << getattr(regs, name + "_WIDTH")) - 1)


@cocotb.test()
async def reset_outputs(dut):
    await bring_up(dut)
    rng = random.Random(1)
    for _ in range(8):
        await RisingEdge(dut.clk312)
        await Timer(1800, unit="ps")
        dut.q.value = rng.getrandbits(32)
        dut.e.value = rng.getrandbits(4)
    for name in OUTPUTS:
        number(getattr(dut, name))

    # word clock is clk312 / 2
    await RisingEdge(dut.word_clock)
    start = cocotb.utils.get_sim_time("ps")
    await RisingEdge(dut.word_clock)
    assert cocotb.utils.get_sim_time("ps") - start == 2 * CLK312_PS

    assert (number(dut.boost), number(dut.tap), number(dut.level)) == (7, 0, 0)
    assert (number(dut.trim_even), number(dut.trim_odd), number(dut.trim_error)) == (32, 32, 32)
    assert number(dut.cal_zero) == 0
    assert await transfer(dut, regs.STATUS) == 0
    assert await transfer(dut, regs.TRIMS) == 32 | 32 << 8 | 32 << 16
    for name in OUTPUTS:
        number(getattr(dut, name))


@cocotb.test()
async def training(dut):
    await bring_up(dut)
    lane = Lane(dut)
    cocotb.start_soon(lane.run())
    await transfer(dut, regs.ADAPTATION, 1536 | 256 << 16)
    await transfer(dut, regs.CONTROL, 1 << regs.CONTROL_START_SHIFT)

    for words in range(4000):
        await FallingEdge(dut.word_clock)
        if not int(dut.sequencer.busy.value):
            break
    status = await transfer(dut, regs.STATUS)
    assert field(status, "STATUS_DONE") == 1, f"status {status:#x}"

    # trims nearest zero offset (SAR ends at most one below), tap near h1, level near the main cursor
    trims = await transfer(dut, regs.TRIMS)
    for name, offset in Lane.OFFSETS.items():
        optimum = 32 - offset / Lane.TRIM_STEP
        code = field(trims, "TRIMS_TRIM_" + name.upper())
        assert optimum - 1.5 <= code <= optimum + 0.5, (name, code, optimum)
    codes = await transfer(dut, regs.CODES)
    dut._log.info("trims %#08x, codes %#08x after %d words", trims, codes, words)
    assert abs(field(codes, "CODES_TAP") - Lane.POST / Lane.TAP_STEP) <= 1.5, codes
    assert abs(field(codes, "CODES_LEVEL") - Lane.MAIN / Lane.LEVEL_STEP) <= 1.5, codes
    assert number(dut.tap) == field(codes, "CODES_TAP") and number(dut.cal_zero) == 0

    link = await transfer(dut, regs.LINK)
    assert field(link, "LINK_SYNC") == 1
    assert field(link, "LINK_PARTNER_SHIFT") == Lane.ERROR_SHIFT + 1
    assert field(link, "LINK_PARTNER_BIT") == Lane.ERROR_BIT

    # the counters from a clear on: about 100 error-free words
    await transfer(dut, regs.CONTROL, 1 << regs.CONTROL_CLEAR_COUNTERS_SHIFT)
    for _ in range(100):
        await FallingEdge(dut.word_clock)
    assert await transfer(dut, regs.ERROR_COUNT) == 0
    bits = await transfer(dut, regs.BIT_COUNT)
    assert bits % 64 == 0 and 100 <= bits // 64 <= 106, bits


@cocotb.test()
async def idle_lane_fails(dut):
    await bring_up(dut)
    cocotb.start_soon(Lane(dut, idle=True).run())
    await transfer(dut, regs.SETTLE_LIMIT, 64)
    await transfer(dut, regs.CONTROL, 1 << regs.CONTROL_START_SHIFT)
    for _ in range(200):
        await FallingEdge(dut.word_clock)
    status = await transfer(dut, regs.STATUS)
    assert field(status, "STATUS_ERROR") == 1
    assert field(status, "STATUS_STATE") == regs.STATE_SETTLE
    assert field(status, "STATUS_CAUSE") == regs.CAUSE_TIME_OUT
