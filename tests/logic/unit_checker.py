"""PRBS checker: sync on PRBS7 and PRBS31, exact error count, the rules for loss of sync."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from kakrx.prbs import prbs

# PRBS31 from all ones (kakrx.prbs, seed 0x7FFFFFFF): bits 262106 to 262169 are the first 64
# bits with exactly three ones (at 262108, 262111 and 262142), the fewest in any 64 bits of it.
SPARSE_START = 262106
SPARSE_ONES = (2, 5, 36)

RUNNING = {}


def start_clock(dut):
    """One clock a test; a test's tasks end with it"""
    clock = RUNNING.get("clock")
    if clock is None or clock.done():
        RUNNING["clock"] = Clock(dut.clock, 6400, unit="ps").start()


def words_of(bits):
    return [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 64]))
            for start in range(0, len(bits) - 63, 64)]


async def bring_up(dut, order31):
    dut.order31.value = order31
    dut.clear.value = 0
    dut.received.value = 0
    dut.reset_n.value = 0
    start_clock(dut)
    await RisingEdge(dut.clock)
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1


async def feed(dut, words):
    """Present each word for one clock; sync after each word"""
    syncs = []
    for word in words:
        dut.received.value = word
        await FallingEdge(dut.clock)
        syncs.append(int(dut.sync.value))
    return syncs


def counts(dut):
    return int(dut.error_count.value), int(dut.bit_count.value)


@cocotb.test()
async def sync_on_both_orders(dut):
    for order31, order in ((0, 7), (1, 31)):
        await bring_up(dut, order31)
        syncs = await feed(dut, words_of(prbs(order, 64 * 40, 0x35)))
        assert syncs[1] == 1 and all(syncs[1:]), order
        assert counts(dut) == (0, 64 * 38)

        # the other order never syncs
        await bring_up(dut, 1 - order31)
        assert not any(await feed(dut, words_of(prbs(order, 64 * 40, 0x35))))


@cocotb.test()
async def counts_injected_errors(dut):
    rng = random.Random(3)
    for order31, order in ((0, 7), (1, 31)):
        await bring_up(dut, order31)
        words = words_of(prbs(order, 64 * 300, 0x51))
        await feed(dut, words[:4])
        dut.clear.value = 1
        await feed(dut, words[4:5])
        dut.clear.value = 0
        assert counts(dut) == (0, 0)

        injected = 0
        for index, word in enumerate(words[5:]):
            flips = rng.sample(range(64), rng.randrange(9)) if index % 3 == 0 else []
            for place in flips:
                word ^= 1 << place
            injected += len(flips)
            assert await feed(dut, [word]) == [1]
        assert injected > 300
        assert counts(dut) == (injected, 64 * (len(words) - 5))


@cocotb.test()
async def nine_errors_lose_sync(dut):
    await bring_up(dut, 1)
    words = words_of(prbs(31, 64 * 20, 0x2468ACE))
    assert all((await feed(dut, words[:10]))[1:])
    assert await feed(dut, [words[10] ^ 0x1FF]) == [0]
    assert (await feed(dut, words[11:]))[-1] == 1


@cocotb.test()
async def zeros_and_sparse_words(dut):
    for order31, order in ((0, 7), (1, 31)):
        await bring_up(dut, order31)
        words = words_of(prbs(order, 64 * 20, 0x1D))

        # all zeros: lost at once and never taken
        await feed(dut, words[:10])
        assert not any(await feed(dut, [0] * 20))
        assert (await feed(dut, words[10:]))[-1] == 1

        # a word of exactly two ones, all else right
        await bring_up(dut, order31)
        assert all((await feed(dut, words[:4]))[1:])
        sparse = 1 << 17 | 1 << 40
        assert await feed(dut, [sparse]) == [0]


@cocotb.test()
async def sparse_prbs31_keeps_sync(dut):
    bits = prbs(31, SPARSE_START + 64 * 20, 0x7FFFFFFF)
    start = SPARSE_START - 64 * 10
    words = words_of(bits[start:])
    sparse = words[10]
    assert [index for index in range(64) if sparse >> index & 1] == list(SPARSE_ONES)

    await bring_up(dut, 1)
    syncs = await feed(dut, words)
    assert all(syncs[1:])
    assert counts(dut) == (0, 64 * (len(words) - 2))

    # the same word with one of its ones lost has two ones, a single error
    await bring_up(dut, 1)
    syncs = await feed(dut, words[:10] + [sparse ^ 1 << SPARSE_ONES[1]])
    assert all(syncs[1:10]) and syncs[10] == 0
