import numpy as np
import pytest

from kakrx.sampling import (
    decision_boundary,
    balanced_instant,
    largest_contradiction,
    latch_offsets,
    place_error_samples,
    sampling_instant,
    threshold,
    threshold_contradictions,
    word_samples,
)

WORD = 800e-12
FIRST_EDGE = 100e-12
RAMP = 20e-12
HIGH = 1.2
THRESHOLD = 0.6
WORDS = 24
TIME = np.arange(0.0, FIRST_EDGE + WORDS * WORD - 200e-12, 1e-12)
EDGES = FIRST_EDGE + WORD * np.arange(WORDS)
NAMES = [f"d{index}" for index in range(8)] + ["err"]


def trace(changes, levels, initial=0.0):
    """Piecewise-linear waveform with a RAMP-wide transition centred on each change of level."""
    times, values, level = [TIME[0]], [initial], initial
    for change, new in zip(changes, levels):
        if new == level or change + RAMP > TIME[-1]:
            continue
        times += [change - RAMP / 2, change + RAMP / 2]
        values += [level, new]
        level = new
    times.append(TIME[-1])
    values.append(level)
    return np.interp(TIME, times, values)


def capture_clock(inverted=False):
    changes = np.sort(np.concatenate([EDGES, EDGES + WORD / 2]))
    levels = np.resize([HIGH, 0.0], len(changes))
    if inverted:
        return trace(changes, HIGH - levels, HIGH)
    return trace(changes, levels)


def converter(skews, seed=3):
    """Outputs holding random bits a word each, output n changing skews[n] after every clock edge."""
    bits = np.random.default_rng(seed).integers(0, 2, (len(NAMES), WORDS))
    outputs = {name: trace(EDGES + skew, HIGH * row) for name, skew, row in zip(NAMES, skews, bits)}
    return outputs, bits


def expected_bit(instants, skew, row):
    word = np.floor((instants - FIRST_EDGE - skew) / WORD).astype(int)
    return np.where(word >= 0, row[np.maximum(word, 0)], 0)


def planted_offset(skews, bits):
    """Half a word from the circular mean of the planted transitions after the first edge."""
    found = []
    for skew, row in zip(skews, bits):
        changes = EDGES[np.flatnonzero(np.diff(np.concatenate([[0], row])))] + skew
        changes = changes[(changes >= FIRST_EDGE) & (changes + RAMP <= TIME[-1])]
        found.append((changes - FIRST_EDGE) % WORD)
    angle = np.angle(np.exp(2j * np.pi * np.concatenate(found) / WORD).mean())
    return (angle / (2 * np.pi) * WORD + WORD / 2) % WORD


SKEW_SETS = {
    "mid word": (np.linspace(120e-12, 140e-12, 9), 120e-12, 140e-12),
    "straddle, mean early": (np.linspace(-15e-12, 5e-12, 9), -15e-12, 5e-12),
    "straddle, mean late": (np.linspace(-5e-12, 15e-12, 9), -5e-12, 15e-12),
    "late in the word": (np.linspace(600e-12, 620e-12, 9), -200e-12, -180e-12),
}


# word samples

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", SKEW_SETS)
def test_word_samples(case, reverse):
    skews, early, late = SKEW_SETS[case]
    if reverse:
        skews = skews[::-1]
    outputs, bits = converter(skews)
    result = word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, 0.0)

    offset = planted_offset(skews, bits)
    assert len(result.instants) == WORDS - 1
    assert np.allclose(result.instants, EDGES[:-1] + offset, rtol=0, atol=0.1e-12)
    assert abs(result.skew_early - early) < 0.1e-12
    assert abs(result.skew_late - late) < 0.1e-12
    assert list(result.bits) == NAMES
    for name, skew, row in zip(NAMES, skews, bits):
        assert result.bits[name].dtype == np.int8
        assert np.array_equal(result.bits[name], expected_bit(result.instants, skew, row))


def test_word_samples_edge_direction():
    skews = SKEW_SETS["mid word"][0]
    outputs, _ = converter(skews)
    result = word_samples(TIME, outputs, capture_clock(inverted=True), THRESHOLD, WORD, 0.0)
    assert abs(result.skew_early - (120e-12 - WORD / 2)) < 0.1e-12
    assert abs(result.skew_late - (140e-12 - WORD / 2)) < 0.1e-12


def test_word_samples_ignores_before_start():
    skews = SKEW_SETS["mid word"][0]
    outputs, _ = converter(skews)
    glitch = trace(FIRST_EDGE + np.array([300e-12, 340e-12]), [HIGH, 0.0])
    low = outputs["d0"][np.searchsorted(TIME, FIRST_EDGE + 300e-12)] < THRESHOLD
    outputs["d0"] = outputs["d0"] + (glitch if low else -glitch)
    assert abs(word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, 0.0).skew_late - 340e-12) < 0.1e-12
    result = word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, FIRST_EDGE + 1e-12)
    assert abs(result.skew_late - 140e-12) < 0.1e-12
    assert result.instants[0] > FIRST_EDGE + WORD


@pytest.mark.parametrize("word", [2 * WORD, WORD / 2])
def test_word_samples_wrong_word(word):
    outputs, _ = converter(SKEW_SETS["mid word"][0])
    with pytest.raises(ValueError, match="words apart"):
        word_samples(TIME, outputs, capture_clock(), THRESHOLD, word, 0.0)


def test_word_samples_stuck_outputs():
    outputs = {name: np.full(len(TIME), HIGH) for name in NAMES}
    with pytest.raises(ValueError, match="no output changes"):
        word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, 0.0)


def test_word_samples_few_clock_edges():
    outputs, _ = converter(SKEW_SETS["mid word"][0])
    with pytest.raises(ValueError, match="rising edges"):
        word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, EDGES[-8])
    word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, EDGES[-9])


def test_word_samples_scattered_transitions():
    outputs, _ = converter(np.linspace(0.0, WORD, 9, endpoint=False))
    with pytest.raises(ValueError, match="spread"):
        word_samples(TIME, outputs, capture_clock(), THRESHOLD, WORD, 0.0)


def broken(change):
    outputs, _ = converter(SKEW_SETS["mid word"][0])
    arguments = {"time": TIME, "outputs": outputs, "clock": capture_clock(),
                 "threshold": THRESHOLD, "word": WORD, "start": 0.0}
    change(arguments)
    return arguments


@pytest.mark.parametrize("change", [
    lambda arguments: arguments.update(outputs={}),
    lambda arguments: arguments["outputs"].update(err=None),
    lambda arguments: arguments["outputs"].update(err=arguments["outputs"]["err"][:-1]),
    lambda arguments: arguments["outputs"]["d3"].__setitem__(5000, np.nan),
    lambda arguments: arguments.update(clock=None),
    lambda arguments: arguments["clock"].__setitem__(7000, np.nan),
    lambda arguments: arguments.update(time=None),
    lambda arguments: arguments.update(threshold=np.nan),
    lambda arguments: arguments.update(word=None),
    lambda arguments: arguments.update(start="later"),
])
def test_word_samples_missing_or_garbled(change):
    with pytest.raises(ValueError):
        word_samples(**broken(change))


# error placement

def planted(offset, shift, words=30, seed=5):
    rng = np.random.default_rng(seed)
    expected = rng.integers(0, 2, 4 * words)
    error_bits = rng.integers(0, 2, words)
    for word in range(words):
        index = 4 * (word + shift) + offset
        if 0 <= index < len(expected):
            error_bits[word] = expected[index]
    return error_bits, expected


@pytest.mark.parametrize("shift", [-3, 0, 2])
@pytest.mark.parametrize("offset", range(4))
def test_place_error_samples(offset, shift):
    error_bits, expected = planted(offset, shift)
    placement = place_error_samples(error_bits, expected, 3)
    assert placement == (0, offset, shift, 30 - abs(shift))


def test_place_error_samples_counts_flips():
    error_bits, expected = planted(1, 2)
    error_bits[[4, 17]] ^= 1
    assert place_error_samples(error_bits, expected, 3) == (2, 1, 2, 28)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_place_error_samples_fewer_wins(first, second):
    rng = np.random.default_rng(7)
    error_bits = rng.integers(0, 2, 30)
    expected = rng.integers(0, 2, 120)
    expected[1::4] = error_bits
    expected[3::4] = error_bits
    expected[1 + 4 * np.arange(first)] ^= 1
    expected[3 + 4 * np.arange(second)] ^= 1
    placement = place_error_samples(error_bits, expected, 2)
    assert placement == ((1, 1, 0, 30) if first < second else (1, 3, 0, 30))


@pytest.mark.parametrize("error_bits", [np.zeros(30, int), np.eye(1, 30, 12, dtype=int)[0]])
def test_place_error_samples_tie(error_bits):
    with pytest.raises(ValueError, match="tie"):
        place_error_samples(error_bits, np.zeros(120, int), 3)


@pytest.mark.parametrize("words, samples, max_shift", [(7, 120, 0), (30, 28, 0), (12, 48, 5)])
def test_place_error_samples_too_short(words, samples, max_shift):
    error_bits, expected = planted(0, 0, words=max(words, samples // 4))
    with pytest.raises(ValueError, match="fewer than 8"):
        place_error_samples(error_bits[:words], expected[:samples], max_shift)


@pytest.mark.parametrize("error_bits, expected, max_shift", [
    ([0, 1, 2] + [0] * 27, [0, 1] * 60, 1),
    ([0.0, np.nan] + [1.0] * 28, [0, 1] * 60, 1),
    ([0, 1] * 15, [0.0, np.nan] * 60, 1),
    (list("0101") * 8, [0, 1] * 60, 1),
    (None, [0, 1] * 60, 1),
    (np.zeros((2, 15), int), [0, 1] * 60, 1),
    ([0, 1] * 15, [0, 1] * 60, -1),
    ([0, 1] * 15, [0, 1] * 60, 1.5),
])
def test_place_error_samples_garbled(error_bits, expected, max_shift):
    with pytest.raises(ValueError):
        place_error_samples(error_bits, expected, max_shift)


# latch sampling instant

PERIOD = 200e-12
SWEEP_TIME = np.arange(0.0, 66 * PERIOD, 0.25e-12)


def latch_run(instant, offsets, swing=0.2, threshold=0.0):
    """Clock falling at every period, data changing at each edge plus its offset, and an ideal latch.

    The latch holds from each falling edge to the next whether the data at edge plus instant
    was above threshold.
    """
    clock_edges = PERIOD * np.arange(2, 2 + len(offsets))
    changes = clock_edges + np.asarray(offsets)
    levels = swing * np.resize([1.0, -1.0], len(changes))
    data = np.full(len(SWEEP_TIME), -swing)
    for change, level in zip(changes, levels):
        data = np.where(SWEEP_TIME >= change, level, data)
    data = np.convolve(data, np.ones(40) / 40, mode="same")
    phase = (SWEEP_TIME - clock_edges[0]) % PERIOD
    clock = np.where(phase < PERIOD / 2, -0.3, 0.3)
    clock = np.convolve(clock, np.ones(60) / 60, mode="same")
    output = np.zeros(len(SWEEP_TIME))
    held = -0.25
    start = 0
    for edge in clock_edges:
        stop = np.searchsorted(SWEEP_TIME, edge)
        output[start:stop] = held
        held = 0.25 if np.interp(edge + instant, SWEEP_TIME, data) > threshold else -0.25
        start = stop
    output[start:] = held
    return data, clock, output


@pytest.mark.parametrize("instant", [-20e-12, -8e-12, 5e-12])
def test_sampling_instant_known_answer(instant):
    offsets = np.arange(-40e-12, 20e-12, 1e-12)
    data, clock, output = latch_run(instant, offsets)
    found = latch_offsets(SWEEP_TIME, data, clock, output, 60e-12)
    assert len(found.offsets) == len(offsets)
    assert np.allclose(found.offsets, offsets, atol=0.3e-12)
    assert abs(sampling_instant(found.offsets, found.captured) - instant) < 0.8e-12


def test_sampling_instant_in_either_order():
    offsets = np.arange(-40e-12, 20e-12, 1e-12)
    captured = (offsets < -20e-12).astype(np.int8)
    forward = sampling_instant(offsets, captured)
    assert sampling_instant(offsets[::-1], captured[::-1]) == forward
    assert abs(forward - (-20.5e-12)) < 1e-15


def test_sampling_instant_outside_the_sweep():
    offsets = np.arange(-10e-12, 10e-12, 1e-12)
    data, clock, output = latch_run(-30e-12, offsets)
    found = latch_offsets(SWEEP_TIME, data, clock, output, 60e-12)
    with pytest.raises(ValueError, match="missed every change"):
        sampling_instant(found.offsets, found.captured)
    with pytest.raises(ValueError, match="took every change"):
        sampling_instant(offsets, np.ones(len(offsets), dtype=int))


@pytest.mark.parametrize("instant", [-20e-12, 5e-12])
@pytest.mark.parametrize("threshold", [0.1, -0.1])
def test_balanced_instant_known_answer(instant, threshold):
    # 10 ps edges of 0.4 V: 0.1 V of threshold moves each polarity by 2.5 ps
    offsets = np.arange(-40e-12, 20e-12, 1e-12)
    data, clock, output = latch_run(instant, offsets, threshold=threshold)
    found = latch_offsets(SWEEP_TIME, data, clock, output, 60e-12)
    assert set(found.rising.tolist()) == {0, 1}
    balanced = balanced_instant(found.offsets, found.captured, found.rising)
    assert abs(balanced.instant - instant) < 1.2e-12
    assert abs(balanced.skew - np.sign(threshold) * -5e-12) < 2.2e-12


def test_balanced_instant_in_either_order():
    offsets = np.arange(-40e-12, 20e-12, 1e-12)
    rising = np.resize([1, 0], len(offsets)).astype(np.int8)
    captured = np.where(rising == 1, offsets < -24e-12, offsets < -16e-12).astype(np.int8)
    forward = balanced_instant(offsets, captured, rising)
    assert balanced_instant(offsets[::-1], captured[::-1], rising[::-1]) == forward
    assert abs(forward.instant - (-20.5e-12)) < 1e-15
    assert abs(forward.skew - (-9e-12)) < 1e-15
    swapped = balanced_instant(offsets, captured, 1 - rising)
    assert abs(swapped.instant - forward.instant) < 1e-15
    assert abs(swapped.skew + forward.skew) < 1e-15


@pytest.mark.parametrize("offsets, captured, rising", [
    ([-4e-12, -3e-12, -2e-12, -1e-12], [1, 1, 0, 0], [1, 1, 1, 1]),
    (np.arange(-12e-12, 0.0, 1e-12), [1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0], [1, 0] * 6),
    ([-4e-12, -3e-12, -2e-12, -1e-12], [1, 1, 0, 0], [1, 0, 1]),
    ([-4e-12, -3e-12, -2e-12, -1e-12], [1, 1, 0, 0], [1, 0, 2, 0]),
    ([-4e-12, -3e-12, np.nan, -1e-12], [1, 1, 0, 0], [1, 0, 1, 0]),
])
def test_balanced_instant_garbled(offsets, captured, rising):
    with pytest.raises(ValueError):
        balanced_instant(offsets, captured, rising)


@pytest.mark.parametrize("offsets, captured", [
    ([-3e-12, -2e-12, -2e-12, -1e-12], [1, 1, 0, 0]),
    ([-4e-12, -3e-12, -2e-12, -1e-12, 0.0, 1e-12], [1, 0, 1, 0, 1, 0]),
    ([-3e-12, -2e-12, -1e-12], [1, 0]),
    ([-3e-12, np.nan, -1e-12], [1, 0, 0]),
    ([-3e-12, -2e-12, -1e-12], [1, 2, 0]),
])
def test_sampling_instant_garbled(offsets, captured):
    with pytest.raises(ValueError):
        sampling_instant(offsets, captured)


def test_latch_offsets_skip_quiet_edges():
    offsets = np.arange(-40e-12, 20e-12, 1e-12)
    data, clock, output = latch_run(-20e-12, offsets)
    quiet = np.where(SWEEP_TIME > 30 * PERIOD, data[np.searchsorted(SWEEP_TIME, 30 * PERIOD)], data)
    found = latch_offsets(SWEEP_TIME, quiet, clock, output, 60e-12)
    assert 20 <= len(found.offsets) <= 30


@pytest.mark.parametrize("change", [
    lambda arguments: arguments.update(data=None),
    lambda arguments: arguments.update(output=arguments["output"][:-1]),
    lambda arguments: arguments["clock"].__setitem__(500, np.nan),
    lambda arguments: arguments.update(clock=np.full(len(SWEEP_TIME), 0.3)),
    lambda arguments: arguments.update(data=np.full(len(SWEEP_TIME), 0.2)),
    lambda arguments: arguments.update(read_delay=None),
])
def test_latch_offsets_missing_or_garbled(change):
    data, clock, output = latch_run(-20e-12, np.arange(-40e-12, 20e-12, 1e-12))
    arguments = {"time": SWEEP_TIME, "data": data, "clock": clock, "output": output, "read_delay": 60e-12}
    change(arguments)
    with pytest.raises(ValueError):
        latch_offsets(**arguments)


# slicer threshold

SWEEP = np.linspace(-0.4, 0.4, 801)


@pytest.mark.parametrize("level", [0.185, 0.0925, -0.03])
def test_threshold_known_answer(level):
    response = 0.39 * np.tanh((SWEEP - level) / 0.3)
    assert abs(threshold(SWEEP, response) - level) < 1e-5


def test_threshold_inverted_stage_still_one_crossing():
    assert abs(threshold(SWEEP, -0.39 * (SWEEP - 0.1)) - 0.1) < 1e-9


@pytest.mark.parametrize("stimulus, response", [
    (SWEEP, np.full(len(SWEEP), -0.1)),
    (SWEEP, np.sin(SWEEP * 40)),
    (SWEEP[::-1], SWEEP - 0.1),
    (SWEEP, (SWEEP - 0.1)[:-1]),
    (SWEEP, np.where(SWEEP > 0.3, np.nan, SWEEP - 0.1)),
    (None, SWEEP - 0.1),
])
def test_threshold_missing_or_garbled(stimulus, response):
    with pytest.raises((ValueError, TypeError)):
        threshold(stimulus, response)


# decision boundary

@pytest.mark.parametrize("order", [1, -1])
def test_decision_boundary_known_answer(order):
    values = np.array([-0.2, 0.1, 0.125, 0.132, 0.2, 0.25])[::order]
    decisions = (values > 0.128).astype(int)
    assert decision_boundary(values, decisions) == (0.125, 0.132)


def test_decision_boundary_overlap_shows():
    found = decision_boundary([0.1, 0.15, 0.12, 0.2], [0, 0, 1, 1])
    assert found.highest_zero > found.lowest_one


@pytest.mark.parametrize("values, decisions", [
    ([0.1, 0.2], [1, 1]),
    ([0.1, 0.2], [0, 0]),
    ([0.1, 0.2, 0.3], [0, 1]),
    ([0.1, np.nan], [0, 1]),
    ([0.1, 0.2], [0, 2]),
])
def test_decision_boundary_garbled(values, decisions):
    with pytest.raises(ValueError):
        decision_boundary(values, decisions)


# decisions against a threshold with a band

@pytest.mark.parametrize("order", [1, -1])
def test_threshold_contradictions_known_answer(order):
    values = np.array([0.150, 0.197, 0.1985, 0.2005, 0.203, 0.250])[::order]
    decisions = np.array([0, 1, 0, 1, 1, 1])[::order]
    assert threshold_contradictions(values, decisions, 0.199, 0.002) == (0, 3)


@pytest.mark.parametrize("value, decision", [(0.2015, 0), (0.1965, 1)])
def test_threshold_contradictions_either_side(value, decision):
    values = [0.150, value, 0.250]
    assert threshold_contradictions(values, [0, decision, 1], 0.199, 0.002) == (1, 0)


def test_threshold_contradictions_band_width():
    values = [0.195, 0.203]
    decisions = [1, 0]
    assert threshold_contradictions(values, decisions, 0.199, 0.002).contradictions == 2
    assert threshold_contradictions(values, decisions, 0.199, 0.005) == (0, 2)


def test_threshold_contradictions_swapped_sign():
    values = np.array([-0.2, -0.1, 0.1, 0.2])
    assert threshold_contradictions(values, [1, 1, 0, 0], 0.0, 0.002) == (4, 0)


@pytest.mark.parametrize("values, decisions, level, band", [
    ([], [], 0.0, 0.002),
    ([0.1, 0.2], [0, 1, 1], 0.0, 0.002),
    ([0.1, np.nan], [0, 1], 0.0, 0.002),
    ([0.1, 0.2], [0, 2], 0.0, 0.002),
    ([0.1, 0.2], [0, 1], None, 0.002),
    ([0.1, 0.2], [0, 1], 0.0, -0.001),
    ([0.1, 0.2], [0, 1], 0.0, np.nan),
])
def test_threshold_contradictions_garbled(values, decisions, level, band):
    with pytest.raises(ValueError):
        threshold_contradictions(values, decisions, level, band)


# largest distance of a contradicting decision from the threshold

@pytest.mark.parametrize("order", [1, -1])
def test_largest_contradiction_known_answer(order):
    values = np.array([0.150, 0.1965, 0.1985, 0.2005, 0.2040, 0.250])[::order]
    decisions = np.array([0, 1, 1, 0, 0, 1])[::order]
    assert largest_contradiction(values, decisions, 0.199) == pytest.approx(0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contradiction_picks_the_worst_side(order):
    values = np.array([0.1960, 0.2010])[::order]
    decisions = np.array([1, 0])[::order]
    assert largest_contradiction(values, decisions, 0.199) == pytest.approx(0.003)


def test_largest_contradiction_none():
    values = [0.150, 0.1985, 0.2005, 0.250]
    assert largest_contradiction(values, [0, 0, 1, 1], 0.199) == 0.0


def test_largest_contradiction_swapped_sign():
    values = [-0.2, -0.1, 0.1, 0.2]
    assert largest_contradiction(values, [1, 1, 0, 0], 0.0) == pytest.approx(0.2)
    assert largest_contradiction(values, [0, 0, 1, 1], 0.0) == 0.0


@pytest.mark.parametrize("values, decisions, level", [
    ([], [], 0.0),
    ([0.1, 0.2], [0, 1, 1], 0.0),
    ([0.1, np.nan], [0, 1], 0.0),
    ([0.1, 0.2], [0, 2], 0.0),
    ([0.1, 0.2], [0, 1], None),
    ([0.1, 0.2], [0, 1], np.inf),
])
def test_largest_contradiction_garbled(values, decisions, level):
    with pytest.raises(ValueError):
        largest_contradiction(values, decisions, level)
