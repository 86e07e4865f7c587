"""Link cases: the capture bench's words replayed into a training run, and error-free PRBS31
through its sparsest 64-bit stretch."""

import numpy as np
from cocotb.triggers import ClockCycles

from kakrx import capture
from kakrx import logic_harness as harness
from kakrx import registers
from kakrx.prbs import prbs
from kakrx.train import bench_plant

import scoreboard

SEED = 41
REPLAY = scoreboard.ROOT / "tests" / "cases" / "capture_replay.txt"

# PRBS31 state with a single one, oldest bit first: the one is followed by 30 zeros, and the
# 64-bit windows around that run hold only three ones
SPARSE_SEED = 1 << 30
WORDS_BEFORE = 4
STREAM_WORDS = 8
GAP_CAPTURES = 48
MOST_ERRORS = 8


class Switch:
    """A source that the case can swap while the capture loop runs."""

    def __init__(self, source):
        self.source = source

    def __call__(self, codes):
        return self.source(codes)


def zeros(codes):
    return 0, 0


def captures_of(bits):
    """(q, e) per 32 bits, bit 0 of the stream in q[0] of the first capture, e all 0."""
    bits = np.asarray(bits, dtype=np.int64).reshape(-1, harness.CAPTURE_BITS)
    weights = 1 << np.arange(harness.CAPTURE_BITS, dtype=np.int64)
    return [(int(row @ weights), 0) for row in bits]


@harness.case()
async def capture_replay(dut, figures):
    """The capture bench's 16 captures at tt drive the lock state of a training run.

    Training runs on the plant until the error partner is found and the LMS has its minimum
    count, then on zero words, which no checker syncs on, so the sequence waits in lock.
    There the replay starts. Of its 8 folded words the first only fills the checker's
    history and the second takes sync, so lock.words is set to the 6 after them, each of
    which must be free of errors for the sequence to reach done."""
    harness.start_clock(dut)
    replay = capture.read_words(REPLAY)
    folded = len(replay) // 2
    assert len(replay) % 2 == 0 and folded >= 4, f"{REPLAY} holds {len(replay)} captures"
    settings = {"adaptation_words": 256, "adaptation_minimum": 64, "lock_words": folded - 2}

    source = Switch(harness.PlantSource(bench_plant(scoreboard.plant_set("typical"), SEED)))
    run = harness.Run(dut, source, settings)
    await run.begin()
    assert await harness.wait_state(run.apb, registers.STATE_ADAPTATION, 2000, run.log), "adaptation not reached"
    await ClockCycles(run.apb.clock, 120)
    source.source = zeros
    assert await harness.wait_state(run.apb, registers.STATE_LOCK, 2000, run.log), "lock not reached"
    words = harness.WordSource(replay)
    source.source = words
    result = await run.finish(guard_words=64)
    assert words.finished, "the replay was not sent"
    assert result is not None, "no end after the replay"

    status = result["status"]
    figures["bit_count"] = result["bit_count"]
    assert status["done"] and not status["error"], \
        f"ended {scoreboard.status_text(status['state'], status['cause'])}, not done"
    return (f"{len(replay)} captures ({folded} words) from {REPLAY.name}: done with lock.words "
            f"{settings['lock_words']}, {result['bit_count']} bits counted in sync")


def prbs31_around_sparse(words_before, words):
    """Bits of PRBS31 from words_before 64-bit words ahead of its sparsest window, the window
    itself starting at bit 64 * words_before, and the window's start against the state 1 << 30."""
    reach = 64 * (words_before + 2) + 64
    forward = prbs(31, reach + 64 * words, SPARSE_SEED)

    # Bits before the seed's own: its 31 state bits and, further back, r[n - 31] = r[n] ^ r[n - 28].
    state = [(SPARSE_SEED >> (30 - index)) & 1 for index in range(31)]
    stream = [None] * reach + state + list(forward)
    for index in range(reach + 30, 30, -1):
        stream[index - 31] = stream[index] ^ stream[index - 28]
    stream = np.array(stream, dtype=np.uint8)
    origin = reach + 31

    sums = np.concatenate([[0], np.cumsum(stream, dtype=np.int64)])
    ones = sums[64:] - sums[:-64]
    sparse = np.flatnonzero(ones == 3)
    assert ones.min() == 3 and sparse.size, "the stream holds no window of exactly three ones"
    centre = int(sparse[sparse.size // 2])
    first = centre - 64 * words_before
    assert first >= 0
    return stream[first:first + 64 * words], centre - origin


def expected_counts(next_bits, words):
    """(bits, errors) the counters must hold after a stream of words ended by zeros, with the
    stream folded on its word boundary and half way through a word.

    Out of sync the checker takes sync on the second word and counts every word after it.
    On a boundary the first zero word ends sync (fewer than three ones) and its errors are the
    next 64 bits of the sequence. Half way, the last stream capture shares a word with 32
    zeros; it keeps sync unless those hold more than 8 errors, and the all-zero word after it
    ends sync."""
    boundary = (64 * (words - 1), int(next_bits[:64].sum()))
    first = int(next_bits[:32].sum())
    if first > MOST_ERRORS:
        half = (64 * (words - 1), first)
    else:
        half = (64 * words, first + int(next_bits[32:96].sum()))
    return {"boundary": boundary, "half": half}


@harness.case()
async def prbs31_sparse_word(dut, figures):
    """Error-free PRBS31 through a 64-bit word with three ones must keep sync.

    Two streams of 8 words go out, the second 32 bits earlier in the sequence, both starting
    at the same fold phase, so exactly one of them folds the sparse window into one word.
    The counters at the end of each stream must match an unbroken sync at one of the two fold
    phases; a loss and a new sync in between would leave one word uncounted."""
    harness.start_clock(dut)
    await harness.reset(dut)
    apb = harness.Apb(dut)
    await apb.set("control", prbs31=1)

    streams, expected = [], []
    for shift in (0, 32):
        bits, place = prbs31_around_sparse(WORDS_BEFORE, STREAM_WORDS + 3)
        bits = bits[64 - shift:]
        streams.append(bits[:64 * STREAM_WORDS])
        expected.append(expected_counts(bits[64 * STREAM_WORDS:], STREAM_WORDS))
        assert expected[-1]["boundary"] != expected[-1]["half"], "the counters cannot tell the fold phase"

    captures = captures_of(streams[0]) + [(0, 0)] * GAP_CAPTURES + captures_of(streams[1])
    loop = harness.Capture(dut, harness.WordSource(captures)).start()
    counts = []
    for stop in (2 * STREAM_WORDS, len(captures)):
        # eight captures more carry the closing words through the fold and the checker
        await ClockCycles(dut.clk312, stop + 8 - loop.cycle)
        counts.append((await apb.read("bit_count"), await apb.read("error_count")))
        await apb.set("control", clear_counters=1)
    loop.stop()

    figures["counts"] = counts
    phases = []
    for index, (found, choices) in enumerate(zip(counts, expected)):
        phase = [name for name, value in choices.items() if value == found]
        assert phase, (f"stream {index + 1}: {found[0]} bits and {found[1]} errors counted, unbroken sync gives "
                       + " or ".join(f"{bits} and {errors} ({name})" for name, (bits, errors) in choices.items()))
        phases.append(phase[0])
    assert phases[0] == phases[1], "the two streams were folded at different phases"
    held = 1 if phases[0] == "boundary" else 2
    return (f"sync held through both streams ({counts[0][0]} and {counts[1][0]} bits); stream {held} folded the "
            f"window of three ones starting {place} bits from the single-one state into one word")
