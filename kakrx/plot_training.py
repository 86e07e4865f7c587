"""Training trace of the logic on the typical plant set, for doc/.

python3 -m kakrx.plot_training doc/training_trace.png   (make plots)
"""

import argparse
from pathlib import Path

import numpy as np

from kakrx import train
from kakrx.logic_harness import CLOCK312_PS

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "plant" / "typical.json"
SEED = 11
WORD_NS = 2 * CLOCK312_PS / 1000


def word_trace(result):
    """The result's code changes and polled states as the model's per-word Trace."""
    from kakrx.model import reference

    table = result["trace"]
    if not table["time_ns"] or not result["states"]:
        raise ValueError("the training result holds no trace")
    last = max(table["time_ns"][-1], result["states"][-1][0]) / WORD_NS
    words = np.arange(0, int(np.ceil(last)) + 2)
    times = words * WORD_NS

    def sampled(change_times, values):
        index = np.searchsorted(np.asarray(change_times), times, side="right") - 1
        return np.asarray(values)[np.clip(index, 0, None)]

    codes = {name: sampled(table["time_ns"], table[name]) for name in train.CODE_NAMES}
    state_times, states = zip(*result["states"])
    state = np.where(times < state_times[0], 0, sampled(state_times, states))
    return reference.Trace(words, state, codes)


def main(arguments=None):
    from kakrx.model import plot

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    result = train.train(PARAMETERS, SEED)
    if result["status"] != "done":
        raise SystemExit(f"training ended {result['status']} in {result['state']} ({result['cause']})")
    plot.training(word_trace(result), options.output,
                  title="Logic training on the typical plant set (Icarus), optimum dashed",
                  optimum=result["optimum"])


if __name__ == "__main__":
    main()
