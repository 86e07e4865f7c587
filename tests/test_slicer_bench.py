"""Flip points of the slicer bench's control blocks, run by ngspice on behavioural slicers."""

import re
import subprocess
from pathlib import Path

import pytest

from kakrx import lane

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "slicer_behavioural.sp"
CONTROL = ("slicer_gains.sp", "slicer_search.sp", "slicer_flips.sp")
LSB_MV = 1.0
TOLERANCE_MV = 0.25


def run_bench(folder, temperature=None, **params):
    """The bench's gains, search and flips on the behavioural slicers; params override the case's."""
    lines = ["* behavioural slicer bench", f'.include "{CASE}"']
    lines += [f".param {name}={value}" for name, value in params.items()]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f'.include "{ROOT / "benches" / name}"' for name in CONTROL]
    deck = folder / "bench.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def figures(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", text)]


def check(text, offsets, hystereses):
    codes = figures(text, "code")
    residual = figures(text, "residual_mv")
    untrimmed = figures(text, "untrimmed_mv")
    hysteresis = figures(text, "hysteresis_mv")
    assert len(codes) == len(residual) == len(untrimmed) == len(hysteresis) == 3, text[-3000:]
    for slicer in range(3):
        expected = offsets[slicer] - (codes[slicer] - 32) * LSB_MV
        if slicer == 2:
            # the error slicer sees the trimmed even summer
            expected -= (codes[0] - 32) * LSB_MV
        assert residual[slicer] == pytest.approx(expected, abs=TOLERANCE_MV), slicer
        assert untrimmed[slicer] == pytest.approx(offsets[slicer], abs=TOLERANCE_MV), slicer
        assert hysteresis[slicer] == pytest.approx(hystereses[slicer], abs=TOLERANCE_MV), slicer


def test_known_offsets_and_hysteresis(tmp_path):
    text = run_bench(tmp_path)
    check(text, (3.3, -5.4, 6.6), (1.0, 0.0, 2.0))


def test_other_signs_and_order(tmp_path):
    params = {"offset_even": "-4.6m", "hysteresis_even": "0", "offset_odd": "2.7m", "hysteresis_odd": "1.5m",
              "offset_error": "-9.2m", "hysteresis_error": "0.5m"}
    text = run_bench(tmp_path, **params)
    check(text, (-4.6, 2.7, -9.2), (0.0, 1.5, 0.5))


def test_offset_moved_by_cal_zero_release(tmp_path):
    # the search runs with cal_zero high and finds the codes of the unmoved offsets, and the flips
    # must follow the slicers to where the release puts them, 3 mV past the first guess
    still = tmp_path / "still"
    moved = tmp_path / "moved"
    still.mkdir()
    moved.mkdir()
    codes = figures(run_bench(still), "code")
    text = run_bench(moved, moved_even="3m", moved_error="-3m")
    assert figures(text, "code") == codes
    check(text, (6.3, -5.4, 3.6), (1.0, 0.0, 2.0))


def test_slicer_that_never_flips_fails(tmp_path):
    text = run_bench(tmp_path, offset_error="1")
    assert re.search(r"(?m)^\s*meas tran residual_mv .* failed!", text)
    assert "found no flip" in text
    assert not figures(text, "residual_mv")


def test_trim_step_far_from_an_lsb_voids_the_untrimmed_offsets(tmp_path):
    text = run_bench(tmp_path, trim_step="3m")
    assert re.search(r"(?m)^\s*meas tran untrimmed_mv .* failed!", text), text[-3000:]
    assert "to mid-scale at DC" in text
    assert not figures(text, "untrimmed_mv")
    assert len(figures(text, "residual_mv")) == len(figures(text, "hysteresis_mv")) == 3


@pytest.mark.parametrize("temperature", [None, -40])
def test_unsolved_gain_point_voids_the_run(tmp_path, temperature):
    text = run_bench(tmp_path, temperature, unsolvable="1")
    assert ("continued from 27 C" in text) == (temperature is not None)
    assert "gain points not solved" in text
    assert re.search(r"(?m)^\s*meas dc summer_gain .* failed!", text), text[-3000:]
    assert re.search(r"(?m)^\s*meas tran residual_mv .* failed!", text)
    assert not figures(text, "summer_gain")
    assert not figures(text, "residual_mv")
    assert "found no flip" not in text
