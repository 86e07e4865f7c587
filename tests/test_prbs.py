import numpy as np
import pytest

from kakrx.prbs import PATTERNS, TAPS, line_bits, prbs


def runs(bits, value):
    """Lengths of the runs of value in a periodic sequence."""
    start = np.flatnonzero(bits != value)[0]
    rolled = np.roll(bits, -start)
    lengths, length = [], 0
    for bit in rolled:
        if bit == value:
            length += 1
        elif length:
            lengths.append(length)
            length = 0
    if length:
        lengths.append(length)
    return lengths


@pytest.mark.parametrize("order", [7, 9, 11])
def test_period(order):
    period = 2 ** order - 1
    bits = prbs(order, 2 * period, 1)
    assert np.array_equal(bits[:period], bits[period:])
    for shorter in range(1, period):
        if period % shorter == 0:
            assert not np.array_equal(bits[:period - shorter], bits[shorter:period])
    assert bits[:period].sum() == 2 ** (order - 1)


@pytest.mark.parametrize("order", [7, 9, 11])
def test_run_lengths(order):
    period = 2 ** order - 1
    bits = prbs(order, period, (1 << order) - 1)
    ones, zeros = runs(bits, 1), runs(bits, 0)
    assert max(ones) == order and ones.count(order) == 1
    assert max(zeros) == order - 1 and zeros.count(order - 1) == 1


@pytest.mark.parametrize("order", [7, 9, 11, 31])
def test_recurrence(order):
    bits = prbs(order, 3000, 0x25).astype(int)
    tap = TAPS[order]
    assert np.array_equal(bits[order:], bits[:-order] ^ bits[order - tap:len(bits) - tap])


def test_known_bits():
    # x^7 + x^6 + 1 from all ones: y[t] = y[t-7] xor y[t-6]
    expected = "000000100000110000101000111100"
    assert "".join(map(str, prbs(7, 30, 0x7F))) == expected

    # x^31 + x^28 + 1 from all ones: 28 zeros, then three ones
    bits = prbs(31, 32, (1 << 31) - 1)
    assert "".join(map(str, bits)) == "0" * 28 + "111" + "0"


def test_seed_sets_the_start():
    # a seed is the last bits sent, oldest first
    bits = prbs(9, 100, 0x1FF)
    state = int("".join(map(str, bits[40:49])), 2)
    assert np.array_equal(prbs(9, 51, state), bits[49:])


@pytest.mark.parametrize("order", [7, 9, 11, 31])
def test_zero_seed_refused(order):
    with pytest.raises(ValueError):
        prbs(order, 10, 0)


def test_bad_arguments_refused():
    with pytest.raises(ValueError):
        prbs(8, 10, 1)
    with pytest.raises(ValueError):
        prbs(7, 10, 1 << 7)
    with pytest.raises(ValueError):
        prbs(7, -1, 1)


def test_line_patterns():
    assert {line: order for line, (order, _) in PATTERNS.items()} == {"victim": 7, "a1": 9, "a2": 11}
    victim, first, second = (line_bits(line, 4094) for line in ("victim", "a1", "a2"))
    assert np.array_equal(victim[:127], victim[127:254])
    assert np.array_equal(first[:511], first[511:1022])
    assert np.array_equal(second[:2047], second[2047:])

    # the aggressors must not be copies of the victim, nor of each other, at any shift
    for pattern in (first, second):
        for shift in range(127):
            assert not np.array_equal(np.roll(victim, shift)[:200], pattern[:200])
    with pytest.raises(KeyError):
        line_bits("a3", 10)
