"""Single-bit pulses at the even latch input, from the front end's AC response and the channel."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from kakrx import channel, measure, transmitter, waveform

UI = transmitter.UNIT_INTERVAL

# AC grid: its spacing sets the record before the pulse wraps, its top the band
SPACING = 100e6
HIGHEST = 40e9

# time step of the pulse after zero padding
STEP = 1e-12

# The product of bit, channel and front end above this share of the AC grid's top must stay
# below BAND_LEAK of its largest value, or the grid stops short of the pulse's band.
BAND_EDGE = 0.9
BAND_LEAK = 1e-3


class PulseError(ValueError):
    """A pulse could not be formed from the transfer functions given."""


class Cursors(NamedTuple):
    peak_time: float
    values: np.ndarray


def frequencies(spacing=SPACING, highest=HIGHEST):
    """The AC grid: 0, spacing, 2 spacing ... up to highest."""
    return np.arange(int(round(highest / spacing)) + 1) * spacing


def far_end_transfer(frequency, fext_db):
    """Victim far-end voltage per volt of each line's transmitter source, shape (F, lines).

    The transmitter legs are 50 ohm with the pad capacitance, every far end is matched, and
    the channel is its own cascade of sections. The voltage is the matched one, so the
    Thevenin source at the victim's pads is twice it behind 50 ohm. Above 2.5 times the
    section cutoff the cascade loses precision and the transfer is set to zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    passband = frequency <= 2.5 / (np.pi * channel.LINE_DELAY / channel.SECTIONS)
    abcd = channel.ladder_abcd(frequency[passband], fext_db)
    lines = len(channel.LINES)
    a, b = abcd[:, :lines, :lines], abcd[:, :lines, lines:]
    c, d = abcd[:, lines:, :lines], abcd[:, lines:, lines:]
    impedance = transmitter.SOURCE_RESISTANCE
    pad = 1 + impedance * 2j * np.pi * frequency[passband] * transmitter.PAD_CAPACITANCE
    network = pad[:, None, None] * (a + b / impedance) + impedance * (c + d / impedance)
    transfer = np.zeros((frequency.size, lines), dtype=complex)
    transfer[passband] = np.linalg.inv(network)[:, channel.NEAR["victim"], :]
    return transfer


def _grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 16:
        raise PulseError("the frequency grid needs at least 16 points")
    if not np.isfinite(frequency).all() or frequency[0] != 0.0:
        raise PulseError("the frequency grid must be finite and start at 0 Hz")
    spacing = frequency[1]
    if spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise PulseError("the frequency grid must be evenly spaced")
    return frequency, spacing


def _transfer(values, name, count):
    values = np.broadcast_to(np.asarray(values, dtype=complex), (count,))
    if not np.isfinite(values).all():
        raise PulseError(f"the {name} transfer holds a non-finite value")
    return values


def single_bit_pulse(frequency, front_end, far_end, step=STEP):
    """Pulse at the latch input for a +-1 symbol of one line; time 0 is when its bit is sent.

    frequency is the AC grid (0, df, 2 df ...). front_end is the differential latch input per
    volt of the differential source behind 50 ohm a side, far_end the victim's matched far-end
    voltage per volt of the line's transmitter leg (a column of far_end_transfer). The bit is
    the transmitter's own trapezoid between its mid-level crossings at 0 and one UI. Returns
    (time, pulse) over one record of 1/df, which wraps beyond it.
    """
    frequency, spacing = _grid(frequency)
    front_end = _transfer(front_end, "front end", frequency.size)
    far_end = _transfer(far_end, "far end", frequency.size)
    if step <= 0 or 1 / (2 * step) < frequency[-1]:
        raise PulseError(f"a step of {step:g} s does not reach the top of the grid")

    record = 1 / spacing
    count = int(round(record / step))
    time = np.arange(count) * (record / count)
    edges, levels = transmitter.waveform(np.array([0, 1, 0]))
    wrapped = np.where(time < record / 2, time, time - record)
    leg = np.interp(wrapped, edges - UI, levels - levels[0])
    spectrum = np.fft.rfft(leg)[:frequency.size]

    # Thevenin source twice the matched voltage a leg, both legs, and half the bit for a symbol
    product = 2 * spectrum * far_end * front_end
    edge = frequency >= BAND_EDGE * frequency[-1]
    if np.abs(product[edge]).max() > BAND_LEAK * np.abs(product).max():
        raise PulseError("the pulse still has content at the top of the AC grid")
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:frequency.size] = product
    return time, np.fft.irfft(padded, count)


def cursors(time, pulse, after, first=-2, last=5):
    """Peak time of a pulse after a given time, and its samples one UI apart around it (h first to h last)."""
    try:
        peak_time, _ = measure.peak(time, pulse, after)
    except ValueError as error:
        raise PulseError(f"no pulse peak: {error}") from None
    if peak_time + last * UI > time[-1] or peak_time + first * UI < time[0]:
        raise PulseError("the record does not hold every cursor around the peak")
    return Cursors(peak_time, measure.sample(time, pulse, peak_time + UI * np.arange(first, last + 1)))


def read_transfer(path, output="output", source="source"):
    """The front end's transfer (output over source) from an AC run's wrdata file.

    The file holds the differential output and source as complex vectors over an evenly
    spaced grid from 0 Hz.
    """
    path = Path(path)
    frequency, vectors = waveform.read_wrdata(path, [output, source])
    if not all(np.iscomplexobj(vectors[name]) for name in (output, source)):
        raise PulseError(f"{path}: the AC vectors are not complex")
    if np.any(np.abs(vectors[source]) == 0):
        raise PulseError(f"{path}: the source is zero at some frequency")
    frequency, _ = _grid(frequency)
    return frequency, vectors[output] / vectors[source]
