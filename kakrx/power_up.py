"""Power-up figures of the slice: the worst terminal difference of any sg13_lv device, vbn settling,
and the worst npn13G2 Vce with the count of ngspice's safe-operating-area warnings.

Reads the power-up deck's expanded listing (power_up.lst), its transient (power_up.raw), its four
DC sweeps of vdd (power_up_dc_*.raw) and its ngspice log (run.log) from $SIGNOFF_DIR, or from the
folder given on the command line.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kakrx import soa

LISTING = "power_up.lst"
RAW = "power_up.raw"
RUN_LOG = "run.log"
SWEEP_MARK = "power_up: DC sweeps of vdd follow"
SLICE = "xrx"
VBN = "xrx.vbn"
PIN = "iref"
SETTLE_TOLERANCE = 0.01
FINAL_WINDOW = 1e-9
TERMINALS = ("d", "g", "s", "b")

# supply order and reference, as Block interfaces, section Bias, states them
LV_LIMIT = 1.32
ORDER_VDD = 1.5
REFERENCE_COMPLIANCE = 0.3
SWEEP_START = 1.0
SWEEP_STEP = 0.025
DC_SCALE = "v(v-sweep)"

# an expanded device line: "  285 : n.xrx.xbias.xmref.nsg13_lv_nmos d g s b xrx.xbias.xmref:sg13g2_lv_nmos_psp w=..."
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)(.*)$")
LV_MODEL = re.compile(r":sg13g2_lv_[np]mos_psp\w*$")
TRAN_LINE = re.compile(r"^\s*\d+\s*:\s*\.tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PowerUpError(RuntimeError):
    """A power-up figure could not be measured."""


@dataclass
class Device:
    name: str
    nodes: tuple


@dataclass
class Worst:
    volts: float
    device: str
    pair: tuple
    at: float


@dataclass(frozen=True)
class Sweep:
    name: str
    temperature: int
    reference: bool

    @property
    def raw(self):
        return f"power_up_{self.name}.raw"


SWEEPS = (
    Sweep("dc_m40_iref", -40, True),
    Sweep("dc_m40_no_iref", -40, False),
    Sweep("dc_125_iref", 125, True),
    Sweep("dc_125_no_iref", 125, False),
)


@dataclass
class SweepResult:
    sweep: Sweep
    worst: Worst
    first_over: float
    applied: Worst
    pin_low: float


def lv_devices(listing, prefix=SLICE):
    """sg13_lv devices under the instance prefix, from an ngspice 'listing e' text."""
    found = []
    for number, line in enumerate(listing.splitlines(), start=1):
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        if len(fields) < 5:
            raise PowerUpError(f"listing line {number}: device {match.group(1)} has fewer than four nodes and a model")
        if not LV_MODEL.search(fields[4]):
            continue
        name = match.group(1)[2:].rsplit(".", 1)[0]
        if name == prefix or name.startswith(prefix + "."):
            found.append(Device(name, tuple(node.lower() for node in fields[:4])))
    if not found:
        raise PowerUpError(f"the listing holds no sg13_lv device under {prefix}")
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise PowerUpError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tran_stop(listing):
    """Stop time of the transient, from the .tran line of the listing."""
    found = TRAN_LINE.findall(listing)
    if len(found) != 1:
        raise PowerUpError(f"the listing holds {len(found)} .tran lines where one was expected")
    return spice_number(found[0][1])


def read_raw(path, scale="time"):
    """Scale (time, or the swept source of a DC plot) and node voltages of an ngspice binary raw file."""
    path = Path(path)
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise PowerUpError(f"{path}: no binary section (only binary raw files are read)")
    header = content[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise PowerUpError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "real" not in fields.get("Flags", ""):
        raise PowerUpError(f"{path}: not a real-valued plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PowerUpError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or count < 2:
        raise PowerUpError(f"{path}: the header lists {len(names)} variables against a count of {count}")
    if names[0] != scale:
        raise PowerUpError(f"{path}: the plot runs over {names[0]} where {scale} was expected")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PowerUpError(f"{path}: {len(body)} data bytes where {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise PowerUpError(f"{path}: non-finite value")
    axis = data[:, 0]
    if points < 2 or np.any(np.diff(axis) <= 0):
        raise PowerUpError(f"{path}: {scale} does not rise")

    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = data[:, index]
    return axis, voltages


def terminal_spreads(devices, points, voltages):
    """Largest voltage between two terminals of each device at each point, and which terminals."""
    ground = np.zeros(points)
    spreads, highs, lows = [], [], []
    for device in devices:
        missing = [node for node in device.nodes if node != "0" and node not in voltages]
        if missing:
            raise PowerUpError(f"no voltage saved for node {missing[0]} of {device.name}")
        waves = np.array([ground if node == "0" else voltages[node] for node in device.nodes])
        spreads.append(waves.max(axis=0) - waves.min(axis=0))
        highs.append(np.argmax(waves, axis=0))
        lows.append(np.argmin(waves, axis=0))
    if not spreads:
        raise PowerUpError("no device to measure")
    return np.array(spreads), np.array(highs), np.array(lows)


def worst_terminal(devices, axis, voltages, keep=None):
    """Largest voltage between any two terminals of any device, over the points that keep selects."""
    spread, high, low = terminal_spreads(devices, len(axis), voltages)
    if keep is not None:
        if not np.any(keep):
            raise PowerUpError("no point left to judge")
        spread = np.where(keep, spread, -np.inf)
    device, index = np.unravel_index(int(np.argmax(spread)), spread.shape)
    pair = (TERMINALS[high[device, index]], TERMINALS[low[device, index]])
    return Worst(float(spread[device, index]), devices[device].name, pair, float(axis[index]))


def first_over(devices, axis, voltages, limit=LV_LIMIT):
    """First point at which any device has more than limit between two terminals, or None."""
    spread, _, _ = terminal_spreads(devices, len(axis), voltages)
    over = np.flatnonzero(np.any(spread > limit, axis=0))
    return float(axis[over[0]]) if len(over) else None


def settle_time(time, wave, tolerance=SETTLE_TOLERANCE, window=FINAL_WINDOW):
    """Time after which the wave stays within tolerance of its mean over the last window."""
    if time[-1] - time[0] <= 2 * window:
        raise PowerUpError("the run is too short to judge settling")
    tail = time >= time[-1] - window
    final = float(np.mean(wave[tail]))
    band = abs(final) * tolerance
    if band == 0:
        raise PowerUpError("the settled value is zero")
    error = np.abs(wave - final)
    if np.any(error[tail] > band):
        raise PowerUpError(f"not settled within {tolerance:.0%} over the last {window * 1e9:g} ns")
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return float(time[0]), final
    last = int(outside[-1])

    # crossing into the band between the last sample outside and the next one
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last])), final


def compliance_from(vdd, pin, compliance=REFERENCE_COMPLIANCE):
    """Lowest vdd from which the reference's pin stays at or above its compliance, or None."""
    below = np.flatnonzero(pin < compliance)
    if len(below) == 0:
        return float(vdd[0])
    if below[-1] == len(vdd) - 1:
        return None
    return float(vdd[below[-1] + 1])


def read_sweep(folder, sweep, vdd_final):
    """vdd and node voltages of one DC sweep, checked to run from SWEEP_START to the corner's vdd."""
    path = Path(folder) / sweep.raw
    if not path.is_file():
        raise PowerUpError(f"{path} is missing")
    vdd, voltages = read_raw(path, scale=DC_SCALE)
    if "vdd" not in voltages or not np.allclose(voltages["vdd"], vdd, rtol=0, atol=1e-9):
        raise PowerUpError(f"{path}: the sweep does not move vdd")
    if vdd[0] > SWEEP_START + 1e-6 or vdd[-1] < vdd_final - 1e-6:
        raise PowerUpError(f"{path}: vdd runs from {vdd[0]:.3f} V to {vdd[-1]:.3f} V, "
                           f"not from {SWEEP_START:g} V to {vdd_final:.3f} V")
    if np.max(np.diff(vdd)) > SWEEP_STEP + 1e-9:
        raise PowerUpError(f"{path}: steps of vdd over {SWEEP_STEP * 1e3:g} mV")
    if sweep.reference and PIN not in voltages:
        raise PowerUpError(f"{path}: no voltage saved for {PIN}")
    return vdd, voltages


def judge_sweeps(folder, devices, vdd_final):
    """Each sweep's worst and first difference over the limit, and the part of it that applies.

    A sweep with the reference applies whole. A sweep without it applies up to the vdd by which
    the supply order has the reference at value (ORDER_VDD), or further while the sweep with the
    reference at the same temperature still has its pin below the compliance.
    """
    read = {sweep: read_sweep(folder, sweep, vdd_final) for sweep in SWEEPS}
    due, pin_low = {}, {}
    for sweep, (vdd, voltages) in read.items():
        if sweep.reference:
            holds = compliance_from(vdd, voltages[PIN])
            due[sweep.temperature] = np.inf if holds is None else max(ORDER_VDD, holds)
            due_part = vdd >= ORDER_VDD - 1e-9
            if not np.any(due_part):
                raise PowerUpError(f"{sweep.raw}: vdd never reaches {ORDER_VDD:g} V")
            pin_low[sweep] = float(np.min(voltages[PIN][due_part]))

    results = []
    for sweep, (vdd, voltages) in read.items():
        worst = worst_terminal(devices, vdd, voltages)
        if sweep.reference:
            applied = worst
        else:
            applied = worst_terminal(devices, vdd, voltages, keep=vdd <= due[sweep.temperature] + 1e-9)
        over = first_over(devices, vdd, voltages)
        results.append(SweepResult(sweep, worst, over, applied, pin_low.get(sweep)))
    return results


@dataclass
class PowerUp:
    devices: list
    ramp: Worst
    settle: float
    final: float
    sweeps: list

    @property
    def worst(self):
        return max([self.ramp] + [result.applied for result in self.sweeps], key=lambda worst: worst.volts)


def measure(folder):
    folder = Path(folder)
    for name in (LISTING, RAW):
        if not (folder / name).is_file():
            raise PowerUpError(f"{folder / name} is missing")
    listing = (folder / LISTING).read_text(errors="replace")
    devices = lv_devices(listing)
    stop = tran_stop(listing)
    time, voltages = read_raw(folder / RAW)

    # ngspice writes what it has when a run aborts
    if time[-1] < stop * (1 - 1e-6):
        raise PowerUpError(f"the run ends at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    for node in (VBN, "vdd"):
        if node not in voltages:
            raise PowerUpError(f"no voltage saved for {node}")
    ramp = worst_terminal(devices, time, voltages)
    settle, final = settle_time(time, voltages[VBN])
    sweeps = judge_sweeps(folder, devices, float(voltages["vdd"][-1]))
    return PowerUp(devices, ramp, settle, final, sweeps)


def describe(worst, unit):
    where = f"{worst.at * 1e9:.3f} ns" if unit == "ns" else f"vdd = {worst.at:.3f} V"
    return f"{worst.volts:.4f} V on {worst.device}, {worst.pair[0]} to {worst.pair[1]}, at {where}"


def safe_operating_area(folder):
    """|Vce| peak of every npn13G2 over the run, and the safe-operating-area warning lines of its log."""
    folder = Path(folder)
    for name in (LISTING, RAW, RUN_LOG):
        if not (folder / name).is_file():
            raise PowerUpError(f"{folder / name} is missing")
    devices = soa.npn_devices((folder / LISTING).read_text(errors="replace"))
    time, voltages = read_raw(folder / RAW)
    log = transient_log((folder / RUN_LOG).read_text(errors="replace"))
    return soa.vce_peaks(devices, time, voltages), soa.warnings(log)


def transient_log(log):
    """The part of the deck's log before its DC sweeps, whose warnings belong to no transient."""
    lines = log.splitlines()
    marks = [number for number, line in enumerate(lines) if line.strip() == SWEEP_MARK]
    if len(marks) != 1:
        raise PowerUpError(f"the log holds {len(marks)} lines {SWEEP_MARK!r} where one was expected")
    return "\n".join(lines[:marks[0]])


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: python -m kakrx.power_up [FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set and no folder was given")
    try:
        result = measure(folder)
        peaks, warning_lines = safe_operating_area(folder)
    except (PowerUpError, soa.SoaError, OSError) as error:
        sys.exit(f"power_up: {error}")
    print(f"# {len(result.devices)} sg13_lv devices; ramp: {describe(result.ramp, 'ns')}; "
          f"vbn settles to {result.final:.4f} V")
    limits = []
    for sweep in result.sweeps:
        if sweep.first_over is None:
            over = f"none above {LV_LIMIT:g} V"
        else:
            over = f"first above {LV_LIMIT:g} V at vdd = {sweep.first_over:.3f} V"
        print(f"# {sweep.sweep.name}: {describe(sweep.worst, 'v')}; {over}; "
              f"applies as {describe(sweep.applied, 'v')}")
        if not sweep.sweep.reference and sweep.first_over is not None:
            limits.append(sweep.first_over)
    print(f"worst_lv_v = {result.worst.volts:.4f}")
    print(f"ramp_lv_v = {result.ramp.volts:.4f}")
    for sweep in result.sweeps:
        print(f"{sweep.sweep.name}_lv_v = {sweep.worst.volts:.4f}")
    if limits:
        print(f"no_iref_limit_vdd_v = {min(limits):.3f}")
    else:
        print(f"# without the reference no sg13_lv device passes {LV_LIMIT:g} V")
    print(f"iref_pin_v = {min(sweep.pin_low for sweep in result.sweeps if sweep.sweep.reference):.4f}")
    print(f"vbn_settle_ns = {result.settle * 1e9:.3f}")
    print("\n".join(soa.report(peaks, warning_lines)))


if __name__ == "__main__":
    main()
