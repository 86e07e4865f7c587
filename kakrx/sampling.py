"""Word-rate sampling of the converter outputs and placement of the retimed error stream."""

from typing import NamedTuple

import numpy as np

from kakrx import measure, waveform

# fewest clock edges and fewest compared words we accept
MINIMUM_EDGES = 8
MINIMUM_WORDS = 8


class WordSamples(NamedTuple):
    instants: np.ndarray
    bits: dict
    skew_early: float
    skew_late: float


class ErrorPlacement(NamedTuple):
    mismatches: int
    offset: int
    shift: int
    compared: int


def _waveform(values, name, length):
    if values is None:
        raise ValueError(f"{name} is missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise ValueError(f"{name} must be one-dimensional and as long as time")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is missing or not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def word_samples(time, outputs, clock, threshold, word, start):
    """Decide every output once per word, half a word away from where the outputs change.

    The outputs are sampled at each rising clock edge after start (except the last) plus
    one fixed offset. Each output transition from the first of those edges on has a skew,
    its time minus the latest clock edge at or before it. The offset is the circular mean
    of the skews plus half a word. Returns WordSamples(instants, bits, skew_early,
    skew_late), with bits keyed like outputs. The skews are reported within half a word of
    their circular mean, which lies in (-word/2, word/2], so a transition 790 ps after an
    edge of an 800 ps word reads as -10 ps when the mean is near zero.

    Raises ValueError for a missing or non-finite input, fewer than 8 clock edges, clock
    edges not one word apart (within a quarter word), no output transition at all, or
    transitions spread round the whole word.
    """
    if time is None:
        raise ValueError("time is missing")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be one-dimensional with at least two samples")
    threshold = _finite(threshold, "threshold")
    word = _finite(word, "word")
    start = _finite(start, "start")
    if word <= 0:
        raise ValueError(f"word {word:g} is not positive")
    if not outputs:
        raise ValueError("no outputs given")
    clock = _waveform(clock, "clock", len(time))
    outputs = {name: _waveform(values, name, len(time)) for name, values in outputs.items()}

    # capture clock
    edges = waveform.crossings(time, clock, threshold, +1)
    edges = edges[edges > start]
    if len(edges) < MINIMUM_EDGES:
        raise ValueError(f"the clock has {len(edges)} rising edges after start, fewer than {MINIMUM_EDGES}")
    periods = np.diff(edges) / word
    if np.any(np.abs(periods - 1) > 0.25):
        raise ValueError(f"clock edges are {periods.min():.3g} to {periods.max():.3g} words apart, not one word")

    # output skews
    skews = []
    for values in outputs.values():
        changes = waveform.crossings(time, values, threshold, 0)
        changes = changes[changes >= edges[0]]
        latest = edges[np.searchsorted(edges, changes, side="right") - 1]
        skews.append(changes - latest)
    skews = np.concatenate(skews)
    if len(skews) == 0:
        raise ValueError("no output changes state after start")

    phasor = np.exp(2j * np.pi * skews / word).mean()
    if abs(phasor) < 0.5:
        raise ValueError("output transitions spread round the whole word, so no sampling place stands out")
    mean = np.angle(phasor) / (2 * np.pi) * word
    offset = (mean + word / 2) % word
    unwrapped = mean + (skews - mean + word / 2) % word - word / 2

    # sample and decide
    instants = edges[:-1] + offset
    instants = instants[instants <= time[-1]]
    bits = {name: measure.decide(measure.sample(time, values, instants), threshold) for name, values in outputs.items()}
    return WordSamples(instants, bits, float(unwrapped.min()), float(unwrapped.max()))


def _bit_stream(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    return measure._bits(values, name)


def place_error_samples(error_bits, expected, max_shift):
    """Place the retimed error stream on the expected error of every even sample.

    Word w of error_bits is compared with expected[4 * (w + shift) + offset], over the
    words where both exist, for every offset 0..3 and every shift within max_shift words.
    Returns ErrorPlacement(mismatches, offset, shift, compared) of the placement with the
    fewest mismatches. Within one offset a tie goes to the shift comparing the most words,
    then to the smallest shift.

    Raises ValueError for a missing or garbled stream, any placement comparing fewer than
    8 words (a short overlap would win on few mismatches), or two offsets tied for the
    fewest mismatches, because an error stream that cannot be placed is no pass.
    """
    error_bits = _bit_stream(error_bits, "error_bits")
    expected = _bit_stream(expected, "expected")
    if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) or max_shift < 0:
        raise ValueError(f"max_shift must be a non-negative integer, not {max_shift!r}")

    placements = []
    words = np.arange(len(error_bits))
    for offset in range(4):
        for shift in range(-int(max_shift), int(max_shift) + 1):
            index = 4 * (words + shift) + offset
            inside = (index >= 0) & (index < len(expected))
            compared = int(np.count_nonzero(inside))
            if compared < MINIMUM_WORDS:
                raise ValueError(f"offset {offset} and shift {shift} compare {compared} words, fewer than {MINIMUM_WORDS}")
            mismatches = int(np.count_nonzero(error_bits[inside] != expected[index[inside]]))
            placements.append(ErrorPlacement(mismatches, offset, shift, compared))

    fewest = min(placement.mismatches for placement in placements)
    offsets = sorted({placement.offset for placement in placements if placement.mismatches == fewest})
    if len(offsets) > 1:
        raise ValueError(f"offsets {offsets} tie at {fewest} mismatches")
    return min((placement for placement in placements if placement.mismatches == fewest),
               key=lambda placement: (-placement.compared, abs(placement.shift), placement.shift))


class LatchOffsets(NamedTuple):
    offsets: np.ndarray
    captured: np.ndarray
    rising: np.ndarray


class Instant(NamedTuple):
    instant: float
    skew: float


def latch_offsets(time, data, clock, output, read_delay):
    """Data change against each falling clock crossing, and whether the latch took the new bit.

    Data, clock and output are differential waveforms. At every falling crossing of clock the
    nearest data crossing (within a quarter period either side) gives the offset, data edge
    minus clock edge, and the new bit is the data's sign after it. The latch took that bit
    when output has the same sign read_delay after the clock crossing. Clock edges with no
    data crossing near them, or read past the record, are left out.

    Raises ValueError for a missing or non-finite waveform, a clock with fewer than 8 falling
    crossings, or no clock edge with a data change near it.
    """
    if time is None:
        raise ValueError("time is missing")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be one-dimensional with at least two samples")
    data = _waveform(data, "data", len(time))
    clock = _waveform(clock, "clock", len(time))
    output = _waveform(output, "output", len(time))
    read_delay = _finite(read_delay, "read_delay")

    edges = waveform.crossings(time, clock, 0.0, -1)
    if len(edges) < MINIMUM_EDGES:
        raise ValueError(f"the clock has {len(edges)} falling crossings, fewer than {MINIMUM_EDGES}")
    quarter = np.median(np.diff(edges)) / 4
    changes = waveform.crossings(time, data, 0.0, 0)
    if len(changes) == 0:
        raise ValueError("the data never changes sign")

    offsets, captured, rising = [], [], []
    for edge in edges:
        if edge + read_delay > time[-1]:
            continue
        nearest = changes[np.argmin(np.abs(changes - edge))]
        if abs(nearest - edge) > quarter:
            continue
        after = min(nearest + quarter, time[-1])
        new = measure.sample(time, data, after) > 0
        kept = measure.sample(time, output, edge + read_delay) > 0
        offsets.append(nearest - edge)
        captured.append(new == kept)
        rising.append(new)
    if not offsets:
        raise ValueError("no clock edge has a data change near it")
    return LatchOffsets(np.array(offsets), np.array(captured, dtype=np.int8), np.array(rising, dtype=np.int8))


def sampling_instant(offsets, captured):
    """Sampling instant of a latch against its clock crossing, negative when it samples before.

    Offsets are data changes against the clock edge and captured says whether the latch took
    the new bit. The latch takes every change early enough and none that comes later, so the
    instant is the middle between the latest change taken and the earliest one missed, with
    one isolated reversal at the boundary tolerated as in measure.flip_point. Raises
    ValueError for repeated offsets, or when no change is taken or none missed.
    """
    offsets = measure._samples(offsets, "offsets")
    captured = measure._bits(captured, "captured")
    if offsets.shape != captured.shape:
        raise ValueError("offsets and captured differ in length")
    order = np.argsort(offsets)
    offsets, captured = offsets[order], captured[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two data changes sit at the same offset")
    if np.all(captured == 1):
        raise ValueError("the latch took every change: the sweep does not reach its instant")
    if np.all(captured == 0):
        raise ValueError("the latch missed every change: the sweep does not reach its instant")
    return measure.flip_point(offsets, 1 - captured)


def balanced_instant(offsets, captured, rising):
    """Sampling instant from rising and falling changes apart, as Instant(instant, skew).

    A latch with an offset at speed takes a change towards its favoured side later and one
    away from it earlier, by the same time when the edges are alike. So the instant is the
    mean of the two instants and skew is the rising one minus the falling one (negative
    when the latch favours 0). Each polarity must give a clean instant of its own as in
    sampling_instant, and both must occur.
    """
    offsets = measure._samples(offsets, "offsets")
    captured = measure._bits(captured, "captured")
    rising = measure._bits(rising, "rising")
    if not offsets.shape == captured.shape == rising.shape:
        raise ValueError("offsets, captured and rising differ in length")
    found = []
    for polarity, name in ((1, "rising"), (0, "falling")):
        keep = rising == polarity
        if not np.any(keep):
            raise ValueError(f"no {name} change in the sweep")
        try:
            found.append(sampling_instant(offsets[keep], captured[keep]))
        except ValueError as error:
            raise ValueError(f"{name} changes: {error}") from None
    return Instant(float((found[0] + found[1]) / 2), float(found[0] - found[1]))


def threshold(stimulus, response):
    """Input at which a slicer stage's differential output passes zero, from a DC sweep.

    Stimulus is the measured differential input along the sweep and must rise strictly;
    response is the stage output. Raises ValueError for a missing or garbled sweep, no
    crossing, or more than one.
    """
    stimulus = measure._time_axis(stimulus, "stimulus")
    response = measure._samples(response, "response")
    if response.shape != stimulus.shape:
        raise ValueError("stimulus and response differ in length")
    found = waveform.crossings(stimulus, response, 0.0, 0)
    if len(found) != 1:
        raise ValueError(f"the stage output passes zero {len(found)} times along the sweep, not once")
    return float(found[0])


class Boundary(NamedTuple):
    highest_zero: float
    lowest_one: float


def decision_boundary(values, decisions):
    """Highest input a slicer decided 0 and lowest it decided 1.

    When the first lies below the second, the slicer's threshold lies between them; when it
    does not, no single threshold explains its decisions. Raises ValueError for a missing or
    garbled input, or when either decision never occurs.
    """
    values = measure._samples(values, "values")
    decisions = measure._bits(decisions, "decisions")
    if values.shape != decisions.shape:
        raise ValueError("values and decisions differ in length")
    if not np.any(decisions == 0) or not np.any(decisions == 1):
        raise ValueError("the slicer decided only one way")
    return Boundary(float(values[decisions == 0].max()), float(values[decisions == 1].min()))


def _decisions(values, decisions, level):
    values = measure._samples(values, "values")
    decisions = measure._bits(decisions, "decisions")
    if values.shape != decisions.shape:
        raise ValueError("values and decisions differ in length")
    if len(values) == 0:
        raise ValueError("no samples to judge")
    return values, decisions, _finite(level, "level")


class ThresholdCheck(NamedTuple):
    contradictions: int
    inside_band: int


def threshold_contradictions(values, decisions, level, band):
    """Decisions that disagree with a threshold, outside a band around it where either is right.

    A sample above level + band must be decided 1 and one below level - band must be
    decided 0. Samples within the band count as inside_band and are judged by nothing else
    here. Raises ValueError for a missing or garbled input or a negative band.
    """
    values, decisions, level = _decisions(values, decisions, level)
    band = _finite(band, "band")
    if band < 0:
        raise ValueError(f"band must not be negative, not {band!r}")
    high = values > level + band
    low = values < level - band
    wrong = (high & (decisions == 0)) | (low & (decisions == 1))
    return ThresholdCheck(int(np.count_nonzero(wrong)), int(np.count_nonzero(~high & ~low)))


def largest_contradiction(values, decisions, level):
    """Largest distance from a threshold of a decision that disagrees with it, 0 when none does.

    A sample above level decided 0, or one below it decided 1, disagrees. Raises ValueError
    for a missing or garbled input.
    """
    values, decisions, level = _decisions(values, decisions, level)
    distance = values - level
    wrong = ((distance > 0) & (decisions == 0)) | ((distance < 0) & (decisions == 1))
    return float(np.abs(distance[wrong]).max()) if wrong.any() else 0.0
