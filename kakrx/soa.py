"""Safe operating area of npn13G2: the worst collector-emitter voltage over a run, and ngspice's warning lines."""

import re
from dataclasses import dataclass

import numpy as np

# The kit's npn13G2 flags vce_max = 1.6 V. npn13G2V has a model of its own (vce_max = 2.2 V).
NPN_MODEL = re.compile(r":npn13g2_nx_vbic$")
VCE_MAX = 1.6

# an expanded device line: "  1474 : q.xrx.xctle.xq1a.qnpn13g2 c b e s t xrx.xctle.xq1a:npn13g2_nx_vbic dtemp=..."
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(q\.\S+)(.*)$")

# "Instance: q.xq.qnpn13g2 Model: xq:npn13g2_nx_vbic Time: 0 |Vce|=2 has exceeded Vce_max=1.6"
WARNING_LINE = re.compile(r"^Instance: (\S+) Model: (\S+) Time: (\S+) \|(\w+)\|=(\S+) has exceeded (\w+)=(\S+)\s*$")
WARNING_MARK = re.compile(r"^Instance:|has exceeded")


class SoaError(RuntimeError):
    """A safe-operating-area figure could not be measured."""


@dataclass
class Npn:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass
class Peak:
    volts: float
    device: str
    time: float


@dataclass
class Warning:
    instance: str
    model: str
    time: float
    quantity: str
    volts: float
    limit: float


def npn_devices(listing):
    """npn13G2 instances of an ngspice 'listing e' text, named as in the deck (xrx.xctle.xq1a)."""
    found = []
    for number, line in enumerate(listing.splitlines(), start=1):
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        fields = match.group(2).split()

        # the model is the last field ahead of the first parameter
        first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        if first < 4:
            raise SoaError(f"listing line {number}: device {match.group(1)} has fewer than three nodes and a model")
        if not NPN_MODEL.search(fields[first - 1]):
            continue
        name = match.group(1)[2:].rsplit(".", 1)[0]
        found.append(Npn(name, *(node.lower() for node in fields[:3])))
    if not found:
        raise SoaError("the listing holds no npn13G2")
    return found


def nodes(devices):
    """Collector and emitter nodes of the devices, ground left out, in a fixed order."""
    return sorted({node for device in devices for node in (device.collector, device.emitter) if node != "0"})


def vce_peaks(devices, time, voltages):
    """Largest |Vce| of every device over the run, with its time."""
    ground = np.zeros_like(time)
    peaks = []
    for device in devices:
        waves = []
        for node in (device.collector, device.emitter):
            if node == "0":
                waves.append(ground)
            elif node in voltages:
                waves.append(np.asarray(voltages[node], dtype=float))
            else:
                raise SoaError(f"no voltage saved for node {node} of {device.name}")
            if waves[-1].shape != time.shape or not np.all(np.isfinite(waves[-1])):
                raise SoaError(f"the wave of node {node} of {device.name} does not match the time axis")
        vce = np.abs(waves[0] - waves[1])
        index = int(np.argmax(vce))
        peaks.append(Peak(float(vce[index]), device.name, float(time[index])))
    if not peaks:
        raise SoaError("no device to measure")
    return peaks


def worst_vce(devices, time, voltages):
    return max(vce_peaks(devices, time, voltages), key=lambda peak: peak.volts)


def cell_peaks(peaks, depth=2):
    """Worst peak in each cell instance (xrx.xctle), highest first."""
    cells = {}
    for peak in peaks:
        cell = ".".join(peak.device.split(".")[:depth])
        if cell not in cells or peak.volts > cells[cell].volts:
            cells[cell] = peak
    return sorted(cells.values(), key=lambda peak: -peak.volts)


def warnings(log):
    """Every safe-operating-area warning line of an ngspice log; a garbled one fails."""
    found = []
    for number, line in enumerate(log.splitlines(), start=1):
        if not WARNING_MARK.search(line):
            continue
        match = WARNING_LINE.match(line)
        if not match:
            raise SoaError(f"log line {number} is a safe-operating-area warning that does not parse: {line[:120]!r}")
        instance, model, time, quantity, volts, limit_name, limit = match.groups()
        if limit_name.lower() != f"{quantity.lower()}_max":
            raise SoaError(f"log line {number} compares |{quantity}| with {limit_name}")
        try:
            found.append(Warning(instance, model, float(time), quantity, float(volts), float(limit)))
        except ValueError:
            raise SoaError(f"log line {number} holds a value that is not a number: {line[:120]!r}") from None
    return found


def report(peaks, warning_lines, shown=6):
    """Figure and comment lines: worst Vce, the warning count, and the worst cells."""
    worst = max(peaks, key=lambda peak: peak.volts)
    lines = [f"# worst npn13G2 Vce {worst.volts:.3f} V on {worst.device} at {worst.time * 1e9:.3f} ns; "
             f"{len(peaks)} devices, {len(warning_lines)} warning lines"]
    for peak in cell_peaks(peaks)[:shown]:
        lines.append(f"#   {peak.device}: {peak.volts:.3f} V at {peak.time * 1e9:.3f} ns")
    lines.append(f"worst_vce_v = {worst.volts:.4f}")
    lines.append(f"soa_warnings = {len(warning_lines)}")
    return lines
