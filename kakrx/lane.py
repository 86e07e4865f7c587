"""Lane bench: codes, sampling phase, the whole transistor lane deck, and the comparison.

Run by the sign-off command as bench lane at one corner. It reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints figures as "name = number".
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kakrx import measure, sampling, transmitter, waveform
from kakrx.prbs import line_bits

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UI = 100e-12
CLOCK_PERIOD = 2 * UI
WORD = 8 * UI
BIT_RATE = 1 / UI
PRBS7_PERIOD = 127

# Power-up: the supplies ramp for 0.5 ns, then a bench switch holds iref at the corner's
# settled bias voltage until 3 ns, because the bias takes 140 to 230 ns to charge its
# decoupling and the tail gates from 100 uA. The lane is judged only after START_DELAY.
SUPPLY_RAMP = 0.5e-9
FAST_START = 3e-9

# bench transmitter start and the lane run's length, in bits
START_DELAY = 5e-9
LANE_BITS = 200
SETTLE = 10e-9

# single-bit pulse of the preparation runs
PULSE_BIT = 12
PULSE_BITS = 32

# CTLE at its top setting; the channel needs all of it at every corner
BOOST = 7

# error slicer level DAC step at the latch input (its block bench)
LEVEL_STEP = 5e-3

# the termination's centre tap sits at this share of vdd; the transmitter is DC-coupled there
CENTRE_TAP = 0.636

# bench clock: 5 GHz, 25 ps edges, behind 50 ohm a side
CLOCK_EDGE = 25e-12
CLOCK_COMMON_MODE = 0.84
CLOCK_AMPLITUDE = 0.3
REFERENCE_CURRENT = 100e-6

CODE_BUSES = {
    "tape": 6, "tapo": 6, "trime": 6, "trimo": 6, "trimx": 6, "level": 6,
}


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
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    failure = SPICE_FAILURES.search(done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise LaneError(f"ngspice failed on {deck.name} ({reason}); see {log}")
    return done.stdout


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


def slice_ports():
    codes = ["boost2", "boost1", "boost0", "cal_zero"]
    for name, width in CODE_BUSES.items():
        codes += [f"{name}{bit}" for bit in reversed(range(width))]
    return ("padp padn clkinp clkinn iref d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25 " + " ".join(codes) + " vdd vddl vss").split()


def lane_deck(corner, title, codes, victim_bits, clock_phase, stop, probes, data_name):
    bias = bias_voltage(corner)
    """A deck of the whole lane: transmitter, channel, slice, capture-stage loads."""
    folder = corner.folder
    count = len(victim_bits)
    include = transmitter.write(folder / f"{data_name}_tx", count, common_mode=CENTRE_TAP * corner.vdd,
                                start_delay=START_DELAY, victim=victim_bits)
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "benches" / "rx_slice.spice"}"',
        f'.include "{ROOT / "benches" / "channel.spice"}"',
        f'.include "{include}"',
        f'.include "{STDCELLS}"',
        "",
        "* supplies; capture loads on their own supply, outside the lane's energy",
        f"vvdd vdd 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})",
        f"vvddl vddl 0 PWL(0 0 {SUPPLY_RAMP:g} {{vddl}})",
        f"vcapture vcap 0 PWL(0 0 {SUPPLY_RAMP:g} {{vddl}})",
        f"iiref vddl iref {REFERENCE_CURRENT:g}",
        "",
        "* bias fast start, opened at FAST_START",
        f"vfast fast 0 PWL(0 0 {SUPPLY_RAMP:g} 0 {2 * SUPPLY_RAMP:g} {bias:.6g})",
        f"vstart start 0 PWL(0 1 {FAST_START:g} 1 {FAST_START + 10e-12:g} 0)",
        "sfast iref fast start 0 faststart",
        ".model faststart sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        "",
        "* transmitter and channel; aggressor far ends in 50 ohm",
        "xtx a1p vp a2p a1n vn a2n transmitter",
        f"xch {' '.join(channel_ports())} channel",
        f"vterm tcm 0 {{{CENTRE_TAP}*vdd}}",
    ]
    for far in ("fa1p", "fa1n", "fa2p", "fa2n"):
        lines.append(f"rterm{far} {far} tcm 50")
    lines += [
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
        "* capture-stage loads: the first flop of each bit",
    ]
    for name in ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "err"):
        lines.append(f"xload{name} q{name} qb{name} clk1g25 {name} vcap vcap 0 sg13g2_dfrbp_1")
    lines += [
        "",
        f".tran 1p {stop:.4g} 0 2p uic",
        ".control",
        "set num_threads=1",
        "option klu",
        "option method=gear",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "let ivdd = -i(vvdd)",
        "let ivddl = -i(vvddl)",
        f"wrdata {data_name}.dat {' '.join(probes)} ivdd ivddl",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{data_name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def bias_voltage(corner):
    """Settled vbn of the bias block at this corner, from its own operating point."""
    lines = [
        "* kakrx bias operating point",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        f"iiref vddl iref {REFERENCE_CURRENT:g}",
        "xbias iref vbn vdd vddl 0 bias",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vbn)",
        "quit",
        ".endc",
        ".end",
    ]
    deck = corner.folder / "bias.sp"
    deck.write_text("\n".join(lines) + "\n")
    found = re.findall(r"(?m)^v\(vbn\)\s*=\s*(\S+)", run_spice(deck, corner.folder / "bias.log"))
    if len(found) != 1:
        raise LaneError("the bias deck printed no vbn")
    return float(found[0])


def channel_ports():
    """Near ends from the transmitter, far ends: victim to the pads, aggressors terminated."""
    return ["a1p", "vp", "a2p", "a1n", "vn", "a2n", "fa1p", "fvp", "fa2p", "fa1n", "fvn", "fa2n"]


def clock_source(corner, phase):
    high, low = CLOCK_COMMON_MODE * corner.vdd + CLOCK_AMPLITUDE, CLOCK_COMMON_MODE * corner.vdd - CLOCK_AMPLITUDE
    delay = (phase % CLOCK_PERIOD) + CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return [
        f"vclockp sckp 0 PULSE({low:g} {high:g} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:.6g} {CLOCK_PERIOD:g})",
        f"vclockn sckn 0 PULSE({high:g} {low:g} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:.6g} {CLOCK_PERIOD:g})",
        "rclockp sckp clkinp 50",
        "rclockn sckn clkinn 50",
    ]


def differential(data, positive, negative):
    return data[positive] - data[negative]


def read(corner, data_name, probes):
    time, vectors = waveform.read_wrdata(corner.folder / f"{data_name}.dat", list(probes) + ["ivdd", "ivddl"])
    return time, vectors


# preparation: pulse response, sampling phase and tap code

PREP_PROBES = ["v(xrx.sep)", "v(xrx.sen)", "v(xrx.ck5p)", "v(xrx.ck5n)", "v(xrx.qop)", "v(xrx.qon)"]


def pulse_response(corner, boost):
    """Cursors of a single-bit pulse at the even latch input, and the even latch's clock edges."""
    bits = np.zeros(PULSE_BITS, dtype=np.uint8)
    bits[PULSE_BIT] = 1
    name = f"pulse{boost}"
    stop = START_DELAY + PULSE_BITS * UI
    deck = lane_deck(corner, f"kakrx pulse response, boost {boost}", Codes(boost=boost), bits, 0.0, stop, PREP_PROBES, name)
    run_spice(deck, corner.folder / f"{name}.log")
    time, data = read(corner, name, PREP_PROBES)
    signal = differential(data, "v(xrx.sep)", "v(xrx.sen)")

    # all-zero level just before the pulse can arrive, and the pulse as a +-1 symbol response
    quiet = (time > START_DELAY + (PULSE_BIT - 4) * UI) & (time < START_DELAY + PULSE_BIT * UI)
    if not quiet.any():
        raise LaneError("no quiet window before the pulse")
    pulse = (signal - signal[quiet].mean()) / 2
    window = time > START_DELAY + PULSE_BIT * UI
    peak = int(np.argmax(np.where(window, pulse, -np.inf)))
    peak_time = time[peak]
    if peak_time + 6 * UI > time[-1]:
        raise LaneError("the pulse peak comes too late for its cursors")
    cursors = measure.sample(time, pulse, peak_time + UI * np.arange(-2, 6))
    edges = waveform.crossings(time, differential(data, "v(xrx.ck5p)", "v(xrx.ck5n)"), 0.0, -1)
    if len(edges) < 4:
        raise LaneError("the even latch clock does not toggle in the pulse run")
    return {
        "peak_time": peak_time, "cursors": cursors, "edge": float(edges[-1] % CLOCK_PERIOD),
        "latency": peak_time - (START_DELAY + PULSE_BIT * UI),
        "latch_high": float(max(data["v(xrx.qop)"][-1], data["v(xrx.qon)"][-1])),
        "latch_low": float(min(data["v(xrx.qop)"][-1], data["v(xrx.qon)"][-1])),
    }


def tap_step(corner, high, low):
    """Tap DAC step at the summer output: two summers at codes 0 and 63, h inputs at the latch levels."""
    lines = [
        "* kakrx tap DAC step",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        f"iiref vddl iref {REFERENCE_CURRENT:g}",
        "xbias iref vbn vdd vddl vss0 bias",
        "vss vss0 0 0",
        "vin in 0 {vdd-0.15}",
        f"vhp hp 0 {high:.6g}",
        f"vhn hn 0 {low:.6g}",
        "vone one 0 {vddl}",
    ]
    for name, code in (("low", 0), ("high", 63)):
        bits = " ".join("one" if (code >> bit) & 1 else "vss0" for bit in reversed(range(6)))
        trim = " ".join("one" if (32 >> bit) & 1 else "vss0" for bit in reversed(range(6)))
        lines.append(f"x{name} in in hp hn {name}p {name}n {bits} {trim} vbn vdd vddl vss0 summer")
        lines.append(f"c{name}p {name}p 0 20f")
        lines.append(f"c{name}n {name}n 0 20f")
    lines += [
        ".tran 1p 2n",
        ".control",
        "set num_threads=1",
        "run",
        "let step = ((v(lowp)-v(lown)) - (v(highp)-v(highn)))/63",
        "print step[length(step)-1]",
        "quit",
        ".endc",
        ".end",
    ]
    deck = corner.folder / "tap_step.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = run_spice(deck, corner.folder / "tap_step.log")
    found = re.findall(r"step\[[^\]]*\]\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise LaneError("the tap step deck printed no step")
    step = float(found[0])
    if not 0.5e-3 < step < 10e-3:
        raise LaneError(f"tap step {step * 1e3:.3f} mV is outside any plausible range")
    return step


# calibration: the slicer bench's own search, run here without mismatch

def calibrate(corner):
    """Trim codes (even, odd, error) from the slicer bench's search at this corner, without its flip points."""
    deck = corner.folder / "slicer_search.sp"
    deck.write_text("\n".join([
        "* kakrx slicer calibration, no mismatch",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "benches" / "slicer_circuit.sp"}"',
        f'.include "{ROOT / "benches" / "slicer_search.sp"}"',
        ".end",
    ]) + "\n")
    output = run_spice(deck, corner.folder / "slicer_search.log")
    printed = re.findall(r"(?m)^\s*code\s*=\s*(\S+)", output)
    if len(printed) != 3 or not all(re.fullmatch(r"\d+(\.0*)?", value) for value in printed):
        raise LaneError(f"the slicer search printed the codes {printed}, not three whole numbers")
    codes = [int(float(value)) for value in printed]
    if any(code in (0, 63) for code in codes):
        raise LaneError(f"calibration failed: a search ended at an end code {codes}")
    return codes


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


def even_samples(time, data, start, prep):
    """Even latch input at its sampling instants, with the sent bit each instant carries."""
    edges = waveform.crossings(time, differential(data, node("ck5p"), node("ck5n")), 0.0, -1)
    edges = edges[(edges > start) & (edges < time[-1] - UI)]
    values = measure.sample(time, differential(data, node("sep"), node("sen")), edges)
    index = np.rint((edges - START_DELAY - prep["latency"]) / UI).astype(int)
    return edges, values, index


def prepare(corner):
    """Codes and bench clock phase at this corner, before the lane run."""
    prep = pulse_response(corner, BOOST)
    h0, h1 = prep["cursors"][2], prep["cursors"][3]

    # tap code from h1 over the DAC step, level code from the main cursor
    step = tap_step(corner, prep["latch_high"], prep["latch_low"])
    tap = int(np.clip(np.rint(h1 / step), 0, 63))
    level = int(np.clip(np.rint(h0 / LEVEL_STEP), 1, 62))
    trims = calibrate(corner)
    codes = Codes(boost=BOOST, tap=tap, trim_even=trims[0], trim_odd=trims[1], trim_error=trims[2], level=level)

    # even latch samples at the pulse peak; the clock source moves by the difference
    phase = (prep["peak_time"] - prep["edge"]) % CLOCK_PERIOD
    return prep, codes, step, phase


def run_lane(corner, codes, phase):
    """The whole lane deck; returns its CPU seconds."""
    victim = line_bits("victim", LANE_BITS)
    stop = START_DELAY + LANE_BITS * UI
    deck = lane_deck(corner, f"kakrx lane at {corner.name}", codes, victim, phase, stop, LANE_PROBES, "lane")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_spice(deck, corner.folder / "lane.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def analyse(corner, prep, codes):
    """Figures of the lane run: bit errors, eye, error sample, windows, energy."""
    victim = line_bits("victim", LANE_BITS)
    time, data = read(corner, "lane", LANE_PROBES)
    outputs = {name: data[f"v({name})"] for name in OUTPUTS}
    instants, bits, early, late = sampling.word_samples(time, outputs, data["v(clk1g25)"], corner.vddl / 2, WORD, SETTLE)
    groups = [bits[f"d{index}"] for index in range(8)]
    sent = line_bits("victim", LANE_BITS + 200)
    expected = int(np.rint((instants[0] - START_DELAY - prep["latency"]) / UI)) - 8
    comparison = measure.compare_rotations(sent, groups, range(-expected - 24, -expected + 25), period=PRBS7_PERIOD)

    edges, values, index = even_samples(time, data, SETTLE, prep)
    keep = (index >= 0) & (index < LANE_BITS)
    eye = measure.eye_height(values[keep], victim[index[keep]])
    expected_error = (values[keep] > codes.level * LEVEL_STEP).astype(np.uint8)
    placement = sampling.place_error_samples(bits["err"], expected_error, 3)

    margins = window_margins(time, data, SETTLE)
    steady = time > SETTLE
    power = corner.vdd * data["ivdd"][steady].mean() + corner.vddl * data["ivddl"][steady].mean()
    figures = {
        "rotation": comparison.rotation, "errors": comparison.errors, "bits": comparison.bits,
        "eye_schematic_mv": round(eye * 1e3, 2),
        "error_position": placement.offset, "error_mismatches": placement.mismatches,
        "error_compared": placement.compared,
    }
    for name, margin in margins.items():
        figures[f"setup_{name}_ps"] = round(margin.setup * 1e12, 1)
        figures[f"hold_{name}_ps"] = round(margin.hold * 1e12, 1)
    figures["skew_early_ps"] = round(early * 1e12, 1)
    figures["skew_late_ps"] = round(late * 1e12, 1)
    # The specification's energy counts the capture stage, which is not built, so the lane
    # prints the analog share under its own name and the row stays open.
    figures["energy_analog_pj"] = round(measure.energy_pj(power, BIT_RATE), 3)
    return figures


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    prep, codes, step, phase = prepare(corner)
    cpu = run_lane(corner, codes, phase)
    figures = analyse(corner, prep, codes)

    settings = {
        "boost": codes.boost, "tap_code": codes.tap, "level_code": codes.level, "trim_even": codes.trim_even,
        "trim_odd": codes.trim_odd, "trim_error": codes.trim_error,
        "main_cursor_mv": round(prep["cursors"][2] * 1e3, 2), "h1_mv": round(prep["cursors"][3] * 1e3, 2),
        "tap_step_mv": round(step * 1e3, 3), "clock_phase_ps": round(phase * 1e12, 1),
    }
    for name, value in (settings | figures).items():
        print(f"{name} = {value}")
    print(f"cpu_s_per_bit = {cpu / LANE_BITS:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
