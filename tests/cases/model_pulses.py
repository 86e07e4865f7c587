"""Small parameter sets with hand-made pulses, for model tests whose answers are worked by hand."""

import numpy as np

UI = 100e-12
STEP = 1e-12
SAMPLING = 500e-12
LENGTH = 1201


def time():
    return np.arange(LENGTH) * STEP


def triangles(cursors, half_width=40e-12):
    """A pulse that is exactly cursors[j] at SAMPLING + j UI and 0 at every other UI instant."""
    t = time()
    pulse = np.zeros(LENGTH)
    for offset, value in cursors.items():
        pulse += value * np.clip(1 - np.abs(t - SAMPLING - offset * UI) / half_width, 0, None)
    return pulse


def parameter_set(victim, aggressors=({}, {}), noise=0.0, jitter=0.0, **changes):
    """A parameter set dict; victim and aggressors are cursor dicts or whole pulses."""

    def pulse(value):
        return list(triangles(value) if isinstance(value, dict) else np.asarray(value, dtype=float))

    data = {
        "corner": "hand", "fext_db": -28.0, "boost": 7, "unit_interval": UI, "pulse_step": STEP,
        "victim": pulse(victim), "aggressors": [pulse(value) for value in aggressors],
        "sampling_time": SAMPLING, "tap_step": 2e-3, "level_step": 5e-3,
        "trim_step": {"even": 1e-3, "odd": 1e-3, "error": 1e-3},
        "offset": {"even": 0.0, "odd": 0.0, "error": 0.0},
        "pad_noise_rms": noise / 2, "noise_bandwidth": 10e9, "noise_gain": 2.0, "noise_rms": noise,
        "jitter_rms": jitter, "ctle_offset_sigma": 0.0, "ctle_offset_method": "kit figures",
        "latch_instant": 20e-12, "error_instant": 20e-12,
        "word_path": {"error_group_shift": 1, "error_bit": 0, "latency_ui": 170.0},
    }
    for key, value in changes.items():
        if isinstance(value, dict) and isinstance(data.get(key), dict):
            data[key] = {**data[key], **value}
        else:
            data[key] = value
    return data
