"""Cursors, statistical eye, bathtub and bit-by-bit eye at the even latch input.

Symbols are s = +1/-1, and a line's latch-input contribution at sampling time t of bit n is
sum_k s_k p(t + (n - k) UI), so the cursor h_j of a pulse p is p(t + j UI): h_0 the main
cursor, h_1 the first post-cursor, which the DFE cancels, and h_j for j < 0 the pre-cursors.
"""

from typing import NamedTuple

import numpy as np
from scipy import optimize, special

from kakrx import measure
from kakrx.model.parameters import coerce

BIT_ERROR_RATIO = 1e-12
TAP_CODES = 64

# Voltage grid of the summed cursor distribution; each cursor is rounded to it.
VOLTAGE_STEP = 10e-6

# Gauss-Hermite nodes of the jitter mixture
JITTER_NODES = 15

# Points of a distribution whose weight is below this are dropped; their sum stays far
# below any bit error ratio we judge.
NEGLIGIBLE = 1e-24

# Gaussian tails are carried to this many sigma on a grid
NOISE_REACH = 10.0


class Cursors(NamedTuple):
    time: float
    offsets: np.ndarray
    victim: np.ndarray
    aggressors: tuple

    @property
    def main(self):
        return float(self.victim[self.offsets == 0][0])

    @property
    def h1(self):
        return float(self.victim[self.offsets == 1][0])


class StatisticalEye(NamedTuple):
    height: float
    lower: float
    upper: float
    main: float
    residual_h1: float
    time: float
    tap: int
    ber: float


class EyeMap(NamedTuple):
    offsets: np.ndarray
    voltages: np.ndarray
    probability: np.ndarray
    ber: float
    time: float


class Bathtub(NamedTuple):
    offsets: np.ndarray
    ratio: np.ndarray
    margin: float
    threshold: float
    ber: float


class BitByBit(NamedTuple):
    height: float
    samples: np.ndarray
    bits: np.ndarray


def _sample(parameters, pulse, times):
    return np.interp(np.asarray(times) / parameters.pulse_step, np.arange(pulse.size), pulse, left=0.0, right=0.0)


def _offsets(parameters, time):
    """Every j with t + j UI inside the pulse record."""
    ui = parameters.unit_interval
    first = -int(np.floor(time / ui + 1e-9))
    last = int(np.floor((parameters.record - time) / ui + 1e-9))
    return np.arange(first, last + 1)


def _check_time(parameters, time):
    time = parameters.sampling_time if time is None else float(time)
    if not np.isfinite(time) or time < 0 or time + parameters.unit_interval > parameters.record:
        raise ValueError(f"sampling time {time:g} s leaves no main cursor and h1 inside the pulse record")
    return time


def _check_tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap < TAP_CODES:
        raise ValueError(f"tap code must be an integer from 0 to {TAP_CODES - 1}, not {tap!r}")
    return int(tap)


def _check_ratio(ber):
    if not 0 < ber < 0.5:
        raise ValueError(f"bit error ratio {ber!r} must lie between 0 and 0.5")
    return float(ber)


def cursors(parameters, time=None):
    """Victim and aggressor samples one UI apart around the sampling time t.

    offsets holds j, victim h_j = p_v(t + j UI) and aggressors a_j = p_a(t + j UI) over the
    same j, every j whose instant lies inside the pulse record. Every aggressor sample counts,
    because the aggressor symbols are independent of the victim's."""
    parameters = coerce(parameters)
    time = _check_time(parameters, time)
    offsets = _offsets(parameters, time)
    times = time + offsets * parameters.unit_interval
    return Cursors(time, offsets, _sample(parameters, parameters.victim, times),
                   tuple(_sample(parameters, pulse, times) for pulse in parameters.aggressors))


def _phi(z):
    """Standard normal distribution function, by erfc so the lower tail keeps its precision."""
    return 0.5 * special.erfc(-np.asarray(z) / np.sqrt(2.0))


def symbol_sum(terms, step=VOLTAGE_STEP):
    """Distribution of sum_j c_j s_j with independent equiprobable s_j = +-1.

    Each |c_j| is rounded to the grid and convolved exactly; returns (values, probability)
    on the grid, symmetric about 0."""
    shifts = np.sort(np.rint(np.abs(np.asarray(terms, dtype=float)) / step).astype(np.int64))
    probability = np.ones(1)
    for shift in shifts[shifts > 0]:
        grown = np.zeros(probability.size + 2 * shift)
        grown[:probability.size] += 0.5 * probability
        grown[2 * shift:] += 0.5 * probability
        probability = grown
    half = (probability.size - 1) // 2
    return (np.arange(probability.size) - half) * step, probability


def _jitter_nodes(parameters, nodes):
    """Gauss-Hermite instants delta and weights for a Gaussian of jitter_rms."""
    if parameters.jitter_rms == 0 or nodes == 1:
        return np.zeros(1), np.ones(1)
    points, weights = np.polynomial.hermite_e.hermegauss(nodes)
    return parameters.jitter_rms * points, weights / weights.sum()


def _main_and_terms(parameters, tap, time, offsets):
    """Main cursor h_0 and every other cursor at time t, with h_1 replaced by h_1 - tap tap_step."""
    times = time + offsets * parameters.unit_interval
    victim = _sample(parameters, parameters.victim, times)
    main = victim[offsets == 0][0]
    victim[offsets == 1] -= tap * parameters.tap_step
    terms = [victim[offsets != 0]] + [_sample(parameters, pulse, times) for pulse in parameters.aggressors]
    return main, np.concatenate(terms)


class _Conditional(NamedTuple):
    """Latch input x for a sent +1 as weighted points; x for a -1 is its mirror image."""
    points: np.ndarray
    weights: np.ndarray


def _conditional(parameters, tap, time, step, nodes):
    """x | s_0 = +1 at sampling time t, mixed over the jitter instants t + delta.

    x = h_0(t + delta) + sum_{j != 0} h'_j(t + delta) s_j + sum a_j(t + delta) s'_j,
    h'_1 = h_1 - tap tap_step, and delta Gaussian of jitter_rms."""
    offsets = _offsets(parameters, time)
    points, weights = [], []
    for delta, weight in zip(*_jitter_nodes(parameters, nodes)):
        main, terms = _main_and_terms(parameters, tap, time + delta, offsets)
        values, probability = symbol_sum(terms, step)
        keep = weight * probability > NEGLIGIBLE
        points.append(main + values[keep])
        weights.append(weight * probability[keep])
    return _Conditional(np.concatenate(points), np.concatenate(weights))


def _below(conditional, sigma, level):
    """P(x < level) for x plus Gaussian noise of sigma."""
    points, weights = conditional
    if sigma == 0:
        return float(weights[points < level].sum())
    return float(np.dot(weights, _phi((level - points) / sigma)))


def _lower_edge(conditional, sigma, ber):
    """The level below which x | +1 falls with probability ber."""
    points, weights = conditional
    if sigma == 0:
        order = np.argsort(points)
        index = np.searchsorted(np.cumsum(weights[order]), ber, side="right")
        return float(points[order][index])
    low = points.min() - 12 * sigma
    high = points.max() + 12 * sigma
    target = np.log(ber)
    return float(optimize.brentq(lambda level: np.log(_below(conditional, sigma, level)) - target,
                                 low, high, xtol=1e-9, rtol=1e-12))


def statistical_eye(parameters, tap, time=None, ber=BIT_ERROR_RATIO, step=VOLTAGE_STEP, nodes=JITTER_NODES):
    """Eye height at the even latch input at bit error ratio ber, tap code fixed.

    The lower edge is where P(x < edge | +1) = ber, with x = h_0 + sum_{j != 0} h'_j s_j
    + sum a_j s'_j + n over independent equiprobable symbols (victim ISI and both
    aggressors), h'_1 = h_1 - tap tap_step, n Gaussian of noise_rms. The sampling instant
    is t + delta with delta Gaussian of jitter_rms, taken by Gauss-Hermite weights, so a
    steep pulse loses more. The upper edge of a -1 is the mirror image, since that
    distribution is the same with h_0 negated. With a static curve in the parameter set the
    edges are mapped through it (it rises, so the ber points map onto each other), and the
    height is curve(lower) - curve(upper) - 2 * 3 ctle_offset_sigma, negative when closed."""
    parameters = coerce(parameters)
    tap = _check_tap(tap)
    time = _check_time(parameters, time)
    ber = _check_ratio(ber)

    conditional = _conditional(parameters, tap, time, step, nodes)
    lower = _lower_edge(conditional, parameters.noise_rms, ber)
    upper = -lower
    lower, upper = (float(value) for value in parameters.through_curve(np.array([lower, upper])))
    height = lower - upper - 2 * 3 * parameters.ctle_offset_sigma

    main = float(_sample(parameters, parameters.victim, time))
    h1 = float(_sample(parameters, parameters.victim, time + parameters.unit_interval))
    return StatisticalEye(height, lower, upper, main, h1 - tap * parameters.tap_step, time, tap, ber)


def _linear_threshold(parameters):
    """Linear latch input whose actual value is 0."""
    return 0.0 if parameters.curve is None else float(parameters.curve.inverse(0.0))


def _margin(offsets, ratio, ber):
    """Width of the run of offsets around 0 where ratio <= ber, crossings taken on log10(ratio)."""
    centre = int(np.argmin(np.abs(offsets)))
    if ratio[centre] > ber:
        return 0.0
    log_ratio = np.log10(np.maximum(ratio, 1e-300))
    target = np.log10(ber)

    def crossing(direction):
        index = centre
        while 0 <= index + direction < offsets.size:
            outer = index + direction
            if ratio[outer] > ber:
                share = (target - log_ratio[index]) / (log_ratio[outer] - log_ratio[index])
                return offsets[index] + share * (offsets[outer] - offsets[index])
            index = outer
        return offsets[index]

    return float(crossing(1) - crossing(-1))


def bathtub(parameters, tap, offsets=None, ber=BIT_ERROR_RATIO, step=VOLTAGE_STEP, nodes=JITTER_NODES):
    """Bit error ratio against sampling time offset, at decision threshold 0, tap code fixed.

    ratio(tau) = (P(x < 0 | +1) + P(x > 0 | -1)) / 2 at t = sampling_time + tau UI, with the
    noise and jitter of statistical_eye (the CTLE offset is not in it). With a curve the
    threshold is the linear value whose actual value is 0. The timing margin is the width in
    UI of the run around tau = 0 where the ratio stays at or below ber, 0 when it is above
    ber at tau = 0."""
    parameters = coerce(parameters)
    tap = _check_tap(tap)
    ber = _check_ratio(ber)
    offsets = np.linspace(-0.5, 0.5, 101) if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or np.any(np.diff(offsets) <= 0) or np.abs(offsets).min() > 1e-9:
        raise ValueError("offsets must rise strictly and hold 0")

    threshold = _linear_threshold(parameters)
    ratio = np.empty(offsets.size)
    for index, offset in enumerate(offsets):
        time = _check_time(parameters, parameters.sampling_time + offset * parameters.unit_interval)
        conditional = _conditional(parameters, tap, time, step, nodes)
        # x | -1 is the mirror image of x | +1, so P(x > v | -1) = P(x < -v | +1)
        ratio[index] = 0.5 * (_below(conditional, parameters.noise_rms, threshold)
                              + _below(conditional, parameters.noise_rms, -threshold))
    return Bathtub(offsets, ratio, _margin(offsets, ratio, ber), threshold, ber)


def _grid_below(probability, step, sigma):
    """P(x < v_k) on the grid v_k = k step, for x with the given probabilities plus noise."""
    cumulative = np.cumsum(probability)
    if sigma == 0:
        return np.concatenate([[0.0], cumulative[:-1]])
    reach = int(np.ceil(NOISE_REACH * sigma / step))
    kernel = _phi(np.arange(-reach, reach + 1) * step / sigma)
    near = np.convolve(probability, kernel)[reach:reach + probability.size]
    far = np.concatenate([np.zeros(reach + 1), cumulative[:max(probability.size - reach - 1, 0)]])
    return near + far[:probability.size]


def eye_map(parameters, tap, offsets=None, ber=BIT_ERROR_RATIO, step=50e-6, nodes=JITTER_NODES):
    """Statistical eye over sampling time offset (UI) and latch input voltage, for a plot.

    probability[v, tau] = max(P(x < v | +1), P(x > v | -1)) at t = sampling_time + tau UI,
    so the ber contour bounds the same opening as statistical_eye's edges (without the CTLE
    offset). The grid is coarser than statistical_eye's and the main cursor is rounded to it.
    With a curve the voltages are its actual values."""
    parameters = coerce(parameters)
    tap = _check_tap(tap)
    ber = _check_ratio(ber)
    offsets = np.linspace(-0.5, 0.5, 51) if offsets is None else np.asarray(offsets, dtype=float)
    times = parameters.sampling_time + offsets * parameters.unit_interval
    for time in times:
        _check_time(parameters, time)

    sigma = parameters.noise_rms
    deltas, weights = _jitter_nodes(parameters, nodes)
    reach = 0
    for time in times:
        for delta in deltas:
            main, terms = _main_and_terms(parameters, tap, time + delta, _offsets(parameters, time))
            reach = max(reach, int(np.rint(abs(main) / step) + np.rint(np.abs(terms) / step).sum()))
    half = reach + int(np.ceil(NOISE_REACH * sigma / step)) + 2
    voltages = np.arange(-half, half + 1) * step

    probability = np.empty((voltages.size, offsets.size))
    for column, time in enumerate(times):
        one = np.zeros(voltages.size)
        for delta, weight in zip(deltas, weights):
            main, terms = _main_and_terms(parameters, tap, time + delta, _offsets(parameters, time))
            values, spread = symbol_sum(terms, step)
            first = half + int(np.rint(main / step)) + int(np.rint(values[0] / step))
            one[first:first + spread.size] += weight * spread
        # x | -1 is the mirror image of x | +1 on this symmetric grid
        below_one = _grid_below(one, step, sigma)
        probability[:, column] = np.maximum(below_one, below_one[::-1])
    return EyeMap(offsets, parameters.through_curve(voltages), np.clip(probability, 0.0, 1.0), ber,
                  parameters.sampling_time)


def _symbols(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must be a non-empty sequence of bits 0 and 1")
    return 2.0 * bits - 1.0


def _line(cursor, symbols, judged, offsets, name):
    """sum_j c_j s(n - j) for each judged n; s before time 0 holds the first bit's level."""
    index = judged[:, None] - offsets[None, :]
    if index.max() >= symbols.size:
        raise ValueError(f"the {name} bits end before bit {index.max()}, which a pre-cursor of a judged bit needs")
    return (cursor[None, :] * symbols[np.maximum(index, 0)]).sum(axis=1)


def bit_by_bit(parameters, victim_bits, aggressor_bits, tap, judged, time=None):
    """Eye over the judged bits of the lane's own sequences, noise and jitter off.

    x_n = sum_j h_j s(n - j) + sum_j a1_j s1(n - j) + sum_j a2_j s2(n - j) - tap tap_step s(n - 1),
    all bits counted from time 0 as the transmitters send them, the DFE taking the sent bits
    as its decisions, and every symbol before time 0 holding the first bit's level. Samples
    go through the curve when the set has one. The height is the lowest x of a 1 minus the
    highest x of a 0 over the judged bits, as kakrx.measure.eye_height."""
    parameters = coerce(parameters)
    tap = _check_tap(tap)
    victim = _symbols(victim_bits, "victim")
    if len(aggressor_bits) != 2:
        raise ValueError("give the a1 and a2 bits")
    aggressors = [_symbols(bits, name) for bits, name in zip(aggressor_bits, ("a1", "a2"))]
    judged = np.asarray(judged)
    if judged.ndim != 1 or judged.size == 0 or not np.issubdtype(judged.dtype, np.integer):
        raise ValueError("judged must be a non-empty sequence of bit indices")
    if judged.min() < 0 or judged.max() >= victim.size:
        raise ValueError("a judged bit lies outside the victim bits")

    # cursors that are exactly zero at either end need no bits
    found = cursors(parameters, time)
    lines = (found.victim,) + found.aggressors
    used = np.flatnonzero(np.any([cursor != 0 for cursor in lines], axis=0))
    span = slice(used[0], used[-1] + 1)
    x = np.zeros(judged.size)
    for cursor, symbols, name in zip(lines, [victim] + aggressors, ("victim", "a1", "a2")):
        x += _line(cursor[span], symbols, judged, found.offsets[span], name)
    x -= tap * parameters.tap_step * victim[np.maximum(judged - 1, 0)]

    samples = np.asarray(parameters.through_curve(x), dtype=float)
    bits = (victim[judged] > 0).astype(np.int8)
    return BitByBit(measure.eye_height(samples, bits), samples, bits)
