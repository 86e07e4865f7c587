from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from kakrx.model import codes, eye, parameters, plot, reference

SYNTHETIC = parameters.load(Path(__file__).parent / "cases" / "model_parameters.json")


def size(path):
    return image.imread(path).shape[:2]


def test_figures_are_written(tmp_path):
    tap = codes.optimum(SYNTHETIC).codes["tap"]
    plot.statistical_eye(eye.eye_map(SYNTHETIC, tap, offsets=np.linspace(-0.5, 0.5, 11)), tmp_path / "eye.png")
    plot.bathtub(eye.bathtub(SYNTHETIC, tap, offsets=np.linspace(-0.5, 0.5, 11)), tmp_path / "bathtub.png")
    trace = reference.train(SYNTHETIC, 1, settings=reference.Settings(adaptation_words=64, adaptation_minimum=1)).trace
    plot.training(trace, tmp_path / "training.png", optimum=codes.optimum(SYNTHETIC).codes)
    for name in ("eye", "bathtub", "training"):
        assert size(tmp_path / f"{name}.png") == (500, 800)


def test_empty_inputs_fail(tmp_path):
    empty = reference.Trace(np.array([]), np.array([]), {})
    with pytest.raises(ValueError, match="no words"):
        plot.training(empty, tmp_path / "training.png")
    with pytest.raises(ValueError, match="offsets"):
        plot.bathtub(eye.Bathtub(np.zeros(3), np.zeros(2), 0.0, 0.0, 1e-12), tmp_path / "bathtub.png")
    with pytest.raises(ValueError, match="offsets"):
        plot.statistical_eye(eye.EyeMap(np.zeros(3), np.zeros(4), np.zeros((3, 4)), 1e-12, 0.0), tmp_path / "eye.png")
    assert not any(tmp_path.iterdir())
