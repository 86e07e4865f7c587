"""Reference of the logic's training sequence, run on the plant word by word.

It follows the sequencer state by state (settle, offset SAR of each slicer, error partner
search, sign-sign LMS, PRBS lock) in plain Python, so the logic bench can compare codes,
status and the code trace against it. Word timing is the reference's own: a code set after
word w is driven from the next word's first capture, which may differ from the logic by a
word or so.
"""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from kakrx.model.plant import CAPTURE_BITS, GROUP_BITS, TOP_CODE, Plant

STATES = {"idle": 0, "settle": 1, "calibrate_even": 2, "calibrate_odd": 3, "calibrate_error": 4,
          "adaptation": 5, "lock": 6, "done": 7}
CAUSES = {"none": 0, "time-out": 1, "end code": 2, "too few qualified samples": 3,
          "no error partner": 4, "aborted": 5}

WORD_BITS = 2 * CAPTURE_BITS
WORD_GROUPS = WORD_BITS // GROUP_BITS
SAR_BITS = 6
MAJORITY_COUNT = 64
PARTNER_SAMPLES = 256
PARTNER_SHIFTS = (-1, 0, 1)
FRACTION_BITS = 6
ACTIVITY = 3
LEAST_ONES = 3
MOST_BIT_ERRORS = 8
POLYNOMIALS = {7: 6, 31: 28}


@dataclass(frozen=True)
class Settings:
    """Register values the sequence runs with (reset values by default)."""

    settle_limit: int = 4096
    calibration_limit: int = 4096
    adaptation_limit: int = 65536
    lock_limit: int = 4096
    sar_settle: int = 4
    adaptation_words: int = 2048
    adaptation_minimum: int = 1024
    lock_words: int = 16
    prbs31: bool = False


class Status(NamedTuple):
    state: int
    cause: int
    done: bool
    error: bool


class Trace(NamedTuple):
    """Codes and state after each word, against the word count from start."""

    words: np.ndarray
    state: np.ndarray
    codes: dict


class Result(NamedTuple):
    codes: dict
    status: Status
    trace: Trace
    partner: tuple | None


class _Failure(Exception):
    def __init__(self, cause):
        super().__init__(cause)
        self.cause = cause


def _bits(value, count):
    return (value >> np.arange(count, dtype=np.int64)) & 1


class Reference:
    """The sequencer on a plant. run() trains once and returns the Result."""

    def __init__(self, plant, settings=None):
        self.plant = plant
        self.settings = settings or Settings()
        self.codes = {"boost": 7, "tap": 0, "level": 0, "trim_even": 32, "trim_odd": 32, "trim_error": 32,
                      "cal_zero": 0}
        self.state = STATES["idle"]
        self.words = 0
        self.state_words = 0
        self.limit = 0
        self.partner = None
        self.history = None
        self.log = {"words": [], "state": [], **{name: [] for name in self.codes}}

    def _enter(self, state, limit):
        self.state = STATES[state]
        self.state_words = 0
        self.limit = limit

    def _word(self):
        """Drive the codes for two captures; returns word[63:0] and e_word[7:0] as bit arrays."""
        self.state_words += 1
        if self.state_words > self.limit:
            raise _Failure(CAUSES["time-out"])
        first_q, first_e = self.plant.capture(self.codes)
        second_q, second_e = self.plant.capture(self.codes)
        self.words += 1
        self.log["words"].append(self.words)
        self.log["state"].append(self.state)
        for name, value in self.codes.items():
            self.log[name].append(value)
        groups = CAPTURE_BITS // GROUP_BITS
        return (np.concatenate([_bits(first_q, CAPTURE_BITS), _bits(second_q, CAPTURE_BITS)]),
                np.concatenate([_bits(first_e, groups), _bits(second_e, groups)]))

    def _wait(self, words):
        for _ in range(words):
            self._word()

    def _settle(self):
        self._enter("settle", self.settings.settle_limit)
        self._wait(self.settings.sar_settle)
        while True:
            ones = int(self._word()[0].sum())
            if ones >= ACTIVITY and WORD_BITS - ones >= ACTIVITY:
                return

    def _decisions(self, slicer, word, errors):
        return {"even": word[0::2], "odd": word[1::2], "error": errors}[slicer]

    def _calibrate(self, slicer):
        """SAR from the MSB; a trial bit stays when the majority of 64 decisions is 0.

        A tie (32 of 64) counts as 0. A result of 0 or 63 is an end code, and the register
        keeps its old value."""
        self._enter(f"calibrate_{slicer}", self.settings.calibration_limit)
        name = f"trim_{slicer}"
        old = self.codes[name]
        self.codes.update(cal_zero=1, tap=0, level=0)

        result = 0
        for bit in reversed(range(SAR_BITS)):
            trial = result | 1 << bit
            self.codes[name] = trial
            self._wait(self.settings.sar_settle)
            ones = count = 0
            while count < MAJORITY_COUNT:
                taken = self._decisions(slicer, *self._word())[:MAJORITY_COUNT - count]
                ones += int(taken.sum())
                count += taken.size
            if 2 * ones <= MAJORITY_COUNT:
                result = trial

        if result in (0, TOP_CODE):
            self.codes[name] = old
            raise _Failure(CAUSES["end code"])
        self.codes[name] = result

    def _partner(self, words):
        """The (shift, bit) whose data bit agrees with the error bit on at least 7/8 of 256 samples
        and more often than any other candidate."""
        agreements = np.zeros((len(PARTNER_SHIFTS), GROUP_BITS), dtype=int)
        samples = 0
        while samples < PARTNER_SAMPLES:
            stream, errors = words()
            for group in range(WORD_GROUPS):
                if samples == PARTNER_SAMPLES:
                    break
                for row, shift in enumerate(PARTNER_SHIFTS):
                    start = WORD_BITS + GROUP_BITS * (group + shift)
                    agreements[row] += stream[start:start + GROUP_BITS] == errors[group]
                samples += 1
        best = np.unravel_index(np.argmax(agreements), agreements.shape)
        others = np.delete(agreements.ravel(), np.ravel_multi_index(best, agreements.shape))
        if 8 * agreements[best] < 7 * PARTNER_SAMPLES or agreements[best] <= others.max():
            raise _Failure(CAUSES["no error partner"])
        return PARTNER_SHIFTS[best[0]], int(best[1])

    def _adapt(self):
        """Partner search at tap 0 and level 0, then sign-sign LMS on qualified samples.

        A sample is qualified when its partner data bit is 1; level_acc moves +1 when e is 1
        and -1 otherwise, tap_acc +1 when e equals the previous data bit and -1 otherwise.
        The accumulators carry 6 fraction bits and each code is acc >> 6."""
        settings = self.settings
        self._enter("adaptation", settings.adaptation_limit)
        self.codes.update(cal_zero=0, tap=0, level=0)
        self._wait(settings.sar_settle)

        # previous, current and next word, so the partner may sit a group either side
        window = [self._word(), self._word()]

        def words():
            window.append(self._word())
            if len(window) > 3:
                del window[0]
            return np.concatenate([stream for stream, _ in window]), window[1][1]

        shift, bit = self.partner = self._partner(words)

        top = (TOP_CODE + 1 << FRACTION_BITS) - 1
        level = self.codes["level"] << FRACTION_BITS
        tap = self.codes["tap"] << FRACTION_BITS
        qualified = 0
        for _ in range(settings.adaptation_words):
            stream, errors = words()
            for group in range(WORD_GROUPS):
                place = WORD_BITS + GROUP_BITS * (group + shift) + bit
                if stream[place] != 1:
                    continue
                level = min(max(level + (1 if errors[group] else -1), 0), top)
                tap = min(max(tap + (1 if errors[group] == stream[place - 1] else -1), 0), top)
                qualified += 1
            self.codes["level"] = level >> FRACTION_BITS
            self.codes["tap"] = tap >> FRACTION_BITS
        if qualified < settings.adaptation_minimum:
            raise _Failure(CAUSES["too few qualified samples"])
        self.history = window[-1][0]

    def _lock(self):
        """Self-synchronising PRBS check until lock_words error-free words in sync."""
        settings = self.settings
        self._enter("lock", settings.lock_limit)
        order = 31 if settings.prbs31 else 7
        tap = POLYNOMIALS[order]
        history = self.history[-order:]
        good = 0
        while good < settings.lock_words:
            word = self._word()[0]
            stream = np.concatenate([history, word])
            predicted = stream[:WORD_BITS] ^ stream[order - tap:order - tap + WORD_BITS]
            errors = int(np.count_nonzero(word != predicted))
            zero_runs = np.convolve(stream == 0, np.ones(order, dtype=int), "valid")
            lost = zero_runs.max() == order or word.sum() < LEAST_ONES or errors > MOST_BIT_ERRORS
            good = good + 1 if not lost and errors == 0 else 0
            history = stream[-order:]

    def run(self):
        slicers = ("even", "odd", "error")
        try:
            self._settle()
            for slicer in slicers:
                self._calibrate(slicer)
            self._adapt()
            self._lock()
        except _Failure as failure:
            status = Status(self.state, failure.cause, False, True)
        else:
            self.state = STATES["done"]
            status = Status(self.state, CAUSES["none"], True, False)
        trace = Trace(np.array(self.log["words"]), np.array(self.log["state"]),
                      {name: np.array(self.log[name]) for name in self.codes})
        return Result(dict(self.codes), status, trace, self.partner)


def train(parameters, seed, transmitter="prbs7", offset_override=None, settings=None):
    """Train once on a fresh plant; returns the Result."""
    plant = Plant(parameters, seed, transmitter, offset_override)
    return Reference(plant, settings).run()
