"""The model's optimum codes, where the logic's calibration and SS-LMS should settle."""

from typing import NamedTuple

import numpy as np

from kakrx.model import eye
from kakrx.model.parameters import coerce
from kakrx.prbs import line_bits

TOP_CODE = 63
PRBS7_PERIOD = 127

# One period's aggressor bits can move the median by more than a level step (8 mV on a
# pulse with 60 mV of crosstalk), while SS-LMS sees them all, so we take whole periods.
PERIODS = 32


class Optimum(NamedTuple):
    codes: dict
    at_end: dict
    h1: float
    median: float


def _clamped(value):
    return int(min(max(int(np.rint(value)), 0), TOP_CODE))


def _period_samples(parameters, tap, periods):
    """Even-bit samples x_n over whole PRBS7 periods with both aggressors sending.

    The 127 even bits of two periods take every PRBS7 phase once. They start after the
    pulse record has filled with real bits."""
    history = int(np.ceil(parameters.record / parameters.unit_interval)) + 1
    start = history + history % 2
    count = start + 2 * PRBS7_PERIOD * periods + history
    judged = start + 2 * np.arange(PRBS7_PERIOD * periods)
    return eye.bit_by_bit(parameters, line_bits("victim", count), (line_bits("a1", count), line_bits("a2", count)),
                          tap, judged)


def optimum(parameters, periods=PERIODS, trim_even=None):
    """Optimum codes of a parameter set, each clamped to 0..63, and which of them sit at an end.

    trim_s = 32 - offset_s / trim_step_s (zero net offset; the error slicer's offset counts the
    even summer's residual r_e = offset_even + (trim_even - 32) trim_step_even), tap = h1 / tap_step with
    h1 = p(sampling_time + UI), and level = (m + r) / level_step, where m is the median of
    the data-1 even-bit samples at that tap over whole PRBS7 periods with the aggressors and
    r = r_e + offset_error + (trim_error - 32) trim_step_error is the error slicer's offset left
    after its trim, so the error threshold level level_step - r meets m. With trim_even given
    (a trained code), r_e is taken at it, and the error trim and the level are the optimum for
    that even trim; the even trim itself stays the model's."""
    parameters = coerce(parameters)
    codes = {"boost": parameters.boost}
    for slicer in ("even", "odd"):
        codes[f"trim_{slicer}"] = _clamped(32 - parameters.offset[slicer] / parameters.trim_step[slicer])

    # The error slicer sees the even summer's output after its trim, so with a trained even
    # trim given, its residual sets the error trim and the level.
    even_trim = codes["trim_even"] if trim_even is None else int(trim_even)
    even = parameters.offset["even"] + (even_trim - 32) * parameters.trim_step["even"]
    codes["trim_error"] = _clamped(32 - (parameters.offset["error"] + even) / parameters.trim_step["error"])

    h1 = eye.cursors(parameters).h1
    codes["tap"] = _clamped(h1 / parameters.tap_step)

    found = _period_samples(parameters, codes["tap"], periods)
    median = float(np.median(found.samples[found.bits == 1]))
    residual = even + parameters.offset["error"] + (codes["trim_error"] - 32) * parameters.trim_step["error"]
    codes["level"] = _clamped((median + residual) / parameters.level_step)

    at_end = {name: codes[name] in (0, TOP_CODE) for name in codes if name != "boost"}
    return Optimum(codes, at_end, h1, median)
