"""Sampling, decisions, bit-stream comparison, eye, flip point, timing margins and energy."""

from typing import NamedTuple

import numpy as np

from kakrx import waveform


class Comparison(NamedTuple):
    errors: int
    bits: int
    latency: int


class RotatedComparison(NamedTuple):
    errors: int
    bits: int
    latency: int
    rotation: int


class Margins(NamedTuple):
    setup: float
    hold: float


def _samples(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.dtype == bool:
        return values.astype(np.int8)
    if not np.issubdtype(values.dtype, np.number) or not np.all(np.isin(values, (0, 1))):
        raise ValueError(f"{name} must hold bits 0 and 1 only")
    return values.astype(np.int8)


def _time_axis(t, name="t"):
    t = _samples(t, name)
    if len(t) < 2:
        raise ValueError(f"{name} needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return t


def sample(t, v, times):
    """Values of v at the given instants, linearly interpolated."""
    t = _time_axis(t)
    v = _samples(v, "v")
    if v.shape != t.shape:
        raise ValueError("t and v differ in length")
    instants = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise ValueError("non-finite sampling instant")
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        first = np.ravel(instants)[np.argmax(np.ravel(outside))]
        raise ValueError(f"instant {first:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    values = np.interp(instants, t, v)
    return float(values) if instants.ndim == 0 else values


def decide(values, threshold):
    """Bits 1 where values are above threshold and 0 where below.

    A value exactly on the threshold raises, because a real decision never lands there and
    a dead or shorted output does.
    """
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or not np.isfinite(threshold):
        raise ValueError("non-finite value or threshold")
    if np.any(values == threshold):
        raise ValueError("a value sits exactly on the threshold")
    return (values > threshold).astype(np.int8)


def _group_stack(groups):
    groups = [_bits(group, f"group {index}") for index, group in enumerate(groups)]
    if not groups:
        raise ValueError("no groups")
    lengths = {len(group) for group in groups}
    if len(lengths) != 1:
        raise ValueError(f"groups differ in length: {sorted(lengths)}")
    if lengths == {0}:
        raise ValueError("groups are empty")
    return np.vstack(groups)


def _serialise_stack(stack, order):
    return stack[list(order)].T.reshape(-1)


def _rotated_order(count, rotation):
    return [(rotation + index) % count for index in range(count)]


def serialise(groups, rotation):
    """Join parallel bit streams, one bit per word each, into one serial stream.

    Each word is read starting at group number rotation and wrapping round, so with 8
    groups and rotation 3 every word contributes groups 3, 4, ..., 7, 0, 1, 2 in that order.
    """
    stack = _group_stack(groups)
    count = len(stack)
    if isinstance(rotation, bool) or not isinstance(rotation, (int, np.integer)) or not 0 <= rotation < count:
        raise ValueError(f"rotation must be an integer from 0 to {count - 1}, not {rotation!r}")
    return _serialise_stack(stack, _rotated_order(count, int(rotation)))


def _latency_list(latencies):
    latencies = np.unique(np.asarray(list(latencies)))
    if latencies.size == 0:
        raise ValueError("no latencies to try")
    if not np.issubdtype(latencies.dtype, np.integer):
        raise ValueError("latencies must be integers")
    return latencies


def _error_counts(sent, received, latencies, skip):
    """Errors at every latency over the received bits that every latency can compare."""
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, not {skip!r}")
    first = max(skip, int(latencies.max()), 0)
    stop = min(len(received), len(sent) + int(latencies.min()))
    if stop <= first:
        raise ValueError("no received bit lies inside the sent sequence at every latency")
    index = np.arange(first, stop)
    errors = np.array([np.count_nonzero(received[index] != sent[index - latency]) for latency in latencies])
    return errors, stop - first


def _check_period(sent, period):
    if period is None:
        return
    if isinstance(period, bool) or not isinstance(period, (int, np.integer)) or not 0 < period < len(sent):
        raise ValueError(f"period must be an integer from 1 to {len(sent) - 1}, not {period!r}")
    if not np.array_equal(sent[period:], sent[:-period]):
        raise ValueError(f"sent does not repeat every {period} bits")


def _best_latency(latencies, errors, period):
    best = errors.min()
    tied = latencies[errors == best]
    if len(tied) == 1:
        return int(best), int(tied[0])
    if best == 0 and period is not None and np.all((tied - tied[0]) % period == 0):
        return 0, int(tied[0])
    raise ValueError(f"latencies {tied.tolist()} tie at {best} errors")


def compare(sent, received, latencies, skip=0, period=None):
    """Align received against sent and count bit errors at the best latency.

    At latency L, received[i] is compared with sent[i - L]. Only received bits that lie
    inside sent at every latency tried are compared (and never the first skip bits), so
    every alignment is judged on the same bits. Returns Comparison(errors, bits, latency).

    A tie for the fewest errors raises, with one exception. When the caller gives the
    period of sent (127 for a repeated PRBS7, checked against sent) and the tied alignments
    are error-free and a whole number of periods apart, they are the same alignment of the
    pattern, and the smallest of those latencies is returned. A tie with errors always raises.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    latencies = _latency_list(latencies)
    _check_period(sent, period)
    errors, bits = _error_counts(sent, received, latencies, skip)
    errors, latency = _best_latency(latencies, errors, period)
    return Comparison(errors, bits, latency)


def compare_rotations(sent, groups, latencies, skip=0, period=None):
    """Compare the serialised groups against sent at every rotation.

    Latencies, skip and period are as in compare, in serial bits. The groups are read in
    their own order only (group 0 earliest in the serial stream, wrapping round from the
    rotation), so a slice wired in reverse fails rather than matching backwards. Returns
    RotatedComparison(errors, bits, latency, rotation). Two rotations tied for the fewest
    errors raise.
    """
    sent = _bits(sent, "sent")
    stack = _group_stack(groups)
    latencies = _latency_list(latencies)
    _check_period(sent, period)
    count = len(stack)

    results = {rotation: _error_counts(sent, _serialise_stack(stack, _rotated_order(count, rotation)), latencies, skip)
               for rotation in range(count)}
    fewest = min(errors.min() for errors, _ in results.values())
    winners = [rotation for rotation, (errors, _) in results.items() if errors.min() == fewest]
    if len(winners) > 1:
        raise ValueError(f"rotations {winners} tie at {fewest} errors")
    rotation = winners[0]
    errors, bits = results[rotation]
    errors, latency = _best_latency(latencies, errors, period)
    return RotatedComparison(errors, bits, latency, rotation)


def eye_height(values, bits):
    """Inner eye at the sampling instant: lowest one minus highest zero (negative when closed)."""
    values = _samples(values, "values")
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise ValueError("values and bits differ in length")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("need both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def flip_point(stimulus, decisions):
    """Stimulus where the decisions of a monotonic ramp change from 0 to 1.

    The answer is the midpoint of the last 0 and the first 1 in stimulus order, for a
    rising or a falling ramp. Decisions must be 0 at the low end and 1 at the high end.
    One isolated reversal right at the flip (0 0 1 0 1 1 in stimulus order, a one-sample
    glitch each way) is tolerated, as a latch near balance can give it, and the answer is
    then the middle of that glitch. Any other pattern raises.
    """
    stimulus = _samples(stimulus, "stimulus")
    decisions = _bits(decisions, "decisions")
    if stimulus.shape != decisions.shape:
        raise ValueError("stimulus and decisions differ in length")
    if len(stimulus) < 2:
        raise ValueError("need at least two points")
    steps = np.diff(stimulus)
    if np.all(steps < 0):
        stimulus, decisions = stimulus[::-1], decisions[::-1]
    elif not np.all(steps > 0):
        raise ValueError("stimulus is not a strictly monotonic ramp")

    changes = np.flatnonzero(np.diff(decisions))
    if len(changes) == 0:
        raise ValueError(f"no flip: every decision is {decisions[0]}")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("decisions do not go from 0 at the low end to 1 at the high end")
    isolated = len(changes) == 3 and changes[2] - changes[0] == 2
    if len(changes) != 1 and not isolated:
        raise ValueError(f"decisions change {len(changes)} times along the ramp")

    last_zero = np.flatnonzero(decisions == 0).max()
    first_one = np.flatnonzero(decisions == 1).min()
    return float((stimulus[last_zero] + stimulus[first_one]) / 2)


def window_margins(data_edges, clock_edges):
    """Worst setup and hold margin over all clock edges, as Margins(setup, hold).

    Setup is a clock edge minus the latest data transition at or before it, hold is the
    next data transition after it minus the clock edge. A clock edge with no transition
    on one side adds nothing to that side.
    """
    data = np.sort(_samples(data_edges, "data_edges"))
    clock = np.sort(_samples(clock_edges, "clock_edges"))
    if len(data) == 0 or len(clock) == 0:
        raise ValueError("no data or no clock edges")

    after = np.searchsorted(data, clock, side="right")
    has_before = after > 0
    has_after = after < len(data)
    if not np.any(has_before):
        raise ValueError("no data transition before any clock edge")
    if not np.any(has_after):
        raise ValueError("no data transition after any clock edge")
    setup = clock[has_before] - data[after[has_before] - 1]
    hold = data[after[has_after]] - clock[has_after]
    return Margins(float(setup.min()), float(hold.min()))


def energy_pj(power_w, bit_rate):
    """Energy per bit in pJ from the supply power in W and the bit rate in b/s."""
    if not (np.isfinite(power_w) and np.isfinite(bit_rate)):
        raise ValueError("non-finite power or bit rate")
    if power_w <= 0:
        raise ValueError(f"power {power_w} W is not positive (sign of the supply current?)")
    if bit_rate <= 0:
        raise ValueError(f"bit rate {bit_rate} is not positive")
    return float(power_w / bit_rate * 1e12)


class ClockEdge(NamedTuple):
    rise: float
    high: float


def clock_edge(t, v, supply, start):
    """Slowest 20-80 % rise of a CMOS clock and its lowest high level, both after start.

    The thresholds are 20 % and 80 % of supply, so a clock that never swings fully reads as
    a failure rather than as a fast edge. A rise runs from the latest rising 20 % crossing
    before a rising 80 % crossing to that crossing. The high level of a cycle is the largest
    value from a rising 80 % crossing to the next falling 20 % crossing. Returns
    ClockEdge(rise, high). Raises ValueError for a missing or garbled record, a supply that
    is not positive, or fewer than two whole cycles after start.
    """
    t = _time_axis(t)
    v = _samples(v, "v")
    if v.shape != t.shape:
        raise ValueError("t and v differ in length")
    try:
        supply = float(supply)
    except (TypeError, ValueError):
        raise ValueError(f"supply {supply!r} is not a number") from None
    if not (np.isfinite(supply) and supply > 0):
        raise ValueError(f"supply {supply!r} is not a positive number")
    keep = t > start
    if np.count_nonzero(keep) < 2:
        raise ValueError("nothing recorded after start")
    t, v = t[keep], v[keep]

    low, high = 0.2 * supply, 0.8 * supply
    starts = waveform.crossings(t, v, low, +1)
    tops = waveform.crossings(t, v, high, +1)
    falls = waveform.crossings(t, v, low, -1)
    rises, levels = [], []
    for top in tops:
        before = starts[starts < top]
        after = falls[falls > top]
        if len(before) == 0 or len(after) == 0:
            continue
        rises.append(top - before[-1])
        span = (t >= top) & (t <= after[0])
        levels.append(v[span].max())
    if len(rises) < 2:
        raise ValueError(f"the clock makes {len(rises)} whole 20-80 % cycles after start, fewer than 2")
    return ClockEdge(float(max(rises)), float(min(levels)))


def peak(t, v, after, half_width=15e-12):
    """Time and value of the highest point of v after a given time, between samples.

    The highest sample is refined by a parabola fitted to the samples within half_width of
    it, so the answer does not snap to the simulator's time points. Raises ValueError for a
    missing or garbled record, no sample after the given time, a peak at the record's end,
    or a fit that is not a maximum inside its window.
    """
    t = _time_axis(t)
    v = _samples(v, "v")
    if v.shape != t.shape:
        raise ValueError("t and v differ in length")
    inside = np.flatnonzero(t > after)
    if len(inside) == 0:
        raise ValueError(f"no sample after {after:g}")
    top = inside[np.argmax(v[inside])]
    near = np.abs(t - t[top]) <= half_width
    if t[top] + half_width > t[-1] or t[top] - half_width < max(t[0], after) or np.count_nonzero(near) < 3:
        raise ValueError(f"the peak at {t[top]:g} lies too close to the end of the window")
    centre = t[top]
    curve, slope, level = np.polyfit((t[near] - centre) / half_width, v[near], 2)
    if curve >= 0:
        raise ValueError("the samples around the peak do not bend down")
    offset = -slope / (2 * curve)
    if abs(offset) > 1:
        raise ValueError("the fitted peak lies outside its window")
    return float(centre + offset * half_width), float(level + slope * offset + curve * offset ** 2)
