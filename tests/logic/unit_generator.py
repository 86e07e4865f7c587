"""PRBS generator against kakrx.prbs, word[0] first."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from kakrx.prbs import prbs


def words_of(bits):
    return [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 64]))
            for start in range(0, len(bits), 64)]


async def run(dut, order31, count):
    dut.order31.value = order31
    dut.reset_n.value = 0
    Clock(dut.clock, 6400, unit="ps").start()
    await RisingEdge(dut.clock)
    await FallingEdge(dut.clock)
    words = [int(dut.word.value)]
    dut.reset_n.value = 1
    for _ in range(count):
        await FallingEdge(dut.clock)
        words.append(int(dut.word.value))
    return words


@cocotb.test()
async def prbs7(dut):
    # reset leaves all ones, the state of the victim's seed 0x7F
    words = await run(dut, 0, 40)
    assert words[0] == (1 << 64) - 1
    assert words[1:] == words_of(prbs(7, 64 * 40, 0x7F))


@cocotb.test()
async def prbs31(dut):
    words = await run(dut, 1, 40)
    assert words[1:] == words_of(prbs(31, 64 * 40, 0x7FFFFFFF))
