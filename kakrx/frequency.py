"""Return loss and peaking from AC sweeps."""

import numpy as np

# relative slack on band edges, for sweep points that land a rounding error off
EDGE_TOLERANCE = 1e-6


def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError("frequency and values must be one-dimensional and of equal length")
    if len(freq) < 2:
        raise ValueError("need at least two frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite frequency or value")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be non-negative and strictly increasing")
    return freq, values


def return_loss_db(impedance, reference=100.0):
    """Return loss in dB of an impedance against a real reference; a perfect match gives inf."""
    impedance = np.asarray(impedance, dtype=complex)
    if reference <= 0:
        raise ValueError("reference impedance must be positive")
    gamma = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(gamma)


def worst_return_loss(freq, impedance, f_max, reference=100.0):
    """Lowest return loss from the first point up to f_max, and the frequency where it lies.

    The sweep must hold a point at f_max, because the worst point of a termination usually
    lies at the band edge. Points above f_max are ignored.
    """
    freq, impedance = _check_sweep(freq, impedance)
    if not np.iscomplexobj(impedance):
        raise ValueError("impedance must be complex (an AC sweep)")
    if freq[-1] < f_max * (1 - EDGE_TOLERANCE):
        raise ValueError(f"sweep ends at {freq[-1]:.4g} Hz, short of {f_max:.4g} Hz")
    if not np.any(np.abs(freq - f_max) <= f_max * EDGE_TOLERANCE):
        raise ValueError(f"no sweep point at the band edge {f_max:.4g} Hz")
    band = freq <= f_max * (1 + EDGE_TOLERANCE)
    loss = return_loss_db(impedance[band], reference)
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[band][worst])


def gain_at(freq, gain, f):
    """Magnitude of a complex or real gain at f, interpolated in dB against log frequency."""
    freq, gain = _check_sweep(freq, gain)
    low, high = freq[0] * (1 - EDGE_TOLERANCE), freq[-1] * (1 + EDGE_TOLERANCE)
    if not low <= f <= high:
        raise ValueError(f"{f:.4g} Hz lies outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("zero gain in the sweep")
    if freq[0] <= 0:
        raise ValueError("interpolation in log frequency needs positive frequencies")
    level = np.interp(np.log(f), np.log(freq), 20.0 * np.log10(magnitude))
    return float(10 ** (level / 20.0))


def peaking_db(freq, gain, f_peak):
    """Gain at f_peak over the gain at the lowest frequency of the sweep, in dB."""
    freq, gain = _check_sweep(freq, gain)
    reference = np.abs(gain[0])
    if reference == 0:
        raise ValueError("zero gain at the lowest frequency")
    return 20.0 * np.log10(gain_at(freq, gain, f_peak) / reference)
