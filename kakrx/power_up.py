"""Power-up figures of the slice: the worst terminal difference of any sg13_lv device, vbn settling,
and the worst npn13G2 Vce with the count of ngspice's safe-operating-area warnings.

Reads the power-up deck's expanded listing (power_up.lst), binary raw file (power_up.raw) and
ngspice log (run.log) from $SIGNOFF_DIR, or from the folder given on the command line.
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
SLICE = "xrx"
VBN = "xrx.vbn"
SETTLE_TOLERANCE = 0.01
FINAL_WINDOW = 1e-9
TERMINALS = ("d", "g", "s", "b")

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
    time: float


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


def read_raw(path):
    """Time and node voltages of an ngspice binary raw file (one real transient plot)."""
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
    if count != len(names) or count < 2 or names[0] != "time":
        raise PowerUpError(f"{path}: the header lists {len(names)} variables against a count of {count}")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PowerUpError(f"{path}: {len(body)} data bytes where {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise PowerUpError(f"{path}: non-finite value")
    time = data[:, 0]
    if points < 2 or np.any(np.diff(time) <= 0):
        raise PowerUpError(f"{path}: time does not rise")

    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = data[:, index]
    return time, voltages


def worst_terminal(devices, time, voltages):
    """Largest voltage between any two terminals of any device, over the whole run."""
    ground = np.zeros_like(time)
    worst = None
    for device in devices:
        missing = [node for node in device.nodes if node != "0" and node not in voltages]
        if missing:
            raise PowerUpError(f"no voltage saved for node {missing[0]} of {device.name}")
        waves = np.array([ground if node == "0" else voltages[node] for node in device.nodes])
        spread = waves.max(axis=0) - waves.min(axis=0)
        index = int(np.argmax(spread))
        if worst is None or spread[index] > worst.volts:
            high, low = int(np.argmax(waves[:, index])), int(np.argmin(waves[:, index]))
            worst = Worst(float(spread[index]), device.name, (TERMINALS[high], TERMINALS[low]), float(time[index]))
    if worst is None:
        raise PowerUpError("no device to measure")
    return worst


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
    if VBN not in voltages:
        raise PowerUpError(f"no voltage saved for {VBN}")
    worst = worst_terminal(devices, time, voltages)
    settle, final = settle_time(time, voltages[VBN])
    return devices, worst, settle, final


def safe_operating_area(folder):
    """|Vce| peak of every npn13G2 over the run, and the safe-operating-area warning lines of its log."""
    folder = Path(folder)
    for name in (LISTING, RAW, RUN_LOG):
        if not (folder / name).is_file():
            raise PowerUpError(f"{folder / name} is missing")
    devices = soa.npn_devices((folder / LISTING).read_text(errors="replace"))
    time, voltages = read_raw(folder / RAW)
    return soa.vce_peaks(devices, time, voltages), soa.warnings((folder / RUN_LOG).read_text(errors="replace"))


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: python -m kakrx.power_up [FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set and no folder was given")
    try:
        devices, worst, settle, final = measure(folder)
        peaks, warning_lines = safe_operating_area(folder)
    except (PowerUpError, soa.SoaError, OSError) as error:
        sys.exit(f"power_up: {error}")
    print(f"# {len(devices)} sg13_lv devices; worst is {worst.device}, {worst.pair[0]} to {worst.pair[1]}, "
          f"at {worst.time * 1e9:.3f} ns; vbn settles to {final:.4f} V")
    print(f"worst_lv_v = {worst.volts:.4f}")
    print(f"vbn_settle_ns = {settle * 1e9:.3f}")
    print("\n".join(soa.report(peaks, warning_lines)))


if __name__ == "__main__":
    main()
