import shutil
import subprocess

import numpy as np
import pytest

from kakrx import transmitter
from kakrx.prbs import line_bits

UI = 100e-12
COUNT = 40
COMMON_MODE = 1.8
DELAY = 0.3e-9

# the second instance overrides both parameters and drives open pads
OVERRIDE_MODE = 1.2
OVERRIDE_DELAY = 0.5e-9
STOP = 5e-9


def run_ngspice(folder, deck, output):
    """Run a deck in batch mode; any error or missing output fails the test."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    path = folder / output
    assert path.exists(), f"ngspice wrote no {output}\n{log[-2000:]}"
    return np.loadtxt(path, skiprows=1)


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transmitter")
    include = transmitter.write(folder / "tx", COUNT, COMMON_MODE, DELAY)
    pads = " ".join(transmitter.PORTS)
    open_pads = " ".join(f"o{port}" for port in transmitter.PORTS)
    lines = [
        "bench transmitter",
        f'.include "{include}"',
        f"Xloaded {pads} transmitter",
        f"Xopen {open_pads} transmitter vcm={OVERRIDE_MODE:g} delay={OVERRIDE_DELAY:g}",
    ]
    for _, positive, negative in transmitter.PAIRS:
        lines.append(f"Rload{positive} {positive} {negative} 100")
    probes = []
    for _, positive, negative in transmitter.PAIRS:
        probes += [f"v({positive})", f"v({negative})", f"v(o{positive})", f"v(o{negative})",
                   f"v(xopen.s{positive})", f"v(xopen.s{negative})"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {STOP:g} 0 1p",
        f"wrdata tran.dat {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    data = run_ngspice(folder, "\n".join(lines) + "\n", "tran.dat")
    columns = {}
    for index, (_, positive, negative) in enumerate(transmitter.PAIRS):
        block = data[:, 1 + 6 * index: 7 + 6 * index]
        columns[positive] = {
            "loaded": block[:, 0] - block[:, 1],
            "loaded_mode": (block[:, 0] + block[:, 1]) / 2,
            "open": block[:, 2] - block[:, 3],
            "open_mode": (block[:, 2] + block[:, 3]) / 2,
            "source": block[:, 4] - block[:, 5],
        }
    return data[:, 0], columns


def edge_times(time, signal, low, high):
    """10-90 % times of every rising edge of signal between the levels low and high."""
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    times = []
    starts = np.flatnonzero((signal[:-1] < ten) & (signal[1:] >= ten))
    for start in starts:
        after = start + np.flatnonzero(signal[start:] >= ninety)[0]
        t10 = np.interp(ten, signal[start:start + 2], time[start:start + 2])
        t90 = np.interp(ninety, signal[after - 1:after + 1], time[after - 1:after + 1])
        times.append(t90 - t10)
    return np.array(times)


def bit_centres(delay):
    return delay + (np.arange(COUNT) + 0.5) * UI


# waveform points

def test_points_only_at_transitions():
    times, values = transmitter.waveform([0, 0, 1, 1, 0])
    half = transmitter.ramp_time() / 2
    assert np.allclose(times, [0, 2 * UI - half, 2 * UI + half, 4 * UI - half, 4 * UI + half])
    assert np.allclose(values, [-0.4, -0.4, 0.4, 0.4, -0.4])
    assert transmitter.ramp_time() * 0.8 == pytest.approx(25e-12)

    bits = line_bits("victim", 127)
    times, _ = transmitter.waveform(bits)
    assert len(times) == 1 + 2 * np.count_nonzero(np.diff(bits))


def test_bad_bits_refused(tmp_path):
    with pytest.raises(ValueError):
        transmitter.waveform([])
    with pytest.raises(ValueError):
        transmitter.waveform([0, 2, 1])
    with pytest.raises(ValueError):
        transmitter.write(tmp_path, 10, 1.5, victim=np.ones(9, dtype=int))
    with pytest.raises(ValueError):
        transmitter.write(tmp_path, 10, 1.5, a3=np.ones(10, dtype=int))


def test_pattern_override(tmp_path):
    pulse = np.zeros(12, dtype=int)
    pulse[5] = 1
    transmitter.write(tmp_path, 12, 1.5, victim=pulse)
    points = np.loadtxt(tmp_path / "victim.pwl", usecols=(1, 2))
    assert len(points) == 5
    assert points[2, 0] == pytest.approx(5 * UI + transmitter.ramp_time() / 2)
    assert points[2, 1] == pytest.approx(0.4)
    aggressor = np.loadtxt(tmp_path / "a1.pwl", usecols=(1, 2))
    assert len(aggressor) == 1 + 2 * np.count_nonzero(np.diff(line_bits("a1", 12)))


# ngspice

def test_open_circuit_amplitude(sources):
    time, columns = sources
    for positive in ("a1p", "vp", "a2p"):
        settled = np.interp(bit_centres(OVERRIDE_DELAY), time, columns[positive]["source"])
        assert np.allclose(np.abs(settled), 0.8, atol=1e-3)
        assert np.allclose(np.interp(bit_centres(OVERRIDE_DELAY), time, columns[positive]["open_mode"]),
                           OVERRIDE_MODE, atol=1e-3)


def test_loaded_amplitude_and_common_mode(sources):
    time, columns = sources
    for positive in ("a1p", "vp", "a2p"):
        settled = np.interp(bit_centres(DELAY), time, columns[positive]["loaded"])
        assert np.allclose(np.abs(settled), 0.4, atol=0.005)
        assert np.allclose(np.interp(bit_centres(DELAY), time, columns[positive]["loaded_mode"]),
                           COMMON_MODE, atol=1e-3)


def test_bits_in_order(sources):
    time, columns = sources
    for line, positive, _ in transmitter.PAIRS:
        expected = line_bits(line, COUNT)
        for name, delay in (("loaded", DELAY), ("open", OVERRIDE_DELAY)):
            sent = np.interp(bit_centres(delay), time, columns[positive][name]) > 0
            assert np.array_equal(sent, expected.astype(bool)), (line, name)


def test_edge_time_and_timing(sources):
    time, columns = sources
    source = columns["vp"]["source"]
    edges = edge_times(time, source, -0.8, 0.8)
    assert len(edges) == np.count_nonzero(np.diff(line_bits("victim", COUNT).astype(int)) > 0)
    assert np.allclose(edges, 25e-12, atol=1e-12)

    # mid level crossings sit on the bit boundaries after the start delay
    bits = line_bits("victim", COUNT)
    first = np.flatnonzero(np.diff(bits))[0] + 1
    crossing = time[np.flatnonzero(np.diff(np.sign(source)))[0] + 1]
    assert crossing == pytest.approx(OVERRIDE_DELAY + first * UI, abs=2e-12)
