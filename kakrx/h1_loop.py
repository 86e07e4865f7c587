"""The h1 left unsettled at the odd latch's sampling instant after a marginal even bit, from the h1 loop bench."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kakrx import measure, sampling, waveform

DATA_FILE = "h1_loop.dat"
VECTORS = ("clock", "even", "odd", "evenq", "weight", "window", "gain")

PERIOD = 200e-12
MARGINAL = 10e-3

# the achieved marginal bit must lie this close to MARGINAL at the even latch's instant
MARGINAL_TOLERANCE = 1e-3

# the data latch holds after the clkp fall, as in the lane's sweep
LATCH_READ = 60e-12

# the h1 two and three periods after the odd instant must agree this well to count as settled
DRIFT_LIMIT = 0.5e-3

# an h1 step smaller than this means the tap or the decision did not happen
SMALLEST_STEP = 50e-3

# the trial's unsettled share and the calibrated gain must be plausible
LARGEST_SHARE = 0.9
LARGEST_GAIN = 50.0


class Loop(NamedTuple):
    unsettled: float
    remainder: float
    step: float
    marginal: float
    resolve: float
    instant: float
    skew: float
    drift: float


def read(path):
    """Time and the bench's vectors from its wrdata file; missing or garbled data raises."""
    time, vectors = waveform.read_wrdata(path, VECTORS)
    time = measure._time_axis(time, "time")
    return time, vectors


def latch_instant(time, vectors):
    """The data latch's sampling instant against its clkp fall, from the sweep inside the window."""
    inside = vectors["window"] > 0.5
    if np.count_nonzero(inside) < 2:
        raise ValueError("the record holds no sampling instant sweep")
    first, last = np.flatnonzero(inside)[[0, -1]]
    if np.count_nonzero(inside[first:last + 1]) != last - first + 1:
        raise ValueError("the sweep window is not one piece")
    span = slice(first, last + 1)
    found = sampling.latch_offsets(time[span], vectors["even"][span], vectors["clock"][span],
                                   vectors["evenq"][span], LATCH_READ)
    return sampling.balanced_instant(found.offsets, found.captured, found.rising)


def marginal_starts(time, weight):
    """Times where a marginal bit starts, from its weight rising through one half."""
    starts = waveform.crossings(time, weight, 0.5, +1)
    if len(starts) == 0:
        raise ValueError("the record holds no marginal bit")
    return starts


def next_crossing(time, clock, after, direction, name):
    found = waveform.crossings(time, clock, 0.0, direction)
    found = found[found > after]
    if len(found) == 0:
        raise ValueError(f"no {name} clock crossing after {after * 1e12:.1f} ps")
    return float(found[0])


def trial_gain(time, vectors, instant):
    """Gain of the measured marginal bit that puts MARGINAL at the even latch's instant.

    The first marginal bit is a trial at the gain the deck guessed. Its step at the latch
    input runs from the level at its start, y0, towards gain times the settled level of the
    operating point, u, and has left a share r of that distance at the latch's instant:
    y = gain * u * (1 - r) + y0 * r. The measured bit repeats the trial's step, so the same
    share gives its gain.
    """
    start = marginal_starts(time, vectors["weight"])[0]
    edge = next_crossing(time, vectors["clock"], start, -1, "falling")
    instant_time = edge + instant
    unit = float(vectors["even"][0])
    if unit <= 0:
        raise ValueError(f"the operating point's marginal level {unit * 1e3:.3f} mV is not positive")
    guess = measure.sample(time, vectors["gain"], instant_time)
    origin = measure.sample(time, vectors["even"], start)
    reached = measure.sample(time, vectors["even"], instant_time)
    target = guess * unit
    if target <= origin:
        raise ValueError("the trial bit does not step away from the opposite bit")
    share = (target - reached) / (target - origin)
    if not 0 <= share <= LARGEST_SHARE:
        raise ValueError(f"the trial bit has {share:.3f} of its step left at the latch's instant")
    gain = (MARGINAL - origin * share) / (unit * (1 - share))
    if not 0 < gain <= LARGEST_GAIN:
        raise ValueError(f"a gain of {gain:.3f} for the marginal bit is out of range")
    return gain


def write_gain(path, gain):
    """One-vector ASCII raw file that the deck loads."""
    Path(path).write_text("\n".join([
        "Title: h1 loop marginal bit gain",
        "Date: none",
        "Plotname: gain",
        "Flags: real",
        "No. Variables: 1",
        "No. Points: 1",
        "Variables:",
        "\t0\tgain\tvoltage",
        "Values:",
        f" 0\t{gain:.9g}",
        "",
    ]))


def loop(time, vectors):
    """The h1 at the odd latch's instant after the measured marginal bit, against its settled value.

    The measured bit is the last marginal bit. The even latch samples it at its clkp fall plus
    the latch's instant, and the odd latch samples at the next clkp rise plus the same instant,
    since the two latches are one cell on one clock pair with the edges swapped. The h1 at the
    odd summer output is compared with its value two and three periods later, the latter taken
    as settled, and with its value one period earlier, before the step.
    """
    found = latch_instant(time, vectors)
    start = marginal_starts(time, vectors["weight"])[-1]
    edge = next_crossing(time, vectors["clock"], start, -1, "falling")
    marginal = measure.sample(time, vectors["even"], edge + found.instant)
    if abs(marginal - MARGINAL) > MARGINAL_TOLERANCE:
        raise ValueError(f"the marginal bit reaches {marginal * 1e3:.2f} mV at the even latch's instant, "
                         f"not {MARGINAL * 1e3:g} mV")

    # the even latch's decision, after it opens for the marginal bit
    rising = waveform.crossings(time, vectors["evenq"], 0.0, +1)
    rising = rising[(rising > edge - PERIOD / 2) & (rising < edge + PERIOD / 2)]
    if len(rising) != 1:
        raise ValueError(f"the even latch output rises {len(rising)} times around the marginal bit, not once")

    odd_edge = next_crossing(time, vectors["clock"], edge, +1, "rising")
    if not PERIOD / 4 < odd_edge - edge < 3 * PERIOD / 4:
        raise ValueError(f"the odd latch's clock edge comes {(odd_edge - edge) * 1e12:.1f} ps after the even one")
    odd_instant = odd_edge + found.instant
    before, reached, later, settled = measure.sample(
        time, vectors["odd"], odd_instant + PERIOD * np.array([-1, 0, 2, 3]))
    drift = settled - later
    if abs(drift) > DRIFT_LIMIT:
        raise ValueError(f"the h1 still moves by {drift * 1e3:.2f} mV between two and three periods after the step")
    step = settled - before
    if abs(step) < SMALLEST_STEP:
        raise ValueError(f"the h1 step is {step * 1e3:.1f} mV")
    remainder = (settled - reached) * np.sign(step)
    return Loop(abs(settled - reached), remainder, step, marginal, rising[0] - edge, found.instant, found.skew, drift)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", nargs=2, metavar=("TRIAL", "OUTPUT"),
                        help="write the measured marginal bit's gain from the trial record")
    parser.add_argument("folder", nargs="?", help="run folder, by default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    if options.gain:
        trial, output = (Path(name) for name in options.gain)
        output.unlink(missing_ok=True)
        time, vectors = read(trial)
        gain = trial_gain(time, vectors, latch_instant(time, vectors).instant)
        write_gain(output, gain)
        print(f"marginal bit gain {gain:.4f}")
        return

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set and no folder was given")
    found = loop(*read(Path(folder) / DATA_FILE))
    print(f"unsettled_mv = {found.unsettled * 1e3:.3f}")
    print(f"remainder_mv = {found.remainder * 1e3:.3f}")
    print(f"step_mv = {found.step * 1e3:.2f}")
    print(f"marginal_mv = {found.marginal * 1e3:.3f}")
    print(f"resolve_ps = {found.resolve * 1e12:.2f}")
    print(f"instant_ps = {found.instant * 1e12:.2f}")
    print(f"instant_skew_ps = {found.skew * 1e12:.2f}")
    print(f"drift_mv = {found.drift * 1e3:.3f}")


if __name__ == "__main__":
    main()
