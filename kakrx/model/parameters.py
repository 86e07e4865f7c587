"""The model parameter set of one corner: pulses at the even latch input, steps, offsets, noise and word path."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SLICERS = ("even", "odd", "error")

KEYS = (
    "corner", "fext_db", "boost", "unit_interval", "pulse_step", "victim", "aggressors",
    "sampling_time", "tap_step", "level_step", "trim_step", "offset", "pad_noise_rms",
    "noise_bandwidth", "noise_gain", "noise_rms", "jitter_rms", "ctle_offset_sigma",
    "ctle_offset_method", "latch_instant", "error_instant", "word_path",
)
OPTIONAL = ("curve", "generator")

# noise_rms must be pad_noise_rms times noise_gain within this share
NOISE_AGREE = 1e-3


class ParameterError(ValueError):
    """The parameter set is missing, garbled or out of range."""


@dataclass(frozen=True)
class Curve:
    """Static front-end curve: the actual latch input (output) against its linear value (linear).

    Both sweeps rise strictly. Beyond the sweep the curve holds its end values, which takes
    the front end as limiting there."""

    linear: np.ndarray
    output: np.ndarray

    def apply(self, values):
        return np.interp(values, self.linear, self.output)

    def inverse(self, values):
        return np.interp(values, self.output, self.linear)


@dataclass(frozen=True)
class WordPath:
    """Place of the error bit in the capture stream and the latency of a code change.

    The error bit of group k is the error slicer's decision on bit
    8 (k + error_group_shift) + error_bit, and a code given at capture c reaches bits from
    32 c + latency_ui on."""

    error_group_shift: int
    error_bit: int
    latency_ui: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    fext_db: float
    boost: int
    unit_interval: float
    pulse_step: float
    victim: np.ndarray
    aggressors: tuple
    sampling_time: float
    tap_step: float
    level_step: float
    trim_step: dict
    offset: dict
    pad_noise_rms: float
    noise_bandwidth: float
    noise_gain: float
    noise_rms: float
    jitter_rms: float
    ctle_offset_sigma: float
    ctle_offset_method: str
    latch_instant: float
    error_instant: float
    word_path: WordPath
    curve: Curve | None = None
    generator: str | None = None

    @property
    def pulse_time(self):
        """Time of each pulse sample; 0 is when the bit leaves the transmitter."""
        return np.arange(self.victim.size) * self.pulse_step

    @property
    def record(self):
        return (self.victim.size - 1) * self.pulse_step

    def through_curve(self, values):
        """Actual latch input for linear values, unchanged when the set has no curve."""
        return values if self.curve is None else self.curve.apply(values)


def _number(value, name, low=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if low is not None and value < low:
        raise ParameterError(f"{name} = {value:g} is below {low:g}")
    if above is not None and value <= above:
        raise ParameterError(f"{name} = {value:g} must be above {above:g}")
    return value


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value} lies outside {low} to {high}")
    return value


def _text(value, name):
    if not isinstance(value, str) or not value:
        raise ParameterError(f"{name} must be a non-empty string")
    return value


def _array(value, name, length=None):
    if not isinstance(value, list) or not all(
            not isinstance(item, bool) and isinstance(item, (int, float)) for item in value):
        raise ParameterError(f"{name} must be a list of numbers")
    array = np.array(value, dtype=float)
    if array.size < 2:
        raise ParameterError(f"{name} needs at least two points")
    if length is not None and array.size != length:
        raise ParameterError(f"{name} has {array.size} points where the victim has {length}")
    if not np.isfinite(array).all():
        raise ParameterError(f"{name} holds a non-finite value")
    array.setflags(write=False)
    return array


def _table(value, name, keys):
    if not isinstance(value, dict):
        raise ParameterError(f"{name} must be an object with keys {', '.join(keys)}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise ParameterError(f"{name} has no {', '.join(missing)}")
    unknown = sorted(set(value) - set(keys))
    if unknown:
        raise ParameterError(f"{name} has unknown keys {', '.join(unknown)}")
    return value


def _curve(value):
    table = _table(value, "curve", ("linear", "output"))
    linear = _array(table["linear"], "curve.linear")
    output = _array(table["output"], "curve.output", linear.size)
    if np.any(np.diff(linear) <= 0) or np.any(np.diff(output) <= 0):
        raise ParameterError("curve.linear and curve.output must both rise strictly")
    return Curve(linear, output)


def from_dict(data):
    """Checked Parameters from a decoded parameter set."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter set must be a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ParameterError(f"the parameter set has no {', '.join(missing)}")
    unknown = sorted(set(data) - set(KEYS) - set(OPTIONAL))
    if unknown:
        raise ParameterError(f"the parameter set has unknown keys {', '.join(unknown)}")

    victim = _array(data["victim"], "victim")
    aggressors = data["aggressors"]
    if not isinstance(aggressors, list) or len(aggressors) != 2:
        raise ParameterError("aggressors must be a list of two pulses (a1, a2)")
    aggressors = tuple(_array(pulse, f"aggressors[{index}]", victim.size) for index, pulse in enumerate(aggressors))

    trim_step = _table(data["trim_step"], "trim_step", SLICERS)
    offset = _table(data["offset"], "offset", SLICERS)
    path = _table(data["word_path"], "word_path", ("error_group_shift", "error_bit", "latency_ui"))

    values = dict(
        corner=_text(data["corner"], "corner"),
        fext_db=_number(data["fext_db"], "fext_db"),
        boost=_integer(data["boost"], "boost", 0, 7),
        unit_interval=_number(data["unit_interval"], "unit_interval", above=0),
        pulse_step=_number(data["pulse_step"], "pulse_step", above=0),
        victim=victim,
        aggressors=aggressors,
        sampling_time=_number(data["sampling_time"], "sampling_time", low=0),
        tap_step=_number(data["tap_step"], "tap_step", above=0),
        level_step=_number(data["level_step"], "level_step", above=0),
        trim_step={name: _number(trim_step[name], f"trim_step.{name}", above=0) for name in SLICERS},
        offset={name: _number(offset[name], f"offset.{name}") for name in SLICERS},
        pad_noise_rms=_number(data["pad_noise_rms"], "pad_noise_rms", low=0),
        noise_bandwidth=_number(data["noise_bandwidth"], "noise_bandwidth", above=0),
        noise_gain=_number(data["noise_gain"], "noise_gain", low=0),
        noise_rms=_number(data["noise_rms"], "noise_rms", low=0),
        jitter_rms=_number(data["jitter_rms"], "jitter_rms", low=0),
        ctle_offset_sigma=_number(data["ctle_offset_sigma"], "ctle_offset_sigma", low=0),
        ctle_offset_method=_text(data["ctle_offset_method"], "ctle_offset_method"),
        latch_instant=_number(data["latch_instant"], "latch_instant"),
        error_instant=_number(data["error_instant"], "error_instant"),
        word_path=WordPath(
            _integer(path["error_group_shift"], "word_path.error_group_shift", -1, 1),
            _integer(path["error_bit"], "word_path.error_bit", 0, 7),
            _number(path["latency_ui"], "word_path.latency_ui", low=0)),
        curve=_curve(data["curve"]) if data.get("curve") is not None else None,
        generator=_text(data["generator"], "generator") if "generator" in data else None,
    )

    parameters = Parameters(**values)
    if parameters.sampling_time + parameters.unit_interval > parameters.record:
        raise ParameterError("the pulse record ends within one UI of the sampling time")
    expected = parameters.pad_noise_rms * parameters.noise_gain
    if abs(parameters.noise_rms - expected) > NOISE_AGREE * max(expected, parameters.noise_rms):
        raise ParameterError(f"noise_rms {parameters.noise_rms:.4g} V is not pad_noise_rms times "
                             f"noise_gain ({expected:.4g} V)")
    return parameters


def load(path):
    """Read and check a parameter set written as JSON."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def to_dict(parameters):
    data = {}
    if parameters.generator is not None:
        data["generator"] = parameters.generator
    for key in KEYS:
        value = getattr(parameters, key)
        if isinstance(value, np.ndarray):
            value = value.tolist()
        elif key == "aggressors":
            value = [pulse.tolist() for pulse in value]
        elif key == "word_path":
            value = {"error_group_shift": value.error_group_shift, "error_bit": value.error_bit,
                     "latency_ui": value.latency_ui}
        elif isinstance(value, dict):
            value = dict(value)
        data[key] = value
    if parameters.curve is not None:
        data["curve"] = {"linear": parameters.curve.linear.tolist(), "output": parameters.curve.output.tolist()}
    return data


def write(parameters, path):
    """Write a parameter set (Parameters or a dict of the same keys) as JSON, one key a line.

    A generator note goes first, so it lands on the file's first line."""
    if not isinstance(parameters, Parameters):
        parameters = from_dict(parameters)
    data = to_dict(parameters)
    lines = [f"{json.dumps(key)}: {json.dumps(value)}" for key, value in data.items()]
    Path(path).write_text("{" + ",\n ".join(lines) + "}\n")


def coerce(value):
    """Parameters from Parameters, a decoded dict or the path of a JSON file."""
    if isinstance(value, Parameters):
        return value
    if isinstance(value, dict):
        return from_dict(value)
    if isinstance(value, (str, Path)):
        return load(value)
    raise ParameterError(f"no parameter set in a {type(value).__name__}")
