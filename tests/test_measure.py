import numpy as np
import pytest

from kakrx.measure import (
    clock_edge,
    compare,
    compare_rotations,
    decide,
    energy_pj,
    eye_height,
    flip_point,
    peak,
    sample,
    serialise,
    window_margins,
)


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a Fibonacci LFSR."""
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def delayed(sent, latency, length, seed=1):
    """Received stream with latency bits of random start-up ahead of sent."""
    start = np.random.default_rng(seed).integers(0, 2, latency)
    return np.concatenate([start, sent])[:length].astype(np.int8)


def split(stream, rotation, count=8):
    """Groups that serialise at rotation back into stream."""
    words = stream.reshape(-1, count)
    groups = [None] * count
    for position in range(count):
        groups[(rotation + position) % count] = words[:, position]
    return groups


def test_prbs7_helper():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


# sample

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 2.0, 1.0, 3.0])
    assert sample(t, v, [0.25, 1.5, 3.0, 4.0]).tolist() == [0.5, 1.5, 2.0, 3.0]
    assert sample(t, v, 0.0) == 0.0
    assert isinstance(sample(t, v, 1.0), float)


@pytest.mark.parametrize("instant", [-1e-12, 4.0 + 1e-9, np.nan])
def test_sample_outside_the_record(instant):
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 2.0, 4.0], [0.0, 2.0, 1.0, 3.0], [1.0, instant])


@pytest.mark.parametrize("t, v", [([0, 2, 1], [0, 1, 2]), ([0, 1, 1], [0, 1, 2]), ([0, 1], [0, 1, 2]), ([0], [0])])
def test_sample_bad_record(t, v):
    with pytest.raises(ValueError):
        sample(t, v, 0.5)


# decide

def test_decide():
    values = np.array([0.3, -0.2, 0.1, -0.01])
    assert decide(values, 0.0).tolist() == [1, 0, 1, 0]
    assert decide(values, 0.2).tolist() == [1, 0, 0, 0]
    assert decide(values, -0.1).tolist() == [1, 0, 1, 1]


@pytest.mark.parametrize("values, threshold", [([0.1, 0.0], 0.0), ([0.1, np.nan], 0.0), ([0.1], np.nan)])
def test_decide_refuses_ties_and_gaps(values, threshold):
    with pytest.raises(ValueError):
        decide(values, threshold)


# serialise

def test_serialise_reads_each_word_from_the_rotation():
    groups = [np.array([index % 2, 1 - index % 2]) for index in range(8)]
    assert serialise(groups, 0).tolist() == [0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0]
    assert serialise(groups, 1).tolist() == [1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1]


def test_serialise_rotation_order():
    stream = prbs7(80)
    for rotation in range(8):
        groups = split(stream, rotation)
        assert np.array_equal(serialise(groups, rotation), stream)
    # rotation 3 reads groups 3..7 and then 0..2 within each word
    groups = [np.full(2, index % 2) for index in range(8)]
    groups[3] = np.array([1, 0])
    assert serialise(groups, 3).tolist() == [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("rotation", [8, -1, 1.0, True, None])
def test_serialise_bad_rotation(rotation):
    with pytest.raises(ValueError, match="rotation"):
        serialise([np.zeros(4, dtype=int)] * 8, rotation)


@pytest.mark.parametrize(
    "groups",
    [
        [],
        [np.zeros(4, dtype=int)] * 7 + [np.zeros(3, dtype=int)],
        [np.zeros(4, dtype=int)] * 7 + [np.array([0, 1, 2, 0])],
        [np.zeros(0, dtype=int)] * 8,
    ],
)
def test_serialise_bad_groups(groups):
    with pytest.raises(ValueError):
        serialise(groups, 0)


# compare

def test_compare_counts_three_planted_errors():
    sent = prbs7(300)
    received = delayed(sent, 37, 300)
    for index in (60, 150, 299):
        received[index] ^= 1
    result = compare(sent, received, range(20, 60))
    assert result == (3, 300 - 59, 37)
    assert (result.errors, result.bits, result.latency) == (3, 241, 37)


def test_compare_skip_and_negative_latency():
    sent = prbs7(200)
    received = sent[50:170].copy()
    received[[10, 30]] ^= 1
    result = compare(sent, received, range(-60, -40), skip=5)
    assert result.latency == -50
    assert result.errors == 2
    assert result.bits == 120 - 5


def test_compare_periodic_pattern():
    sent = prbs7(300)
    received = delayed(sent, 37, 300)
    result = compare(sent, received, range(0, 200), period=127)
    assert result.errors == 0
    assert result.latency == 37
    assert result.bits == 300 - 199

    # the same repeat without its period is a tie
    with pytest.raises(ValueError, match=r"latencies \[37, 164\] tie at 0 errors"):
        compare(sent, received, range(0, 200))

    # a tie with errors is not resolved by the period
    received[250] ^= 1
    with pytest.raises(ValueError, match="tie at 1 errors"):
        compare(sent, received, range(0, 200), period=127)
    assert compare(sent, received, range(0, 100), period=127) == (1, 201, 37)


@pytest.mark.parametrize("period", [100, 126, 0, 300, 127.0])
def test_compare_wrong_period(period):
    sent = prbs7(300)
    with pytest.raises(ValueError, match="period|repeat"):
        compare(sent, delayed(sent, 37, 300), range(0, 200), period=period)


def test_compare_all_zero_received_is_not_a_pass():
    sent = prbs7(300)
    received = np.zeros(300, dtype=int)
    result = compare(sent, received, [37])
    assert result.errors == sent[:263].sum()
    assert result.errors > 100
    assert compare(sent, received, range(20, 60), period=127).errors > 100


def test_compare_short_window_tie_raises():
    sent = np.array([0, 1, 0, 1, 1, 0, 1, 0, 0, 0], dtype=int)
    received = np.array([1, 0, 1], dtype=int)
    assert compare(sent, received, [-4, -3]) == (0, 3, -4)
    with pytest.raises(ValueError, match=r"latencies \[-4, -1\] tie at 0 errors"):
        compare(sent, received, [-4, -1])


@pytest.mark.parametrize(
    "received, latencies",
    [
        (np.zeros(30, dtype=int), [40]),
        (np.zeros(30, dtype=int), [-300]),
        (np.zeros(0, dtype=int), [0]),
        (np.zeros(30, dtype=int), []),
    ],
)
def test_compare_nothing_compared(received, latencies):
    with pytest.raises(ValueError):
        compare(prbs7(200), received, latencies)


@pytest.mark.parametrize("skip", [-1, 2.5, 200])
def test_compare_bad_skip(skip):
    sent = prbs7(200)
    with pytest.raises(ValueError):
        compare(sent, sent, [0], skip=skip)


def test_compare_refuses_non_bits():
    sent = prbs7(100)
    with pytest.raises(ValueError, match="bits"):
        compare(sent, sent * 2, [0])
    with pytest.raises(ValueError, match="bits"):
        compare(sent.astype(float) * 0.9, sent, [0])


# compare_rotations

@pytest.mark.parametrize("rotation", [0, 3, 5, 7])
def test_rotations_find_the_rotation(rotation):
    sent = prbs7(400)
    received = delayed(sent, 21, 400)
    result = compare_rotations(sent, split(received, rotation), range(8, 40))
    assert result == (0, 400 - 39, 21, rotation)


def test_rotations_count_planted_errors():
    sent = prbs7(400)
    received = delayed(sent, 21, 400)
    received[[100, 101, 333]] ^= 1
    assert compare_rotations(sent, split(received, 5), range(8, 40)) == (3, 361, 21, 5)


@pytest.mark.parametrize("rotation", [0, 5])
def test_rotations_refuse_reversed_groups(rotation):
    sent = prbs7(400)
    groups = split(delayed(sent, 21, 400), rotation)[::-1]
    result = compare_rotations(sent, groups, range(8, 40))
    assert result.errors > 100


def test_rotations_periodic_pattern():
    sent = prbs7(400)
    received = delayed(sent, 21, 400)
    result = compare_rotations(sent, split(received, 6), range(0, 160), period=127)
    assert (result.errors, result.latency, result.rotation) == (0, 21, 6)


def test_rotation_tie_raises():
    sent = np.zeros(200, dtype=int)
    with pytest.raises(ValueError, match="tie"):
        compare_rotations(sent, split(np.zeros(200, dtype=int), 0), range(0, 10))


def test_rotations_all_zero_groups_are_not_a_pass():
    sent = prbs7(400)
    groups = [np.zeros(50, dtype=int)] * 8
    with pytest.raises(ValueError, match="tie"):
        compare_rotations(sent, groups, [21])


def test_rotations_two_groups():
    sent = prbs7(200)
    received = delayed(sent, 3, 200)
    result = compare_rotations(sent, split(received, 1, count=2), range(0, 10))
    assert result == (0, 191, 3, 1)


# eye_height

def test_eye_height_open_and_closed():
    values = np.array([0.3, -0.2, 0.25, -0.1, 0.4, -0.35])
    bits = np.array([1, 0, 1, 0, 1, 0])
    assert eye_height(values, bits) == pytest.approx(0.35)
    assert eye_height(values[::-1], bits[::-1]) == pytest.approx(0.35)
    assert eye_height(values, 1 - bits) == pytest.approx(-0.35 - 0.4)
    assert eye_height([0.1, 0.02, -0.05, -0.3], [1, 0, 1, 0]) == pytest.approx(-0.07)


def test_eye_height_worst_in_either_order():
    ones_first = eye_height([0.05, 0.2, -0.2, -0.01], [1, 1, 0, 0])
    ones_last = eye_height([0.2, 0.05, -0.01, -0.2], [1, 1, 0, 0])
    assert ones_first == ones_last == pytest.approx(0.06)


@pytest.mark.parametrize(
    "values, bits",
    [([0.1, 0.2], [1, 1]), ([-0.1, -0.2], [0, 0]), ([0.1, 0.2], [1, 0, 1]), ([], []), ([0.1, 0.2], [1, 2])],
)
def test_eye_height_bad_input(values, bits):
    with pytest.raises(ValueError):
        eye_height(values, bits)


# flip_point

RAMP = np.linspace(-10e-3, 10e-3, 21)


def test_flip_point_rising_and_falling_ramp():
    decisions = (RAMP > 2.5e-3).astype(int)
    assert flip_point(RAMP, decisions) == pytest.approx(2.5e-3)
    assert flip_point(RAMP[::-1], decisions[::-1]) == pytest.approx(2.5e-3)
    decisions = (RAMP > -4.5e-3).astype(int)
    assert flip_point(RAMP, decisions) == pytest.approx(-4.5e-3)


def test_flip_point_tolerates_one_isolated_glitch():
    stimulus = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert flip_point(stimulus, [0, 0, 1, 0, 1, 1]) == pytest.approx(2.5)
    assert flip_point(stimulus[::-1], [1, 1, 0, 1, 0, 0]) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "decisions",
    [
        [0, 0, 1, 1, 0, 1, 1],
        [0, 0, 1, 0, 0, 1, 1],
        [0, 1, 0, 1, 0, 1, 1],
        [0, 1, 0, 0, 0, 1, 1],
        [0, 0, 0, 1, 1, 1, 0],
    ],
)
def test_flip_point_refuses_chatter(decisions):
    with pytest.raises(ValueError):
        flip_point(np.arange(7.0), decisions)


def test_flip_point_refuses_inverted_and_flat_decisions():
    with pytest.raises(ValueError, match="0 at the low end"):
        flip_point(RAMP, (RAMP < 2.5e-3).astype(int))
    with pytest.raises(ValueError, match="no flip"):
        flip_point(RAMP, np.zeros(21, dtype=int))
    with pytest.raises(ValueError, match="no flip"):
        flip_point(RAMP, np.ones(21, dtype=int))


@pytest.mark.parametrize(
    "stimulus, decisions",
    [([0.0, 2.0, 1.0, 3.0], [0, 0, 1, 1]), ([0.0, 1.0, 1.0], [0, 1, 1]), ([0.0, 1.0], [0, 1, 1]), ([0.0], [1])],
)
def test_flip_point_bad_ramp(stimulus, decisions):
    with pytest.raises(ValueError):
        flip_point(stimulus, decisions)


# window_margins

def test_window_margins_known_answer():
    data = [0.0, 100.0, 200.0, 300.0, 400.0]
    assert window_margins(data, [60.0, 180.0, 330.0]) == (30.0, 20.0)
    assert window_margins(data, [330.0, 180.0, 60.0]) == (30.0, 20.0)
    assert window_margins(data[::-1], [60.0, 180.0, 330.0]) == (30.0, 20.0)


def test_window_margins_worst_in_either_order():
    data = [0.0, 100.0, 200.0, 300.0]
    early_worst = window_margins(data, [10.0, 150.0, 250.0])
    late_worst = window_margins(data, [50.0, 150.0, 210.0])
    assert early_worst == (10.0, 50.0)
    assert late_worst == (10.0, 50.0)
    assert window_margins(data, [60.0, 170.0]) == (60.0, 30.0)
    assert window_margins(data, [30.0, 140.0]) == (30.0, 60.0)


def test_window_margins_edges_outside_the_data():
    # the first clock edge has no transition before it and the last none after it
    assert window_margins([100.0, 200.0], [50.0, 140.0, 260.0]) == (40.0, 50.0)
    assert window_margins([100.0, 200.0], [100.0]) == (0.0, 100.0)


@pytest.mark.parametrize(
    "data, clock",
    [([], [1.0]), ([1.0], []), ([5.0, 6.0], [1.0, 2.0]), ([1.0, 2.0], [5.0]), ([1.0, np.nan], [1.5])],
)
def test_window_margins_bad_input(data, clock):
    with pytest.raises(ValueError):
        window_margins(data, clock)


# energy_pj

def test_energy_per_bit():
    assert energy_pj(0.191, 10e9) == pytest.approx(19.1)
    assert energy_pj(0.25, 5e9) == pytest.approx(50.0)


@pytest.mark.parametrize("power, rate", [(-0.191, 10e9), (0.0, 10e9), (0.191, 0.0), (0.191, -10e9), (np.nan, 10e9)])
def test_energy_per_bit_bad_input(power, rate):
    with pytest.raises(ValueError):
        energy_pj(power, rate)


# clock_edge

CLOCK_TIME = np.arange(0.0, 8e-9, 1e-12)


def cmos_clock(rises, highs, period=800e-12, supply=1.2):
    """Trapezoid clock, one rise time (0 to its high level) and one high level per cycle."""
    times, values = [0.0], [0.0]
    for cycle, (rise, level) in enumerate(zip(rises, highs)):
        begin = 100e-12 + cycle * period
        times += [begin, begin + rise, begin + period / 2, begin + period / 2 + 50e-12]
        values += [0.0, level, level, 0.0]
    return np.interp(CLOCK_TIME, times, values)


def test_clock_edge_known_answer():
    clock = cmos_clock([100e-12] * 9, [1.2] * 9)
    found = clock_edge(CLOCK_TIME, clock, 1.2, 0.0)
    assert abs(found.rise - 60e-12) < 0.5e-12
    assert abs(found.high - 1.2) < 1e-9


@pytest.mark.parametrize("slow", [1, 7])
def test_clock_edge_worst_in_either_order(slow):
    rises = [100e-12] * 9
    highs = [1.2] * 9
    rises[slow] = 200e-12
    highs[8 - slow] = 1.05
    found = clock_edge(CLOCK_TIME, cmos_clock(rises, highs), 1.2, 0.0)
    ramp = 200e-12 * 0.6 * 1.2 / 1.2
    assert abs(found.rise - ramp) < 0.5e-12
    assert abs(found.high - 1.05) < 1e-9


def test_clock_edge_short_swing_reads_slow():
    # reaching 1.0 V of 1.2 V, the 80 % point (0.96 V) comes late in the ramp
    found = clock_edge(CLOCK_TIME, cmos_clock([100e-12] * 9, [1.0] * 9), 1.2, 0.0)
    assert abs(found.rise - 100e-12 * (0.96 - 0.24) / 1.0) < 0.5e-12


def test_clock_edge_after_start():
    rises = [300e-12] + [100e-12] * 8
    assert abs(clock_edge(CLOCK_TIME, cmos_clock(rises, [1.2] * 9), 1.2, 0.0).rise - 180e-12) < 0.5e-12
    assert abs(clock_edge(CLOCK_TIME, cmos_clock(rises, [1.2] * 9), 1.2, 600e-12).rise - 60e-12) < 0.5e-12


@pytest.mark.parametrize("values, supply", [
    (np.full(len(CLOCK_TIME), 0.5), 1.2),
    (cmos_clock([100e-12] * 9, [0.9] * 9), 1.2),
    (cmos_clock([100e-12] * 9, [1.2] * 9)[:-1], 1.2),
    (np.where(CLOCK_TIME > 1e-9, np.nan, 0.0), 1.2),
    (cmos_clock([100e-12] * 9, [1.2] * 9), 0.0),
    (cmos_clock([100e-12] * 9, [1.2] * 9), None),
])
def test_clock_edge_missing_or_garbled(values, supply):
    with pytest.raises(ValueError):
        clock_edge(CLOCK_TIME, values, supply, 0.0)


# peak

def pulse_shape(t, centre, height=0.2, width=40e-12):
    return height * np.exp(-((t - centre) / width) ** 2)


def uneven_time():
    steps = np.random.default_rng(5).uniform(1e-12, 5e-12, 2000)
    return np.cumsum(steps)


def test_peak_between_samples():
    t = uneven_time()
    for centre in (1.0003e-9, 2.2371e-9):
        found, height = peak(t, pulse_shape(t, centre), 0.5e-9)
        assert abs(found - centre) < 0.3e-12
        assert abs(height - 0.2) < 1e-3


@pytest.mark.parametrize("first, second", [(0.15, 0.2), (0.2, 0.15)])
def test_peak_highest_in_either_order(first, second):
    t = uneven_time()
    v = pulse_shape(t, 1.0e-9, first) + pulse_shape(t, 2.0e-9, second)
    found, height = peak(t, v, 0.2e-9)
    assert abs(found - (1.0e-9 if first > second else 2.0e-9)) < 0.3e-12
    assert abs(height - max(first, second)) < 1e-3


def test_peak_after_a_given_time():
    t = uneven_time()
    v = pulse_shape(t, 1.0e-9, 0.3) + pulse_shape(t, 2.0e-9, 0.2)
    assert abs(peak(t, v, 1.5e-9)[0] - 2.0e-9) < 0.3e-12


@pytest.mark.parametrize("values, after", [
    (lambda t: pulse_shape(t, 1e-9), 9e-9),
    (lambda t: t * 1e8, 0.0),
    (lambda t: np.where(t > 1e-9, np.nan, 0.0), 0.0),
    (lambda t: pulse_shape(t, 1e-9)[:-1], 0.0),
])
def test_peak_missing_or_garbled(values, after):
    t = uneven_time()
    with pytest.raises(ValueError):
        peak(t, values(t), after)
