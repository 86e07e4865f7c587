"""Line-card channel: a coupled three-line RLGC ladder, its netlist and its S-parameters.

The victim runs between two aggressors, and each polarity is its own three-line ladder of
identical pi sections. Conductor loss comes from R-L branches in series with each line and
dielectric loss from R-C branches to ground, so the ladder is plain R, L, C and K.
"""

import argparse
from pathlib import Path

import numpy as np
from scipy.linalg import expm

# line
IMPEDANCE = 50.0
LINE_DELAY = 1.0e-9
SECTIONS = 100

# per nanosecond of delay
INDUCTANCE = 50e-9
CAPACITANCE = 20e-12

# Skin effect as (resistance at high frequency, corner) per branch, ohm per ns and Hz, and
# dielectric loss as (conductance at high frequency, corner), S per ns and Hz. They were
# fitted so that the victim loses 14 dB at 5 GHz, half of it growing as sqrt(f) and half as f.
SKIN = ((19.4, 0.20e9),)
DIELECTRIC = ((0.0223, 0.93e9), (0.1113, 7.4e9))

# Coupling to each neighbour, fitted to the reference crosstalk at 5 GHz. Inductive coupling
# is larger than capacitive, as in microstrip, so far-end crosstalk is the negative derivative
# of the aggressor.
REFERENCE_FEXT_DB = -28.0
INDUCTIVE_COUPLING = 0.0215
CAPACITIVE_COUPLING = 0.01075

LINES = ("a1", "victim", "a2")
NEIGHBOURS = ((0, 1), (1, 2))
NEAR = {name: index for index, name in enumerate(LINES)}
FAR = {name: index + len(LINES) for index, name in enumerate(LINES)}
PORTS = ("a1p", "vp", "a2p", "a1n", "vn", "a2n")


def coupling_scale(fext_db):
    """Factor on both couplings that moves far-end crosstalk from the reference to fext_db."""
    return 10.0 ** ((fext_db - REFERENCE_FEXT_DB) / 20.0)


def section_elements(sections=SECTIONS, line_delay=LINE_DELAY):
    """Element values of one full section (series part and whole shunt part) of one line."""
    length = line_delay / sections / 1e-9
    return {
        "inductance": INDUCTANCE * length,
        "skin": [(resistance * length, resistance * length / (2 * np.pi * corner))
                 for resistance, corner in SKIN],
        "capacitance": CAPACITANCE * length,
        "dielectric": [(1.0 / (conductance * length), conductance * length / (2 * np.pi * corner))
                       for conductance, corner in DIELECTRIC],
    }


def _neighbour_count():
    count = np.zeros(len(LINES), dtype=int)
    for first, second in NEIGHBOURS:
        count[first] += 1
        count[second] += 1
    return count


def section_matrices(freq, fext_db=REFERENCE_FEXT_DB, sections=SECTIONS, line_delay=LINE_DELAY):
    """Series impedance and shunt admittance matrices of one full section, shape (F, 3, 3)."""
    freq = np.asarray(freq, dtype=float)
    omega = 2j * np.pi * freq
    values = section_elements(sections, line_delay)
    scale = coupling_scale(fext_db)

    # series
    self_impedance = omega * values["inductance"]
    for resistance, inductance in values["skin"]:
        self_impedance = self_impedance + resistance * omega * inductance / (resistance + omega * inductance)
    mutual_impedance = omega * INDUCTIVE_COUPLING * scale * values["inductance"]

    # shunt
    self_admittance = omega * values["capacitance"]
    for resistance, capacitance in values["dielectric"]:
        self_admittance = self_admittance + omega * capacitance / (1.0 + omega * capacitance * resistance)
    mutual_admittance = -omega * CAPACITIVE_COUPLING * scale * values["capacitance"]

    count = len(LINES)
    impedance = np.zeros(freq.shape + (count, count), dtype=complex)
    admittance = np.zeros_like(impedance)
    for line in range(count):
        impedance[..., line, line] = self_impedance
        admittance[..., line, line] = self_admittance
    for first, second in NEIGHBOURS:
        for row, column in ((first, second), (second, first)):
            impedance[..., row, column] = mutual_impedance
            admittance[..., row, column] = mutual_admittance
    return impedance, admittance


def _series(impedance):
    count = impedance.shape[-1]
    abcd = np.zeros(impedance.shape[:-2] + (2 * count, 2 * count), dtype=complex)
    abcd[..., :count, :count] = np.eye(count)
    abcd[..., count:, count:] = np.eye(count)
    abcd[..., :count, count:] = impedance
    return abcd


def _shunt(admittance):
    count = admittance.shape[-1]
    abcd = np.zeros(admittance.shape[:-2] + (2 * count, 2 * count), dtype=complex)
    abcd[..., :count, :count] = np.eye(count)
    abcd[..., count:, count:] = np.eye(count)
    abcd[..., count:, :count] = admittance
    return abcd


def ladder_abcd(freq, fext_db=REFERENCE_FEXT_DB, sections=SECTIONS, line_delay=LINE_DELAY):
    """ABCD matrix of the ladder, a cascade of identical pi sections, shape (F, 6, 6)."""
    impedance, admittance = section_matrices(freq, fext_db, sections, line_delay)
    half_shunt = _shunt(admittance / 2)
    section = half_shunt @ _series(impedance) @ half_shunt
    return np.linalg.matrix_power(section, sections)


def distributed_abcd(freq, fext_db=REFERENCE_FEXT_DB, line_delay=LINE_DELAY):
    """ABCD matrix of the distributed line with the ladder's own RLGC per length."""
    impedance, admittance = section_matrices(freq, fext_db, 1, line_delay)
    count = len(LINES)
    generator = np.zeros(impedance.shape[:-2] + (2 * count, 2 * count), dtype=complex)
    generator[..., :count, count:] = impedance
    generator[..., count:, :count] = admittance
    return np.array([expm(matrix) for matrix in generator.reshape(-1, 2 * count, 2 * count)]).reshape(
        generator.shape)


def abcd_to_s(abcd, reference=IMPEDANCE):
    """S-parameters of a multiconductor two-port from its ABCD matrix; near ports first.

    Waves are written in terms of the far-end voltages and currents, which needs no
    inverse of B, so a ladder without DC resistance works at 0 Hz."""
    count = abcd.shape[-1] // 2
    a = abcd[..., :count, :count]
    b = abcd[..., :count, count:]
    c = abcd[..., count:, :count]
    d = abcd[..., count:, count:]
    identity = np.broadcast_to(np.eye(count), a.shape)
    incident = np.block([[a + reference * c, b + reference * d], [identity, -reference * identity]])
    reflected = np.block([[a - reference * c, b - reference * d], [identity, reference * identity]])
    return np.linalg.solve(np.swapaxes(incident, -1, -2), np.swapaxes(reflected, -1, -2)).swapaxes(-1, -2)


def s_parameters(freq, fext_db=REFERENCE_FEXT_DB, distributed=False):
    """Single-ended S-parameters of one polarity, ports a1 victim a2 near, then far.

    The p and n ladders are alike and uncoupled, so these are also the differential
    S-parameters of the three pairs (100 ohm differential reference)."""
    if distributed:
        return abcd_to_s(distributed_abcd(freq, fext_db))
    return abcd_to_s(ladder_abcd(freq, fext_db))


def db(value):
    return 20.0 * np.log10(np.abs(value))


def through(s, line="victim"):
    return s[..., FAR[line], NEAR[line]]


def far_end_crosstalk(s, aggressor):
    return s[..., FAR["victim"], NEAR[aggressor]]


def far_end_response(source, dt, fext_db=REFERENCE_FEXT_DB, driven="victim", line="victim"):
    """Far-end voltage of a line for a source behind Z0 at the near end of the driven line.

    Every other end is terminated in Z0, and the transfer is S/2 from the cascaded sections.
    The transfer is set to zero above 2.5 times the section cutoff (80 GHz), where the ladder
    passes less than 1e-130, because the cascade turns to NaN near 1 THz."""
    source = np.asarray(source, dtype=float)
    if source.ndim != 1 or source.size < 2 or not np.isfinite(source).all():
        raise ValueError("source must be a finite one-dimensional waveform")
    if driven not in NEAR or line not in FAR:
        raise ValueError(f"lines are {', '.join(LINES)}")
    freq = np.fft.rfftfreq(source.size, dt)
    passband = freq <= 2.5 / (np.pi * LINE_DELAY / SECTIONS)
    transfer = np.zeros(freq.size, dtype=complex)
    transfer[passband] = s_parameters(freq[passband], fext_db)[:, FAR[line], NEAR[driven]] / 2
    return np.fft.irfft(np.fft.rfft(source) * transfer, source.size)


# netlist

def _number(value):
    return f"{value:.6g}"


def netlist():
    """The ladder as ngspice subcircuits; couplings follow the deck's parameter fext_db."""
    values = section_elements()
    count = len(LINES)
    neighbours = _neighbour_count()
    inputs = " ".join(f"in{line + 1}" for line in range(count))
    outputs = " ".join(f"out{line + 1}" for line in range(count))
    ports = " ".join(f"{port}_near" for port in PORTS) + " " + " ".join(f"{port}_far" for port in PORTS)
    scale = f"pow(10, (fext_db - ({REFERENCE_FEXT_DB:g})) / 20)"
    capacitance = values["capacitance"]
    mutual = CAPACITIVE_COUPLING * capacitance

    lines = [
        f"* channel ports: {ports}",
        "* Generated by python3 -m kakrx.channel --write benches/channel.spice from kakrx/channel.py.",
        "* Do not edit by hand. The deck must define .param fext_db (far-end crosstalk at 5 GHz, dB).",
        f"* {len(LINES)} coupled lines per polarity ({', '.join(LINES)}), {SECTIONS} pi sections of "
        f"{LINE_DELAY / SECTIONS * 1e12:g} ps, {IMPEDANCE:g} ohm, line delay {LINE_DELAY * 1e9:g} ns",
        "",
        "* series part of one section",
        f".subckt channel_series {inputs} {outputs}",
        f".param couple = {{{scale}}}",
    ]
    for line in range(1, count + 1):
        nodes = [f"in{line}"] + [f"s{line}_{index}" for index in range(1, len(values["skin"]) + 1)] + [f"out{line}"]
        lines.append(f"L{line} {nodes[0]} {nodes[1]} {_number(values['inductance'])}")
        for branch, (resistance, inductance) in enumerate(values["skin"], start=1):
            first, second = nodes[branch], nodes[branch + 1]
            lines.append(f"Rskin{line}_{branch} {first} {second} {_number(resistance)}")
            lines.append(f"Lskin{line}_{branch} {first} {second} {_number(inductance)}")
    for first, second in NEIGHBOURS:
        lines.append(f"K{first + 1}{second + 1} L{first + 1} L{second + 1} "
                     f"{{{_number(INDUCTIVE_COUPLING)} * couple}}")
    lines += [".ends", ""]

    lines += [
        "* shunt part, share 0.5 at either end of the ladder",
        f".subckt channel_shunt {inputs} params: share=1",
        f".param couple = {{{scale}}}",
    ]
    for line in range(1, count + 1):
        ground = f"{_number(capacitance)} - {neighbours[line - 1]} * {_number(mutual)} * couple"
        lines.append(f"C{line} in{line} 0 {{share * ({ground})}}")
        for branch, (resistance, branch_capacitance) in enumerate(values["dielectric"], start=1):
            lines.append(f"Rdiel{line}_{branch} in{line} d{line}_{branch} {{{_number(resistance)} / share}}")
            lines.append(f"Cdiel{line}_{branch} d{line}_{branch} 0 {{share * {_number(branch_capacitance)}}}")
    for first, second in NEIGHBOURS:
        lines.append(f"Cm{first + 1}{second + 1} in{first + 1} in{second + 1} "
                     f"{{share * {_number(mutual)} * couple}}")
    lines += [".ends", ""]

    lines += ["* one polarity", f".subckt channel_lines {inputs} {outputs}"]
    node = inputs
    lines.append(f"Xshunt0 {node} channel_shunt share=0.5")
    for section in range(1, SECTIONS + 1):
        after = outputs if section == SECTIONS else " ".join(f"n{line + 1}_{section}" for line in range(count))
        share = 0.5 if section == SECTIONS else 1
        lines.append(f"Xseries{section} {node} {after} channel_series")
        lines.append(f"Xshunt{section} {after} channel_shunt share={share:g}")
        node = after
    lines += [".ends", ""]

    near = [f"{port}_near" for port in PORTS]
    far = [f"{port}_far" for port in PORTS]
    lines += [
        f".subckt channel {ports}",
        f"Xp {' '.join(near[:count])} {' '.join(far[:count])} channel_lines",
        f"Xn {' '.join(near[count:])} {' '.join(far[count:])} channel_lines",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def element_count():
    """Elements and nodes of the flattened channel (both polarities), ground excluded."""
    values = section_elements()
    count = len(LINES)
    series = count * (1 + 2 * len(values["skin"])) + len(NEIGHBOURS)
    shunt = count * (1 + 2 * len(values["dielectric"])) + len(NEIGHBOURS)
    elements = 2 * (SECTIONS * series + (SECTIONS + 1) * shunt)
    internal = count * len(values["skin"])
    nodes = 2 * (count * (SECTIONS + 1) + SECTIONS * internal + (SECTIONS + 1) * count * len(values["dielectric"]))
    inductors = 2 * SECTIONS * count * (1 + len(values["skin"]))
    return {"elements": elements, "nodes": nodes, "inductors": inductors}


# plot

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 10e9, 400)
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    s = s_parameters(freq)
    axis.plot(freq / 1e9, db(through(s)), label="victim loss (S21)")
    axis.plot(freq / 1e9, db(far_end_crosstalk(s, "a1")), label="FEXT from aggressor 1")
    axis.plot(freq / 1e9, db(far_end_crosstalk(s, "a2")), "--", label="FEXT from aggressor 2")
    stretch = s_parameters(freq, -22.0)
    axis.plot(freq / 1e9, db(far_end_crosstalk(stretch, "a1")), ":", label="FEXT at fext_db = -22")
    axis.axvline(5.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential (dB)")
    axis.set_xlim(0, 10)
    axis.set_ylim(-60, 0)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel ladder netlist and plot")
    parser.add_argument("--write", type=Path, help="write the ladder netlist here")
    parser.add_argument("--plot", type=Path, help="plot loss and crosstalk here")
    arguments = parser.parse_args(argv)
    if not arguments.write and not arguments.plot:
        parser.error("nothing to do: give --write or --plot")
    if arguments.write:
        arguments.write.write_text(netlist())
    if arguments.plot:
        plot(arguments.plot)

    s = s_parameters(np.array([5e9]))
    print(f"victim loss at 5 GHz = {-db(through(s))[0]:.2f} dB")
    for aggressor in ("a1", "a2"):
        print(f"FEXT from {aggressor} at 5 GHz = {db(far_end_crosstalk(s, aggressor))[0]:.2f} dB")


if __name__ == "__main__":
    main()
