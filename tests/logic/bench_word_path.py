"""Error partner in the next word, and the dividers' other phase (odd error bit)."""

from kakrx import logic_harness as harness

import scoreboard

SEED = 21


@harness.case()
async def partner_next_word(dut, figures):
    parameters = scoreboard.plant_set("typical", error_group_shift=1, error_bit=6)
    return await scoreboard.train_to_done(dut, parameters, figures, SEED)


@harness.case()
async def other_divider_phase(dut, figures):
    parameters = scoreboard.plant_set("typical", error_group_shift=-1, error_bit=3)
    return await scoreboard.train_to_done(dut, parameters, figures, SEED + 1)
