import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from kakrx.model import codes, parameters
from kakrx.model.plant import Plant
from kakrx.prbs import line_bits

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("model_pulses", CASES / "model_pulses.py")
pulses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulses)

NEUTRAL = {"boost": 7, "tap": 0, "level": 0, "trim_even": 32, "trim_odd": 32, "trim_error": 32, "cal_zero": 0}


def make(*args, **kwargs):
    return parameters.from_dict(pulses.parameter_set(*args, **kwargs))


def run(plant, count, **changes):
    captured = [plant.capture({**NEUTRAL, **changes}) for _ in range(count)]
    return [q for q, _ in captured], [e for _, e in captured]


def unpack(value, count):
    return [(value >> index) & 1 for index in range(count)]


def test_capture_order_is_bit_zero_first():
    plant = Plant(make({0: 0.1}), 1)
    words, _ = run(plant, 6)
    for index, word in enumerate(words):
        assert unpack(word, 32) == list(plant.sent(32 * index, 32))
    assert list(plant.sent(0, 16)) == list(line_bits("victim", 16))


@pytest.mark.parametrize("shift, bit", [(1, 0), (0, 2), (-1, 6), (1, 1), (0, 7)])
def test_error_bit_place(shift, bit):
    # at level 0 the error slicer decides the sign of its even bit
    found = make({0: 0.1}, word_path={"error_group_shift": shift, "error_bit": bit})
    plant = Plant(found, 1)
    _, errors = run(plant, 8)
    sent = plant.sent(0, 400)
    for capture in range(1, 8):
        expected = [sent[32 * capture + 8 * (group + shift) + bit] for group in range(4)]
        assert unpack(errors[capture], 4) == expected
    if shift < 0:
        assert errors[0] & 1 == 0


@pytest.mark.parametrize("bit", [0, 1])
def test_even_latch_takes_the_error_bit_parity(bit):
    found = make({0: 0.1}, word_path={"error_group_shift": 1, "error_bit": bit})
    plant = Plant(found, 1, offset_override={"even": 1.0})
    words, _ = run(plant, 4)
    stream = np.concatenate([unpack(word, 32) for word in words])
    assert stream[bit::2].all()
    assert 0.3 < stream[1 - bit::2].mean() < 0.7


@pytest.mark.parametrize("latency, first", [(170.0, 490), (171.5, 492), (128.0, 448)])
def test_code_latency(latency, first):
    found = make({0: 0.1}, word_path={"latency_ui": latency})
    plant = Plant(found, 1)
    run(plant, 10, cal_zero=1, trim_even=0)
    run(plant, 10, cal_zero=1, trim_even=63)
    decisions = plant.decisions(0, 640)
    assert not decisions[0:first:2].any()
    assert decisions[first:640:2].all()


def test_dfe_uses_the_decided_bits():
    # the odd latch always decides 1, so after a sent 0 the tap takes off 0.06 where it should add it
    found = make({0: 0.1, 1: 0.06})
    plant = Plant(found, 1, offset_override={"odd": 1.0})
    run(plant, 20, tap=30)
    sent = plant.sent(0, 640).astype(int)
    decided = plant.decisions(0, 640).astype(int)
    even = np.arange(2, 640, 2)
    wrong = even[decided[even] != sent[even]]
    expected = even[(sent[even] == 1) & (sent[even - 1] == 0)]
    assert len(expected) > 50
    assert np.array_equal(wrong, expected)


def test_cal_zero_leaves_the_offsets():
    found = make({0: 0.1}, offset={"even": 3.2e-3, "odd": -5.7e-3, "error": 1e-3})
    plant = Plant(found, 1)
    words, errors = run(plant, 10, cal_zero=1)
    stream = np.concatenate([unpack(word, 32) for word in words])
    assert stream[0::2].all() and not stream[1::2].any()
    assert all(error == 0b1111 for error in errors[1:])
    _, errors = run(plant, 10, cal_zero=1, level=1)
    assert all(error == 0 for error in errors[-4:])
    # trim_error 30 moves the error slicer by -2 mV, below zero
    _, errors = run(plant, 10, cal_zero=1, trim_error=30)
    assert all(error == 0 for error in errors[-4:])


def test_noise_is_gaussian_of_noise_rms():
    found = make({0: 0.1}, noise=2e-3, offset={"even": 2e-3, "odd": -1e-3})
    plant = Plant(found, 7)
    words, _ = run(plant, 1000, cal_zero=1)
    stream = np.concatenate([unpack(word, 32) for word in words])
    assert stream[0::2].mean() == pytest.approx(stats.norm.cdf(1.0), abs=0.012)
    assert stream[1::2].mean() == pytest.approx(stats.norm.cdf(-0.5), abs=0.012)


def test_seed_sets_the_noise():
    found = make({0: 0.1}, noise=2e-3)
    first = run(Plant(found, 3), 50, cal_zero=1)
    again = run(Plant(found, 3), 50, cal_zero=1)
    other = run(Plant(found, 4), 50, cal_zero=1)
    assert first == again and first != other


@pytest.mark.parametrize("line, order", [("a1", 9), ("a2", 11)])
def test_aggressors_reach_the_latch(line, order):
    aggressors = ({0: 0.15}, {}) if line == "a1" else ({}, {0: 0.15})
    plant = Plant(make({0: 0.1}, aggressors), 1)
    run(plant, 20)
    assert np.array_equal(plant.decisions(0, 640), line_bits(line, 640))


def test_transmitters():
    found = make({0: 0.1}, offset={"even": 2e-3, "odd": -1e-3})
    idle = Plant(found, 1, "idle")
    assert run(idle, 5)[0] == [0] * 5

    opened = Plant(found, 1, "open")
    words, _ = run(opened, 5)
    assert all(word == 0x55555555 for word in words)

    streamed = Plant(found, 1, "prbs31")
    words, _ = run(streamed, 10)
    stream = np.concatenate([unpack(word, 32) for word in words])
    assert np.array_equal(stream[31:], stream[:-31] ^ stream[3:-28])
    assert not np.array_equal(stream[127:], stream[:-127])

    plain = Plant(found, 1)
    words, _ = run(plain, 10)
    stream = np.concatenate([unpack(word, 32) for word in words])
    assert np.array_equal(stream[127:], stream[:-127])


def test_error_slicer_samples_at_its_own_instant():
    # a pulse rising 2 mV a ps, and an error slicer 5 ps late: its samples of a 1 read 0.11
    t = pulses.time() - pulses.SAMPLING
    ramp = np.where(np.abs(t) <= 30e-12, 0.1 + 2e9 * t, 0.0)
    found = make(ramp, latch_instant=20e-12, error_instant=25e-12)
    plant = Plant(found, 1)
    _, errors = run(plant, 20, level=21)
    sent = plant.sent(0, 700)
    expected = [sent[32 * 19 + 8 * (group + 1)] for group in range(4)]
    assert unpack(errors[19], 4) == expected and any(expected)
    _, errors = run(plant, 20, level=23)
    assert errors[-1] == 0


def test_synthetic_set_runs_clean_at_the_optimum():
    found = parameters.load(CASES / "model_parameters.json")
    plant = Plant(found, 11)
    best = dict(codes.optimum(found).codes, cal_zero=0)
    for _ in range(2000):
        plant.capture(best)
    assert np.array_equal(plant.decisions(200, 63800), plant.sent(200, 63800))


def test_bad_codes_and_settings_fail():
    plant = Plant(make({0: 0.1}), 1)
    with pytest.raises(KeyError, match="cal_zero"):
        plant.capture({name: value for name, value in NEUTRAL.items() if name != "cal_zero"})
    with pytest.raises(ValueError, match="tap = 64"):
        plant.capture({**NEUTRAL, "tap": 64})
    with pytest.raises(ValueError, match="boost 7 only"):
        plant.capture({**NEUTRAL, "boost": 5})
    with pytest.raises(ValueError, match="transmitter"):
        Plant(make({0: 0.1}), 1, "prbs9")
    with pytest.raises(ValueError, match="no slicer"):
        Plant(make({0: 0.1}), 1, offset_override={"data": 0.1})
    with pytest.raises(ValueError, match="latency"):
        Plant(make({0: 0.1}, word_path={"error_bit": 7, "latency_ui": 5.0}), 1)
