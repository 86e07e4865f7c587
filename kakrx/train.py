"""Training run of the logic around the model's plant, for the model and lane benches.

python3 -m kakrx.train PARAMETERS.json --seed N --out RESULT.json [--folder DIR]

It builds kakrx_logic with Icarus, trains it once on a Plant made from the parameter set,
reads every code and the status back over APB and writes the result as JSON. A run that
fails to train is a result (status error or hung), not an exception; a build or simulator
failure is, and so is a missing or garbled parameter set.
"""

import argparse
import dataclasses
import json
import os
import sys
import tempfile
from pathlib import Path

import cocotb

from kakrx import logic_harness as harness
from kakrx import registers

CODE_NAMES = ("tap", "level", "trim_even", "trim_odd", "trim_error")
RESULT_FILE = "train_result.json"


def distances(codes, optimum):
    """Code minus optimum in LSB, per code."""
    return {name: codes[name] - optimum[name] for name in CODE_NAMES}


def trace_table(run):
    """Codes against time (ns from the start write) at every change the logic drove."""
    trace = run.capture.trace
    table = {"time_ns": [round(time - run.started, 1) for time, _ in trace]}
    for name in harness.CODE_PORTS:
        table[name] = [codes[name] for _, codes in trace]
    return table


def summary(run, parameters):
    """JSON-ready result of a finished Run against the model's optimum codes for its parameter set.

    The error trim's and the level's optimum are taken at the trained even trim, because the
    error slicer sees the even summer after that trim."""
    optimum = optimum_codes(parameters)
    found = {"trace": trace_table(run),
             "states": [[round(time - run.started, 1), state] for time, state in run.log.states()],
             "optimum": {name: optimum[name] for name in CODE_NAMES}}
    if run.result is None:
        last = run.log.changes[-1][1] if run.log.changes else None
        found |= {"status": "hung", "state": last["state"] if last else None, "cause": None,
                  "codes": None, "distance_lsb": None}
        return found
    status = run.result["status"]
    codes = harness.published(run.result)
    optimum = optimum_codes(parameters, codes["trim_even"])
    found["optimum"] = {name: optimum[name] for name in CODE_NAMES}
    found |= {
        "status": "done" if status["done"] else "error",
        "state": registers.STATE_NAMES[status["state"]],
        "cause": registers.CAUSE_NAMES[status["cause"]],
        "codes": codes,
        "distance_lsb": distances(codes, optimum),
        "partner": {"shift": run.result["link"]["partner_shift"] - 1, "bit": run.result["link"]["partner_bit"]},
        "error_count": run.result["error_count"],
        "bit_count": run.result["bit_count"],
        "words": run.words,
    }
    return found


def bench_plant(parameters, seed, transmitter="prbs7", offset_override=None):
    """A Plant as the bench drives it, with its code latency one capture shorter.

    The bench reads the codes just after clk312 edge c and asks the plant for the capture
    that the logic samples at edge c + 1, which the plant takes as the capture at which the
    codes were given. The word path's latency counts from the capture sampled at edge c, so
    the plant gets it less those 32 UI."""
    from kakrx.model import parameters as model_parameters
    from kakrx.model import plant

    found = model_parameters.coerce(parameters)
    path = found.word_path
    shorter = dataclasses.replace(path, latency_ui=path.latency_ui - harness.CAPTURE_BITS)
    return plant.Plant(dataclasses.replace(found, word_path=shorter), seed, transmitter, offset_override)


def optimum_codes(parameters, trim_even=None):
    """The model's optimum codes; with a trained even trim, the error trim and level for it."""
    from kakrx.model import codes

    return codes.optimum(parameters, trim_even=trim_even).codes


async def train_on_plant(dut, parameters, seed, settings=None, transmitter="prbs7", offset_override=None):
    """Run the logic's training once around a fresh Plant; returns (run, the plant's parameter set)."""
    plant_model = bench_plant(parameters, seed, transmitter, offset_override)
    run = harness.Run(dut, harness.PlantSource(plant_model), settings)
    await run.train()
    return run, plant_model.parameters


@cocotb.test()
async def train_once(dut):
    harness.start_clock(dut)
    settings = json.loads(os.environ.get("KAKRX_SETTINGS", "{}"))
    run, parameters = await train_on_plant(dut, os.environ["KAKRX_PARAMETERS"], int(os.environ["KAKRX_SEED"]),
                                           settings)
    Path(os.environ["KAKRX_RESULT"]).write_text(json.dumps(summary(run, parameters), indent=1) + "\n")


def train(parameters, seed, folder=None, settings=None):
    """Build the logic, train it once on the parameter set (a JSON path) and return the result dict.

    The result is also written to folder/train_result.json when a folder is given."""
    from kakrx import logic_bench
    from kakrx.model import parameters as model_parameters

    parameters = Path(parameters).resolve()
    model_parameters.load(parameters)

    def run_in(work):
        work = Path(work)
        sim = logic_bench.build(work)
        result_file = work / RESULT_FILE
        result_file.unlink(missing_ok=True)
        environment = {"KAKRX_PARAMETERS": str(parameters), "KAKRX_SEED": str(int(seed)),
                       "KAKRX_RESULT": str(result_file), "KAKRX_SETTINGS": json.dumps(settings or {})}
        results = logic_bench.simulate(sim, work, ["kakrx.train"], environment)
        outcome = logic_bench.outcomes(results)
        passed, message = outcome.get("train_once", (False, "the training test did not run"))
        if not passed or not result_file.is_file():
            raise logic_bench.LogicBenchError(f"the training simulation failed: {message}")
        return json.loads(result_file.read_text())

    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return run_in(folder)
    with tempfile.TemporaryDirectory(prefix="kakrx-train-") as work:
        return run_in(work)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="parameter set (JSON) written by the model bench")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True, help="result file (JSON)")
    parser.add_argument("--folder", help="build and run folder (default: a temporary one)")
    options = parser.parse_args(arguments)
    result = train(options.parameters, options.seed, options.folder)
    Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
    distance = result["distance_lsb"] or {}
    print(f"training {result['status']} in {result['state']} ({result['cause']}); "
          + ", ".join(f"{name} {value:+d}" for name, value in distance.items()))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
