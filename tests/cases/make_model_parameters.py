"""Writes tests/cases/model_parameters.json, the synthetic parameter set of the model tests.

Run from the repository root: build/venv/bin/python tests/cases/make_model_parameters.py
The victim is an NRZ bit through a one-pole low-pass (tau) and a Gaussian edge (sigma), in
closed form. Each aggressor is a far-end crosstalk pulse, the negated derivative of such a
bit, with its own delay and size. The front-end curve is a tanh limiter.
"""

import sys
from pathlib import Path

import numpy as np
from scipy import special

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kakrx.model import parameters  # noqa: E402

OUTPUT = Path(__file__).with_name("model_parameters.json")

UI = 100e-12
STEP = 1e-12
RECORD = 2e-9


def step_response(t, tau, sigma):
    """Unit step through exp(-t/tau) and a Gaussian of sigma."""
    t = np.asarray(t, dtype=float)
    tail = np.exp(-t / tau + sigma ** 2 / (2 * tau ** 2) + special.log_ndtr(t / sigma - sigma / tau))
    return special.ndtr(t / sigma) - tail


def impulse_response(t, tau, sigma):
    """Its derivative times tau, which peaks near 1."""
    t = np.asarray(t, dtype=float)
    return np.exp(-t / tau + sigma ** 2 / (2 * tau ** 2) + special.log_ndtr(t / sigma - sigma / tau))


def bit(t, delay, tau, sigma, response):
    return response(t - delay, tau, sigma) - response(t - delay - UI, tau, sigma)


def build():
    time = np.arange(int(round(RECORD / STEP)) + 1) * STEP
    victim = 0.2 * bit(time, 400e-12, 55e-12, 12e-12, step_response)
    aggressors = [-0.03 * bit(time, 395e-12, 40e-12, 10e-12, impulse_response),
                  -0.02 * bit(time, 412e-12, 45e-12, 10e-12, impulse_response)]
    linear = np.linspace(-0.6, 0.6, 121)

    def rounded(values):
        return [round(float(value), 9) for value in values]

    return {
        "generator": "written by tests/cases/make_model_parameters.py, a synthetic corner for the model tests",
        "corner": "synthetic", "fext_db": -28.0, "boost": 7,
        "unit_interval": UI, "pulse_step": STEP,
        "victim": rounded(victim), "aggressors": [rounded(pulse) for pulse in aggressors],
        "sampling_time": float(time[np.argmax(victim)]),
        "tap_step": 2.2e-3, "level_step": 5e-3,
        "trim_step": {"even": 1.0e-3, "odd": 1.05e-3, "error": 0.95e-3},
        "offset": {"even": 3.2e-3, "odd": -5.7e-3, "error": 7.4e-3},
        "pad_noise_rms": 1.5e-3, "noise_bandwidth": 10e9, "noise_gain": 1.2, "noise_rms": 1.8e-3,
        "jitter_rms": 1e-12,
        "ctle_offset_sigma": 1.5e-3, "ctle_offset_method": "kit figures",
        "curve": {"linear": rounded(linear), "output": rounded(0.35 * np.tanh(linear / 0.35))},
        "latch_instant": 18e-12, "error_instant": 19e-12,
        "word_path": {"error_group_shift": 1, "error_bit": 0, "latency_ui": 170.0},
    }


def main(path=OUTPUT):
    parameters.write(build(), path)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
