import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, stats

from kakrx import measure
from kakrx.model import eye, parameters

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("model_pulses", CASES / "model_pulses.py")
pulses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulses)

# Gaussian tail at 1e-12
Z = 7.034484


def make(*args, **kwargs):
    return parameters.from_dict(pulses.parameter_set(*args, **kwargs))


def test_cursors_cover_the_record():
    found = eye.cursors(make({0: 0.1, 1: 0.02, -1: 0.005}, ({-3: 0.01, 6: -0.002}, {4: 0.003})))
    assert found.offsets[0] == -5 and found.offsets[-1] == 7
    assert found.main == pytest.approx(0.1) and found.h1 == pytest.approx(0.02)
    assert found.victim[found.offsets == -1][0] == pytest.approx(0.005)
    assert found.aggressors[0][found.offsets == -3][0] == pytest.approx(0.01)
    assert found.aggressors[0][found.offsets == 6][0] == pytest.approx(-0.002)
    assert found.aggressors[1][found.offsets == 4][0] == pytest.approx(0.003)


def test_sum_of_symbols_is_exact_on_the_grid():
    values, probability = eye.symbol_sum([3e-5, -1e-5], step=1e-5)
    assert np.allclose(values, np.arange(-4, 5) * 1e-5)
    assert np.allclose(probability, [0.25, 0, 0.25, 0, 0, 0, 0.25, 0, 0.25])


def test_main_and_post_cursor_without_noise():
    # +1 gives 0.1 +- 0.02, so the eye is 2 (0.1 - 0.02) at tap 0
    found = eye.statistical_eye(make({0: 0.1, 1: 0.02}), 0)
    assert found.lower == pytest.approx(0.08, abs=1e-9) and found.upper == pytest.approx(-0.08, abs=1e-9)
    assert found.height == pytest.approx(0.16, abs=1e-9)


@pytest.mark.parametrize("tap, residual, height", [(10, 0.0, 0.2), (5, 0.01, 0.18), (15, -0.01, 0.18), (0, 0.02, 0.16)])
def test_h1_residual(tap, residual, height):
    # h1 - tap tap_step, 2 mV a step; h1 + tap tap_step would close the eye at tap 10
    found = eye.statistical_eye(make({0: 0.1, 1: 0.02}), tap)
    assert found.residual_h1 == pytest.approx(residual, abs=1e-12)
    assert found.height == pytest.approx(height, abs=1e-9)


def test_pure_gaussian_tail():
    found = eye.statistical_eye(make({0: 0.1}, noise=2e-3), 0)
    assert found.lower == pytest.approx(0.1 - Z * 2e-3, abs=1e-7)
    assert found.height == pytest.approx(2 * (0.1 - Z * 2e-3), abs=2e-7)


def test_noise_on_two_levels():
    sigma = 2e-3
    found = eye.statistical_eye(make({0: 0.1, 1: 0.02}, noise=sigma), 0)

    def tail(level):
        return 0.5 * stats.norm.cdf((level - 0.08) / sigma) + 0.5 * stats.norm.cdf((level - 0.12) / sigma) - 1e-12

    assert found.lower == pytest.approx(optimize.brentq(tail, 0.0, 0.1, xtol=1e-12), abs=1e-7)
    assert 0.08 - found.lower == pytest.approx(6.94 * sigma, abs=0.01 * sigma)


@pytest.mark.parametrize("aggressors", [
    ({-2: 0.01}, {5: -0.004}),
    ({-2: -0.01}, {5: 0.004}),
    ({5: -0.004}, {-2: 0.01}),
    ({}, {-2: 0.01, 5: 0.004}),
])
def test_aggressors_fold_in_at_every_cursor(aggressors):
    # every UI-spaced sample of either aggressor closes the eye by twice its size, whatever its sign or line
    found = eye.statistical_eye(make({0: 0.1}, aggressors), 0)
    assert found.height == pytest.approx(2 * (0.1 - 0.01 - 0.004), abs=1e-9)


def test_ctle_offset_is_taken_off_three_sigma_each_side():
    found = eye.statistical_eye(make({0: 0.1, 1: 0.02}, ctle_offset_sigma=1e-3), 0)
    assert found.height == pytest.approx(0.16 - 6e-3, abs=1e-9)


def test_edges_go_through_the_curve():
    doubled = {"linear": [-1.0, 1.0], "output": [-2.0, 2.0]}
    assert eye.statistical_eye(make({0: 0.1, 1: 0.02}, curve=doubled), 0).height == pytest.approx(0.32, abs=1e-9)

    linear = np.linspace(-0.5, 0.5, 201)
    limiter = {"linear": list(linear), "output": list(0.2 * np.tanh(linear / 0.2))}
    found = eye.statistical_eye(make({0: 0.1, 1: 0.02}, curve=limiter), 0)
    assert found.lower == pytest.approx(np.interp(0.08, linear, 0.2 * np.tanh(linear / 0.2)), abs=1e-9)
    assert found.height == pytest.approx(2 * found.lower, abs=1e-12)
    assert found.height < 0.16


def test_closed_eye_is_a_negative_number():
    found = eye.statistical_eye(make({0: 0.05, 1: 0.04, 2: 0.03}), 0)
    assert found.height == pytest.approx(-0.04, abs=1e-9)
    noisy = eye.statistical_eye(make({0: 0.01, 1: 0.04, 2: 0.03}, noise=5e-3, jitter=1e-12), 0)
    assert np.isfinite(noisy.height) and noisy.height < -0.1


def linear_pulse(slope, main=0.1):
    t = pulses.time() - pulses.SAMPLING
    return np.where(np.abs(t) <= 30e-12, main + slope * t, 0.0)


@pytest.mark.parametrize("slope", [0.5e9, 2e9])
def test_jitter_on_a_linear_slope(slope):
    # x = h0 + slope delta + n is Gaussian of sqrt(noise^2 + (slope jitter)^2)
    found = eye.statistical_eye(make(linear_pulse(slope), noise=2e-3, jitter=1e-12), 0)
    assert found.height == pytest.approx(2 * (0.1 - Z * np.hypot(2e-3, slope * 1e-12)), abs=1e-6)


def test_steep_pulse_loses_more():
    gentle = eye.statistical_eye(make(linear_pulse(0.5e9), noise=2e-3, jitter=1e-12), 0)
    steep = eye.statistical_eye(make(linear_pulse(-2e9), noise=2e-3, jitter=1e-12), 0)
    still = eye.statistical_eye(make(linear_pulse(-2e9), noise=2e-3), 0)
    assert steep.height < gentle.height < still.height


def test_voltage_grid_converges_on_the_synthetic_set():
    synthetic = parameters.load(CASES / "model_parameters.json")
    coarse = eye.statistical_eye(synthetic, 15)
    fine = eye.statistical_eye(synthetic, 15, step=5e-6)
    assert abs(coarse.height - fine.height) < 1e-4
    assert 0.15 < fine.height < 0.2


def test_bad_arguments_fail():
    found = make({0: 0.1})
    for tap in (-1, 64, 2.0):
        with pytest.raises(ValueError, match="tap code"):
            eye.statistical_eye(found, tap)
    with pytest.raises(ValueError, match="bit error ratio"):
        eye.statistical_eye(found, 0, ber=0.0)
    with pytest.raises(ValueError, match="sampling time"):
        eye.statistical_eye(found, 0, time=1.15e-9)


def triangle(left, right, main=0.1):
    t = pulses.time() - pulses.SAMPLING
    return main * np.clip(np.where(t < 0, 1 + t / left, 1 - t / right), 0, None)


def test_bathtub_of_a_triangle():
    # ratio = Phi(-p(tau) / sigma), open while p >= Z sigma, so the width is (40 + 40) ps (1 - Z sigma / 0.1)
    sigma = 2e-3
    offsets = np.round(np.arange(-0.5, 0.5001, 0.005), 6)
    found = eye.bathtub(make(triangle(40e-12, 40e-12), noise=sigma), 0, offsets)
    assert found.ratio[offsets == 0.35][0] == pytest.approx(stats.norm.cdf(-0.0125 / sigma), rel=1e-6)
    assert found.ratio[offsets == 0.45][0] == pytest.approx(0.5)
    assert found.margin == pytest.approx(0.8 * (1 - Z * sigma / 0.1), abs=2e-3)


@pytest.mark.parametrize("left, right", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_bathtub_margin_adds_both_sides(left, right):
    sigma = 2e-3
    offsets = np.round(np.arange(-0.5, 0.5001, 0.005), 6)
    found = eye.bathtub(make(triangle(left, right), noise=sigma), 0, offsets)
    assert found.margin == pytest.approx(0.8 * (1 - Z * sigma / 0.1), abs=2e-3)


def test_margin_is_zero_when_closed_and_capped_at_the_ends():
    closed = eye.bathtub(make(triangle(40e-12, 40e-12, 0.01), noise=2e-3), 0)
    assert closed.ratio[50] > 1e-12 and closed.margin == 0.0
    offsets = np.linspace(-0.5, 0.5, 11)
    assert eye._margin(offsets, np.zeros(11), 1e-12) == pytest.approx(1.0)
    ratio = np.array([0.5, 1e-3, 1e-10, 1e-14, 1e-14, 1e-14, 1e-14, 1e-14, 1e-14, 1e-14, 1e-14])
    assert eye._margin(offsets, ratio, 1e-12) == pytest.approx(0.75)
    assert eye._margin(offsets, ratio[::-1], 1e-12) == pytest.approx(0.75)


def test_eye_map_contour_meets_the_edges():
    found = make({0: 0.1, 1: 0.02}, noise=2e-3)
    edges = eye.statistical_eye(found, 0)
    mapped = eye.eye_map(found, 0, offsets=np.array([-0.1, 0.0, 0.1]), step=20e-6)
    inside = mapped.voltages[mapped.probability[:, 1] <= 1e-12]
    assert inside.min() == pytest.approx(edges.upper, abs=4e-5)
    assert inside.max() == pytest.approx(edges.lower, abs=4e-5)
    assert mapped.probability[:, 1].max() == pytest.approx(1.0)


def bits(text):
    return np.array([int(bit) for bit in text])


def test_bit_by_bit_by_hand():
    found = make({0: 0.1, 1: 0.03})
    victim = bits("10110010110100")
    quiet = (np.zeros(14, dtype=int), np.zeros(14, dtype=int))
    judged = np.arange(2, 12, 2)
    result = eye.bit_by_bit(found, victim, quiet, 0, judged)
    symbols = 2 * victim - 1
    expected = 0.1 * symbols[judged] + 0.03 * symbols[judged - 1]
    assert np.allclose(result.samples, expected)
    assert result.height == pytest.approx(measure.eye_height(expected, victim[judged]))
    assert eye.bit_by_bit(found, victim, quiet, 15, judged).height == pytest.approx(0.2)


def test_bit_by_bit_holds_the_first_bit_before_time_zero():
    found = make({0: 0.1, 1: 0.03})
    quiet = (np.zeros(4, dtype=int), np.zeros(4, dtype=int))
    result = eye.bit_by_bit(found, bits("1100"), quiet, 0, [0, 2])
    assert np.allclose(result.samples, [0.13, -0.07])


def test_bit_by_bit_aggressor_sign_and_line():
    victim, active, quiet = bits("1100"), bits("0011"), bits("0000")
    found = eye.bit_by_bit(make({0: 0.1}, ({0: 0.02}, {})), victim, (active, quiet), 0, [0, 2])
    flipped = eye.bit_by_bit(make({0: 0.1}, ({0: -0.02}, {})), victim, (active, quiet), 0, [0, 2])
    swapped = eye.bit_by_bit(make({0: 0.1}, ({}, {0: 0.02})), victim, (active, quiet), 0, [0, 2])
    assert found.height == pytest.approx(0.16)
    assert flipped.height == pytest.approx(0.24)
    assert swapped.height == pytest.approx(0.2)


def test_bit_by_bit_through_the_curve():
    doubled = {"linear": [-1.0, 1.0], "output": [-2.0, 2.0]}
    quiet = (np.zeros(4, dtype=int), np.zeros(4, dtype=int))
    result = eye.bit_by_bit(make({0: 0.1, 1: 0.03}, curve=doubled), bits("1100"), quiet, 0, [0, 2])
    assert np.allclose(result.samples, [0.26, -0.14])


def test_bit_by_bit_bad_inputs_fail():
    found = make({0: 0.1, -2: 0.01})
    quiet = (np.zeros(8, dtype=int), np.zeros(8, dtype=int))
    with pytest.raises(ValueError, match="victim bits end before bit 8"):
        eye.bit_by_bit(found, bits("11001100"), quiet, 0, [2, 6])
    with pytest.raises(ValueError, match="a1 bits end"):
        eye.bit_by_bit(found, bits("1100110011"), quiet, 0, [2, 6])
    with pytest.raises(ValueError, match="outside"):
        eye.bit_by_bit(found, bits("11001100"), quiet, 0, [8])
    with pytest.raises(ValueError, match="bits 0 and 1"):
        eye.bit_by_bit(found, np.array([1, 2, 0, 0]), quiet, 0, [0])
    with pytest.raises(ValueError, match="ones and zeros"):
        eye.bit_by_bit(found, bits("11111111"), quiet, 0, [0, 2])
