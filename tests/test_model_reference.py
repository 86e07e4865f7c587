from pathlib import Path

import numpy as np
import pytest

from kakrx.model import codes, parameters, reference
from kakrx.model.reference import CAUSES, STATES, Settings

SYNTHETIC = parameters.load(Path(__file__).parent / "cases" / "model_parameters.json")
OPTIMUM = codes.optimum(SYNTHETIC).codes
TRAINED = ("tap", "level", "trim_even", "trim_odd", "trim_error")


def with_word_path(**changes):
    data = parameters.to_dict(SYNTHETIC)
    data["word_path"] = {**data["word_path"], **changes}
    return parameters.from_dict(data)


@pytest.mark.parametrize("seed", [1, 2])
def test_trains_to_the_optimum(seed):
    result = reference.train(SYNTHETIC, seed)
    assert result.status == (STATES["done"], CAUSES["none"], True, False)
    assert result.partner == (1, 0)
    for name in TRAINED:
        assert abs(result.codes[name] - OPTIMUM[name]) <= 1, name
    assert result.codes["cal_zero"] == 0


@pytest.mark.parametrize("shift, bit", [(-1, 6), (0, 4)])
def test_finds_the_error_partner(shift, bit):
    result = reference.train(with_word_path(error_group_shift=shift, error_bit=bit), 1)
    assert result.partner == (shift, bit)
    assert result.status.done
    assert abs(result.codes["level"] - OPTIMUM["level"]) <= 1


def test_trace_follows_the_states():
    result = reference.train(SYNTHETIC, 1)
    trace = result.trace
    assert np.array_equal(trace.words, np.arange(1, trace.words.size + 1))
    assert np.all(np.diff(trace.state) >= 0)
    assert set(trace.state) == {1, 2, 3, 4, 5, 6}
    assert trace.codes["cal_zero"][trace.state == 3].all() and not trace.codes["cal_zero"][trace.state == 6].any()
    for name in TRAINED:
        assert trace.codes[name][-1] == result.codes[name]
    # the even trim is final once the odd slicer's search starts
    assert trace.codes["trim_even"][trace.state == 3][0] == result.codes["trim_even"]


def test_settle_below_the_latency_gives_a_wrong_code():
    # 170 UI of latency: a trial's decisions are wholly new from the third word on
    short = reference.train(SYNTHETIC, 1, settings=Settings(sar_settle=1))
    assert max(abs(short.codes[name] - OPTIMUM[name]) for name in ("trim_even", "trim_odd")) > 1
    enough = reference.train(SYNTHETIC, 1, settings=Settings(sar_settle=3))
    assert all(abs(enough.codes[name] - OPTIMUM[name]) <= 1 for name in ("trim_even", "trim_odd", "trim_error"))


@pytest.mark.parametrize("slicer, offset", [("even", 0.05), ("odd", -0.05), ("error", 0.05), ("error", -0.05)])
def test_offset_beyond_the_trim_range_is_an_end_code(slicer, offset):
    result = reference.train(SYNTHETIC, 1, offset_override={slicer: offset})
    assert result.status == (STATES[f"calibrate_{slicer}"], CAUSES["end code"], False, True)
    assert result.codes[f"trim_{slicer}"] == 32


def test_idle_transmitter_ends_in_an_error():
    result = reference.train(SYNTHETIC, 1, "idle", settings=Settings(settle_limit=256))
    assert result.status == (STATES["settle"], CAUSES["time-out"], False, True)


def test_open_transmitter_ends_in_an_error():
    result = reference.train(SYNTHETIC, 1, "open")
    assert not result.status.done and result.status.error
    assert result.status.state == STATES["adaptation"] and result.status.cause == CAUSES["no error partner"]


def test_wrong_pattern_never_locks():
    result = reference.train(SYNTHETIC, 1, "prbs31", settings=Settings(lock_limit=64))
    assert result.status == (STATES["lock"], CAUSES["time-out"], False, True)
    locked = reference.train(SYNTHETIC, 1, "prbs31", settings=Settings(prbs31=True))
    assert locked.status.done


def test_too_few_qualified_samples():
    result = reference.train(SYNTHETIC, 1, settings=Settings(adaptation_words=64, adaptation_minimum=1024))
    assert result.status == (STATES["adaptation"], CAUSES["too few qualified samples"], False, True)


def test_calibration_time_out():
    result = reference.train(SYNTHETIC, 1, settings=Settings(calibration_limit=20))
    assert result.status == (STATES["calibrate_even"], CAUSES["time-out"], False, True)
