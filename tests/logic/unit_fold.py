"""Word folding: bit order of the word and the bits around the held word."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

CLK312_PS = 3200


async def word_clock_flop(dut):
    """clk312 / 2 from a toggle flop, 300 ps after each clk312 edge"""
    value = 0
    while True:
        await RisingEdge(dut.clk312)
        await Timer(300, unit="ps")
        value ^= 1
        dut.word_clock.value = value


async def bring_up(dut):
    dut.q.value = 0
    dut.e.value = 0
    dut.word_clock.value = 0
    dut.reset_n.value = 0
    Clock(dut.clk312, CLK312_PS, unit="ps").start()
    cocotb.start_soon(word_clock_flop(dut))
    for _ in range(4):
        await RisingEdge(dut.clk312)
    dut.reset_n.value = 1


async def drive_and_record(dut, captures, sampled):
    """Present capture c on q and e from 1.8 ns after edge c - 1; record (capture, word edge) at each edge."""
    for index, (q, e) in enumerate(captures):
        await RisingEdge(dut.clk312)
        word_edge = int(dut.word_clock.value) == 0
        if index:
            sampled.append((captures[index - 1], word_edge))
        await Timer(1800, unit="ps")
        dut.q.value = q
        dut.e.value = e


def fold(earlier, later):
    return later[0] << 32 | earlier[0], later[1] << 4 | earlier[1]


@cocotb.test()
async def known_pair(dut):
    await bring_up(dut)
    earlier, later = (0x00000001, 0b0001), (0x80000000, 0b1000)

    # present the earlier capture where the next edge is not a word edge
    presented = []
    for _ in range(8):
        await RisingEdge(dut.clk312)
        next_is_word_edge = int(dut.word_clock.value) == 1
        await Timer(1800, unit="ps")
        capture = (0, 0)
        if len(presented) >= 4:
            capture = later if presented[-1] == earlier else earlier if not next_is_word_edge else (0, 0)
        dut.q.value, dut.e.value = capture
        presented.append(capture)
        if capture == later:
            break

    await RisingEdge(dut.word_clock)
    await Timer(100, unit="ps")
    assert int(dut.word.value) == 0x80000000_00000001
    assert int(dut.e_word.value) == 0x81


@cocotb.test()
async def random_words(dut):
    await bring_up(dut)
    random.seed(7)
    captures = [(random.getrandbits(32), random.getrandbits(4)) for _ in range(200)]
    sampled = []
    cocotb.start_soon(drive_and_record(dut, captures, sampled))

    words, checked = [], 0
    for edge in range(90):
        await RisingEdge(dut.word_clock)
        await Timer(100, unit="ps")
        if edge < 2:
            continue
        assert sampled[-1][1], "word clock rose at an edge that was not a word edge"
        expected = fold(sampled[-2][0], sampled[-1][0])
        assert (int(dut.word.value), int(dut.e_word.value)) == expected
        words.append(expected)

        if int(dut.primed.value) and len(words) >= 3:
            held, e_held = words[-2]
            around = int(dut.around.value)
            assert int(dut.held.value) == held and int(dut.e_held.value) == e_held
            assert (around >> 9) & ((1 << 64) - 1) == held
            assert around & 0x1FF == words[-3][0] >> 55
            assert around >> 73 == words[-1][0] & 0xFF
            checked += 1
    assert checked > 80
