"""Training that must not succeed: settle count below the code latency, an offset beyond the
trim range, an idle transmitter and an open input."""

from kakrx import logic_harness as harness
from kakrx import registers
from kakrx.train import bench_plant, optimum_codes

import scoreboard

SEED = 31
SHORT = {"adaptation_words": 256, "adaptation_minimum": 128}
BEYOND = 45e-3
ODD_OFFSET = 9.3e-3

# three words, the top of the 2 to 3 words that a code change takes to reach a whole word
LONG_LATENCY = 192.0


async def run_on(dut, parameters, seed, settings, transmitter="prbs7", offset_override=None):
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, seed, transmitter, offset_override)), settings)
    result = await run.train()
    assert result is not None, f"no end of training within {harness.guard(settings)} words"
    return run, result


def ended(result, state, cause):
    """Problems unless the run stopped with an error in state for cause, and not done."""
    status = result["status"]
    found = (status["error"], status["done"], status["busy"], status["state"], status["cause"])
    if found != (1, 0, 0, state, cause):
        return [f"status {scoreboard.status_text(status['state'], status['cause'])} "
                f"(error {status['error']}, done {status['done']}, busy {status['busy']}), expected "
                f"{scoreboard.status_text(state, cause)}"]
    return []


@harness.case()
async def settle_below_latency(dut, figures):
    """The odd and error slicers are calibrated with a settle count of one word, on a plant whose
    code latency is LONG_LATENCY.

    Each SAR step then judges decisions made on the previous trial code, and the odd trim
    comes out several LSB off while the sequence still reports done. The typical set's own
    82 UI (the lane's figure, without the logic's clock tree) is too short for the case: at
    settle counts of 1 and of 0 the odd trim came out within one LSB, because most of the 64
    decisions counted were already new. The even
    slicer keeps the reset count, because its phase probe would stop at once with an end code.
    The odd latch carries an offset of ODD_OFFSET, because the typical set has none and its
    right code, 32, is the SAR's first trial, which a stale decision can still confirm."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical", latency_ui=LONG_LATENCY)
    override = {"odd": ODD_OFFSET}
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, SEED, offset_override=override)), SHORT)
    await run.begin()
    assert await harness.wait_state(run.apb, registers.STATE_CALIBRATE_ODD, 1000, run.log), "odd calibration not reached"
    await harness.configure(run.apb, {"sar_settle": 1})
    result = await run.finish()
    assert result is not None, "no end of training"

    optimum = optimum_codes(dict(parameters, offset=dict(parameters["offset"], **override)))
    off = {name: result["trims"][name] - optimum[name] for name in ("trim_even", "trim_odd", "trim_error")}
    figures["distance_lsb"] = off
    status = scoreboard.status_text(result["status"]["state"], result["status"]["cause"])
    assert abs(off["trim_even"]) <= 1, f"even trim {off['trim_even']:+d} LSB off at the reset settle count"
    assert abs(off["trim_odd"]) > 1, f"odd trim only {off['trim_odd']:+d} LSB off with a settle count of 1"
    return (f"settle 1 from the odd calibration on: odd trim {off['trim_odd']:+d} LSB, error trim "
            f"{off['trim_error']:+d} LSB, even (settle 4) {off['trim_even']:+d} LSB; ended {status}")


@harness.case()
async def offset_beyond_range(dut, figures):
    """An odd latch offset beyond the trim range ends the odd SAR at code 0, and an even one makes
    the even phase probe fail; both are end codes, and the trim stays at its reset value."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical")
    problems = []
    lines = []
    for slicer, offset, state in (("odd", BEYOND, registers.STATE_CALIBRATE_ODD),
                                  ("even", -BEYOND, registers.STATE_CALIBRATE_EVEN)):
        run, result = await run_on(dut, parameters, SEED, SHORT, offset_override={slicer: offset})
        model = scoreboard.expected(parameters, SEED, SHORT, offset_override={slicer: offset})
        problems += ended(result, state, registers.CAUSE_END_CODE)
        problems += scoreboard.check_status(result, model)
        reset = registers.FIELDS["trims"][f"trim_{slicer}"].reset
        if result["trims"][f"trim_{slicer}"] != reset:
            problems.append(f"{slicer} trim published as {result['trims'][f'trim_{slicer}']}, reset value {reset}")
        if (result["codes"]["tap"], result["codes"]["level"]) != (0, 0):
            problems.append(f"tap and level published as {result['codes']['tap']} and {result['codes']['level']}")
        lines.append(f"{slicer} {offset * 1e3:+.0f} mV: {scoreboard.status_text(result['status']['state'], result['status']['cause'])}, "
                     f"trim_{slicer} {result['trims'][f'trim_{slicer}']}")
    assert not problems, "; ".join(problems)
    return "; ".join(lines)


async def dead_line(dut, transmitter, name):
    """Training on a line that carries no data must end in an error status with no sync."""
    harness.start_clock(dut)
    parameters = scoreboard.plant_set("typical")
    settings = SHORT | {"settle_limit": 256}
    run, result = await run_on(dut, parameters, SEED, settings, transmitter)
    model = scoreboard.expected(parameters, SEED, settings, transmitter)
    problems = scoreboard.check_status(result, model)
    if not result["status"]["error"] or result["status"]["done"]:
        problems.append(f"{name} did not end in an error")
    if result["link"]["sync"]:
        problems.append(f"checker in sync on an {name}")
    assert not problems, "; ".join(problems)
    return f"ended {scoreboard.status_text(result['status']['state'], result['status']['cause'])} after {run.words} words, no sync"


@harness.case()
async def idle_transmitter(dut, figures):
    return await dead_line(dut, "idle", "idle transmitter")


@harness.case()
async def open_input(dut, figures):
    return await dead_line(dut, "open", "open input")
