"""Error slicer at speed: its decisions on PRBS7 at the summer output against its DC threshold.

Runs benches/blocks/error_slicer_speed.sp at one corner (hand runs, outside the sign-off
command) and prints figures as "name = number".
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kakrx import measure, sampling, waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/error_slicer_speed.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# decisions are read from the data latch 60 ps and from the error slicer's second latch
# 160 ps after the clkp fall, as in the lane script
LATCH_READ = 60e-12
ERROR_READ = 160e-12

# The deck slides data steps across the clock edge until STEPS_END, then sends PRBS7 from
# PATTERN_START. The first nanosecond of each part is left out.
STEPS_START = 1e-9
STEPS_END = 9.4e-9
PATTERN_START = 11e-9

# instants searched, against the clkp fall
INSTANT_SPAN = (-30e-12, 10e-12)
INSTANT_STEP = 0.25e-12

# samples counted as near the threshold, to show how densely the pattern covers it
NEAR = 10e-3

# an error decision this close to the DC threshold may go either way (slicer_hysteresis)
BAND = 2e-3

# (mos, res, cap, hbt, dio, vdd, vddl, temp)
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 2.5, 1.2, 27),
    "slow": ("ss", "wcs", "wcs", "wcs", "ss", 2.375, 1.14, 125),
    "fast": ("ff", "bcs", "bcs", "bcs", "ff", 2.625, 1.26, -40),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", "ss", 2.375, 1.14, -40),
    "fast_hot": ("ff", "bcs", "bcs", "bcs", "ff", 2.625, 1.26, 125),
}


class SpeedError(RuntimeError):
    """The bench could not be run or measured."""


class Samples(NamedTuple):
    edges: np.ndarray
    values: np.ndarray
    decisions: np.ndarray


class Fit(NamedTuple):
    instant: float
    overlap: float
    boundary: sampling.Boundary


def clock_samples(time, data, clock, output, instant, read_delay, start):
    """Data at every falling clock crossing plus instant, and the output's sign read_delay after it.

    Clock edges before start, or whose read falls past the record, are left out. Raises
    ValueError for garbled waveforms or fewer than 8 usable edges.
    """
    time = measure._time_axis(time, "time")
    data = sampling._waveform(data, "data", len(time))
    clock = sampling._waveform(clock, "clock", len(time))
    output = sampling._waveform(output, "output", len(time))
    edges = waveform.crossings(time, clock, 0.0, -1)
    edges = edges[(edges > start) & (edges + max(read_delay, instant) < time[-1]) & (edges + instant > time[0])]
    if len(edges) < sampling.MINIMUM_EDGES:
        raise ValueError(f"{len(edges)} usable clock edges, fewer than {sampling.MINIMUM_EDGES}")
    values = measure.sample(time, data, edges + instant)
    read = measure.sample(time, output, edges + read_delay)
    if np.any(read == 0):
        raise ValueError("an output reads exactly zero: no decision")
    return Samples(edges, values, (read > 0).astype(np.int8))


def overlap(boundary):
    """Highest sample decided 0 minus lowest decided 1; negative when one threshold fits."""
    return boundary.highest_zero - boundary.lowest_one


def best_instant(time, data, clock, output, read_delay, start, span=INSTANT_SPAN, step=INSTANT_STEP):
    """Instant at which the output's decisions are best explained by one threshold.

    Every instant of span (against the clkp fall) is tried in steps of step. Where one
    threshold explains every decision (overlap below zero) over one run of instants, the
    middle of that run is taken; where none does, the instant of least overlap. Returns
    Fit(instant, overlap, boundary). Raises ValueError when the consistent instants fall
    apart into separate runs or touch the end of the span.
    """
    instants = np.arange(span[0], span[1] + step / 2, step)
    overlaps, boundaries = [], []
    for instant in instants:
        found = clock_samples(time, data, clock, output, instant, read_delay, start)
        boundary = sampling.decision_boundary(found.values, found.decisions)
        boundaries.append(boundary)
        overlaps.append(overlap(boundary))
    overlaps = np.array(overlaps)
    chosen = np.flatnonzero(overlaps < 0)
    if len(chosen) == 0:
        chosen = np.flatnonzero(overlaps == overlaps.min())
    if np.any(np.diff(chosen) != 1):
        raise ValueError("separate runs of instants explain the decisions")
    if chosen[0] == 0 or chosen[-1] == len(instants) - 1:
        raise ValueError("the instants that explain the decisions reach the end of the span")
    index = int(chosen[len(chosen) // 2])
    return Fit(float(instants[index]), float(overlaps[index]), boundaries[index])


def corner_header(name):
    mos, res, cap, hbt, dio, vdd, vddl, temp = CORNERS[name]
    sections = [("cornerMOSlv.lib", f"mos_{mos}"), ("cornerMOShv.lib", f"mos_{mos}"), ("cornerHBT.lib", f"hbt_{hbt}"),
                ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}"), ("cornerDIO.lib", f"dio_{dio}")]
    lines = [f".lib {MODELS / library} {section}" for library, section in sections]
    return lines + [f".param vdd={vdd:g} vddl={vddl:g}", f".temp {temp:g}"]


def code_nodes(code, width=6):
    return " ".join("one" if (code >> bit) & 1 else "0" for bit in reversed(range(width)))


def write_deck(corner, folder, level, trim, slicer=None):
    """The bench deck at a corner, with the error slicer at the given codes.

    slicer names another error_slicer cell file to try in place of the project's.
    """
    text = DECK.read_text()
    header = "\n".join(corner_header(corner))
    text, count = re.subn(r"(?m)^(\.lib .*\n|\.param vdd.*\n|\.temp .*\n)+", header + "\n", text, count=1)
    if count != 1:
        raise SpeedError("the bench's corner lines were not found")
    if slicer:
        text = text.replace("../../cells/error_slicer.spice", str(Path(slicer).resolve()))
    text = text.replace("../../cells/", f"{ROOT}/cells/")
    text, count = re.subn(r"(?m)^(xerror sep sen ckp ckn ep en) .*? (vbn vdd vddl 0 error_slicer)$",
                          rf"\1 {code_nodes(trim)} {code_nodes(level)} \2", text)
    if count != 1:
        raise SpeedError("the bench's error slicer line was not found")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    deck = folder / "error_slicer_speed.sp"
    deck.write_text(text)
    return deck


def run(deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (deck.parent / "error_slicer_speed.log").write_text(done.stdout + done.stderr)
    failure = re.search(r"(?im)^\s*(error\b|fatal\b)|timestep too small|aborted|singular matrix|no such vector",
                        done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        raise SpeedError(f"ngspice failed on {deck} ({failure.group(0).strip() if failure else done.returncode})")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def step_instant(time, data, clock, output):
    """The error latch's instant from the step part, as the lane script finds it.

    data is the slicer input less its DC threshold, so the steps cross zero.
    """
    keep = (time > STEPS_START) & (time < STEPS_END)
    found = sampling.latch_offsets(time[keep], data[keep], clock[keep], output[keep], ERROR_READ)
    return sampling.balanced_instant(found.offsets, found.captured, found.rising)


def analyse(folder, instant=None):
    """Figures of one run from its speed_dc.dat and speed.dat.

    The slicer's PRBS decisions are judged at the error latch's instant from the steps, at the
    instant that fits them best and, when instant is given, at that instant too.
    """
    _, swept = waveform.read_wrdata(folder / "speed_dc.dat", ["input", "stage"])
    threshold = sampling.threshold(swept["input"], swept["stage"])
    time, found = waveform.read_wrdata(folder / "speed.dat", ["data", "clock", "decision"])
    steps = step_instant(time, found["data"] - threshold, found["clock"], found["decision"])
    fit = best_instant(time, found["data"], found["clock"], found["decision"], ERROR_READ, PATTERN_START)
    figures = {"dc_threshold_mv": round(threshold * 1e3, 2), "step_skew_ps": round(steps.skew * 1e12, 2)}
    readings = [("step_", steps.instant), ("fit_", fit.instant)]
    if instant is not None:
        readings.append(("given_", instant))
    for prefix, at in readings:
        taken = clock_samples(time, found["data"], found["clock"], found["decision"], at, ERROR_READ, PATTERN_START)
        boundary = sampling.decision_boundary(taken.values, taken.decisions)
        check = sampling.threshold_contradictions(taken.values, taken.decisions, threshold, BAND)
        figures |= {
            f"{prefix}instant_ps": round(at * 1e12, 2),
            f"{prefix}highest_zero_mv": round(boundary.highest_zero * 1e3, 2),
            f"{prefix}lowest_one_mv": round(boundary.lowest_one * 1e3, 2),
            f"{prefix}overlap_mv": round(overlap(boundary) * 1e3, 2),
            f"{prefix}decision_errors": check.contradictions,
            f"{prefix}decisions_in_band": check.inside_band,
            f"{prefix}samples_near_threshold": int(np.count_nonzero(np.abs(taken.values - threshold) < NEAR)),
        }
    figures["decisions"] = len(taken.values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--level", type=int, default=35)
    parser.add_argument("--trim", type=int, default=29)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--instant", type=float, help="a further instant to read at, in ps against the clkp fall")
    parser.add_argument("--slicer", type=Path, help="an error_slicer cell file to try")
    options = parser.parse_args(argv)
    folder = options.folder or ROOT / "build/error_speed" / f"{options.corner}_l{options.level}_t{options.trim}"
    deck = write_deck(options.corner, folder, options.level, options.trim, options.slicer)
    try:
        cpu = run(deck)
        figures = analyse(folder, None if options.instant is None else options.instant * 1e-12)
    except (SpeedError, ValueError, FileNotFoundError) as error:
        print(f"error_slicer_speed failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = round(cpu, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
