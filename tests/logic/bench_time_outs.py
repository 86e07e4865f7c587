"""Every state's time-out, each ending with its own status, and an abort."""

from kakrx import logic_harness as harness
from kakrx import registers
from kakrx.train import bench_plant, optimum_codes

import scoreboard

SEED = 51
SHORT = {"adaptation_words": 256, "adaptation_minimum": 128}


def judge(result, state, cause=registers.CAUSE_TIME_OUT):
    status = result["status"]
    found = (status["error"], status["done"], status["busy"], status["state"], status["cause"])
    assert found == (1, 0, 0, state, cause), (
        f"status {scoreboard.status_text(status['state'], status['cause'])} (error {status['error']}, "
        f"done {status['done']}, busy {status['busy']}), expected {scoreboard.status_text(state, cause)}")


async def static_time_out(dut, settings, state, seed=SEED):
    """A limit set before the start; the reference must time out in the same state."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical")
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, seed)), settings)
    result = await run.train()
    assert result is not None, "no end of training"
    judge(result, state)
    problems = scoreboard.check_status(result, scoreboard.expected(parameters, seed, settings))
    assert not problems, "; ".join(problems)
    return f"{scoreboard.status_text(state, registers.CAUSE_TIME_OUT)} after {run.words} words, as the reference"


async def calibration_time_out(dut, state):
    """The calibration limit drops to one word once the state is seen, so that state times
    out and the ones before it finish; the trim of the slicer that timed out is not published."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical")
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, SEED)), SHORT)
    await run.begin()
    assert await harness.wait_state(run.apb, state, 1000, run.log), f"{registers.STATE_NAMES[state]} not reached"
    await harness.configure(run.apb, {"calibration_limit": 1})
    result = await run.finish()
    assert result is not None, "no end of training"
    judge(result, state)

    slicers = ("even", "odd", "error")
    timed_out = state - registers.STATE_CALIBRATE_EVEN
    optimum = optimum_codes(parameters)
    problems = []
    for index, slicer in enumerate(slicers):
        name = f"trim_{slicer}"
        if index < timed_out and abs(result["trims"][name] - optimum[name]) > 1:
            problems.append(f"{name} {result['trims'][name]} published against optimum {optimum[name]}")
        if index >= timed_out and result["trims"][name] != registers.FIELDS["trims"][name].reset:
            problems.append(f"{name} {result['trims'][name]} published after the time-out")
    assert not problems, "; ".join(problems)
    return (f"{scoreboard.status_text(state, registers.CAUSE_TIME_OUT)}, trims "
            + " ".join(f"{result['trims'][f'trim_{slicer}']}" for slicer in slicers))


@harness.case()
async def settle_time_out(dut):
    return await static_time_out(dut, SHORT | {"settle_limit": 2}, registers.STATE_SETTLE)


@harness.case()
async def calibrate_even_time_out(dut):
    return await calibration_time_out(dut, registers.STATE_CALIBRATE_EVEN)


@harness.case()
async def calibrate_odd_time_out(dut):
    return await calibration_time_out(dut, registers.STATE_CALIBRATE_ODD)


@harness.case()
async def calibrate_error_time_out(dut):
    return await calibration_time_out(dut, registers.STATE_CALIBRATE_ERROR)


@harness.case()
async def adaptation_time_out(dut):
    return await static_time_out(dut, {"adaptation_limit": 100}, registers.STATE_ADAPTATION)


@harness.case()
async def lock_time_out(dut):
    return await static_time_out(dut, SHORT | {"lock_words": 64, "lock_limit": 32}, registers.STATE_LOCK)


@harness.case()
async def abort_and_restart(dut):
    """An abort in the odd calibration stops with cause aborted and publishes nothing more;
    a new start then trains to done."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical")
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, SEED)), SHORT)
    await run.begin()
    assert await harness.wait_state(run.apb, registers.STATE_CALIBRATE_ODD, 1000, run.log), "odd calibration not reached"
    await run.apb.set("control", abort=1)
    result = await run.finish(guard_words=16)
    assert result is not None, "the abort did not end the sequence"
    judge(result, registers.STATE_CALIBRATE_ODD, registers.CAUSE_ABORTED)
    assert (result["trims"]["trim_odd"], result["trims"]["trim_error"]) == (32, 32), f"trims {result['trims']} after the abort"
    assert harness.read_port(dut, "cal_zero") == 0, "cal_zero still asserted after the abort"

    again = harness.Run(dut, harness.PlantSource(bench_plant(parameters, SEED + 1)), SHORT)
    await again.begin(from_reset=False)
    restarted = await again.finish()
    assert restarted is not None and restarted["status"]["done"], \
        f"restart ended {restarted and scoreboard.status_text(restarted['status']['state'], restarted['status']['cause'])}"
    return (f"aborted in calibrate_odd with trims {result['trims']['trim_even']}/32/32; "
            f"a new start reached done in {again.words} words")
