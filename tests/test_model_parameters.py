import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from kakrx.model import parameters
from kakrx.model.parameters import ParameterError

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "model_parameters.json"


def load_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pulses = load_module("model_pulses")


def synthetic():
    return json.loads(SYNTHETIC.read_text())


def test_synthetic_set_loads():
    found = parameters.load(SYNTHETIC)
    assert found.corner == "synthetic"
    assert found.victim.size == 2001 and all(pulse.size == 2001 for pulse in found.aggressors)
    assert found.offset == {"even": 3.2e-3, "odd": -5.7e-3, "error": 7.4e-3}
    assert found.word_path.error_group_shift == 1 and found.word_path.latency_ui == 170.0
    assert found.curve is not None and found.curve.apply(0.0) == 0.0
    assert found.victim.max() == pytest.approx(0.1557, abs=1e-4)
    assert found.pulse_time[np.argmax(found.victim)] == pytest.approx(found.sampling_time)


def test_synthetic_set_matches_its_generator(tmp_path):
    load_module("make_model_parameters").main(tmp_path / "again.json")
    assert (tmp_path / "again.json").read_text() == SYNTHETIC.read_text()
    assert "make_model_parameters.py" in SYNTHETIC.read_text().splitlines()[0]


def test_write_and_load_round_trip(tmp_path):
    original = parameters.load(SYNTHETIC)
    parameters.write(original, tmp_path / "copy.json")
    copy = parameters.load(tmp_path / "copy.json")
    assert np.array_equal(copy.victim, original.victim)
    assert np.array_equal(copy.aggressors[1], original.aggressors[1])
    assert np.array_equal(copy.curve.output, original.curve.output)
    assert copy.trim_step == original.trim_step and copy.word_path == original.word_path


def test_a_set_without_curve_is_accepted():
    found = parameters.from_dict(pulses.parameter_set({0: 0.1}))
    assert found.curve is None
    assert found.through_curve(0.25) == 0.25


@pytest.mark.parametrize("key", ["victim", "word_path", "noise_rms", "sampling_time", "offset"])
def test_missing_key_fails(key):
    data = synthetic()
    del data[key]
    with pytest.raises(ParameterError, match=key):
        parameters.from_dict(data)


def test_missing_nested_key_fails():
    data = synthetic()
    del data["trim_step"]["odd"]
    with pytest.raises(ParameterError, match="trim_step has no odd"):
        parameters.from_dict(data)


def test_unknown_key_fails():
    data = synthetic()
    data["jitter_rm"] = 1e-12
    with pytest.raises(ParameterError, match="jitter_rm"):
        parameters.from_dict(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["aggressors"][1].pop(), "aggressors\\[1\\] has 2000 points"),
    (lambda data: data["aggressors"].pop(), "two pulses"),
    (lambda data: data["curve"]["output"].pop(), "curve.output has 120 points"),
])
def test_wrong_length_fails(change, message):
    data = synthetic()
    change(data)
    with pytest.raises(ParameterError, match=message):
        parameters.from_dict(data)


def test_non_finite_value_fails(tmp_path):
    text = SYNTHETIC.read_text().replace('"victim": [0.0,', '"victim": [NaN,', 1)
    assert "NaN" in text
    (tmp_path / "nan.json").write_text(text)
    with pytest.raises(ParameterError, match="victim holds a non-finite value"):
        parameters.load(tmp_path / "nan.json")

    data = synthetic()
    data["tap_step"] = float("inf")
    with pytest.raises(ParameterError, match="tap_step is not finite"):
        parameters.from_dict(data)


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "cut.json").write_text(SYNTHETIC.read_text()[:5000])
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(ParameterError, match="JSON object"):
        parameters.load(tmp_path / "list.json")
    with pytest.raises(ParameterError, match="absent.json"):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("key, value, message", [
    ("tap_step", -2.2e-3, "tap_step"),
    ("trim_step", {"even": 1e-3, "odd": 0.0, "error": 1e-3}, "trim_step.odd"),
    ("boost", 7.0, "boost must be an integer"),
    ("boost", True, "boost must be an integer"),
    ("victim", ["0.1"] * 2001, "victim must be a list of numbers"),
    ("word_path", {"error_group_shift": 1, "error_bit": 8, "latency_ui": 170.0}, "error_bit"),
    ("word_path", {"error_group_shift": 2, "error_bit": 0, "latency_ui": 170.0}, "error_group_shift"),
    ("sampling_time", 1.95e-9, "within one UI"),
    ("curve", {"linear": [-1.0, 0.0, 1.0], "output": [-1.0, 0.5, 0.2]}, "rise strictly"),
])
def test_out_of_range_values_fail(key, value, message):
    data = synthetic()
    data[key] = value
    with pytest.raises(ParameterError, match=message):
        parameters.from_dict(data)


def test_noise_must_be_pad_noise_times_gain():
    data = synthetic()
    data["noise_rms"] = 2 * data["noise_rms"]
    with pytest.raises(ParameterError, match="pad_noise_rms times"):
        parameters.from_dict(data)
