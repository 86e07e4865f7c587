"""Threshold at speed of the error slicer bench, on clocked comparators of known instant and threshold."""
import numpy as np
import pytest

from kakrx import error_speed

STEP = 0.5e-12
PERIOD = 200e-12


def pattern(count=400, seed=3):
    """A smooth random waveform around 0.18 V that crosses it with slopes up to 2 mV/ps."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, count * PERIOD, STEP)
    knots = np.arange(0, count * PERIOD + 100e-12, 20e-12)
    levels = 0.18 + generator.uniform(-0.05, 0.05, len(knots))
    return time, np.interp(time, knots, levels)


def clocked(time, data, instant, threshold, delay=error_speed.ERROR_READ):
    """Clock falling through zero at every multiple of the period, and a comparator that takes
    data at fall + instant and shows its decision from then until the next decision."""
    clock = np.cos(2 * np.pi * (time - PERIOD / 4) / PERIOD)
    edges = np.arange(PERIOD / 2, time[-1], PERIOD)
    decisions = np.interp(edges + instant, time, data) > threshold
    output = np.full(len(time), -0.1)
    for edge, decided in zip(edges, decisions):
        output[time >= edge + delay / 2] = 0.1 if decided else -0.1
    return clock, output


def test_known_instant_and_threshold():
    time, data = pattern()
    clock, output = clocked(time, data, -6e-12, 0.183)
    fit = error_speed.best_instant(time, data, clock, output, error_speed.ERROR_READ, 1e-9)
    assert fit.instant == pytest.approx(-6e-12, abs=1.5e-12)
    assert fit.overlap < 0
    assert fit.boundary.highest_zero < 0.184 and fit.boundary.lowest_one > 0.182
    assert fit.boundary.lowest_one - fit.boundary.highest_zero < 4e-3


def test_later_instant_is_found_later():
    time, data = pattern()
    early = error_speed.best_instant(time, data, *clocked(time, data, -12e-12, 0.183), error_speed.ERROR_READ, 1e-9)
    late = error_speed.best_instant(time, data, *clocked(time, data, 4e-12, 0.183), error_speed.ERROR_READ, 1e-9)
    assert early.instant == pytest.approx(-12e-12, abs=1.5e-12)
    assert late.instant == pytest.approx(4e-12, abs=1.5e-12)


def test_samples_and_decisions_at_the_instant():
    time, data = pattern()
    clock, output = clocked(time, data, -3e-12, 0.2)
    taken = error_speed.clock_samples(time, data, clock, output, -3e-12, error_speed.ERROR_READ, 1e-9)
    assert np.allclose(taken.edges % PERIOD, PERIOD / 2, atol=STEP)
    assert np.allclose(taken.values, np.interp(taken.edges - 3e-12, time, data))
    assert np.array_equal(taken.decisions, (taken.values > 0.2).astype(np.int8))


def test_inverted_output_leaves_no_threshold():
    time, data = pattern()
    clock, output = clocked(time, data, -6e-12, 0.183)
    fit = error_speed.best_instant(time, data, clock, -output, error_speed.ERROR_READ, 1e-9)
    assert fit.overlap > 0.05


def test_overlap_sign():
    assert error_speed.overlap(error_speed.sampling.Boundary(0.185, 0.181)) == pytest.approx(0.004)
    assert error_speed.overlap(error_speed.sampling.Boundary(0.181, 0.185)) == pytest.approx(-0.004)


def test_dead_clock_fails():
    time, data = pattern(20)
    with pytest.raises(ValueError):
        error_speed.clock_samples(time, data, np.ones(len(time)), np.ones(len(time)), 0.0, 1e-10, 0.0)


def test_garbled_input_fails():
    time, data = pattern(20)
    clock, output = clocked(time, data, 0.0, 0.18)
    data[100] = np.nan
    with pytest.raises(ValueError):
        error_speed.clock_samples(time, data, clock, output, 0.0, error_speed.ERROR_READ, 0.0)
    with pytest.raises(ValueError):
        error_speed.clock_samples(time, data[:-5], clock, output, 0.0, error_speed.ERROR_READ, 0.0)


def test_undecided_output_fails():
    time, data = pattern(20)
    clock, _ = clocked(time, data, 0.0, 0.18)
    with pytest.raises(ValueError):
        error_speed.clock_samples(time, data, clock, np.zeros(len(time)), 0.0, error_speed.ERROR_READ, 0.0)


def test_one_sided_decisions_fail():
    time, data = pattern(20)
    clock, output = clocked(time, data, 0.0, 1.0)
    with pytest.raises(ValueError):
        error_speed.best_instant(time, data, clock, output, error_speed.ERROR_READ, 0.0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        error_speed.analyse(tmp_path)


def bench_record(instant, threshold):
    """Steps across the clock edge until 9.4 ns, then the smooth pattern, as the bench sends them."""
    time, smooth = pattern(190)
    data = smooth.copy()
    stepping = time < error_speed.STEPS_END
    changes = [(5 + cycle) * PERIOD + PERIOD / 2 - 70e-12 + cycle * 2e-12 for cycle in range(40)]
    level = np.full(len(time), -0.1)
    for cycle, change in enumerate(changes):
        level[time >= change] = 0.1 if cycle % 2 == 0 else -0.1
    data[stepping] = threshold + level[stepping]
    clock, output = clocked(time, data, instant, threshold)
    return time, data, clock, output


def write_record(folder, instant, threshold, gain=0.6):
    time, data, clock, output = bench_record(instant, threshold)
    swept = np.linspace(0.1, 0.3, 201)
    np.savetxt(folder / "speed_dc.dat", np.column_stack([swept, swept, gain * (swept - threshold)]),
               header="v-sweep input stage", comments="")
    np.savetxt(folder / "speed.dat", np.column_stack([time, data, clock, output]),
               header="time data clock decision", comments="")


def test_step_instant_of_a_known_comparator():
    time, data, clock, output = bench_record(-7e-12, 0.183)
    found = error_speed.step_instant(time, data - 0.183, clock, output)
    assert found.instant == pytest.approx(-7e-12, abs=1.5e-12)
    assert abs(found.skew) < 2.5e-12


@pytest.mark.parametrize("instant", [-8e-12, 3e-12])
def test_known_threshold_from_files(tmp_path, instant):
    write_record(tmp_path, instant, 0.183)
    figures = error_speed.analyse(tmp_path, instant)
    assert figures["dc_threshold_mv"] == pytest.approx(183.0, abs=0.01)
    assert figures["step_instant_ps"] == pytest.approx(instant * 1e12, abs=1.5)
    assert figures["fit_instant_ps"] == pytest.approx(instant * 1e12, abs=1.5)
    assert figures["given_decision_errors"] == 0
    assert figures["given_highest_zero_mv"] < 183 < figures["given_lowest_one_mv"]


def test_threshold_above_dc_is_caught(tmp_path):
    time, data, clock, _ = bench_record(-5e-12, 0.183)
    _, _, _, output = bench_record(-5e-12, 0.193)
    swept = np.linspace(0.1, 0.3, 201)
    np.savetxt(tmp_path / "speed_dc.dat", np.column_stack([swept, swept, 0.6 * (swept - 0.183)]),
               header="v-sweep input stage", comments="")
    np.savetxt(tmp_path / "speed.dat", np.column_stack([time, data, clock, output]),
               header="time data clock decision", comments="")
    figures = error_speed.analyse(tmp_path, -5e-12)
    assert figures["given_decision_errors"] > 0
    assert figures["given_highest_zero_mv"] > 185


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, -5e-12, 0.183)
    lines = (tmp_path / "speed.dat").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    (tmp_path / "speed.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        error_speed.analyse(tmp_path)
