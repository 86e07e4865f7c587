import numpy as np
import pytest

from kakrx import channel, pulse, transmitter

UI = transmitter.UNIT_INTERVAL
WIDE = pulse.frequencies(50e6, 200e9)


def single_pole(frequency, corner, delay, gain=1.0):
    return gain / (1 + 1j * frequency / corner) * np.exp(-2j * np.pi * frequency * delay)


def trapezoid_through_pole(time, tau, delay):
    """The transmitter's one-bit trapezoid (0 V to its full step) through a single pole, closed form."""
    ramp = transmitter.ramp_time()
    height = transmitter.OPEN_CIRCUIT_SWING / 2

    def integral(start):
        span = np.clip(time - delay - start, 0.0, None)
        return span - tau * (1 - np.exp(-span / tau))

    return height / ramp * (integral(-ramp / 2) - integral(ramp / 2) - integral(UI - ramp / 2) + integral(UI + ramp / 2))


def test_single_pole_pulse_in_closed_form():
    # A matched far end with no channel passes half the leg, so the pulse is the trapezoid itself
    corner, delay = 5e9, 1e-9
    time, found = pulse.single_bit_pulse(WIDE, single_pole(WIDE, corner, delay), 0.5)
    expected = trapezoid_through_pole(time, 1 / (2 * np.pi * corner), delay)
    assert np.abs(found - expected).max() < 2e-3
    assert found.max() == pytest.approx(expected.max(), abs=1e-3)
    assert 0.7 < found.max() < 0.8


def test_single_pole_peak_time_and_cursors():
    corner, delay = 5e9, 1e-9
    tau = 1 / (2 * np.pi * corner)
    time, found = pulse.single_bit_pulse(WIDE, single_pole(WIDE, corner, delay), 0.5)
    peak = pulse.cursors(time, found, 0.5e-9)

    # The pole leaves a sharp top, which the peak's parabola reads about 2 ps early, so the
    # exact top is checked loosely and the same reading of the closed form tightly.
    fine = np.arange(0.9e-9, 1.4e-9, 0.01e-12)
    assert peak.peak_time == pytest.approx(fine[np.argmax(trapezoid_through_pole(fine, tau, delay))], abs=3e-12)
    closed = pulse.cursors(time, trapezoid_through_pole(time, tau, delay), 0.5e-9)
    assert peak.peak_time == pytest.approx(closed.peak_time, abs=0.1e-12)
    expected = trapezoid_through_pole(peak.peak_time + UI * np.arange(-2, 6), tau, delay)
    assert np.allclose(peak.values, expected, atol=2e-3)
    assert peak.values[2] > peak.values[3] > peak.values[4] > 0
    assert peak.values[0] == pytest.approx(0.0, abs=1e-3)


def test_front_end_sign_and_gain_carry_through():
    time, positive = pulse.single_bit_pulse(WIDE, single_pole(WIDE, 5e9, 1e-9), 0.5)
    _, doubled = pulse.single_bit_pulse(WIDE, single_pole(WIDE, 5e9, 1e-9, gain=-2.0), 0.5)
    assert np.allclose(doubled, -2 * positive, atol=1e-9)


def test_later_delay_moves_the_peak():
    times = []
    for delay in (1.0e-9, 1.25e-9):
        time, found = pulse.single_bit_pulse(WIDE, single_pole(WIDE, 5e9, delay), 0.5)
        times.append(pulse.cursors(time, found, 0.5e-9).peak_time)
    assert times[1] - times[0] == pytest.approx(0.25e-9, abs=0.2e-12)


@pytest.mark.parametrize("line", ["victim", "a1", "a2"])
def test_channel_pulse_is_the_far_end_source(monkeypatch, line):
    # a flat front end gives back the Thevenin source of the channel module's far end
    monkeypatch.setattr(transmitter, "PAD_CAPACITANCE", 0.0)
    frequency = pulse.frequencies()
    far_end = pulse.far_end_transfer(frequency, -28.0)[:, channel.NEAR[line]]
    time, found = pulse.single_bit_pulse(frequency, 1.0, far_end)
    edges, levels = transmitter.waveform(np.array([0, 1, 0]))
    start = 2e-9
    source = np.interp(time, edges - UI + start, levels - levels[0])
    reference = np.roll(2 * channel.far_end_response(source, time[1] - time[0], driven=line), -int(round(start / (time[1] - time[0]))))
    assert np.abs(found - reference).max() < 1e-4 * (1 if line == "victim" else 0.1) + 1e-6
    assert np.abs(found).max() > (0.1 if line == "victim" else 1e-4)


def test_crosstalk_grows_with_fext():
    frequency = pulse.frequencies()
    peaks = [np.abs(pulse.single_bit_pulse(frequency, 1.0, pulse.far_end_transfer(frequency, fext)[:, 0])[1]).max()
             for fext in (-28.0, -22.0)]
    assert 1.9 < peaks[1] / peaks[0] < 2.1


def test_grid_short_of_the_band_fails():
    narrow = pulse.frequencies(50e6, 10e9)
    with pytest.raises(pulse.PulseError):
        pulse.single_bit_pulse(narrow, single_pole(narrow, 5e9, 1e-9), 0.5)


@pytest.mark.parametrize("frequency", [WIDE[1:], WIDE[::-1], np.r_[WIDE[:10], WIDE[11:]], WIDE[:8]])
def test_bad_grid_fails(frequency):
    with pytest.raises(pulse.PulseError):
        pulse.single_bit_pulse(frequency, single_pole(frequency, 5e9, 1e-9), 0.5)


def test_non_finite_transfer_fails():
    front_end = single_pole(WIDE, 5e9, 1e-9)
    front_end[100] = np.nan
    with pytest.raises(pulse.PulseError):
        pulse.single_bit_pulse(WIDE, front_end, 0.5)


def test_cursors_of_an_asymmetric_pulse():
    time = np.arange(0.0, 4e-9, 1e-12)
    shape = np.where(time < 1.2e-9, np.exp(-((time - 1.2e-9) / 40e-12) ** 2), np.exp(-(time - 1.2e-9) / 150e-12))
    found = pulse.cursors(time, shape, 0.5e-9)
    assert found.peak_time == pytest.approx(1.2e-9, abs=1e-12)
    expected = np.where(np.arange(-2, 6) < 0, np.exp(-(np.arange(-2, 6) * UI / 40e-12) ** 2),
                        np.exp(-np.arange(-2, 6) * UI / 150e-12))
    assert np.allclose(found.values, expected, atol=2e-3)


def test_cursors_beyond_the_record_fail():
    time = np.arange(0.0, 1.5e-9, 1e-12)
    shape = np.exp(-((time - 1.2e-9) / 40e-12) ** 2)
    with pytest.raises(pulse.PulseError):
        pulse.cursors(time, shape, 0.5e-9)


def write_ac(path, frequency, output, source, header=True):
    rows = [" frequency output output source source"] if header else []
    for f, o, s in zip(frequency, output, source):
        rows.append(f" {f:.12e} {o.real:.12e} {o.imag:.12e} {s.real:.12e} {s.imag:.12e}")
    path.write_text("\n".join(rows) + "\n")


def test_read_transfer(tmp_path):
    frequency = pulse.frequencies(1e9, 20e9)
    output = single_pole(frequency, 5e9, 0.0, gain=2.0)
    write_ac(tmp_path / "ac.dat", frequency, output, np.full(frequency.size, 1 + 0j))
    grid, found = pulse.read_transfer(tmp_path / "ac.dat")
    assert np.allclose(grid, frequency)
    assert np.allclose(found, output)


@pytest.mark.parametrize("case", ["missing", "empty", "real", "from_one", "zero_source", "garbled"])
def test_read_transfer_refuses_bad_output(tmp_path, case):
    path = tmp_path / "ac.dat"
    frequency = pulse.frequencies(1e9, 20e9)
    output = single_pole(frequency, 5e9, 0.0)
    source = np.full(frequency.size, 1 + 0j)
    if case == "empty":
        path.write_text("")
    elif case == "real":
        path.write_text(" frequency output source\n" + "".join(f" {f:g} 1 1\n" for f in frequency))
    elif case == "from_one":
        write_ac(path, frequency + 1e9, output, source)
    elif case == "zero_source":
        source[3] = 0
        write_ac(path, frequency, output, source)
    elif case == "garbled":
        write_ac(path, frequency, output, source)
        path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    with pytest.raises((ValueError, FileNotFoundError)):
        pulse.read_transfer(path)
