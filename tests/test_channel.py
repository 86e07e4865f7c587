import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kakrx import channel

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.spice"

# single-bit pulse of 1 V differential, 25 ps (10-90 %) edges centred on the bit boundaries
PULSE_START = 0.2e-9
PULSE_WIDTH = 100e-12
RAMP = 25e-12 / 0.8
PULSE_POINTS = [
    (0.0, 0.0),
    (PULSE_START - RAMP / 2, 0.0),
    (PULSE_START + RAMP / 2, 0.5),
    (PULSE_START + PULSE_WIDTH - RAMP / 2, 0.5),
    (PULSE_START + PULSE_WIDTH + RAMP / 2, 0.0),
]
TRAN_STOP = 4e-9
AC_POINTS = 100
AC_START, AC_STOP = 0.1e9, 10e9

# instance 1 drives the victim, instance 2 aggressor 1
DRIVEN = {1: "vp", 2: "a1p"}


def pulse_deck():
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in PULSE_POINTS)
    lines = ["channel ladder against its cascade", ".param fext_db=-28", f'.include "{NETLIST}"']
    for instance, positive in DRIVEN.items():
        negative = positive[:-1] + "n"
        for port in channel.PORTS:
            near, far = f"{port}_near{instance}", f"{port}_far{instance}"
            if port == positive:
                lines += [f"Vsource{instance}p s{instance}p 0 PWL({pwl}) AC 1", f"R{near} s{instance}p {near} 50"]
            elif port == negative:
                lines += [f"Vsource{instance}n 0 s{instance}n PWL({pwl}) AC 1", f"R{near} s{instance}n {near} 50"]
            else:
                lines.append(f"R{near} {near} 0 50")
            lines.append(f"R{far} {far} 0 50")
        ports = [f"{port}_near{instance}" for port in channel.PORTS] + [f"{port}_far{instance}" for port in channel.PORTS]
        lines.append(f"X{instance} {' '.join(ports)} channel")

    probes = [
        "let through = v(vp_far1) - v(vn_far1)",
        "let fext1 = v(vp_far2) - v(vn_far2)",
        "let fext2 = v(a2p_far1) - v(a2n_far1)",
    ]
    ac = f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option klu",
        f"tran 1p {TRAN_STOP:g} 0 2p",
        *probes,
        "wrdata tran.dat through fext1",
        ac,
        *probes,
        "wrdata ac28.dat through fext1 fext2",
        "alterparam fext_db=-22",
        "reset",
        ac,
        *probes,
        "wrdata ac22.dat through fext1 fext2",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, outputs):
    """Run a deck in batch mode; any error or missing output fails the test."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    data = {}
    for name in outputs:
        path = folder / name
        assert path.exists(), f"ngspice wrote no {name}\n{log[-2000:]}"
        data[name] = np.loadtxt(path, skiprows=1)
    return data


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    return run_ngspice(folder, pulse_deck(), ["tran.dat", "ac28.dat", "ac22.dat"])


def complex_columns(data):
    """Frequency and complex vectors from an AC wrdata table."""
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def source_waveform(dt, count):
    times, values = zip(*PULSE_POINTS)
    return 2 * np.interp(np.arange(count) * dt, times, values)


# netlist and cascade

def test_netlist_is_current():
    assert NETLIST.read_text() == channel.netlist()


def test_netlist_header():
    head = NETLIST.read_text().splitlines()[:3]
    assert head[0].split()[-12:] == [f"{port}_near" for port in channel.PORTS] + [f"{port}_far" for port in channel.PORTS]
    assert "generated" in head[1].lower() and "kakrx.channel" in head[1]
    assert "not edit" in head[2].lower()


def test_sections_are_short():
    assert channel.LINE_DELAY / channel.SECTIONS <= 10e-12 * (1 + 1e-9)
    values = channel.section_elements()
    assert np.sqrt(values["inductance"] * values["capacitance"]) == pytest.approx(10e-12, rel=1e-9)
    assert np.sqrt(values["inductance"] / values["capacitance"]) == pytest.approx(50.0, rel=1e-9)


def test_loss_and_crosstalk_at_5ghz():
    s = channel.s_parameters(np.array([5e9]))
    assert -channel.db(channel.through(s))[0] == pytest.approx(14.0, abs=0.5)
    for aggressor in ("a1", "a2"):
        assert channel.db(channel.far_end_crosstalk(s, aggressor))[0] == pytest.approx(-28.0, abs=1.0)


def test_crosstalk_follows_fext_db():
    s = channel.s_parameters(np.array([5e9]), -22.0)
    for aggressor in ("a1", "a2"):
        assert channel.db(channel.far_end_crosstalk(s, aggressor))[0] == pytest.approx(-22.0, abs=1.0)


def test_loss_grows_with_frequency():
    loss = -channel.db(channel.through(channel.s_parameters(np.linspace(0.1e9, 10e9, 100))))
    assert (np.diff(loss) > 0).all()
    assert loss[0] < 1.0 and loss[-1] > 20.0


def test_cascade_against_distributed_line():
    freq = np.linspace(0.05e9, 10e9, 200)
    ladder = channel.s_parameters(freq)
    line = channel.s_parameters(freq, distributed=True)

    # ten picosecond sections add about 6 % of loss and 2 % of phase at 10 GHz
    ladder_loss, line_loss = -channel.db(channel.through(ladder)), -channel.db(channel.through(line))
    assert np.abs(ladder_loss - line_loss).max() <= 0.07 * line_loss.max()
    assert np.abs(ladder_loss - line_loss)[freq <= 5e9].max() <= 0.3
    ladder_phase = np.unwrap(np.angle(channel.through(ladder)))
    line_phase = np.unwrap(np.angle(channel.through(line)))
    assert np.abs(ladder_phase / line_phase - 1).max() <= 0.03

    for aggressor in ("a1", "a2"):
        ladder_fext = channel.far_end_crosstalk(ladder, aggressor)
        line_fext = channel.far_end_crosstalk(line, aggressor)
        assert np.abs(channel.db(ladder_fext) - channel.db(line_fext)).max() <= 1.2
        assert (np.abs(np.angle(ladder_fext / line_fext)) <= 0.03 * np.abs(line_phase)).all()


def test_s_parameters_are_reciprocal_and_passive():
    s = channel.s_parameters(np.array([0.0, 1e9, 5e9, 10e9]))
    assert np.allclose(s, np.swapaxes(s, -1, -2), atol=1e-9)
    assert (np.linalg.svd(s, compute_uv=False) <= 1 + 1e-9).all()
    assert np.abs(channel.through(s)[0]) == pytest.approx(1.0, abs=1e-9)


def test_far_end_response_refuses_bad_input():
    with pytest.raises(ValueError):
        channel.far_end_response(np.array([0.0, np.nan, 1.0]), 1e-12)
    with pytest.raises(ValueError):
        channel.far_end_response(np.zeros(64), 1e-12, driven="a3")
    with pytest.raises(ValueError):
        channel.far_end_response(np.zeros((8, 8)), 1e-12)


# the ladder in ngspice

def test_pulse_against_cascade(ladder):
    data = ladder["tran.dat"]
    time, through, fext = data[:, 0], data[:, 1], data[:, 2]
    dt, count = 1e-12, 16384
    source = source_waveform(dt, count)
    grid = np.arange(count) * dt
    expected_through = np.interp(time, grid, channel.far_end_response(source, dt))
    expected_fext = np.interp(time, grid, channel.far_end_response(source, dt, driven="a1"))

    assert through.max() == pytest.approx(expected_through.max(), rel=0.02)
    assert np.abs(through - expected_through).max() <= 0.02 * expected_through.max()
    assert np.abs(fext - expected_fext).max() <= 0.05 * np.abs(expected_fext).max()

    # the pulse arrives after the line delay; far-end crosstalk of microstrip is negative first
    arrival = time[np.argmax(through > 0.5 * through.max())]
    assert PULSE_START + channel.LINE_DELAY < arrival < PULSE_START + channel.LINE_DELAY + 0.3e-9
    assert fext[np.argmax(np.abs(fext))] < 0


@pytest.mark.parametrize("name, fext_db", [("ac28.dat", -28.0), ("ac22.dat", -22.0)])
def test_ac_against_cascade(ladder, name, fext_db):
    freq, vectors = complex_columns(ladder[name])
    assert freq.size == AC_POINTS
    s = channel.s_parameters(freq, fext_db)

    # a differential source of 2 V behind 100 ohm gives S at the far end
    through, fext1, fext2 = vectors.T
    assert np.abs(through - channel.through(s)).max() <= 1e-4
    assert np.abs(fext1 - channel.far_end_crosstalk(s, "a1")).max() <= 1e-4
    assert np.abs(fext2 - channel.far_end_crosstalk(s, "a2")).max() <= 1e-4

    at = np.argmin(np.abs(freq - 5e9))
    assert freq[at] == pytest.approx(5e9)
    if fext_db == channel.REFERENCE_FEXT_DB:
        assert -channel.db(through[at]) == pytest.approx(14.0, abs=0.5)
    assert channel.db(fext1[at]) == pytest.approx(fext_db, abs=1.0)
    assert channel.db(fext2[at]) == pytest.approx(fext_db, abs=1.0)


def flattened(text):
    """Elements, inductors and nodes of the channel subcircuit after flattening."""
    definitions, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word and word != "params:"],
                       "elements": [], "instances": []}
            definitions[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "RLCK":
            current["elements"].append(words)
        elif current is not None and words[0][0] == "X":
            current["instances"].append(words)

    def walk(name):
        definition = definitions[name]
        elements = len(definition["elements"])
        inductors = sum(1 for words in definition["elements"] if words[0][0] == "L")
        nets = set()
        for words in definition["elements"]:
            if words[0][0] != "K":
                nets.update(words[1:3])
        internal = 0
        for words in definition["instances"]:
            child = next(word for word in reversed(words) if "=" not in word)
            nets.update(words[1:words.index(child)])
            child_elements, child_inductors, child_internal = walk(child)
            elements += child_elements
            inductors += child_inductors
            internal += child_internal
        internal += len(nets - set(definition["ports"]) - {"0"})
        return elements, inductors, internal

    elements, inductors, internal = walk("channel")
    return {"elements": elements, "inductors": inductors, "nodes": internal + len(definitions["channel"]["ports"])}


def test_element_count():
    assert channel.element_count() == flattened(NETLIST.read_text())
