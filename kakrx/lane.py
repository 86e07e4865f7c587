"""Lane bench: codes, sampling phase, the whole transistor lane deck, and the comparison.

Run by the sign-off command as bench lane at one corner. It reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints figures as "name = number".
"""

import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kakrx import capture, channel, measure, pulse, sampling, soa, transmitter, waveform, word_path
from kakrx.power_up import read_raw
from kakrx.prbs import line_bits

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UI = 100e-12
CLOCK_PERIOD = 2 * UI
WORD = 8 * UI
BIT_RATE = 1 / UI
PRBS7_PERIOD = 127

# Power-up: the supplies ramp for 0.5 ns and the bias block's start-up brings vbn within 1 %
# of its value by 3.1 ns at the slowest corner (its note, power-up of the slice).
SUPPLY_RAMP = 0.5e-9

# lane run: transmitter start, first judged word, and its length in bits (15 ns judged)
START_DELAY = 1e-9
SETTLE = 5e-9
SKEW_START = 8.5e-9
LANE_BITS = 190

# Largest time step of the lane and clock decks. A run at half this step gave the same
# errors and an eye within 2 mV. At 7 ps the eye with -22 dB crosstalk moved by 2.4 mV
# against a 3.5 ps run, and 10 ps makes Newton fail at most points.
MAX_STEP = 5e-12

# far-end sources: FFT grid, padding after the run, blend back to the first bits, table step
FAR_END_STEP = 0.25e-12
FAR_END_PAD = 20e-9
FAR_END_BLEND = 2e-9
FAR_END_TABLE = 2e-12

# CTLE at its top setting; the channel needs all of it at every corner
BOOST = 7

# reach of the error threshold sweep
LEVEL_SWEEP = 0.4

# Error slicer decisions against its DC threshold are counted outside this band, the 2 mV of
# hysteresis that the slicer_hysteresis row allows a slicer.
THRESHOLD_BAND = 2e-3

# the termination's centre tap sits at this share of vdd; the transmitter is DC-coupled there
CENTRE_TAP = 0.636

# The energy row judges typical at -28 dB alone, so the capture stage's power is simulated
# there and energy_pj is printed only there.
ENERGY_CORNER = "tt"
ENERGY_FEXT_DB = -28.0

# capture stage power: replay within REPLAY_TOLERANCE of the converter outputs, one word averaged
REPLAY_TOLERANCE = 10e-3
CAPTURE_WORDS = 1
CAPTURE_TAIL = 0.6e-9

# bench clock: 5 GHz, 25 ps edges, behind 50 ohm a side
CLOCK_EDGE = 25e-12
CLOCK_COMMON_MODE = 0.84
CLOCK_AMPLITUDE = 0.3
REFERENCE_CURRENT = 50e-6
REFERENCE_COMPLIANCE = 0.3

# codes that the logic trains, in the order of its register map
TRAINED_CODES = ("tap", "level", "trim_even", "trim_odd", "trim_error")

CODE_BUSES = {
    "tape": 6, "tapo": 6, "trime": 6, "trimo": 6, "trimx": 6, "level": 6,
}


# first lines of every deck's control block: one thread, wrdata with one time column
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]

# CPU seconds of every ngspice run of this bench, by deck
CPU = {}


class LaneError(RuntimeError):
    """A simulation or a measurement of the lane bench could not be made."""


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    vddl: float
    fext_db: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL",
                 "SIGNOFF_FEXT_DB")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise LaneError(f"not run by the sign-off command: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]),
                   float(os.environ["SIGNOFF_FEXT_DB"]))


# ngspice

SPICE_FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"singular matrix|no such vector|unable to open")


def run_spice(deck, log):
    """Run one deck in batch mode; any error, abort or missing output is a failure."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    CPU[deck.stem] = CPU.get(deck.stem, 0.0) + used
    log.write_text(done.stdout + done.stderr)
    failure = SPICE_FAILURES.search(done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise LaneError(f"ngspice failed on {deck.name} ({reason}); see {log}")
    return done.stdout


def run_deck(corner, name, lines):
    """Write lines as the deck name.sp in the run folder and run it; returns ngspice's output."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return run_spice(deck, corner.folder / f"{name}.log")


def bus(name, code, width):
    if not 0 <= code < 1 << width:
        raise LaneError(f"code {code} of {name} is out of range")
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


@dataclass
class Codes:
    boost: int = 7
    tap: int = 0
    trim_even: int = 32
    trim_odd: int = 32
    trim_error: int = 32
    level: int = 0
    cal_zero: int = 0

    def bits(self):
        found = {f"boost{bit}": (self.boost >> bit) & 1 for bit in range(3)}
        found["cal_zero"] = self.cal_zero
        for name, code in (("tape", self.tap), ("tapo", self.tap), ("trime", self.trim_even),
                           ("trimo", self.trim_odd), ("trimx", self.trim_error), ("level", self.level)):
            found |= bus(name, code, CODE_BUSES[name])
        return found


def reference_source(ramp=None):
    """The reference on the bias block's iref pin: an sg13_hv sink, rising with the supplies over ramp.

    Its current is within 1 % of REFERENCE_CURRENT from REFERENCE_COMPLIANCE on the pin up and falls
    to zero below, so no deck draws from it what a real output could not give.
    """
    scale = f"min(time/{ramp:g},1)*" if ramp else ""
    return f"biref iref 0 i={REFERENCE_CURRENT:g}*{scale}tanh(v(iref)/{REFERENCE_COMPLIANCE / 3:g})"


def slice_ports():
    codes = ["boost2", "boost1", "boost0", "cal_zero"]
    for name, width in CODE_BUSES.items():
        codes += [f"{name}{bit}" for bit in reversed(range(width))]
    return ("padp padn clkinp clkinn iref d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25 " + " ".join(codes) + " vdd vddl vss").split()


# ngspice's safe-operating-area check prints at most this many lines of each kind
SOA_WARNINGS = 50


def lane_deck(corner, title, codes, victim_bits, clock_phase, start, stop, probes, data_name, soa_nodes=()):
    """A deck of the whole lane: channel far end, slice, capture-stage loads.

    soa_nodes are written to a binary raw file of their own (data_name_soa.raw) for the
    npn13G2 Vce.
    """
    folder = corner.folder
    grid, positive, negative = far_end_sources(victim_bits, start, stop, 0.0, corner.fext_db)
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "benches" / "rx_slice.spice"}"',
        f'.include "{STDCELLS}"',
        "",
        "* supplies; capture loads on their own supply, outside the lane's energy",
        f"vvdd vdd 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})",
        f"vvddl vddl 0 PWL(0 0 {SUPPLY_RAMP:g} {{vddl}})",
        f"vcapture vcap 0 PWL(0 0 {SUPPLY_RAMP:g} {{vddl}})",
        reference_source(SUPPLY_RAMP),
        "",
        "* Transmitter and channel, both aggressors switching, as the Thevenin source they present",
        "* at the victim's far end. The ladder needs steps under 1 ps for its 1 ns of delay, so it is",
        "* solved from its own sections in far_end_sources. A B source of time sets no breakpoints.",
        "* Its common mode follows the supply ramp, as the receiver's centre tap does.",
        *pwl_source("bfarp", "sfarp", grid, positive, f"{CENTRE_TAP:g}*v(vdd)"),
        *pwl_source("bfarn", "sfarn", grid, negative, f"{CENTRE_TAP:g}*v(vdd)"),
        f"rfarp sfarp fvp {transmitter.SOURCE_RESISTANCE:g}",
        f"rfarn sfarn fvn {transmitter.SOURCE_RESISTANCE:g}",
        "",
        "* bench clock, 5 GHz behind 50 ohm a side",
        *clock_source(corner, clock_phase),
        "",
        "* codes",
    ]
    for name, bit in codes.bits().items():
        lines.append(f"vcode{name} {name} 0 {'{vddl}' if bit else '0'}")
    lines += [
        "",
        f"xrx {' '.join(slice_ports()[:-1]).replace('padp padn', 'fvp fvn', 1)} 0 rx_slice",
        "",
        "* capture-stage loads: its clock driver's first stages and the first flop of each bit",
        "xloadclock loadclock_n clk1g25 vcap 0 sg13g2_inv_2",
        "xloadclock2 loadclock loadclock_n vcap 0 sg13g2_inv_8",
    ]
    for name in ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "err"):
        lines.append(f"xload{name} q{name} loadclock {name} vcap vcap 0 sg13g2_dfrbpq_1")
    lines += [
        "",
        f".option warn=1 maxwarns={SOA_WARNINGS}",
        f".tran {MAX_STEP:g} {stop:.4g} 0 {MAX_STEP:g} uic",
        ".control",
        "set num_threads=1",
        "option klu",
        "option method=gear",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "let ivdd = -i(vvdd)",
        "let ivddl = -i(vvddl)",
        f"wrdata {data_name}.dat {' '.join(probes)} ivdd ivddl",
    ]
    if soa_nodes:
        lines += ["set filetype=binary", f"write {data_name}_soa.raw {' '.join(f'v({name})' for name in soa_nodes)}"]
    lines += [
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{data_name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def pwl_source(name, node, times, values, base=""):
    """A B source of time following a table, held flat beyond both ends, on top of base."""
    points = [(-1.0, values[0]), *zip(times, values), (1.0, values[-1])]
    table = [f"+ {time:.6e}, {value:.6g}," for time, value in points]
    table[-1] = table[-1].rstrip(",")
    return [f"{name} {node} 0 v = {base + ' + ' if base else ''}pwl(time,", *table, "+ )"]


def far_end_sources(victim, start, stop, common_mode, fext_db):
    """Thevenin voltages behind 50 ohm that the channel presents to the victim's far-end pads.

    The bench transmitter (sources behind 50 ohm with the pad capacitance), the channel's own
    cascaded sections and 50 ohm at every far end give the matched far-end voltage of the
    victim, and its open-circuit voltage is twice that. Returns (time, positive, negative) on
    a FAR_END_TABLE grid up to stop. The record is padded with the last bits held and then
    blended back to the first, so the FFT's wrap lands well after stop.
    """
    count = len(victim)
    time = np.arange(0.0, stop + FAR_END_PAD, FAR_END_STEP)
    held = stop + FAR_END_PAD / 2
    blend = np.clip((time - held) / FAR_END_BLEND, 0.0, 1.0)
    blend = (1 - np.cos(np.pi * blend)) / 2
    sources = []
    for line in channel.LINES:
        bits = np.asarray(victim) if line == "victim" else line_bits(line, count)
        edges, values = transmitter.waveform(bits)
        leg = np.interp(time, edges + start, values)
        sources.append(leg * (1 - blend) + values[0] * blend)
    sources = np.array(sources)

    # matched far ends, near ends behind 50 ohm with the pad capacitance
    freq = np.fft.rfftfreq(len(time), FAR_END_STEP)
    transfer = pulse.far_end_transfer(freq, fext_db)
    spectrum = np.fft.rfft(sources, axis=1)
    matched = np.fft.irfft((transfer.T * spectrum).sum(axis=0), len(time))

    grid = np.arange(0.0, stop + FAR_END_TABLE / 2, FAR_END_TABLE)
    swing = 2 * np.interp(grid, time, matched)
    return grid, common_mode + swing, common_mode - swing


def clock_source(corner, phase, ramped=True):
    """Bench clock, trapezoids of CLOCK_EDGE behind 50 ohm, its common mode ramped with the supplies or fixed.

    The clock keeps PULSE sources and their breakpoints. As B sources of time, the corners
    of its edges made Newton fail with steps under a femtosecond, and the lane stopped with
    'timestep too small'.
    """
    delay = (phase % CLOCK_PERIOD) + CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    swing = f"{-CLOCK_AMPLITUDE:g} {CLOCK_AMPLITUDE:g}"
    return [
        f"vclockcm clockcm 0 PWL(0 0 {SUPPLY_RAMP:g} {CLOCK_COMMON_MODE * corner.vdd:g})" if ramped
        else f"vclockcm clockcm 0 {CLOCK_COMMON_MODE * corner.vdd:g}",
        f"vclockp sckp clockcm PULSE({swing} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:.6g} {CLOCK_PERIOD:g})",
        f"vclockn sckn clockcm PULSE({CLOCK_AMPLITUDE:g} {-CLOCK_AMPLITUDE:g} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{width:.6g} {CLOCK_PERIOD:g})",
        "rclockp sckp clkinp 50",
        "rclockn sckn clkinn 50",
    ]


def differential(data, positive, negative):
    return data[positive] - data[negative]


def read(corner, data_name, probes):
    time, vectors = waveform.read_wrdata(corner.folder / f"{data_name}.dat", list(probes) + ["ivdd", "ivddl"])
    return time, vectors


# preparation: pulse response, clock edge and tap code

# DC sweep of the front end's far-end source. A run of zeros sits at -0.8 V and the main
# cursor reaches 0.3 V; a sweep from -1.6 to 1.6 V in 10 mV steps gave the same main cursor
# within 0.01 mV at tt, slow and fast. The sweep runs down from its top, because an
# operating point at its bottom took true gmin stepping and twice as long.
LARGE_SIGNAL_TOP = 0.5
LARGE_SIGNAL_BOTTOM = -1.0
LARGE_SIGNAL_STEP = 20e-3


def front_end_pulse(corner):
    """Cursors of the victim's single-bit pulse at the even latch input, from one AC run of the front end.

    The front end (termination, CTLE at its top setting, both summers with their loads, the
    bias block) is driven differentially behind 50 ohm a side, as the channel's far end drives
    it in the lane deck. The pulse is the channel's far-end spectrum of one victim bit times
    the front end's transfer (kakrx.pulse). A DC sweep of the same source gives the front
    end's static curve, and its point at zero input gives the summer output's common mode.
    Returns the peak's latency after the bit is sent, the cursors h-2 to h5 and the common
    mode, and for the model decks the transfers from the source, from the pads and
    from the CTLE output, the static curve, the far-end columns of every line and the
    summers' input current.
    """
    frequency = pulse.frequencies()
    lines = [
        *front_end_lines(corner, "kakrx front end, AC", ["vfar far 0 dc 0 ac 1"]),
        *CONTROL,
        "",
        "* The direct Newton attempt at each operating point fails into gmin stepping.",
        "option noopiter",
        f"dc vfar {LARGE_SIGNAL_TOP:g} {LARGE_SIGNAL_BOTTOM:g} {-LARGE_SIGNAL_STEP:g}",
        "let output = v(sep) - v(sen)",
        "let source = v(sfarp) - v(sfarn)",
        "let common = (v(sep) + v(sen)) / 2",
        "let loadp = i(vloadp)",
        "let loadn = i(vloadn)",
        "wrdata front_end_curve.dat output source common loadp loadn",
        f"ac lin {frequency.size} 0 {frequency[-1]:.6g}",
        "let output = v(sep) - v(sen)",
        "let source = v(sfarp) - v(sfarn)",
        "let pad = v(fvp) - v(fvn)",
        "let ctle = v(cp) - v(cn)",
        "wrdata front_end_ac.dat output source pad ctle",
        "quit",
        ".endc",
        ".end",
    ]
    run_deck(corner, "front_end_ac", lines)

    grid, transfer = pulse.read_transfer(corner.folder / "front_end_ac.dat")
    if not np.allclose(grid, frequency, rtol=1e-9, atol=1.0):
        raise LaneError("the front end's AC run did not write the pulse's frequency grid")
    _, from_pad = pulse.read_transfer(corner.folder / "front_end_ac.dat", source="pad")
    _, from_ctle = pulse.read_transfer(corner.folder / "front_end_ac.dat", source="ctle")
    far_ends = pulse.far_end_transfer(grid, corner.fext_db)
    far_end = far_ends[:, channel.NEAR["victim"]]
    time, shape = pulse.single_bit_pulse(grid, transfer, far_end)
    found = pulse.cursors(time, shape, channel.LINE_DELAY)

    _, curve = waveform.read_wrdata(corner.folder / "front_end_curve.dat",
                                    ["output", "source", "common", "loadp", "loadn"])
    rising = np.argsort(curve["source"])

    # summer output common mode at the operating point, the sweep's zero
    zero = np.argmin(np.abs(curve["source"]))
    if abs(curve["source"][zero]) > LARGE_SIGNAL_STEP / 10:
        raise LaneError("the front end's DC sweep has no point at zero input")
    return {"latency": found.peak_time, "cursors": found.values,
            "common_mode": float(curve["common"][zero]),
            "frequency": grid, "transfer": transfer, "pad_transfer": from_pad, "ctle_transfer": from_ctle,
            "far_ends": far_ends, "curve_source": curve["source"][rising], "curve_output": curve["output"][rising],
            "load_current": (float(curve["loadp"][zero]), float(curve["loadn"][zero]))}


def front_end_lines(corner, title, source):
    """Title, supplies and front end of the pulse decks, the far-end source given as lines driving node far.

    The summers hang on the CTLE output through zero-volt sources that read their input current.
    """
    return [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* The first point of the DC sweep at slow met a singular matrix in gmin stepping without it.",
        ".options rshunt=1e12",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vone one 0 {vddl}",
        reference_source(),
        "xbias iref vbn vdd vddl 0 bias",
        "",
        "* far-end source at the centre tap's common mode, 50 ohm a side",
        f"vfarcm farcm 0 {{{CENTRE_TAP:g}*vdd}}",
        *source,
        "efarp sfarp farcm far 0 0.5",
        "efarn sfarn farcm far 0 -0.5",
        f"rfarp sfarp fvp {transmitter.SOURCE_RESISTANCE:g}",
        f"rfarn sfarn fvn {transmitter.SOURCE_RESISTANCE:g}",
        "",
        "* front end at the top boost",
        "xterm fvp fvn vcm vdd vddl 0 termination",
        f"xctle fvp fvn cp cn {code_nodes(BOOST, 3)} 0 vbn vdd vddl 0 ctle",
        "",
        "* summers at tap code 0 and mid-scale trim, h1 inputs balanced",
        "vloadp cp sp 0",
        "vloadn cn sn 0",
        "vh h 0 {vdd-0.135}",
        f"xsume sp sn h h sep sen {code_nodes(0, 6)} {code_nodes(32, 6)} vbn vdd vddl 0 summer",
        f"xsumo sp sn h h sop son {code_nodes(0, 6)} {code_nodes(32, 6)} vbn vdd vddl 0 summer",
        "",
        "* Both data latches track, as the even latch and the error slicer's first stage do up to",
        "* the even sample. A latch holding at zero input has no stable point to linearise about.",
        f"vckp ckp 0 {{vdd-{PIN_CLOCK_HIGH}}}",
        f"vckn ckn 0 {{vdd-{PIN_CLOCK_LOW}}}",
        "xlate sep sen ckp ckn qep qen vbn vdd vddl 0 data_latch",
        "xlato sop son ckp ckn qop qon vbn vdd vddl 0 data_latch",
        f"xerror sep sen ckp ckn xep xen {code_nodes(32, 6)} {code_nodes(0, 6)} vbn vdd vddl 0 error_slicer",
        "xdummy sop son vdd 0 error_replica",
        "",
    ]


def printed_value(output, name):
    """The one number that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise LaneError(f"the deck printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise LaneError(f"the deck printed {name} = {found[0]!r}, not a number") from None
    if not np.isfinite(value):
        raise LaneError(f"the deck printed {name} = {found[0]}")
    return value


# The clock deck starts from its operating point and reads the even latch's clock edges over
# CLOCK_RUN periods after CLOCK_SETTLE; the last two must agree within CLOCK_AGREE. From the
# second fall on, a 2 ns run gave the same edge within 0.006 ps at tt, slow and fast.
CLOCK_SETTLE = 2
CLOCK_RUN = 3
CLOCK_AGREE = 0.2e-12


def clock_edge(corner):
    """The ck5p-ck5n fall at the latch pins, modulo the clock period, for the bench clock at phase 0.

    The clock buffer drives the cells that the slice hangs on ck5p and ck5n: both data
    latches, both flops, the error slicer and the first divider, whose own outputs carry the
    clock buffer note's estimate of their loads.
    """
    lines = [
        "* kakrx even clock edge",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* Without it the operating point's gmin stepping meets a singular matrix at the clock",
        "* buffer's centre tap.",
        ".options rshunt=1e12",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        reference_source(),
        "xbias iref vbn vdd vddl 0 bias",
        "",
        "* bench clock, 5 GHz behind 50 ohm a side",
        *clock_source(corner, 0.0, ramped=False),
        "xclock clkinp clkinn ck5p ck5n vbn vdd vddl 0 clock_buffer",
        "",
        "* clock loads, static data",
        "vdatap dp 0 {vdd-0.1}",
        "vdatan dn 0 {vdd-0.2}",
        "xlate dp dn ck5p ck5n qep qen vbn vdd vddl 0 data_latch",
        "xlato dp dn ck5n ck5p qop qon vbn vdd vddl 0 data_latch",
        "xflope qep qen ck5n ck5p fep fen vbn vdd vddl 0 flop",
        "xflopo qop qon ck5p ck5n fop fon vbn vdd vddl 0 flop",
        f"xerror dp dn ck5p ck5n xep xen {code_nodes(32, 6, 'vddl')} {code_nodes(0, 6, 'vddl')} vbn vdd vddl 0 error_slicer",
        "xdiv1 ck5p ck5n c2ip c2in c2qp c2qn c2mp c2mn vbn vdd vddl 0 divider",
        *[f"c{name} {name} 0 90f" for name in ("c2ip", "c2in", "c2qp", "c2qn")],
        "",
        *CONTROL,
        "option method=gear",
        f"tran {MAX_STEP:g} {(CLOCK_SETTLE + CLOCK_RUN) * CLOCK_PERIOD:.6g} 0 {MAX_STEP:g}",
        "let clock = v(ck5p) - v(ck5n)",
        "wrdata clock_edge.dat clock",
        "quit",
        ".endc",
        ".end",
    ]
    run_deck(corner, "clock_edge", lines)
    time, found = waveform.read_wrdata(corner.folder / "clock_edge.dat", ["clock"])
    return settled_edge(time, found["clock"], CLOCK_SETTLE * CLOCK_PERIOD)


def settled_edge(time, clock, start):
    """The last falling zero crossing of a differential clock after start, modulo the clock period.

    The last two falls must lie one period apart within CLOCK_AGREE, or the clock has not settled.
    """
    edges = waveform.crossings(time, clock, 0.0, -1)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise LaneError(f"the even latch clock falls {len(edges)} times after {start * 1e12:.0f} ps, fewer than 2")
    if abs(edges[-1] - edges[-2] - CLOCK_PERIOD) > CLOCK_AGREE:
        raise LaneError(f"the even latch clock's last falls lie {(edges[-1] - edges[-2]) * 1e12:.2f} ps apart, "
                        "not one period")
    return float(edges[-1] % CLOCK_PERIOD)


def tap_step(corner):
    """Tap DAC step at the summer output, and the latch levels that drive it.

    Two summers at codes 0 and 63 take their h inputs from a data latch that holds a
    decision (tracking a large input), as the other phase's latch drives them in the slice.
    Returns (step, latch high level, latch low level).
    """
    lines = [
        "* kakrx tap DAC step",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        reference_source(),
        "xbias iref vbn vdd vddl vss0 bias",
        "vss vss0 0 0",
        "vin in 0 {vdd-0.15}",
        "vone one 0 {vddl}",
        "",
        "* latch deciding 1, its clock at pin levels",
        "vdecidep dp 0 {vdd-0.15}",
        "vdeciden dn 0 {vdd-0.45}",
        f"vckp ckp 0 {{vdd-{PIN_CLOCK_HIGH}}}",
        f"vckn ckn 0 {{vdd-{PIN_CLOCK_LOW}}}",
        "xlatch dp dn ckp ckn hp hn vbn vdd vddl vss0 data_latch",
    ]
    for name, code in (("low", 0), ("high", 63)):
        bits = " ".join("one" if (code >> bit) & 1 else "vss0" for bit in reversed(range(6)))
        trim = " ".join("one" if (32 >> bit) & 1 else "vss0" for bit in reversed(range(6)))
        lines.append(f"x{name} in in hp hn {name}p {name}n {bits} {trim} vbn vdd vddl vss0 summer")
        lines.append(f"c{name}p {name}p 0 20f")
        lines.append(f"c{name}n {name}n 0 20f")

    # Every input is DC, so the operating point is the settled step; a 2 ns transient ended
    # on the same value to seven digits at typical, for eight times the CPU time. Without a
    # nodeset near the latch's levels the held decision takes true gmin stepping, about nine
    # times the iterations, for the same step and levels.
    lines += [
        ".nodeset v(hp)={vdd-0.01} v(hn)={vdd-0.28}",
        ".op",
        ".control",
        "set num_threads=1",
        "run",
        "let step = ((v(lowp)-v(lown)) - (v(highp)-v(highn)))/63",
        "let latch_high = v(hp)",
        "let latch_low = v(hn)",
        "print step",
        'echo "latch_high = $&latch_high"',
        'echo "latch_low = $&latch_low"',
        "quit",
        ".endc",
        ".end",
    ]
    output = run_deck(corner, "tap_step", lines)
    high, low = printed_value(output, "latch_high"), printed_value(output, "latch_low")
    if not 0.1 < high - low < 0.6:
        raise LaneError(f"the latch levels {high:.3f} V and {low:.3f} V are no decision")
    return printed_step(output), high, low


def printed_step(output):
    """The tap step in volts from the tap step deck's output."""
    step = printed_value(output, "step")
    if not 0.5e-3 < step < 10e-3:
        raise LaneError(f"tap step {step * 1e3:.3f} mV is outside any plausible range")
    return step


# sampling instants of the even data latch and the error latch, and the error threshold

# The data change slides INSTANT_STEP a clock period across the clkp fall, from INSTANT_FIRST
# before it, after INSTANT_SETTLE periods from the operating point. Every instant and skew
# lies between -15 and 0 ps. A sweep from 70 ps before the fall after 5 periods gave the
# same instants within 0.01 ps at tt, slow and fast.
INSTANT_SETTLE = 2
INSTANT_CYCLES = 24
INSTANT_FIRST = 38e-12
INSTANT_STEP = 2e-12
INSTANT_SWING = 0.1

# At 5 ps the instants stayed within 0.1 ps of this step at tt, slow and fast, but moved by
# 2.1 ps at fast with -22 dB of crosstalk.
INSTANT_MAX_STEP = 2.5e-12

# the data latch holds after the clkp fall; the error slicer's second latch a half period later
LATCH_READ = 60e-12
ERROR_READ = 160e-12

# clock at the latch pins, as the clock buffer drives it
PIN_CLOCK_LOW = 1.15
PIN_CLOCK_HIGH = 0.85


class FrontEnd(NamedTuple):
    latch_instant: float
    error_instant: float
    threshold: float
    latch_skew: float
    error_skew: float


def code_nodes(code, width, high="one", low="0"):
    return " ".join(high if (code >> bit) & 1 else low for bit in reversed(range(width)))


def front_end(corner, codes, common_mode):
    """Sampling instants against the clkp fall at the latch pins, and the error slicer's threshold.

    A DC deck gives the error slicer's threshold at the lane's trim and level codes, its latch
    transparent, from a sweep of its input at the summer output's common mode, and the summer
    input that puts the summer output at that threshold. A transient deck then slides a data
    change across the clock edge, as in the lane: one summer swings around zero into the even
    data latch and its flop, a second one around the threshold into the error slicer at the
    lane's codes, because the error latch's instant at its own threshold is the one that
    matters. Rising and falling changes give an instant each, and their mean is the latch's
    instant (sampling.balanced_instant), because an offset at speed moves them apart.
    """
    threshold, offset = front_end_threshold(corner, codes, common_mode)

    changes = []
    for cycle in range(INSTANT_CYCLES):
        edge = (INSTANT_SETTLE + cycle) * CLOCK_PERIOD
        changes.append(edge - INSTANT_FIRST + cycle * INSTANT_STEP)
    stop = (INSTANT_SETTLE + INSTANT_CYCLES + 1) * CLOCK_PERIOD
    levels = INSTANT_SWING / 2 * np.resize([1.0, -1.0], len(changes))
    points = [(0.0, -INSTANT_SWING / 2)]
    for change, level in zip(changes, levels):
        points += [(change - 10e-12, -level), (change + 10e-12, level)]
    table = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    shifted = " ".join(f"{time:.6e} {value + offset / 2:.6g}" for time, value in points)

    trim_even = code_nodes(codes.trim_even, 6)
    trim_error = code_nodes(codes.trim_error, 6)
    lines = [
        "* kakrx sampling instants",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* Some latch states leave the operating point without a solution under gmin stepping alone.",
        ".options rshunt=1e12",
        "",
        *front_end_supplies(),
        "",
        "* data at the summer inputs behind 50 ohm a side, h1 inputs balanced",
        f"vdatap sdp cm PWL({table})",
        f"vdatan cm sdn PWL({table})",
        "rdatap sdp inp 50",
        "rdatan sdn inn 50",
        f"vdataxp sxp cm PWL({shifted})",
        f"vdataxn cm sxn PWL({shifted})",
        "rdataxp sxp inxp 50",
        "rdataxn sxn inxn 50",
        f"xsum inp inn h h sep sen 0 0 0 0 0 0 {trim_even} vbn vdd vddl 0 summer",
        f"xsumx inxp inxn h h sxp2 sxn2 0 0 0 0 0 0 {trim_even} vbn vdd vddl 0 summer",
        "",
        "* clock at clock level behind 50 ohm; clkp falls at every multiple of the period",
        f"vckp sckp 0 PULSE({{vdd-{PIN_CLOCK_LOW}}} {{vdd-{PIN_CLOCK_HIGH}}} {CLOCK_PERIOD / 2 - CLOCK_EDGE / 2:g} "
        f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK_PERIOD / 2 - CLOCK_EDGE:g} {CLOCK_PERIOD:g})",
        f"vckn sckn 0 PULSE({{vdd-{PIN_CLOCK_HIGH}}} {{vdd-{PIN_CLOCK_LOW}}} {CLOCK_PERIOD / 2 - CLOCK_EDGE / 2:g} "
        f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK_PERIOD / 2 - CLOCK_EDGE:g} {CLOCK_PERIOD:g})",
        "rckp sckp ckp 50",
        "rckn sckn ckn 50",
        "",
        "* even latch, its flop and the error slicer's input load",
        "xlatch sep sen ckp ckn qp qn vbn vdd vddl 0 data_latch",
        "xflop qp qn ckn ckp fp fn vbn vdd vddl 0 flop",
        "xload sep sen vdd 0 error_replica",
        "",
        "* error slicer at the lane's codes beside a data latch, around its threshold",
        "xlatchx sxp2 sxn2 ckp ckn qxp qxn vbn vdd vddl 0 data_latch",
        f"xerror sxp2 sxn2 ckp ckn ep en {trim_error} {code_nodes(codes.level, 6)} vbn vdd vddl 0 error_slicer",
        "",
        *CONTROL,
        f"tran {INSTANT_MAX_STEP:g} {stop:.6g} 0 {INSTANT_MAX_STEP:g}",
        "let data = v(sep) - v(sen)",
        "let clock = v(ckp) - v(ckn)",
        "let latch = v(qp) - v(qn)",
        f"let shifted = v(sxp2) - v(sxn2) - {threshold:.9g}",
        "let error = v(ep) - v(en)",
        "wrdata instants.dat data clock latch shifted error",
        "quit",
        ".endc",
        ".end",
    ]
    run_deck(corner, "front_end", lines)

    time, found = waveform.read_wrdata(corner.folder / "instants.dat", ["data", "clock", "latch", "shifted", "error"])
    instants = []
    for data, output, delay in (("data", "latch", LATCH_READ), ("shifted", "error", ERROR_READ)):
        offsets = sampling.latch_offsets(time, found[data], found["clock"], found[output], delay)
        instants.append(sampling.balanced_instant(offsets.offsets, offsets.captured, offsets.rising))
    return FrontEnd(instants[0].instant, instants[1].instant, threshold, instants[0].skew, instants[1].skew)


def front_end_supplies():
    return [
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vone one 0 {vddl}",
        reference_source(),
        "xbias iref vbn vdd vddl 0 bias",
        "vcm cm 0 {vdd-0.15}",
        "vh h 0 {vdd-0.135}",
    ]


def front_end_threshold(corner, codes, common_mode):
    """Error slicer threshold at the lane's codes, and the summer input that reaches it.

    Returns (threshold, offset): the differential input of the error slicer where its stage
    output passes zero, and the differential summer input at which the summer output
    equals that threshold.
    """
    trim_even = code_nodes(codes.trim_even, 6)
    trim_error = code_nodes(codes.trim_error, 6)
    lines = [
        "* kakrx error threshold",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* At slow with trim 31 the sweep's first point met a singular matrix in gmin stepping without it.",
        ".options rshunt=1e12",
        "",
        *front_end_supplies(),
        "",
        "* error slicer at the lane's codes, fed at the summer output's common mode",
        f"vlevel lcm 0 {common_mode:.6g}",
        "vdif dif 0 0",
        "elp lps lcm dif 0 0.5",
        "eln lns lcm dif 0 -0.5",
        "rlp lps lp 300",
        "rln lns ln 300",
        f"vlckp lckp 0 {{vdd-{PIN_CLOCK_HIGH}}}",
        f"vlckn lckn 0 {{vdd-{PIN_CLOCK_LOW}}}",
        f"xlevel lp ln lckp lckn lq lqn {trim_error} {code_nodes(codes.level, 6)} vbn vdd vddl 0 error_slicer",
        "",
        "* even summer with its loads, the same sweep at its input",
        "esp sp cm dif 0 0.5",
        "esn cm sn dif 0 0.5",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"xsum inp inn h h sep sen 0 0 0 0 0 0 {trim_even} vbn vdd vddl 0 summer",
        "xlatch sep sen lckp lckn qp qn vbn vdd vddl 0 data_latch",
        "xload sep sen vdd 0 error_replica",
        "",
        *CONTROL,
        f"dc vdif {-LEVEL_SWEEP:g} {LEVEL_SWEEP:g} 1m",
        "let input = v(lp) - v(ln)",
        "let stage = v(xlevel.sp) - v(xlevel.sn)",
        "let summer = v(sep) - v(sen)",
        "let drive = v(inp) - v(inn)",
        "wrdata threshold.dat input stage drive summer",
        "quit",
        ".endc",
        ".end",
    ]
    run_deck(corner, "front_end_dc", lines)

    _, found = waveform.read_wrdata(corner.folder / "threshold.dat", ["input", "stage", "drive", "summer"])
    threshold = sampling.threshold(found["input"], found["stage"])
    offset = sampling.threshold(found["drive"], found["summer"] - threshold)
    return threshold, offset


# the lane run and its measurements

LANE_PROBES = [
    "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)", "v(err)", "v(clk1g25)",
    "v(xrx.sep)", "v(xrx.sen)", "v(xrx.ck5p)", "v(xrx.ck5n)",
    "v(xrx.fep)", "v(xrx.fen)", "v(xrx.fop)", "v(xrx.fon)",
    "v(xrx.ae0p)", "v(xrx.ae0n)", "v(xrx.ae1p)", "v(xrx.ae1n)", "v(xrx.ao0p)", "v(xrx.ao0n)", "v(xrx.ao1p)", "v(xrx.ao1n)",
    "v(xrx.xep)", "v(xrx.xen)",
    "v(xrx.c2ip)", "v(xrx.c2in)", "v(xrx.c2qp)", "v(xrx.c2qn)", "v(xrx.c1ip)", "v(xrx.c1in)", "v(xrx.c1qp)", "v(xrx.c1qn)",
]

# demux and retimer inputs with the clock each one takes (both edges sample in a demux)
WINDOWS = {
    "dm1e": (("fep", "fen"), ("c2ip", "c2in"), 0),
    "dm1o": (("fop", "fon"), ("c2qp", "c2qn"), 0),
    "dm2e0": (("ae0p", "ae0n"), ("c1qp", "c1qn"), 0),
    "dm2e1": (("ae1p", "ae1n"), ("c1qp", "c1qn"), 0),
    "dm2o0": (("ao0p", "ao0n"), ("c1qp", "c1qn"), 0),
    "dm2o1": (("ao1p", "ao1n"), ("c1qp", "c1qn"), 0),
    "retimer": (("xep", "xen"), ("c1qp", "c1qn"), 1),
}


OUTPUTS = ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "err")


def node(name):
    return f"v(xrx.{name})"


def window_margins(time, data, start):
    found = {}
    for name, ((dp, dn), (cp, cn), rising_only) in WINDOWS.items():
        keep = time > start
        data_edges = waveform.crossings(time[keep], data[node(dp)][keep] - data[node(dn)][keep], 0.0, 0)
        clock_edges = waveform.crossings(time[keep], data[node(cp)][keep] - data[node(cn)][keep], 0.0,
                                         +1 if rising_only else 0)
        if len(data_edges) < 4 or len(clock_edges) < 4:
            raise LaneError(f"{name}: its data or clock does not toggle")
        found[name] = measure.window_margins(data_edges, clock_edges)
    return found


def even_samples(time, data, start, prep, instant):
    """Even latch input at its sampling instants, with the sent bit each instant carries.

    The instants are the clkp falls at the latch plus the latch's own sampling instant.
    """
    edges = waveform.crossings(time, differential(data, node("ck5p"), node("ck5n")), 0.0, -1)
    edges = edges[(edges > start) & (edges < time[-1] - UI)] + instant
    values = measure.sample(time, differential(data, node("sep"), node("sen")), edges)
    index = np.rint((edges - START_DELAY - prep["latency"]) / UI).astype(int)
    return edges, values, index


def prepare(corner):
    """Model parameters, the logic's codes trained on the model, sampling instants and the bench
    clock phase at this corner, before the lane run."""
    from kakrx import characterise

    parameters, optimum, _, prep, _ = characterise.characterise(corner, check_pulse=False)
    path = corner.folder / "parameters.json"
    path.write_text(characterise.parameter_text(parameters))
    prep["edge"] = clock_edge(corner)

    # The lane runs on the codes that the logic found on the model, read back over APB.
    result = characterise.train_on_model(corner, path)
    (corner.folder / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    if result["status"] != "done":
        raise LaneError(f"the logic did not train on the model: {result['status']} in state {result['state']}, "
                        f"cause {result['cause']}")
    codes = Codes(boost=BOOST, **{name: result["codes"][name] for name in TRAINED_CODES})
    front = front_end(corner, codes, prep["common_mode"])

    # The even latch samples at its own instant, before the clkp fall; the clock source
    # moves so that this instant meets the pulse peak. Even bits leave the transmitter on
    # whole clock periods, so the peak's latency places it within the period.
    phase = (prep["latency"] - (prep["edge"] + front.latch_instant)) % CLOCK_PERIOD
    return prep, parameters, optimum, result, codes, front, phase


def run_lane(corner, codes, phase):
    """The whole lane deck; returns its CPU seconds and its npn13G2 devices."""
    victim = line_bits("victim", LANE_BITS)
    stop = START_DELAY + LANE_BITS * UI
    title = f"kakrx lane at {corner.name}"
    deck = lane_deck(corner, title, codes, victim, phase, START_DELAY, stop, LANE_PROBES, "lane")
    devices = npn_devices(corner, deck)
    deck = lane_deck(corner, title, codes, victim, phase, START_DELAY, stop, LANE_PROBES, "lane", soa.nodes(devices))
    run_spice(deck, corner.folder / "lane.log")
    return CPU["lane"], devices


def npn_devices(corner, deck):
    """npn13G2 instances of a deck and their nodes, from ngspice's expanded listing without a run."""
    text = deck.read_text()
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise LaneError(f"{deck.name} has no control block")
    listing = corner.folder / f"{deck.stem}.lst"
    listing.unlink(missing_ok=True)
    run_deck(corner, f"{deck.stem}_listing", [head, ".control", f"listing e > {listing.name}", "quit", ".endc", ".end"])
    if not listing.is_file():
        raise LaneError(f"the listing deck of {deck.name} wrote no {listing.name}")
    try:
        return soa.npn_devices(listing.read_text(errors="replace"))
    except soa.SoaError as error:
        raise LaneError(f"{listing.name}: {error}") from None


def safe_operating_area(corner, devices, data_name="lane"):
    """Worst npn13G2 |Vce| over the lane run from its waveforms, and ngspice's warning lines in its log."""
    time, voltages = read_raw(corner.folder / f"{data_name}_soa.raw")
    try:
        peaks = soa.vce_peaks(devices, time, voltages)
        lines = soa.warnings((corner.folder / f"{data_name}.log").read_text(errors="replace"))
    except soa.SoaError as error:
        raise LaneError(f"{data_name}: {error}") from None
    return peaks, lines


def analyse(corner, prep, codes, front):
    """Figures of the lane run (bit errors of data and error bits, eye, windows, clock, energy)
    and the victim bits that the eye judged."""
    victim = line_bits("victim", LANE_BITS)
    time, data = read(corner, "lane", LANE_PROBES)
    outputs = {name: data[f"v({name})"] for name in OUTPUTS}
    instants, bits, first_early, first_late = sampling.word_samples(time, outputs, data["v(clk1g25)"], corner.vddl / 2,
                                                                    WORD, SETTLE)

    # At slow the converters' first edges after start-up come up to 70 ps late (their outputs
    # stay high from 1.3 ns to 4.4 ns), so the skew the capture stage must take is read from
    # SKEW_START on, about the fifth judged word. The bits are still compared from SETTLE.
    _, _, early, late = sampling.word_samples(time, outputs, data["v(clk1g25)"], corner.vddl / 2, WORD, SKEW_START)
    groups = [bits[f"d{index}"] for index in range(8)]
    sent = line_bits("victim", LANE_BITS + 200)
    expected = int(np.rint((instants[0] - START_DELAY - prep["latency"]) / UI)) - 8
    comparison = measure.compare_rotations(sent, groups, range(-expected - 24, -expected + 25), period=PRBS7_PERIOD)

    # eye at the data latch's instant; the expected error bit at the error latch's own instant
    latch_edges, values, index = even_samples(time, data, SETTLE, prep, front.latch_instant)
    keep = (index >= 0) & (index < LANE_BITS)
    eye = measure.eye_height(values[keep], victim[index[keep]])
    error_edges, error_values, error_index = even_samples(time, data, SETTLE, prep, front.error_instant)

    # the error slicer's own decision on every even bit, read from its second latch
    inside = error_edges - front.error_instant + ERROR_READ < time[-1]
    decided = measure.sample(time, differential(data, node("xep"), node("xen")),
                             error_edges[inside] - front.error_instant + ERROR_READ) > 0
    boundary = sampling.decision_boundary(error_values[inside], decided)

    # Retimed error bits must repeat the slicer's decisions exactly. How well the slicer itself
    # decides is its own figure: the farthest decision from its DC threshold that contradicts it.
    judged = (error_index[inside] >= 0) & (error_index[inside] < LANE_BITS)
    placement = sampling.place_error_samples(bits["err"], decided[judged].astype(np.uint8), 3)
    decisions = sampling.threshold_contradictions(error_values[inside][judged], decided[judged], front.threshold,
                                                  THRESHOLD_BAND)
    worst = sampling.largest_contradiction(error_values[inside][judged], decided[judged], front.threshold)

    # error bit's place among d0..d7, and the latency of a code change against the capture's clk312
    place = word_path.error_place(comparison.rotation, comparison.latency, placement.offset, placement.shift,
                                  error_index[inside][judged])
    rising = waveform.crossings(time, data["v(clk1g25)"], corner.vddl / 2, +1)
    falling = waveform.crossings(time, data["v(clk1g25)"], corner.vddl / 2, -1)
    timing, delay = word_path.corner_timing(corner.name)
    code = word_path.code_latency(word_path.bit_clock(latch_edges, index), comparison.rotation, comparison.latency,
                                  rising[rising > SETTLE], falling[falling > SETTLE], first_early, first_late,
                                  timing, delay)

    margins = window_margins(time, data, SETTLE)
    clock = measure.clock_edge(time, data["v(clk1g25)"], corner.vddl, SETTLE)
    steady = time > SETTLE
    power = corner.vdd * data["ivdd"][steady].mean() + corner.vddl * data["ivddl"][steady].mean()
    figures = {
        "errors": comparison.errors + placement.mismatches, "bits": comparison.bits,
        "data_errors": comparison.errors, "data_bits_compared": comparison.bits,
        "error_bit_errors": placement.mismatches, "error_bits_compared": placement.compared,
        "error_decision_errors": decisions.contradictions, "error_decisions_judged": int(np.count_nonzero(judged)),
        "error_decisions_in_band": decisions.inside_band, "error_threshold_mv": round(worst * 1e3, 2),
        "rotation": comparison.rotation, "error_position": placement.offset, "error_shift": placement.shift,
        "error_group_shift": place.group_shift, "error_bit": place.bit, "even_bit_parity": place.even_bit_parity,
        "code_latency_ui": code.ui, "code_latency_ui_least": code.ui_least,
        "code_latency_words": code.words, "code_latency_words_least": code.words_least,
        "eye_schematic_mv": round(eye * 1e3, 2),
        "error_highest_zero_mv": round(boundary.highest_zero * 1e3, 1),
        "error_lowest_one_mv": round(boundary.lowest_one * 1e3, 1),
    }
    for name, margin in margins.items():
        figures[f"setup_{name}_ps"] = round(margin.setup * 1e12, 1)
        figures[f"hold_{name}_ps"] = round(margin.hold * 1e12, 1)
    figures["skew_early_ps"] = round(early * 1e12, 1)
    figures["skew_late_ps"] = round(late * 1e12, 1)
    figures["clock_rise_ps"] = round(clock.rise * 1e12, 1)
    figures["clock_high_v"] = round(clock.high, 3)
    figures["energy_analog_pj"] = round(measure.energy_pj(power, BIT_RATE), 3)
    if judges_energy(corner):
        capture_power = capture_stage_power(corner, time, outputs | {"clk1g25": data["v(clk1g25)"]})
        figures["energy_capture_pj"] = round(measure.energy_pj(capture_power, BIT_RATE), 3)
        figures["energy_pj"] = round(measure.energy_pj(power + capture_power, BIT_RATE), 3)
    return figures, index[keep]


def judges_energy(corner):
    """Whether the energy row reads this run: typical, at the corner's own crosstalk."""
    return corner.name == ENERGY_CORNER and corner.fext_db == ENERGY_FEXT_DB


def capture_stage_power(corner, time, outputs):
    """vddl power of the capture stage driven by this run's own converter outputs.

    The signoff netlist carries the capture cell once the configuration lists it; until then
    the cell's schematic is included directly.
    """
    netlist = corner.netlist
    if not re.search(r"(?im)^\.subckt\s+capture\s", corner.netlist.read_text()):
        netlist = ROOT / "cells" / "capture.spice"

    # The power deck counts clk1g25 cycles from a fixed time before the end of the replay, so
    # the replay ends CAPTURE_TAIL after a rising edge, which keeps a whole number of cycles
    # inside its window at any clock phase.
    edges = waveform.crossings(time, outputs["clk1g25"], corner.vddl / 2, +1)
    edges = edges[edges + CAPTURE_TAIL <= time[-1]]
    if len(edges) == 0:
        raise LaneError("clk1g25 has no rising edge early enough for the capture power run")
    inside = time <= edges[-1] + CAPTURE_TAIL
    time = time[inside]
    outputs = {name: np.asarray(values)[inside] for name, values in outputs.items()}

    # thinned to keep the replay deck short
    kept = waveform.simplify(time, list(outputs.values()), REPLAY_TOLERANCE)
    outputs = {name: np.asarray(values)[kept] for name, values in outputs.items()}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return capture.capture_power_w(corner.header, netlist, corner.folder, time[kept], outputs, corner.vddl,
                                       words=CAPTURE_WORDS)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU["capture_power"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def model_agreement(parameters, codes, judged, eye_schematic):
    """The model's bit-by-bit eye on the lane's own bits, codes and sampling instant, noise and
    jitter off, and its error against the schematic eye in per cent."""
    from kakrx.model import eye

    bits = [line_bits(line, LANE_BITS) for line in ("victim", "a1", "a2")]
    found = eye.bit_by_bit(parameters, bits[0], bits[1:], codes.tap, judged)
    return {"eye_model_mv": round(found.height * 1e3, 2),
            "model_error_pct": round((found.height - eye_schematic) / eye_schematic * 100, 2)}


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    prep, parameters, optimum, result, codes, front, phase = prepare(corner)
    step = prep["tap_step"]
    lane_cpu, devices = run_lane(corner, codes, phase)
    figures, judged = analyse(corner, prep, codes, front)
    peaks, warning_lines = safe_operating_area(corner, devices)
    figures |= model_agreement(parameters, codes, judged, figures["eye_schematic_mv"] * 1e-3)

    settings = {
        "boost": codes.boost, "tap_code": codes.tap, "level_code": codes.level, "trim_even": codes.trim_even,
        "trim_odd": codes.trim_odd, "trim_error": codes.trim_error,
        "optimum_tap_code": optimum.tap, "optimum_level_code": optimum.level, "optimum_trim_even": optimum.trim_even,
        "optimum_trim_odd": optimum.trim_odd, "optimum_trim_error": optimum.trim_error,
        "training_done": int(result["status"] == "done"),
        "main_cursor_mv": round(prep["cursors"][2] * 1e3, 2), "h1_mv": round(prep["cursors"][3] * 1e3, 2),
        **{(f"h{index}_mv" if index > 0 else f"pre{-index}_mv"): round(value * 1e3, 2)
           for index, value in zip(range(-2, 6), prep["cursors"])
           if index not in (0, 1)},
        "latency_ps": round(prep["latency"] * 1e12, 1), "clock_edge_ps": round(prep["edge"] * 1e12, 2),
        "summer_common_mode_v": round(prep["common_mode"], 4), "latch_high_v": round(prep["latch_high"], 4),
        "latch_low_v": round(prep["latch_low"], 4),
        "tap_step_mv": round(step * 1e3, 3), "level_threshold_mv": round(front.threshold * 1e3, 2),
        "latch_instant_ps": round(front.latch_instant * 1e12, 1),
        "error_instant_ps": round(front.error_instant * 1e12, 1), "clock_phase_ps": round(phase * 1e12, 1),
        "latch_skew_ps": round(front.latch_skew * 1e12, 1), "error_skew_ps": round(front.error_skew * 1e12, 1),
    }
    for name, value in (settings | figures).items():
        print(f"{name} = {value}")
    print("\n".join(soa.report(peaks, warning_lines)))
    for name, seconds in CPU.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s_per_bit = {lane_cpu / LANE_BITS:.3f}")
    print(f"cpu_s_total = {sum(CPU.values()) + own.ru_utime + own.ru_stime:.1f}")


def run(arguments):
    """Bench lane, or bench model with --model; the exit status."""
    if arguments == ["--model"]:
        from kakrx import characterise
        return characterise.main()
    if arguments:
        print(f"lane: unknown arguments {arguments}", file=sys.stderr)
        return 2
    try:
        main()
    except (LaneError, capture.CaptureError, ValueError, OSError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run the imported module's own functions, so that the model decks (which import
    # kakrx.lane) and this script share one set of classes and one CPU record.
    from kakrx import lane as module
    sys.exit(module.run(sys.argv[1:]))
