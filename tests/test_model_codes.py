import importlib.util
from pathlib import Path

import pytest

from kakrx.model import codes, parameters

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("model_pulses", CASES / "model_pulses.py")
pulses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulses)


def make(*args, **kwargs):
    return parameters.from_dict(pulses.parameter_set(*args, **kwargs))


def test_synthetic_optimum_by_hand():
    found = codes.optimum(parameters.load(CASES / "model_parameters.json"))
    # 32 - 3.2/1.0, 32 + 5.7/1.05; the error slicer sees the even residual 3.2 - 3 * 1.0 = 0.2 mV
    # too, so 32 - (7.4 + 0.2)/0.95; h1 = 32.80 mV over 2.2 mV
    assert found.codes == {"boost": 7, "trim_even": 29, "trim_odd": 37, "trim_error": 24, "tap": 15, "level": 29}
    assert found.h1 == pytest.approx(0.0328008, abs=1e-7)
    assert not any(found.at_end.values())
    # it keeps 0.2 + 7.4 - 8 * 0.95 = 0 mV after its trim
    assert found.codes["level"] == round(found.median / 5e-3)


def test_error_trim_follows_a_trained_even_trim():
    data = pulses.parameter_set({0: 0.1}, offset={"even": 12.4e-3, "odd": 0.0, "error": 4.3e-3})
    # trims in 1 mV steps: even 32 - 12.4 -> 20 leaves 0.4 mV, so error 32 - (4.3 + 0.4) -> 27
    own = codes.optimum(data)
    assert own.codes["trim_even"] == 20 and own.codes["trim_error"] == 27

    # a trained even trim of 22 leaves 2.4 mV (error 25.3), one of 18 leaves -1.6 mV (29.3)
    assert codes.optimum(data, trim_even=22).codes["trim_error"] == 25
    assert codes.optimum(data, trim_even=18).codes["trim_error"] == 29
    assert codes.optimum(data, trim_even=22).codes["trim_even"] == 20


def test_level_is_the_data_one_median():
    # no ISI and no crosstalk: every data-1 sample is the main cursor
    found = codes.optimum(make({0: 0.1, 1: 0.02}))
    assert found.median == pytest.approx(0.1, abs=1e-12)
    assert found.codes["tap"] == 10 and found.codes["level"] == 20


@pytest.mark.parametrize("offset, trim, residual", [(40e-3, 0, 8e-3), (-40e-3, 63, -9e-3)])
def test_error_offset_beyond_the_trim_range(offset, trim, residual):
    found = codes.optimum(make({0: 0.1}, offset={"error": offset}))
    assert found.codes["trim_error"] == trim and found.at_end["trim_error"]
    assert not found.at_end["trim_even"]
    assert found.codes["level"] == round((0.1 + residual) / 5e-3)


@pytest.mark.parametrize("even, odd", [(50e-3, -50e-3), (-50e-3, 50e-3)])
def test_trims_clamp_at_both_ends(even, odd):
    found = codes.optimum(make({0: 0.1}, offset={"even": even, "odd": odd}))
    assert found.codes["trim_even"] == (0 if even > 0 else 63)
    assert found.codes["trim_odd"] == (0 if odd > 0 else 63)
    assert found.at_end["trim_even"] and found.at_end["trim_odd"]


def test_tap_clamps_and_reports_its_end():
    found = codes.optimum(make({0: 0.3, 1: 0.2}))
    assert found.codes["tap"] == 63 and found.at_end["tap"]
    negative = codes.optimum(make({0: 0.1, 1: -0.02}))
    assert negative.codes["tap"] == 0 and negative.at_end["tap"]
