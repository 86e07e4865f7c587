"""Training to done on the typical, slow and fast parameter sets, register reset values."""

from kakrx import logic_harness as harness

import scoreboard

SEED = 11


@harness.case()
async def train_typical(dut, figures):
    return await scoreboard.train_to_done(dut, scoreboard.plant_set("typical"), figures, SEED)


@harness.case()
async def train_slow(dut, figures):
    return await scoreboard.train_to_done(dut, scoreboard.plant_set("slow"), figures, SEED + 1)


@harness.case()
async def train_fast(dut, figures):
    return await scoreboard.train_to_done(dut, scoreboard.plant_set("fast"), figures, SEED + 2)
