"""PRBS generators for the bench transmitter and the checkers."""

import numpy as np

# feedback tap k of x^n + x^k + 1
TAPS = {7: 6, 9: 5, 11: 9, 31: 28}

# order and seed of the pattern on each line of the channel
PATTERNS = {
    "victim": (7, 0x7F),
    "a1": (9, 0x0F5),
    "a2": (11, 0x2B3),
}


def prbs(order, count, seed):
    """First count bits of the PRBS of the given order as a uint8 array of 0 and 1.

    The seed holds the last order bits sent, oldest in the most significant bit, so each
    new bit is y[t] = y[t - n] xor y[t - k]."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(TAPS)}")
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed {seed:#x} is not a non-zero {order}-bit state")
    if count < 0:
        raise ValueError("bit count must not be negative")

    tap = TAPS[order]
    mask = (1 << order) - 1
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def line_bits(line, count):
    """Bits sent on a channel line (victim, a1 or a2) from its fixed seed."""
    order, seed = PATTERNS[line]
    return prbs(order, count, seed)
