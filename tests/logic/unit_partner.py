"""Error partner search: every one of the 24 places, and streams that have no partner."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

SAMPLE_WORDS = 32


async def bring_up(dut):
    dut.start.value = 0
    dut.e_held.value = 0
    dut.around.value = 0
    dut.reset_n.value = 0
    Clock(dut.clock, 6400, unit="ps").start()
    for _ in range(2):
        await RisingEdge(dut.clock)
    dut.reset_n.value = 1


def stream(words, rng, repeat=1):
    """Random data bits, each repeated `repeat` times"""
    bits = []
    while len(bits) < 64 * (words + 2):
        bits += [rng.getrandbits(1)] * repeat
    return bits


def errors_at(bits, shift, bit, flips, rng):
    """Error bits of each word: data bit 8 * (k + shift) + bit of word w, some of them flipped"""
    words = []
    for word in range(1, len(bits) // 64 - 1):
        value = 0
        for group in range(8):
            decision = bits[64 * word + 8 * (group + shift) + bit]
            if rng.random() < flips:
                decision ^= 1
            value |= decision << group
        words.append(value)
    return words


async def search(dut, bits, errors):
    """Run one search; the held word w is word w + 1 of the stream"""
    await FallingEdge(dut.clock)
    dut.start.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    for index, error in enumerate(errors):
        first = 64 * (index + 1) - 9
        dut.around.value = sum(bit << position for position, bit in enumerate(bits[first:first + 81]))
        dut.e_held.value = error
        await FallingEdge(dut.clock)
        if int(dut.done.value):
            break
    for _ in range(40):
        if int(dut.done.value):
            break
        await FallingEdge(dut.clock)
    assert int(dut.done.value), "search did not end"
    return int(dut.found.value), int(dut.shift.value) - 1, int(dut.bit_index.value)


@cocotb.test()
async def every_place(dut):
    await bring_up(dut)
    rng = random.Random(11)
    for shift in (-1, 0, 1):
        for bit in range(8):
            bits = stream(SAMPLE_WORDS + 40, rng)
            errors = errors_at(bits, shift, bit, 0.04, rng)
            assert await search(dut, bits, errors) == (1, shift, bit)


@cocotb.test()
async def no_partner(dut):
    await bring_up(dut)
    rng = random.Random(12)
    bits = stream(SAMPLE_WORDS + 40, rng)
    errors = [rng.getrandbits(8) for _ in range(SAMPLE_WORDS + 40)]
    found, _, _ = await search(dut, bits, errors)
    assert found == 0


@cocotb.test()
async def below_seven_eighths(dut):
    await bring_up(dut)
    rng = random.Random(13)

    # 20 % of the error bits flipped agrees on about 205 of 256 samples
    bits = stream(SAMPLE_WORDS + 40, rng)
    found, _, _ = await search(dut, bits, errors_at(bits, 1, 3, 0.2, rng))
    assert found == 0

    # the same stream with 4 % flipped is found
    assert await search(dut, bits, errors_at(bits, 1, 3, 0.04, rng)) == (1, 1, 3)


@cocotb.test()
async def tie_refused(dut):
    await bring_up(dut)
    rng = random.Random(14)

    # data in pairs of equal bits: bits 4 and 5 of each group agree alike
    bits = stream(SAMPLE_WORDS + 40, rng, repeat=2)
    found, _, _ = await search(dut, bits, errors_at(bits, 0, 4, 0.0, rng))
    assert found == 0
