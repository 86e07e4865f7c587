"""Capture stage: the bench's stimulus, the word check, clock figures and the stage's power.

The capture bench (benches/capture.sp) runs as a plain deck and this module is its post
script, which also leaves the decided words in the run folder for the logic bench. With
--stimulus DECK it writes the bench's clock and bit sources into the deck. The lane calls
capture_power_w to drive the capture cell with its own converter waveforms in a short deck
and count the stage's supply power in its energy.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kakrx import waveform
from kakrx.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CLOCK_PERIOD = 800e-12
GROUP = 8
GROUPS_PER_WORD = 4
WORD_PERIOD = GROUPS_PER_WORD * CLOCK_PERIOD

# data and error patterns of the bench, one group of eight bits a clock
DATA_PATTERN = (7, 0x7F)
ERROR_PATTERN = (9, 0x0F5)

# Bench timing. The CML clock rises at CLOCK_START + k * CLOCK_PERIOD, and bit i of group g
# changes SKEW_EARLY or SKEW_LATE after it, alternating with g + i, so every bit meets both.
CLOCK_START = 0.4e-9
SKEW_EARLY = 190e-12
SKEW_LATE = 330e-12
CML_EDGE = 25e-12
GROUP_COUNT = 76
STOP = 56.4e-9
COMPARE_START = 6e-9

DATA_NAMES = [f"d{index}" for index in range(GROUP)] + ["err"]
WORD_NAMES = [f"q{index}" for index in range(GROUP * GROUPS_PER_WORD)] + [f"e{index}" for index in range(GROUPS_PER_WORD)]
CLOCK_NETS = ["v(xcapture.clock_shift)", "v(xcapture.clock_word)"]
STAGE_NETS = [f"v(xcapture.stage{stage}_{bit})" for stage in range(1, 5) for bit in ("d0", "err")]
DATA_FILE = "capture.dat"
WORDS_FILE = "capture_words.txt"
MINIMUM_WORDS = 16


class CaptureError(RuntimeError):
    """A capture simulation or measurement could not be made."""


# stimulus

def bench_bits(count=GROUP_COUNT):
    """Data bits (groups x 8, d0 earliest) and error bits (one a group) of the bench."""
    data = prbs(DATA_PATTERN[0], count * GROUP, DATA_PATTERN[1]).reshape(count, GROUP)
    error = prbs(ERROR_PATTERN[0], count, ERROR_PATTERN[1])
    return data, error


def skew(group, bit):
    return SKEW_EARLY if (group + bit) % 2 == 0 else SKEW_LATE


def edge_constant():
    """tanh time constant of an edge with the 20-80 % time of a CML_EDGE linear ramp."""
    return 0.6 * CML_EDGE / (2 * np.arctanh(0.6))


def bit_changes(bits, bit):
    """(time, +1 or -1) of each change of one line, centred its own skew after the clock."""
    changes = []
    level = 0
    for group, value in enumerate(int(value) for value in bits):
        if value != level:
            changes.append((CLOCK_START + group * CLOCK_PERIOD + skew(group, bit), value - level))
            level = value
    return changes


def clock_changes(stop=STOP):
    """(time, +1 or -1) of the CML clock, rising at CLOCK_START + k * CLOCK_PERIOD, 50 % duty."""
    changes = []
    rising = CLOCK_START
    while rising - 2 * CML_EDGE < stop:
        changes += [(rising, +1), (rising + CLOCK_PERIOD / 2, -1)]
        rising += CLOCK_PERIOD
    return changes


def edge_sum(changes):
    """B-source expression of a unit-level line starting at 0, one tanh step a change."""
    rate = 1 / edge_constant()
    terms = [f"{'+' if step > 0 else '-'}0.5*(1+tanh((time-{time * 1e9:.4f}n)*{rate:.6g}))" for time, step in changes]
    return "0" + "".join(terms)


def stimulus_lines():
    """Unit-level sources of the bench's clock and nine lines, as written into the deck.

    They are B sources of time with tanh edges. A PULSE or PWL source puts a breakpoint on
    every corner, and a B source with corners made Newton fail near the end of the run.
    """
    data, error = bench_bits()
    lines = [f"bclock clock 0 v = {edge_sum(clock_changes())}"]
    for bit, name in enumerate(DATA_NAMES):
        bits = error if name == "err" else data[:, bit]
        lines.append(f"bbit{name} bit{name} 0 v = {edge_sum(bit_changes(bits, bit))}")
    return lines


def write_stimulus(deck):
    """Replace the clock and bit source lines of the bench deck with freshly generated ones."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    generated = {line.split()[0]: line for line in stimulus_lines()}
    places = {}
    for index, line in enumerate(lines):
        name = line.split(maxsplit=1)[0] if line.strip() else ""
        if name in generated:
            places[name] = index
    if len(places) != len(generated):
        raise ValueError(f"{deck} holds {len(places)} of the {len(generated)} stimulus sources")
    for name, index in places.items():
        lines[index] = generated[name]
    deck.write_text("\n".join(lines) + "\n")


# decided words for the logic bench

def word_lines(words):
    """One line per clk312 capture: q as 8 hex digits (q[0] in the least significant bit), then e."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != len(WORD_NAMES) or not np.isin(words, (0, 1)).all():
        raise ValueError(f"decided words must be rows of {len(WORD_NAMES)} bits")
    lines = []
    for row in words:
        q = sum(int(bit) << index for index, bit in enumerate(row[:GROUP * GROUPS_PER_WORD]))
        e = sum(int(bit) << index for index, bit in enumerate(row[GROUP * GROUPS_PER_WORD:]))
        lines.append(f"{q:08x} {e:x}")
    return lines


def write_words(path, words):
    Path(path).write_text("# q[31:0] e[3:0] per clk312 rising edge, in order\n" + "\n".join(word_lines(words)) + "\n")


def read_words(path):
    """(q, e) pairs from a file of word_lines, skipping lines that start with #."""
    captures = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or len(fields[0]) != 8 or len(fields[1]) != 1:
            raise ValueError(f"{path}:{number}: not a word line: {line!r}")
        try:
            q, e = int(fields[0], 16), int(fields[1], 16)
        except ValueError:
            raise ValueError(f"{path}:{number}: not hexadecimal: {line!r}") from None
        captures.append((q, e))
    if not captures:
        raise ValueError(f"{path} holds no words")
    return captures


# measurement

@dataclass
class WordCheck:
    words: int
    errors: int
    bit_errors: int
    first_group: int


def decide(values, threshold):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite output sample")
    return (values > threshold).astype(np.uint8)


def check_words(received_words, data, error):
    """Compare captured words with the sent groups at the one alignment that fits best.

    received_words holds one row per word: q0..q31 then e0..e3. Word n must hold groups
    g0 + 4n .. g0 + 4n + 3 in order, q0 = d0 of group g0 + 4n and e_j the error bit of
    group g0 + 4n + j. Only g0 is searched, so a reordered bus never fits.
    """
    words = np.asarray(received_words)
    if words.ndim != 2 or words.shape[1] != len(WORD_NAMES):
        raise ValueError(f"received words must be rows of {len(WORD_NAMES)} bits")
    count = len(words)
    if count == 0:
        raise ValueError("no words received")
    data = np.asarray(data)
    error = np.asarray(error)
    if data.ndim != 2 or data.shape[1] != GROUP or len(error) != len(data):
        raise ValueError("sent data must be groups of 8 bits with one error bit each")
    span = GROUPS_PER_WORD * count
    if span > len(data):
        raise ValueError(f"{count} words need {span} groups, only {len(data)} were sent")

    best = None
    for first in range(len(data) - span + 1):
        groups = data[first:first + span].reshape(count, GROUP * GROUPS_PER_WORD)
        flags = error[first:first + span].reshape(count, GROUPS_PER_WORD)
        expected = np.hstack([groups, flags])
        wrong = expected != words
        found = WordCheck(count, int(wrong.any(axis=1).sum()), int(wrong.sum()), first)
        if best is None or found.bit_errors < best.bit_errors:
            best = found
    return best


def sample_words(time, vectors, threshold, start):
    """Outputs decided at each rising clk312 crossing after start, one row per word."""
    edges = waveform.crossings(time, vectors["v(clk312)"], threshold, +1)
    edges = edges[(edges > start) & (edges < time[-1] - CLOCK_PERIOD)]
    if len(edges) < 2:
        raise ValueError(f"clk312 has {len(edges)} rising edges after {start:g} s")
    periods = np.diff(edges)
    if np.any(np.abs(periods / WORD_PERIOD - 1) > 0.05):
        raise ValueError(f"clk312 periods are {periods.min():.4g} to {periods.max():.4g} s, not {WORD_PERIOD:g} s")
    columns = [decide(np.interp(edges, time, vectors[f"v({name})"]), threshold) for name in WORD_NAMES]
    return edges, np.stack(columns, axis=1)


def margins(time, vectors, names, threshold, edges):
    """Shortest time from a change of any named vector to the next clock edge, and from an edge to the next change."""
    setup, hold = np.inf, np.inf
    for name in names:
        changes = waveform.crossings(time, vectors[name], threshold, 0)
        for edge in edges:
            before = changes[changes <= edge]
            after = changes[changes > edge]
            if len(before):
                setup = min(setup, edge - before[-1])
            if len(after):
                hold = min(hold, after[0] - edge)
    return setup, hold


def input_skews(time, vectors, threshold, start):
    """Earliest and latest data change after the latest rising clk1g25 crossing, at the ports."""
    clock = waveform.crossings(time, vectors["v(clk1g25)"], threshold, +1)
    found = []
    for name in DATA_NAMES:
        for change in waveform.crossings(time, vectors[f"v({name})"], threshold, 0):
            if change < start:
                continue
            before = clock[clock <= change]
            if len(before):
                found.append(change - before[-1])
    if not found:
        raise ValueError("no data change after a clock edge")
    return min(found), max(found)


def clock_delay(time, vectors, threshold, start):
    """Longest delay from a falling clk1g25 crossing to the next rising crossing of the chain's clock."""
    falling = waveform.crossings(time, vectors["v(clk1g25)"], threshold, -1)
    falling = falling[falling > start]
    if not len(falling):
        raise ValueError("clk1g25 has no falling edge in the window")
    rising = waveform.crossings(time, vectors[CLOCK_NETS[0]], threshold, +1)
    worst = 0.0
    for edge in falling[:-1]:
        later = rising[rising > edge]
        if not len(later):
            raise ValueError(f"the chain's clock has no rising edge after {edge:g} s")
        worst = max(worst, later[0] - edge)
    return worst


def edge_figures(time, values, high, start, stop):
    """Slowest 20-80 % rise and fall, lowest cycle maximum and highest cycle minimum of a clock."""
    low_level, high_level = 0.2 * high, 0.8 * high
    keep = (time >= start) & (time <= stop)
    time, values = time[keep], values[keep]
    rise = max(_transition(time, values, low_level, high_level, +1))
    fall = max(_transition(time, values, high_level, low_level, -1))
    middle = waveform.crossings(time, values, high / 2, +1)
    if len(middle) < 3:
        raise ValueError("clock has fewer than three cycles in the window")
    tops, bottoms = [], []
    for begin, end in zip(middle[:-1], middle[1:]):
        cycle = (time >= begin) & (time < end)
        tops.append(values[cycle].max())
        bottoms.append(values[cycle].min())
    return rise, fall, min(tops), max(bottoms)


def _transition(time, values, first, second, direction):
    starts = waveform.crossings(time, values, first, direction)
    ends = waveform.crossings(time, values, second, direction)
    found = []
    for begin in starts:
        later = ends[ends > begin]
        if len(later):
            found.append(later[0] - begin)
    if not found:
        raise ValueError("no complete clock edge")
    return found


def average_power(time, current, supply, start, stop):
    """Supply power averaged over [start, stop], integrated over the uneven time steps."""
    if stop <= start:
        raise ValueError("empty averaging window")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise ValueError("fewer than two samples in the averaging window")
    return supply * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def edge_shift(first, second, names, threshold, start, stop):
    """Largest time between matching threshold crossings of two runs of the same deck.

    first and second are (time, vectors) pairs. Every named vector must cross the threshold
    the same number of times between start and stop, in the same directions, or the runs disagree and
    ValueError is raised. Returns (seconds, name) of the largest shift.
    """
    worst, where = 0.0, None
    for name in names:
        found = []
        for time, vectors in (first, second):
            values = vectors[name]
            rising = waveform.crossings(time, values, threshold, +1)
            falling = waveform.crossings(time, values, threshold, -1)
            changes = np.concatenate([rising, falling])
            order = np.argsort(changes)
            directions = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])[order]
            changes = changes[order]
            keep = (changes > start) & (changes < stop)
            found.append((changes[keep], directions[keep]))
        (times_a, directions_a), (times_b, directions_b) = found
        if len(times_a) != len(times_b) or np.any(directions_a != directions_b):
            raise ValueError(f"{name} changes {len(times_a)} and {len(times_b)} times in the two runs")
        if len(times_a):
            shift = np.max(np.abs(times_a - times_b))
            if where is None or shift > worst:
                worst, where = shift, name
    if where is None:
        raise ValueError("no vector changes in either run")
    return worst, where


ELAPSED_LINE = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
ITERATIONS_LINE = re.compile(r"(?m)^Total iterations = ([0-9]+)")
# /proc/PID/stat of ngspice: state, then ppid ... cmajflt, utime and stime in clock ticks
PROCESS_LINE = re.compile(r"\b[0-9]+ \(ngspice\) [A-Za-z] ((?:-?[0-9]+ ){11}-?[0-9]+)\b")


def elapsed_seconds(log_text):
    """ngspice's own run time from 'rusage all'. It is wall time, and the run has one thread."""
    found = ELAPSED_LINE.findall(log_text)
    if not found:
        raise ValueError("the run log holds no elapsed time")
    return float(found[-1])


def cpu_seconds(log_text, ticks_per_second=None):
    """User and system CPU time of the ngspice run, from the process line its deck prints at the end.

    ngspice's own timers read the wall clock, which a loaded machine stretches, so the deck
    prints its process's /proc stat line and the ticks are counted here.
    """
    found = PROCESS_LINE.findall(log_text)
    if not found:
        raise ValueError("the run log holds no ngspice process line")
    fields = [int(field) for field in found[-1].split()]
    ticks = ticks_per_second or os.sysconf("SC_CLK_TCK")
    return (fields[10] + fields[11]) / ticks


def newton_iterations(log_text):
    """Newton iterations of the operating point and the transient, from 'rusage all'."""
    found = ITERATIONS_LINE.findall(log_text)
    if not found:
        raise ValueError("the run log holds no iteration count")
    return int(found[-1])


def bench_figures(folder, vddl):
    """Every figure of the capture bench from the files its deck wrote in folder."""
    names = ["v(clk1g25)", "v(clk312)", "ivddl"] + CLOCK_NETS + STAGE_NETS
    names += [f"v({name})" for name in DATA_NAMES + WORD_NAMES]
    time, vectors = waveform.read_wrdata(Path(folder) / DATA_FILE, names)
    threshold = vddl / 2
    if time[-1] < STOP * 0.99:
        raise ValueError(f"the run stopped at {time[-1]:g} s, before {STOP:g} s")

    edges, words = sample_words(time, vectors, threshold, COMPARE_START)
    write_words(Path(folder) / WORDS_FILE, words)
    data, error = bench_bits()
    check = check_words(words, data, error)
    setup, hold = margins(time, vectors, [f"v({name})" for name in WORD_NAMES], threshold, edges)
    chain_edges = waveform.crossings(time, vectors[CLOCK_NETS[0]], threshold, +1)
    chain_edges = chain_edges[(chain_edges > COMPARE_START) & (chain_edges < edges[-1])]
    chain_setup, chain_hold = margins(time, vectors, [f"v({name})" for name in DATA_NAMES], threshold, chain_edges)
    word_edges = waveform.crossings(time, vectors[CLOCK_NETS[1]], threshold, +1)
    word_edges = word_edges[(word_edges > COMPARE_START) & (word_edges < edges[-1])]
    word_setup, word_hold = margins(time, vectors, STAGE_NETS, threshold, word_edges)
    early, late = input_skews(time, vectors, threshold, COMPARE_START)

    figures = {
        "errors": check.errors, "words": check.words, "bit_errors": check.bit_errors,
        "first_group": check.first_group,
        "skew_early_ps": round(early * 1e12, 1), "skew_late_ps": round(late * 1e12, 1),
        "chain_setup_ps": round(chain_setup * 1e12, 1), "chain_hold_ps": round(chain_hold * 1e12, 1),
        "word_setup_ps": round(word_setup * 1e12, 1), "word_hold_ps": round(word_hold * 1e12, 1),
        "output_setup_ps": round(setup * 1e12, 1), "output_hold_ps": round(hold * 1e12, 1),
    }
    rise, fall, top, bottom = edge_figures(time, vectors["v(clk1g25)"], vddl, COMPARE_START, edges[-1])
    figures |= {"input_rise_ps": round(rise * 1e12, 1), "input_fall_ps": round(fall * 1e12, 1),
                "input_high_v": round(top, 4), "input_low_v": round(bottom, 4)}
    worst = [edge_figures(time, vectors[net], vddl, COMPARE_START, edges[-1]) for net in CLOCK_NETS]
    figures |= {"clock_rise_ps": round(max(item[0] for item in worst) * 1e12, 1),
                "clock_fall_ps": round(max(item[1] for item in worst) * 1e12, 1),
                "clock_high_v": round(min(item[2] for item in worst), 4),
                "clock_low_v": round(max(item[3] for item in worst), 4)}
    figures["clock_delay_ps"] = round(clock_delay(time, vectors, threshold, COMPARE_START) * 1e12, 1)
    power = average_power(time, vectors["ivddl"], vddl, edges[0], edges[-1])
    figures["power_uw"] = round(power * 1e6, 1)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vddl = os.environ.get("SIGNOFF_VDDL")
    if not folder or not vddl:
        raise CaptureError("SIGNOFF_DIR or SIGNOFF_VDDL is not set")
    figures = bench_figures(folder, float(vddl))
    log_text = (Path(folder) / "run.log").read_text()
    figures["iterations"] = newton_iterations(log_text)
    figures["elapsed_s"] = elapsed_seconds(log_text)
    figures["cpu_s"] = round(cpu_seconds(log_text), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


# the stage's power for the lane

SPICE_FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"singular matrix|no such vector|unable to open")
OUTPUT_LOAD = 13e-15
CLOCK312_LOAD = 125e-15
POWER_WORDS = 2
POWER_SETTLE = 2 * CLOCK_PERIOD
POWER_TAIL = 50e-12
PWL_STEP = 5e-12
PWL_TOLERANCE = 5e-3
STDCELL_SUBCKT = re.compile(r"(?im)^\.subckt\s+sg13g2_dfrbpq_1\s")

# replay settings; the capture note's Power section compares them with runs at half the step
POWER_OPTIONS = ".option method=gear klu reltol=3e-3 noopiter"
POWER_MAX_STEP = 40e-12


def simplify(time, values, step=PWL_STEP, tolerance=PWL_TOLERANCE):
    """A short PWL of a recorded waveform, within tolerance of it on a uniform grid.

    Each segment is stretched as far as the grid samples under it stay within tolerance,
    which keeps the replay's source tables short.
    """
    grid = np.arange(time[0], time[-1], step)
    level = np.interp(grid, time, values)
    kept = [0]
    start = 0
    while start < len(grid) - 1:
        end = start + 1
        while end + 1 < len(grid):
            span = np.arange(start, end + 2)
            line = level[start] + (level[end + 1] - level[start]) * (span - start) / (end + 1 - start)
            if np.max(np.abs(level[span] - line)) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return grid[kept], level[kept]


def capture_ports():
    return (DATA_NAMES + ["clk1g25"] + WORD_NAMES + ["clk312", "vdd", "vddl", "0"])


def defines_stdcells(netlist):
    """Whether the netlist carries the kit cells, as the sign-off netlist does and the bare schematic does not."""
    path = Path(netlist)
    return path.is_file() and bool(STDCELL_SUBCKT.search(path.read_text()))


def power_window(time, clock, threshold, words):
    """Start and stop of the replay: the last words * 4 clock cycles that end inside the waveforms,
    with POWER_SETTLE before them and POWER_TAIL after them."""
    cycles = words * GROUPS_PER_WORD
    edges = waveform.crossings(time, clock, threshold, +1)
    edges = edges[(edges - POWER_SETTLE >= time[0]) & (edges + POWER_TAIL <= time[-1])]
    if len(edges) < cycles + 1:
        raise ValueError(f"the waveforms hold {len(edges)} usable rising clk1g25 edges, {cycles + 1} needed")
    return edges[-cycles - 1] - POWER_SETTLE, edges[-1] + POWER_TAIL


def replay_source(name, time, values):
    """A B source of time for one replayed waveform.

    A PWL voltage source puts a breakpoint on every point, and ngspice cuts its step to a tenth
    of the gap at each one, so the replay took several times the points of the deck itself.
    A B source of time sets no breakpoints.
    """
    points = ", ".join(f"{t:.6e}, {v:.5f}" for t, v in zip(time, values))
    return f"bsource{name} {name} 0 v = pwl(time, {points})"


def power_deck(corner_header, netlist, time, outputs, vddl, words=POWER_WORDS):
    """A deck of the capture cell driven by recorded converter outputs over the last words."""
    missing = [name for name in DATA_NAMES + ["clk1g25"] if name not in outputs]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    for name in DATA_NAMES + ["clk1g25"]:
        values = np.asarray(outputs[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"waveform {name} does not match the time axis")
    start, stop = power_window(time, np.asarray(outputs["clk1g25"], dtype=float), vddl / 2, words)
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left") + 1, len(time))
    keep = slice(first, last)

    lines = [
        "* kakrx capture stage power",
        f'.include "{corner_header}"',
        f'.include "{netlist}"',
    ]
    if not defines_stdcells(netlist):
        lines.append(f'.include "{STDCELLS}"')
    lines += ["vvddl vddl 0 {vddl}", "vvdd vdd 0 {vdd}"]
    for name in DATA_NAMES + ["clk1g25"]:
        values = np.asarray(outputs[name], dtype=float)
        points_time, points_value = simplify(time[keep], values[keep])
        lines.append(replay_source(name, points_time - start, points_value))
    lines.append(f"xcapture {' '.join(capture_ports())} capture")
    for name in WORD_NAMES:
        lines.append(f"cload{name} {name} 0 {OUTPUT_LOAD:g}")
    lines.append(f"cloadclk312 clk312 0 {CLOCK312_LOAD:g}")
    lines += [
        POWER_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 20p {stop - start:.6e} 0 {POWER_MAX_STEP:g}",
        "let ivddl = -i(vvddl)",
        "wrdata capture_power.dat v(clk1g25) ivddl",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capture_power_w(corner_header, netlist, folder, time, outputs, vddl, words=POWER_WORDS):
    """Average vddl power of the capture stage over whole clock cycles of the lane's own outputs.

    outputs maps d0..d7, err and clk1g25 to voltage arrays on the time axis. The cell is
    driven by ideal sources that replay them, so the converters' own supply is not counted
    twice. Raises CaptureError when ngspice fails and ValueError for bad waveforms.
    """
    folder = Path(folder)
    deck = folder / "capture_power.sp"
    deck.write_text(power_deck(corner_header, netlist, time, outputs, vddl, words))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "capture_power.log").write_text(done.stdout + done.stderr)
    failure = SPICE_FAILURES.search(done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise CaptureError(f"ngspice failed on {deck.name} ({reason})")
    run_time, vectors = waveform.read_wrdata(folder / "capture_power.dat", ["v(clk1g25)", "ivddl"])
    edges = waveform.crossings(run_time, vectors["v(clk1g25)"], vddl / 2, +1)
    edges = edges[edges > POWER_SETTLE - CLOCK_PERIOD / 2]
    cycles = words * GROUPS_PER_WORD
    if len(edges) < cycles + 1:
        raise CaptureError(f"clk1g25 has {len(edges)} rising edges in the power run, {cycles + 1} needed")
    return average_power(run_time, vectors["ivddl"], vddl, edges[0], edges[cycles])


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--stimulus"] and len(sys.argv) == 3:
            write_stimulus(sys.argv[2])
        else:
            main()
    except (CaptureError, ValueError, FileNotFoundError) as error:
        print(f"capture: {error}", file=sys.stderr)
        sys.exit(1)
