"""Junction rises of every npn13G2 in the slice, from operating points with the kit's self-heating on."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kakrx.crossed import MODELS, PDK_ROOT, ROOT, SPICEINIT, STDCELL_SPICE
from kakrx.lane import reference_source

STDCELLS = STDCELL_SPICE / "sg13g2_stdcell.spice"
CORNERS = ROOT / "signoff/kakrx.corners.toml"
CONFIGURATION = ROOT / "signoff/kakrx.toml"
SLICE = ROOT / "benches/rx_slice.spice"
CELLS = ROOT / "cells"
OUT = ROOT / "build/junction"

# a rise above this goes on the instance line, rounded to DTEMP_STEP
DTEMP_LIMIT = 2.0
DTEMP_STEP = 0.5

# Thermal node and dissipation times rth must agree within this, or the names or the
# model formula below are wrong.
AGREEMENT_K = 0.05
AGREEMENT_SHARE = 0.01

# bench sources as in the lane deck
CENTRE_TAP = 0.636
CLOCK_COMMON_MODE = 0.84
CLOCK_AMPLITUDE = 0.3
SOURCE_RESISTANCE = 50

# The h1 pair dissipates most at the top tap code. Level and trims are the lane's codes at
# slow (its printed level_code, trim_even, trim_odd and trim_error).
TAP = 63
LANE_CODES = {"level": 40, "trim_even": 31, "trim_odd": 31, "trim_error": 32}

SLICE_INSTANCE = "xrx"

# settling run of the selft=0 checks, from the self-heated solution
SETTLE_STEP = 2e-12
SETTLE_TIME = 2e-9

# A node that moves by this much marks a block in the other state. Self-heating alone moved no
# node by more than 13 mV at slow, and a latch that flips moves its nodes by about 270 mV.
STATE_CHANGE = 0.05


class JunctionError(RuntimeError):
    """The rises could not be found."""


# kit models

@dataclass(frozen=True)
class Model:
    device: str
    rth: object


# device name inside the kit's subcircuit, and thermal resistance in K/W from Nx and le as the
# model cards give it with selft=1
KIT_MODELS = {
    "npn13g2": Model("qnpn13g2", lambda nx, le: 3.26e3 * (4 / nx) ** 0.9),
    "npn13g2v": Model("qnpn13g2v", lambda nx, le: 1.55e3 * (2.5 / (le * 1e6)) * (4 / nx) ** 0.88),
}
DEFAULT_LE = {"npn13g2": 0.96e-6, "npn13g2v": 2.5e-6}


# corner header

def corner_header(name, corners_text):
    """The corner's model sections, temperature and supplies, in the form of the sign-off's own header."""
    corners = {corner["name"]: corner for corner in tomllib.loads(corners_text).get("corner", [])}
    if name not in corners:
        raise JunctionError(f"corner {name} is not in the corners file ({', '.join(corners) or 'none'})")
    corner = corners[name]
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise JunctionError(f"corner {name}: no diode section for process {process}")
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {name}"]
    lines += [f".lib {MODELS / library} {section}" for library, section in sections]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.get("params", {}).items()]
    return lines, corner


# cells

@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    nx: float
    le: float
    dtemp: float
    emitter: str = ""

    @property
    def rth(self):
        return KIT_MODELS[self.model].rth(self.nx, self.le)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"^(\w+)=({NUMBER})([munp]?)$", re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def hbt_model(tokens):
    """The model of an HBT instance line (lower case), or None for any other line."""
    names = [token.lower() for token in tokens if token.lower().startswith("npn13g2")]
    if not names:
        return None
    if len(names) > 1 or len(tokens) < 6 or tokens[5].lower() != names[0]:
        raise JunctionError(f"HBT line not understood: {' '.join(tokens)}")
    if names[0] not in KIT_MODELS:
        raise JunctionError(f"no thermal resistance known for {names[0]}")
    return names[0]


def cell_devices(text):
    """Every npn13G2 instance of each subcircuit in text, as {cell: [Device]}."""
    found = {}
    cell = None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            cell = tokens[1].lower()
            found.setdefault(cell, [])
            continue
        if word == ".ends":
            cell = None
            continue
        model = hbt_model(tokens) if word.startswith("x") else None
        if model is None:
            continue
        if cell is None:
            raise JunctionError(f"HBT outside a subcircuit: {line}")
        following = lines[number + 1].lstrip() if number + 1 < len(lines) else ""
        if following.startswith("+"):
            raise JunctionError(f"HBT line continued on the next line: {line}")
        parameters = {}
        for token in tokens[6:]:
            match = PARAMETER.match(token)
            if not match:
                raise JunctionError(f"HBT parameter not understood: {token} in {line}")
            parameters[match.group(1).lower()] = float(match.group(2)) * SCALE[match.group(3).lower()]
        unknown = set(parameters) - {"nx", "selft", "dtemp", "le"}
        if unknown:
            raise JunctionError(f"HBT parameter {', '.join(sorted(unknown))} not understood in {line}")
        found[cell].append(Device(cell, tokens[0].lower(), model, parameters.get("nx", 1.0),
                                  parameters.get("le", DEFAULT_LE[model]), parameters.get("dtemp", 0.0),
                                  tokens[3].lower()))
    return found


def heated(text, selft, dtemps=None):
    """Cell text with selft set on every HBT line, and dtemp from dtemps ({(cell, device): K}) or none.

    A line's own dtemp is always taken off, because a deck with selft=1 would count the rise twice.
    """
    dtemps = dtemps or {}
    cell = None
    out = []
    for line in text.splitlines():
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            cell = tokens[1].lower()
        elif word == ".ends":
            cell = None
        if word.startswith("x") and hbt_model(tokens):
            kept = [token for token in tokens if not re.match(r"(?i)^(selft|dtemp)=", token)]
            kept.append(f"selft={selft}")
            rise = dtemps.get((cell, word))
            if rise:
                kept.append(f"dtemp={rise:g}")
            line = " ".join(kept)
        out.append(line)
    return "\n".join(out) + "\n"


# slice

def slice_instances(text):
    """(instance, cell) of every subcircuit instance in the rx_slice subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    inside = False
    found = []
    for line in joined.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1].lower() == "rx_slice"
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            found.append((word, names[-1].lower()))
    if not found:
        raise JunctionError("no instance found in rx_slice")
    return found


@dataclass(frozen=True)
class Placed:
    path: str
    instance: str
    device: Device

    @property
    def thermal_node(self):
        return f"{self.path}.t"

    @property
    def power_vector(self):
        return f"@q.{self.path}.{KIT_MODELS[self.device.model].device}[p]"


def placed_devices(instances, devices):
    placed = []
    for instance, cell in instances:
        if cell not in devices:
            raise JunctionError(f"cell {cell} of {instance} was not read")
        for device in devices[cell]:
            placed.append(Placed(f"{SLICE_INSTANCE}.{instance}.{device.name}", instance, device))
    return placed


# decks

@dataclass(frozen=True)
class State:
    name: str
    clock: int
    cal_zero: int
    tap: int
    level: int


def states(codes):
    """Operation with each clock polarity at the top tap code, and calibration (tap and level at 0)."""
    return [State("operation", -1, 0, TAP, codes["level"]),
            State("operation, clock inverted", 1, 0, TAP, codes["level"]),
            State("calibration", -1, 1, 0, 0)]


def code_bits(state, codes):
    bits = {f"boost{bit}": 1 for bit in range(3)}
    bits["cal_zero"] = state.cal_zero
    for bus, code in (("tape", state.tap), ("tapo", state.tap), ("trime", codes["trim_even"]),
                      ("trimo", codes["trim_odd"]), ("trimx", codes["trim_error"]), ("level", state.level)):
        if not 0 <= code < 64:
            raise JunctionError(f"code {code} of {bus} is out of range")
        bits |= {f"{bus}{bit}": (code >> bit) & 1 for bit in range(6)}
    return bits


def slice_ports():
    ports = ["boost2", "boost1", "boost0", "cal_zero"]
    for bus in ("tape", "tapo", "trime", "trimo", "trimx", "level"):
        ports += [f"{bus}{bit}" for bit in reversed(range(6))]
    return "fvp fvn clkinp clkinn iref d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25 " + " ".join(ports) + " vdd vddl 0"


def deck(title, header, cells, state, codes, placed, vdd, start=None):
    """An operating point of the whole slice with DC bench sources, printing every node and HBT power.

    With start ({node: volts}) the deck holds every node there for its operating point instead,
    then lets the slice settle for SETTLE_TIME and prints the last point. A stable latch or
    divider keeps the state it had in start, where a fresh operating point may land in either
    state, or on the balanced point between them after gmin stepping.
    """
    clock = state.clock * CLOCK_AMPLITUDE
    lines = [f"* {title}", *header, f'.include "{cells}"', f'.include "{SLICE}"', f'.include "{STDCELLS}"', "",
             "* supplies and reference",
             "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", reference_source(), "",
             "* channel far end at the centre tap's common mode, no differential",
             f"vfarp sfarp 0 {CENTRE_TAP * vdd:g}", f"vfarn sfarn 0 {CENTRE_TAP * vdd:g}",
             f"rfarp sfarp fvp {SOURCE_RESISTANCE}", f"rfarn sfarn fvn {SOURCE_RESISTANCE}", "",
             "* bench clock held in one state",
             f"vclockp sckp 0 {CLOCK_COMMON_MODE * vdd + clock:g}", f"vclockn sckn 0 {CLOCK_COMMON_MODE * vdd - clock:g}",
             f"rclockp sckp clkinp {SOURCE_RESISTANCE}", f"rclockn sckn clkinn {SOURCE_RESISTANCE}", "",
             "* codes"]
    lines += [f"vcode{name} {name} 0 {'{vddl}' if bit else '0'}" for name, bit in code_bits(state, codes).items()]
    lines += ["", f"{SLICE_INSTANCE} {slice_ports()} rx_slice", ""]
    if start:
        lines += [f".ic v({node})={volts:.7g}" for node, volts in sorted(start.items())]
        lines += ["", ".control", "set num_threads=1", f"tran {SETTLE_STEP:g} {SETTLE_TIME:g}", "let last = length(time) - 1",
                  "echo junction-begin"]
        lines += [f"print {node}[last]" for node in sorted(start)]
    else:
        lines += [".control", "set num_threads=1", "op", "echo junction-begin", "print all"]
    lines += [f"print {device.power_vector}" for device in placed]
    lines += ["echo junction-end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# printout

PRINTED = re.compile(r"^(\S+) = (\S+)$")
# Dynamic gmin stepping may fail on the way to an operating point that true gmin stepping then
# finds, so only an abort counts.
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|no such vector|unable to open|"
                      r"iteration limit reached")


def read_printout(output):
    """{name: value} from the lines between the deck's markers; every line there must be 'name = number'."""
    failure = FAILURES.search(output)
    if failure:
        raise JunctionError(f"ngspice reported '{failure.group(0).strip()}'")
    if output.count("junction-begin") != 1 or output.count("junction-end") != 1:
        raise JunctionError("the printout's markers are missing or repeated")
    body = output[output.index("junction-begin") + len("junction-begin"):output.index("junction-end")]
    values = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise JunctionError(f"printed line not understood: {line.strip()}")
        name, text = match.group(1).lower().removesuffix("[last]"), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise JunctionError(f"printed value not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise JunctionError(f"printed value not finite: {line.strip()}")
        if name in values:
            raise JunctionError(f"{name} printed twice")
        values[name] = value
    if not values:
        raise JunctionError("nothing printed between the markers")
    return values


@dataclass
class Rise:
    kelvin: float
    power: float
    from_power: float


def device_rises(values, placed):
    """{path: Rise} from the thermal nodes, checked against dissipation times rth."""
    rises = {}
    for device in placed:
        for name in (device.thermal_node, device.power_vector):
            if name not in values:
                raise JunctionError(f"{name} was not printed")
        kelvin = values[device.thermal_node]
        power = values[device.power_vector]
        from_power = power * device.device.rth
        if abs(kelvin - from_power) > AGREEMENT_K + AGREEMENT_SHARE * abs(from_power):
            raise JunctionError(f"{device.path}: thermal node {kelvin:.3f} K against {from_power:.3f} K from "
                                f"{power * 1e3:.4f} mW times {device.device.rth:.0f} K/W")
        rises[device.path] = Rise(kelvin, power, from_power)
    return rises


def node_voltages(values):
    """Node voltages only: no branch currents, device values, internal device nodes or thermal nodes."""
    return {name: value for name, value in values.items()
            if "#" not in name and not name.startswith("@") and not name.endswith(".t")}


def block(node):
    """The slice instance that a node belongs to, or the node itself for a net of the slice or the bench."""
    parts = node.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else node


def largest_difference(first, second):
    """Largest node difference between two sets of node voltages, block by block.

    Returns (node, volts, blocks left out). A block in which some node moved by STATE_CHANGE or
    more has a latch or divider in the other state, and is left out of the largest difference.
    """
    shared = sorted(set(first) & set(second))
    if not shared:
        raise JunctionError("the two operating points share no node")
    worst = {}
    for node in shared:
        difference = first[node] - second[node]
        name = block(node)
        if name not in worst or abs(difference) > abs(worst[name][1]):
            worst[name] = (node, difference)
    changed = sorted(name for name, (_, volts) in worst.items() if abs(volts) >= STATE_CHANGE)
    kept = [found for name, found in worst.items() if name not in changed]
    if not kept:
        raise JunctionError("every block changed state")
    node, volts = max(kept, key=lambda found: abs(found[1]))
    return node, volts, changed


# summary

@dataclass
class Hottest:
    cell: str
    device: str
    kelvin: float = -math.inf
    where: str = ""
    uses: dict = field(default_factory=dict)

    def take(self, kelvin, instance, state):
        self.uses[(instance, state)] = kelvin
        if kelvin > self.kelvin:
            self.kelvin, self.where = kelvin, f"{instance}, {state}"

    @property
    def coolest(self):
        return min(self.uses.values())


def hottest_by_cell(placed, rises_by_state):
    """{(cell, device): Hottest}, the largest rise of each cell device over every use and state."""
    table = {}
    for state, rises in rises_by_state.items():
        for device in placed:
            key = (device.device.cell, device.device.name)
            table.setdefault(key, Hottest(*key)).take(rises[device.path].kelvin, device.instance, state)
    return table


def dtemp(kelvin):
    """The dtemp for a rise, to the nearest DTEMP_STEP, or None at DTEMP_LIMIT and below."""
    if not math.isfinite(kelvin):
        raise JunctionError(f"rise {kelvin} is not a number")
    if kelvin <= DTEMP_LIMIT:
        return None
    return math.floor(kelvin / DTEMP_STEP + 0.5) * DTEMP_STEP


def proposed_dtemps(table, devices):
    """{(cell, device): dtemp or None} from the largest rises.

    Devices of one cell that share an emitter node, model and Nx switch one tail current between
    them, so each carries the current part of the time in operation, and they take the largest
    rise among them. A dtemp that differed across a matched pair would act as an offset of about
    0.9 mV per kelvin (Vbe at 0.5 mA and 125 C).
    """
    groups = {}
    for cell, cell_list in devices.items():
        for device in cell_list:
            if (cell, device.name) in table:
                groups.setdefault((cell, device.emitter, device.model, device.nx), []).append(device.name)
    proposed = {}
    for (cell, *_), names in groups.items():
        kelvin = max(table[(cell, name)].kelvin for name in names)
        proposed |= {(cell, name): dtemp(kelvin) for name in names}
    return proposed


def listing(table, devices):
    """Markdown table of every cell device: largest rise, where, smallest use, dtemp, and what the cell carries."""
    proposed = proposed_dtemps(table, devices)
    lines = ["| Cell | Instance | Model | Nx | Largest rise | Where | Smallest use | dtemp | In the cell |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell, cell_list in devices.items():
        for device in cell_list:
            entry = table.get((cell, device.name))
            if entry is None:
                continue
            value = proposed[(cell, device.name)]
            lines.append(f"| {cell} | {device.name} | {device.model} | {device.nx:g} | {entry.kelvin:.2f} K | "
                         f"{entry.where} | {entry.coolest:.2f} K | {'none' if value is None else f'{value:g} K'} | "
                         f"{f'{device.dtemp:g} K' if device.dtemp else 'none'} |")
    return lines


def differing(table, devices):
    """Cell lines whose dtemp is not the one the rises give."""
    proposed = proposed_dtemps(table, devices)
    found = []
    for cell, cell_list in devices.items():
        for device in cell_list:
            if (cell, device.name) not in proposed:
                continue
            value = proposed[(cell, device.name)] or 0.0
            if abs(value - device.dtemp) > 1e-9:
                found.append(f"{cell} {device.name}: dtemp {device.dtemp:g} in the cell, {value:g} from the rises")
    return found


# runs

def library_cells(configuration_text):
    cells = tomllib.loads(configuration_text).get("library", {}).get("cells", [])
    if not cells:
        raise JunctionError("the configuration lists no cells")
    return cells


def run_ngspice(folder, name, text):
    """Write and run one deck; returns its output and CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise JunctionError(f"ngspice exit {done.returncode} on {path}")
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="slow", help="a corner of the locked corners file")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    for needed in (SPICEINIT, STDCELLS, CORNERS, CONFIGURATION, SLICE):
        if not needed.exists():
            raise JunctionError(f"{needed} is missing")
    if not shutil.which("ngspice"):
        raise JunctionError("ngspice is not installed")
    header, corner = corner_header(arguments.corner, CORNERS.read_text())
    folder = (arguments.out / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    # cells as committed, and with the kit's self-heating on
    text = "".join((CELLS / f"{cell}.spice").read_text() + "\n" for cell in library_cells(CONFIGURATION.read_text()))
    devices = cell_devices(text)
    placed = placed_devices(slice_instances(SLICE.read_text()), devices)
    (folder / "cells_selft1.spice").write_text(heated(text, 1))

    # one operating point per state, one ngspice at a time
    cpu = {}
    rises_by_state, values_by_state = {}, {}
    for index, state in enumerate(states(LANE_CODES)):
        name = f"selft1_{index}"
        output, cpu[name] = run_ngspice(folder, name, deck(f"kakrx junction rises at {arguments.corner}, {state.name}",
                                                           header, folder / "cells_selft1.spice", state, LANE_CODES,
                                                           placed, corner["vdd"]))
        values_by_state[state.name] = read_printout(output)
        rises_by_state[state.name] = device_rises(values_by_state[state.name], placed)

    table = hottest_by_cell(placed, rises_by_state)
    proposed = {key: value for key, value in proposed_dtemps(table, devices).items() if value}

    # the first state again with selft=0, with the proposed dtemp and with none
    first = states(LANE_CODES)[0]
    start = node_voltages(values_by_state[first.name])
    compared = {}
    for name, dtemps in (("selft0_dtemp", proposed), ("selft0_none", {})):
        (folder / f"cells_{name}.spice").write_text(heated(text, 0, dtemps))
        output, cpu[name] = run_ngspice(folder, name, deck(f"kakrx junction check at {arguments.corner}, {name}",
                                                           header, folder / f"cells_{name}.spice", first, LANE_CODES,
                                                           placed, corner["vdd"], start))
        compared[name] = largest_difference(node_voltages(read_printout(output)),
                                            node_voltages(values_by_state[first.name]))

    # results
    hottest = max(table.values(), key=lambda entry: entry.kelvin)
    operating = hottest_by_cell(placed, {state: rises for state, rises in rises_by_state.items() if state != "calibration"})
    hottest_operating = max(operating.values(), key=lambda entry: entry.kelvin)
    by_path = [{"path": device.path, "state": state, "rise_k": round(rises[device.path].kelvin, 3),
                "power_mw": round(rises[device.path].power * 1e3, 4), "rise_from_power_k": round(rises[device.path].from_power, 3)}
               for state, rises in rises_by_state.items() for device in placed]
    (folder / "rises.json").write_text(json.dumps(by_path, indent=1) + "\n")
    lines = listing(table, devices)
    (folder / "rises.md").write_text("\n".join(lines) + "\n")

    print(f"corner = {arguments.corner}, {corner['process']} {corner['temp']:g} C {corner['vdd']:g} V")
    print(f"codes = tap {TAP} (calibration 0), level {LANE_CODES['level']} (calibration 0), trims "
          f"{LANE_CODES['trim_even']} {LANE_CODES['trim_odd']} {LANE_CODES['trim_error']}")
    print("\n".join(lines))
    print(f"hottest = {hottest.cell} {hottest.device}, {hottest.kelvin:.2f} K ({hottest.where}), "
          f"junction {corner['temp'] + hottest.kelvin:.1f} C")
    print(f"hottest_in_operation = {hottest_operating.cell} {hottest_operating.device}, {hottest_operating.kelvin:.2f} K "
          f"({hottest_operating.where}), junction {corner['temp'] + hottest_operating.kelvin:.1f} C")
    for name, (node, volts, changed) in compared.items():
        print(f"largest_node_difference_{name}_mv = {volts * 1e3:.2f} ({node})")
        print(f"blocks_in_another_state_{name} = {len(changed)} ({', '.join(changed) or 'none'})")
    for line in differing(table, devices):
        print(f"differs: {line}")
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JunctionError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"junction: {error}", file=sys.stderr)
        sys.exit(1)
