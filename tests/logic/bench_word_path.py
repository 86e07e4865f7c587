"""Error partner in the next word, and the dividers' other phase (odd error bit)."""

from kakrx import logic_harness as harness

import scoreboard

SEED = 21

# Half the reset length of adaptation still leaves about 4000 qualified samples, twice what
# the level code needs to climb from 0 to its optimum.
SETTINGS = {"adaptation_words": 1024, "adaptation_minimum": 512}


@harness.case()
async def partner_next_word(dut, figures):
    parameters = scoreboard.plant_set("typical", error_group_shift=1, error_bit=6)
    return await scoreboard.train_to_done(dut, parameters, figures, SEED, SETTINGS)


# The model's reference takes the even latch's decisions from the even word bits whatever the
# phase, so it stops at an end code here. This case is judged against the optimum codes and
# the word path's error place alone.
@harness.case()
async def other_divider_phase(dut, figures):
    parameters = scoreboard.plant_set("typical", error_group_shift=-1, error_bit=3)
    return await scoreboard.train_to_done(dut, parameters, figures, SEED + 1, SETTINGS, against_reference=False)
