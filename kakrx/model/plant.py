"""The lane as the logic sees it: one capture of 32 data bits and 4 error bits per clk312 cycle.

Every bit n of the stream is decided at the latch input x_n = sum_j h_j s(n - j) plus both
aggressors, minus tap tap_step d(n - 1) with d the other latch's own decision, through the
static curve, plus Gaussian noise, against the latch's offset and trim. The error slicer
decides the even bits at its own instant against the level threshold. A code reaches the
decisions latency_ui bits after the capture at which it is given, as on the slice.
"""

import math

import numpy as np

from kakrx.model import eye
from kakrx.model.parameters import SLICERS, coerce
from kakrx.prbs import PATTERNS, prbs

TRANSMITTERS = ("prbs7", "prbs31", "idle", "open")
CODE_NAMES = ("boost", "tap", "level", "trim_even", "trim_odd", "trim_error", "cal_zero")
CAPTURE_BITS = 32
GROUP_BITS = 8
GROUPS = CAPTURE_BITS // GROUP_BITS
TOP_CODE = 63
PRBS31_SEED = (1 << 31) - 1

# bits of line signal and noise made at a time
BLOCK = 4096


class _Periodic:
    """Bits of a short PRBS by index from time 0; indices below 0 hold the first bit."""

    def __init__(self, order, seed):
        self.period = prbs(order, (1 << order) - 1, seed)

    def bits(self, first, count):
        index = np.arange(first, first + count)
        return self.period[np.maximum(index, 0) % self.period.size]


class _Streamed:
    """Bits of PRBS31, made as they are asked for."""

    def __init__(self, order, seed):
        self.order = order
        self.state = seed
        self.made = np.empty(0, dtype=np.uint8)

    def bits(self, first, count):
        stop = first + count
        while self.made.size < max(stop, 1):
            chunk = prbs(self.order, 1 << 16, self.state)
            self.state = int("".join(map(str, chunk[-self.order:])), 2)
            self.made = np.concatenate([self.made, chunk])
        return self.made[np.maximum(np.arange(first, stop), 0)]


class _Constant:
    def __init__(self, bit):
        self.bit = bit

    def bits(self, first, count):
        return np.full(count, self.bit, dtype=np.uint8)


def _check_codes(codes, boost):
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise KeyError(f"codes have no {', '.join(missing)}")
    checked = {}
    for name in CODE_NAMES:
        value = codes[name]
        top = 1 if name == "cal_zero" else 7 if name == "boost" else TOP_CODE
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"code {name} = {value!r} is not an integer from 0 to {top}")
        checked[name] = int(value)
    if checked["boost"] != boost:
        raise ValueError(f"boost {checked['boost']} given, but the parameter set holds boost {boost} only")
    return checked


class Plant:
    """The slice and its word path at one corner, driven capture by capture.

    transmitter is prbs7 or prbs31 (the victim's pattern), idle (the victim sends -1 while
    the aggressors keep sending) or open (no line at all: x = 0 and noise). offset_override
    maps slicer names (even, odd, error) to offsets in V that replace the parameter set's,
    for a slicer beyond its trim range. With cal_zero the line is taken out (x = 0) while
    the DFE still subtracts its tap. Bits before time 0 hold the first bit's level, and
    the DFE starts from a decided 0. The even latch decides the bits of error_bit's parity.
    """

    def __init__(self, parameters, seed, transmitter="prbs7", offset_override=None):
        self.parameters = coerce(parameters)
        if transmitter not in TRANSMITTERS:
            raise ValueError(f"transmitter {transmitter!r} is not one of {', '.join(TRANSMITTERS)}")
        self.transmitter = transmitter
        self.generator = np.random.default_rng(seed)

        self.offset = dict(self.parameters.offset)
        for name, value in (offset_override or {}).items():
            if name not in SLICERS:
                raise ValueError(f"no slicer {name!r} to override; slicers are {', '.join(SLICERS)}")
            if not math.isfinite(value):
                raise ValueError(f"offset override of {name} is not finite")
            self.offset[name] = float(value)

        path = self.parameters.word_path
        self.shift = path.error_group_shift
        self.error_bit = path.error_bit
        self.latency = path.latency_ui
        # The error bits reach into the next capture when the shift is positive; those
        # decisions are made early, so no later code may reach them.
        self.reach = max(CAPTURE_BITS, GROUP_BITS * (GROUPS - 1 + self.shift) + self.error_bit + 1)
        if self.reach >= CAPTURE_BITS + self.latency:
            raise ValueError("the error bit lies later than the code latency reaches; the plant cannot place it")

        parameters = self.parameters
        data = eye.cursors(parameters)
        self.offsets = data.offsets
        error_time = parameters.sampling_time + parameters.error_instant - parameters.latch_instant
        times = error_time + data.offsets * parameters.unit_interval
        self.cursors = {
            "data": (data.victim,) + data.aggressors,
            "error": tuple(eye._sample(parameters, pulse, times) for pulse in (parameters.victim,) + parameters.aggressors),
        }
        if transmitter == "prbs7":
            victim = _Periodic(*PATTERNS["victim"])
        elif transmitter == "prbs31":
            victim = _Streamed(31, PRBS31_SEED)
        else:
            victim = _Constant(0)
        self.lines = (victim, _Periodic(*PATTERNS["a1"]), _Periodic(*PATTERNS["a2"]))

        self.count = 0
        self.changes = []
        self.codes = None
        self.block_first = None
        self.decided = np.zeros(0, dtype=np.int8)
        self.errors = np.zeros(0, dtype=np.int8)
        self.size = 0
        self.last = -1

    def sent(self, first, count):
        """Victim bits from index first (0 and 1)."""
        return self.lines[0].bits(first, count)

    def decisions(self, first, count):
        """Data decisions made so far (0 and 1)."""
        return self.decided[first:first + count].copy()

    def _block(self, first):
        """Linear latch input at both instants and the noise of the data and error slicers."""
        stop = first + BLOCK
        low, high = self.offsets[0], self.offsets[-1]
        line = {"data": np.zeros(BLOCK), "error": np.zeros(BLOCK)}
        if self.transmitter != "open":
            for index, source in enumerate(self.lines):
                symbols = 2.0 * source.bits(first - high, BLOCK + high - low) - 1.0
                for instant in line:
                    line[instant] += np.convolve(symbols, self.cursors[instant][index], "valid")
        noise = self.parameters.noise_rms * self.generator.standard_normal((2, BLOCK))
        self.block_first = first
        self.block = (line["data"], line["error"], noise[0], noise[1])

    def _signals(self, first, stop):
        parts = []
        while first < stop:
            if self.block_first is None or not self.block_first <= first < self.block_first + BLOCK:
                self._block(self.block_first + BLOCK if self.block_first is not None else 0)
            end = min(stop, self.block_first + BLOCK)
            parts.append([values[first - self.block_first:end - self.block_first] for values in self.block])
            first = end
        return [np.concatenate(column) for column in zip(*parts)]

    def _segments(self, first, stop):
        """(start, stop, codes) runs of constant codes over bits first..stop-1."""
        runs = []
        for index, (begin, codes) in enumerate(self.changes):
            end = self.changes[index + 1][0] if index + 1 < len(self.changes) else stop
            begin, end = max(begin, first), min(end, stop)
            if begin < end:
                runs.append((begin, end, codes))
        return runs

    def _grow(self, stop):
        if stop > self.decided.size:
            size = max(stop, 2 * self.decided.size, 1024)
            self.decided = np.concatenate([self.decided, np.zeros(size - self.decided.size, dtype=np.int8)])
            self.errors = np.concatenate([self.errors, np.full(size - self.errors.size, -1, dtype=np.int8)])

    def _decide(self, stop):
        """Decide bits self.size .. stop-1 with the codes in effect for each."""
        first = self.size
        if stop <= first:
            return
        parameters = self.parameters
        line, line_error, noise, noise_error = self._signals(first, stop)
        index = np.arange(first, stop)
        even = (index - self.error_bit) % 2 == 0

        # candidates for a previous decision of 1 and of 0
        plus = np.empty(stop - first, dtype=bool)
        minus = np.empty(stop - first, dtype=bool)
        for begin, end, codes in self._segments(first, stop):
            part = slice(begin - first, end - first)
            x = line[part] * (1 - codes["cal_zero"])
            dfe = codes["tap"] * parameters.tap_step
            threshold = np.where(
                even[part],
                self.offset["even"] + (codes["trim_even"] - 32) * parameters.trim_step["even"],
                self.offset["odd"] + (codes["trim_odd"] - 32) * parameters.trim_step["odd"])
            plus[part] = parameters.through_curve(x - dfe) + noise[part] + threshold > 0
            minus[part] = parameters.through_curve(x + dfe) + noise[part] + threshold > 0

        previous = self.last
        decided = np.empty(stop - first, dtype=np.int8)
        for position, (one, zero) in enumerate(zip(plus.tolist(), minus.tolist())):
            previous = one if previous > 0 else zero
            decided[position] = previous
        before = np.concatenate([[self.last if self.last >= 0 else 0], decided[:-1]]) * 2 - 1

        errors = np.full(stop - first, -1, dtype=np.int8)
        for begin, end, codes in self._segments(first, stop):
            part = slice(begin - first, end - first)
            x = line_error[part] * (1 - codes["cal_zero"])
            x = parameters.through_curve(x - codes["tap"] * parameters.tap_step * before[part])
            threshold = (codes["level"] * parameters.level_step - self.offset["error"]
                         - (codes["trim_error"] - 32) * parameters.trim_step["error"])
            errors[part] = np.where(even[part], x + noise_error[part] > threshold, -1)

        self._grow(stop)
        self.decided[first:stop] = decided
        self.errors[first:stop] = errors
        self.last = int(decided[-1])
        self.size = stop

    def capture(self, codes):
        """(q, e) of the next clk312 cycle for the codes the logic drives at its edge.

        q bit 8 j + i is bit i of group j (group 0 earliest), e bit j the error bit of group j."""
        codes = _check_codes(codes, self.parameters.boost)
        first = CAPTURE_BITS * self.count
        if codes != self.codes:
            begin = math.ceil(first + self.latency)
            if self.changes and self.changes[-1][0] == begin:
                self.changes[-1] = (begin, codes)
            else:
                self.changes.append((begin, codes))
            self.codes = codes
        if self.changes[0][0] > 0:
            # before the first code reaches the slice it holds those codes too
            self.changes[0] = (0, self.changes[0][1])
        while len(self.changes) > 1 and self.changes[1][0] <= self.size:
            self.changes.pop(0)
        self._decide(first + self.reach)

        data = self.decided[first:first + CAPTURE_BITS]
        q = int(np.dot(data.astype(np.int64), 1 << np.arange(CAPTURE_BITS, dtype=np.int64)))
        e = 0
        for group in range(GROUPS):
            bit = first + GROUP_BITS * (group + self.shift) + self.error_bit
            if bit >= 0 and self.errors[bit] > 0:
                e |= 1 << group
        self.count += 1
        return q, e
