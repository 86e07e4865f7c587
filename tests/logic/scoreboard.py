"""Scoreboard of the logic bench: the logic's result against the model's reference and optimum."""

import json
from pathlib import Path

from kakrx import registers
from kakrx import logic_harness as harness
from kakrx.model import reference
from kakrx.train import bench_plant, optimum_codes

ROOT = Path(__file__).resolve().parents[2]
PLANT_SETS = ROOT / "tests" / "cases" / "plant"
CODE_NAMES = ("tap", "level", "trim_even", "trim_odd", "trim_error")


def plant_set(name, **word_path):
    """A committed parameter set as a dict, with word_path entries replaced."""
    data = json.loads((PLANT_SETS / f"{name}.json").read_text())
    data["word_path"] = dict(data["word_path"], **word_path)
    return data


def expected(parameters, seed, settings, transmitter="prbs7", offset_override=None):
    """The model's reference run with the same plant and register settings."""
    return reference.train(parameters, seed, transmitter, offset_override,
                           reference.Settings(**(harness.setting_defaults() | settings)))


def status_text(state, cause):
    return f"{registers.STATE_NAMES[state]}/{registers.CAUSE_NAMES[cause]}"


def check_status(result, model):
    """Mismatches of the logic's status against the reference's."""
    status = result["status"]
    problems = []
    if (status["state"], status["cause"]) != (model.status.state, model.status.cause):
        problems.append(f"status {status_text(status['state'], status['cause'])}, "
                        f"reference {status_text(model.status.state, model.status.cause)}")
    if bool(status["done"]) != bool(model.status.done) or bool(status["error"]) != bool(model.status.error):
        problems.append(f"done/error {status['done']}/{status['error']}, reference {model.status.done:d}/{model.status.error:d}")
    return problems


def check_codes(codes, target, tolerance, against):
    """Codes further than tolerance LSB from target."""
    return [f"{name} {codes[name]} against {against} {target[name]}" for name in CODE_NAMES
            if abs(codes[name] - target[name]) > tolerance]


def check_against_reference(codes, optimum, reference_codes, reference_optimum):
    """Codes whose distance from the optimum differs from the reference's own by more than two LSB.

    Each run may end one LSB either side of the optimum on its own noise draws, so two runs
    may differ by two. The error trim's and the level's optimum follow the even trim that
    each run found, so each run is measured from its own."""
    problems = []
    for name in CODE_NAMES:
        found, expected = codes[name] - optimum[name], reference_codes[name] - reference_optimum[name]
        if abs(found - expected) > 2:
            problems.append(f"{name} {codes[name]} ({found:+d} from its optimum) against reference "
                            f"{reference_codes[name]} ({expected:+d})")
    return problems


def partner(result):
    link = result["link"]
    return link["partner_shift"] - 1, link["partner_bit"]


def distance_text(codes, target):
    return " ".join(f"{name} {codes[name] - target[name]:+d}" for name in CODE_NAMES)


async def train_to_done(dut, parameters, figures, seed, settings=None, against_reference=True):
    """Train around the plant, judge the result against the reference and the optimum; returns the summary.

    The partner must be the word path's own error place."""
    settings = settings or {}
    harness.start_clock(dut)
    run = harness.Run(dut, harness.PlantSource(bench_plant(parameters, seed)), settings)
    result = await run.train()
    assert result is not None, f"no end of training within {harness.guard(settings)} words"

    codes = harness.published(result)
    optimum = optimum_codes(parameters, codes["trim_even"])
    figures["distance_lsb"] = {name: codes[name] - optimum[name] for name in CODE_NAMES}
    figures["words"] = run.words

    problems = []
    if not result["status"]["done"]:
        problems.append(f"training ended in {status_text(result['status']['state'], result['status']['cause'])}")
    place = (parameters["word_path"]["error_group_shift"], parameters["word_path"]["error_bit"])
    if partner(result) != place:
        problems.append(f"partner {partner(result)}, word path {place}")
    problems += check_codes(codes, optimum, 1, "optimum")
    if against_reference:
        model = expected(parameters, seed, settings)
        problems += check_status(result, model)
        if partner(result) != model.partner:
            problems.append(f"partner {partner(result)}, reference {model.partner}")
        problems += check_against_reference(codes, optimum, model.codes,
                                            optimum_codes(parameters, model.codes["trim_even"]))
    if codes["boost"] != optimum["boost"]:
        problems.append(f"boost {codes['boost']}")
    assert not problems, "; ".join(problems)
    return f"done in {run.words} words, partner {partner(result)}, against optimum: {distance_text(codes, optimum)}"
