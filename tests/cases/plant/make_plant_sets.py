"""Writes the logic bench's parameter sets tests/cases/plant/{typical,slow,fast}.json.

Run from the repository root: build/venv/bin/python tests/cases/plant/make_plant_sets.py
All three come from the model tests' synthetic set (tests/cases/model_parameters.json).
Typical is that set as it is. Slow and fast scale its pulses and move its steps, offsets
and code latency the way the corners move them, so the logic trains on three different
optima. They stand in for the model bench's parameter sets of the corners, which are made
by CI at each corner and so cannot be read by the logic bench.
"""

import copy
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from kakrx.model import parameters  # noqa: E402

SOURCE = ROOT / "tests" / "cases" / "model_parameters.json"
FOLDER = Path(__file__).resolve().parent

CORNERS = {
    "typical": {},
    "slow": {
        "pulse_scale": 0.8, "noise_gain": 1.4, "latency_ui": 190.0,
        "tap_step": 2.0e-3, "level_step": 4.6e-3,
        "trim_step": {"even": 0.9e-3, "odd": 0.92e-3, "error": 0.88e-3},
        "offset": {"even": -6.1e-3, "odd": 9.3e-3, "error": -11.2e-3},
    },
    "fast": {
        "pulse_scale": 1.15, "noise_gain": 1.1, "latency_ui": 150.0,
        "tap_step": 2.4e-3, "level_step": 5.4e-3,
        "trim_step": {"even": 1.12e-3, "odd": 1.1e-3, "error": 1.08e-3},
        "offset": {"even": 12.4e-3, "odd": -14.6e-3, "error": 4.3e-3},
    },
}


def derive(data, name, changes):
    found = copy.deepcopy(data)
    found["generator"] = (f"written by tests/cases/plant/make_plant_sets.py from the model tests' synthetic set, "
                          f"{name} variant, for the logic bench")
    found["corner"] = name
    scale = changes.get("pulse_scale", 1.0)
    found["victim"] = [round(value * scale, 9) for value in data["victim"]]
    found["aggressors"] = [[round(value * scale, 9) for value in pulse] for pulse in data["aggressors"]]
    if "noise_gain" in changes:
        found["noise_gain"] = changes["noise_gain"]
        found["noise_rms"] = round(found["pad_noise_rms"] * changes["noise_gain"], 12)
    for key in ("tap_step", "level_step", "trim_step", "offset"):
        if key in changes:
            found[key] = changes[key]
    if "latency_ui" in changes:
        found["word_path"] = dict(data["word_path"], latency_ui=changes["latency_ui"])
    return found


def main():
    data = json.loads(SOURCE.read_text())
    for name, changes in CORNERS.items():
        parameters.write(derive(data, name, changes), FOLDER / f"{name}.json")


if __name__ == "__main__":
    main()
