"""Sign-sign LMS: direction of each code for every sign of error and previous bit."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

RUNNING = {}


def start_clock(dut):
    """One clock a test; a test's tasks end with it"""
    clock = RUNNING.get("clock")
    if clock is None or clock.done():
        RUNNING["clock"] = Clock(dut.clock, 6400, unit="ps").start()


async def bring_up(dut, shift, bit):
    dut.start.value = 0
    dut.enable.value = 0
    dut.shift.value = shift + 1
    dut.bit_index.value = bit
    dut.e_held.value = 0
    dut.around.value = 0
    dut.primed.value = 1
    dut.reset_n.value = 0
    start_clock(dut)
    for _ in range(2):
        await RisingEdge(dut.clock)
    dut.reset_n.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0


def samples(shift, bit, data, previous, offset=0):
    """around with the partner of every group at data and the bit before it at previous"""
    around = 0
    for group in range(8):
        place = 8 * group + 8 * (shift + 1) + bit + 1 + offset
        around |= data << place
        around |= previous << (place - 1)
    return around


async def feed(dut, words, around, error, enable=1):
    dut.around.value = around
    dut.e_held.value = 0xFF if error else 0
    dut.enable.value = enable
    for _ in range(words):
        await FallingEdge(dut.clock)
    dut.enable.value = 0


def codes(dut):
    return int(dut.tap.value), int(dut.level.value), int(dut.qualified.value)


@cocotb.test()
async def signs(dut):
    shift, bit = 1, 7
    await bring_up(dut, shift, bit)

    # (error, previous bit, words) and the codes after them; 8 samples a word, 64 a code
    steps = [
        (1, 1, 64, (8, 8, 512)),
        (1, 0, 32, (4, 12, 768)),
        (0, 0, 16, (6, 10, 896)),
        (0, 1, 16, (4, 8, 1024)),
    ]
    for error, previous, words, expected in steps:
        await feed(dut, words, samples(shift, bit, 1, previous), error)
        assert codes(dut) == expected, (error, previous)

    # partner data bit 0: no sample qualifies
    await feed(dut, 16, samples(shift, bit, 0, 1), 1)
    assert codes(dut) == (4, 8, 1024)


@cocotb.test()
async def places(dut):
    for shift, bit in ((-1, 0), (0, 3), (1, 6), (1, 7)):
        await bring_up(dut, shift, bit)
        await feed(dut, 8, samples(shift, bit, 1, 1), 1)
        assert codes(dut) == (1, 1, 64), (shift, bit)

        # ones one bit late are not the partner
        await feed(dut, 8, samples(shift, bit, 1, 0, offset=1) & ((1 << 81) - 1), 1)
        assert codes(dut)[2] == 64, (shift, bit)


@cocotb.test()
async def limits(dut):
    await bring_up(dut, 0, 0)

    # clamped at code 0 and at code 63
    await feed(dut, 8, samples(0, 0, 1, 1), 0)
    assert codes(dut)[:2] == (0, 0)
    await feed(dut, 600, samples(0, 0, 1, 1), 1)
    assert codes(dut)[:2] == (63, 63)
    await feed(dut, 8, samples(0, 0, 1, 1), 0)
    assert codes(dut)[:2] == (62, 62)

    # no update while disabled or before the history is filled, and start clears
    await feed(dut, 8, samples(0, 0, 1, 1), 0, enable=0)
    assert codes(dut)[:2] == (62, 62)
    dut.primed.value = 0
    await feed(dut, 8, samples(0, 0, 1, 1), 0)
    dut.primed.value = 1
    assert codes(dut)[:2] == (62, 62)
    dut.start.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    assert codes(dut) == (0, 0, 0)
