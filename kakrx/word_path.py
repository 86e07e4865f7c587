"""Word path of the lane: where the error bit sits among the data bits, and how late a code change lands."""

import math
from typing import NamedTuple

import numpy as np

from kakrx.sampling import _finite

UI = 100e-12
GROUP = 8
CAPTURE = 32
WORD = 64
LOAD_PHASES = 4

class CaptureTiming(NamedTuple):
    chain_delay: float
    word_setup: float
    output_setup: float


# Capture stage note, Timing table (schematic): chain clock delay from the falling clk1g25,
# setup side of the word register against the chain outputs, and of q and e against clk312.
CAPTURE_TIMING = {
    "tt": CaptureTiming(184e-12, 515e-12, 1317e-12),
    "slow": CaptureTiming(252e-12, 583e-12, 1212e-12),
    "fast": CaptureTiming(135e-12, 475e-12, 1398e-12),
}

# clk312 rises this long after every load of the word register (capture stage note, first section).
# q and e change output_setup before it, so their flops take the rest as clock to Q, and we
# take the same for the chain's flops, which drive less and are quicker: the estimate errs late.
LOAD_TO_CLOCK = 1.6e-9

# sg13g2_dfrbpq_1 clock to Q, the later of rise and fall at 0.174 ns clock slew and 39 fF, from
# the kit's Liberty at typical 1.2 V, slow 1.08 V and fast 1.32 V. The code registers run on
# the word clock, which is itself a flop on clk312, so a code changes two of these after the edge.
LOGIC_FLOP = {"tt": 0.328648e-9, "slow": 0.490084e-9, "fast": 0.224973e-9}
LOGIC_FLOPS = 2

# The summer's trim DAC is the slowest DAC with a settling figure: every steered step in its
# failure note is within 0.03 mV 1 ns after the change at every corner. The error slicer's trim
# settles within 600 ps, and the tap and level DACs have no figure of their own.
DAC_SETTLING = 1e-9

# even sampling instants must lie this close to one straight line
INSTANT_SPREAD = 25e-12
MINIMUM_SAMPLES = 8
MINIMUM_LOADS = 2

# captures searched after each load for the first bit that a changed code reaches
SEARCH_CAPTURES = 16


class ErrorPlace(NamedTuple):
    group_shift: int
    bit: int
    even_bit_parity: int


class BitClock(NamedTuple):
    origin: float
    interval: float

    def instant(self, bit):
        return self.origin + self.interval * np.asarray(bit)


class CodeLatency(NamedTuple):
    ui: int
    ui_least: int
    words: int
    words_least: int
    by_phase: tuple


def _integer(value, name, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ValueError(f"{name} {value} lies outside {low} to {high}")
    return int(value)


def _indices(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"{name} must hold integers")
    return values.astype(int)


def _times(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{name} must be a list of at least {minimum} times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite time")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def error_place(rotation, latency, offset, shift, even_bits):
    """Whole place of the retimed error bit among the converter outputs.

    rotation and latency are those of measure.compare_rotations on the groups d0..d7 (the
    received stream joined from output rotation on, received[i] = sent[i - latency]).
    offset and shift are those of sampling.place_error_samples, and even_bits holds the sent
    index of every even decision it was given, in order. Error bit w then repeats the error
    slicer's decision on bit 8 * (w + group_shift) + bit of the stream d0..d7 of every group.
    even_bit_parity is the parity of the outputs that carry even bits, which bit shares.
    """
    rotation = _integer(rotation, "rotation", 0, GROUP - 1)
    latency = _integer(latency, "latency")
    offset = _integer(offset, "offset", 0, 3)
    shift = _integer(shift, "shift")
    even_bits = _indices(even_bits, "even_bits")
    if len(even_bits) > 1 and np.any(np.diff(even_bits) != 2):
        raise ValueError("even_bits do not step by two")

    # decision of error word 0 at shift 0, in the received stream joined from rotation on
    received = int(even_bits[0]) + 2 * offset + latency
    group_shift = shift + received // GROUP
    bit = (received % GROUP + rotation) % GROUP
    parity = (int(even_bits[0]) + latency + rotation) % 2
    return ErrorPlace(group_shift, bit, parity)


def bit_clock(instants, bits):
    """Sampling instant of every sent bit from the even latch's instants and their sent indices.

    The line through the even instants gives the odd ones halfway between. Raises ValueError
    for fewer than 8 samples, indices not stepping by two, a spacing not within 2 % of two UI
    or any instant farther than 25 ps from the line.
    """
    instants = _times(instants, "instants", MINIMUM_SAMPLES)
    bits = _indices(bits, "bits")
    if len(bits) != len(instants):
        raise ValueError("instants and bits differ in length")
    if np.any(np.diff(bits) != 2):
        raise ValueError("bits do not step by two")
    interval, origin = np.polyfit(bits, instants, 1)
    if abs(interval / UI - 1) > 0.02:
        raise ValueError(f"even instants lie {2 * interval * 1e12:.1f} ps apart, not two UI")
    spread = np.abs(instants - (origin + interval * bits)).max()
    if spread > INSTANT_SPREAD:
        raise ValueError(f"an even instant lies {spread * 1e12:.1f} ps off the line through them")
    return BitClock(float(origin), float(interval))


def captured_groups(rising, falling, skew_early, skew_late, chain_delay):
    """Group that the capture chain takes at each falling clk1g25 edge, or -1 where none was judged.

    Group k is what d0..d7 show from rising[k] + skew_late to rising[k + 1] + skew_early.
    The chain's clock comes chain_delay after each falling edge. Raises ValueError when that
    edge falls while the outputs change, because the group it takes is then undecided.
    """
    rising = _times(rising, "rising", 2)
    falling = _times(falling, "falling")
    early = _finite(skew_early, "skew_early")
    late = _finite(skew_late, "skew_late")
    chain_delay = _finite(chain_delay, "chain_delay")
    if late < early:
        raise ValueError("skew_late lies before skew_early")

    edges = falling + chain_delay
    groups = np.searchsorted(rising + late, edges, side="right") - 1
    found = np.full(len(edges), -1)
    for index, (edge, group) in enumerate(zip(edges, groups)):
        if group < 0 or group + 1 >= len(rising):
            continue
        if edge >= rising[group + 1] + early:
            raise ValueError(f"the chain's clock at {edge:.4g} s falls while the outputs change")
        found[index] = group
    return found


def load_latencies(clock, rotation, latency, rising, falling, groups, timing, delay):
    """Latency in UI of every load of the word register, by load phase (rising edge index mod 4).

    clock is the BitClock, rotation and latency place each output bit in the sent stream, and
    groups come from captured_groups. delay runs from clk312 to the settled code.
    """
    latencies = {phase: [] for phase in range(LOAD_PHASES)}
    word_delay = timing.chain_delay + (LOAD_TO_CLOCK - timing.output_setup) + timing.word_setup
    for load in range(len(rising)):
        before = np.flatnonzero(falling < rising[load])
        if len(before) < 4:
            continue
        stages = groups[before[-4:]]
        if np.any(stages < 0):
            continue
        if np.any(np.diff(stages) != 1):
            raise ValueError(f"the chain holds groups {stages.tolist()} at the load on edge {load}")

        # clk312 after the load, and the code settled after that
        edge = falling[before[-1]] + word_delay + LOAD_TO_CLOCK
        settled = edge + delay

        # latest bit sampled before the code settles, counted from q0 of the capture
        index = GROUP * int(stages[0]) + np.arange(SEARCH_CAPTURES * CAPTURE)
        received = GROUP * (index // GROUP) + (index % GROUP - rotation) % GROUP
        instants = clock.instant(received - latency)
        old = np.flatnonzero(instants < settled)
        if len(old) == 0 or old[-1] + 1 > len(index) - GROUP:
            raise ValueError(f"the code of the load on edge {load} settles outside the bits searched")
        latencies[load % LOAD_PHASES].append(int(old[-1]) + 1)
    return latencies


def code_latency(clock, rotation, latency, rising, falling, skew_early, skew_late, timing, delay):
    """Code latency in UI and words, worst and least over the capture's load phases and the
    word clock's two phases.

    A code changed right after clk312 edge c settles delay later and then reaches every bit
    from 32 c + ui on, where 32 c is q0 of the capture sampled at c. Within a load phase the
    worst load counts. The first word made wholly of new decisions is ceil(ui / 64) words
    after the word holding capture c when that capture opens its word, and ceil((ui + 32) / 64)
    when it closes it. Raises ValueError for a missing input, a chain clock inside the outputs'
    change, or a load phase with fewer than 2 judged loads.
    """
    if clock is None or not isinstance(clock, BitClock):
        raise ValueError("clock must be a BitClock")
    if timing is None or not isinstance(timing, CaptureTiming):
        raise ValueError("timing must be a CaptureTiming")
    rotation = _integer(rotation, "rotation", 0, GROUP - 1)
    latency = _integer(latency, "latency")
    rising = _times(rising, "rising", 2)
    falling = _times(falling, "falling")
    delay = _finite(delay, "delay")
    groups = captured_groups(rising, falling, skew_early, skew_late, timing.chain_delay)

    latencies = load_latencies(clock, rotation, latency, rising, falling, groups, timing, delay)
    short = [phase for phase, found in latencies.items() if len(found) < MINIMUM_LOADS]
    if short:
        raise ValueError(f"load phases {short} have fewer than {MINIMUM_LOADS} judged loads")
    by_phase = tuple(max(found) for _, found in sorted(latencies.items()))
    words = [math.ceil((ui + closing * CAPTURE) / WORD) for ui in by_phase for closing in (0, 1)]
    return CodeLatency(max(by_phase), min(by_phase), max(words), min(words), by_phase)


def corner_timing(corner):
    """Capture timing at a corner, and the time from clk312 to a settled code (the logic's two flops and the DAC)."""
    if corner not in LOGIC_FLOP or corner not in CAPTURE_TIMING:
        raise ValueError(f"no capture or logic timing for corner {corner!r}")
    return CAPTURE_TIMING[corner], LOGIC_FLOPS * LOGIC_FLOP[corner] + DAC_SETTLING
