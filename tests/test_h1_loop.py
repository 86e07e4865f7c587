import numpy as np
import pytest

from kakrx import h1_loop

PS = 1e-12
STEP = 0.25 * PS
FIRST_FALL = 70 * PS
PERIOD = 200 * PS
FALLS = FIRST_FALL + PERIOD * np.arange(22)
TIME = np.arange(0.0, FALLS[-1], STEP)

INSTANT = -5 * PS
DECIDED = 3 * PS
LATCH = 0.27
OPPOSITE = -0.19
UNIT = 0.01
SWING = 0.1
SETTLE = 10 * PS
H1 = 0.115
H1_SETTLE = 25 * PS
TRIAL, MEASURED = 2, 17
SWEEP = range(3, 15)
GUESS = 5.0


def smooth_step(time, at, width):
    return 0.5 * (1 + np.tanh((time - at) / width))


def marginal_step(time, start, gain):
    """The marginal bit at the latch input: from the opposite bit towards gain times the unit level."""
    target = gain * UNIT
    return np.where(time < start, OPPOSITE, target + (OPPOSITE - target) * np.exp(-np.clip(time - start, 0, None) / SETTLE))


def gain_for_marginal(instant=INSTANT):
    """The gain that puts MARGINAL at the even latch's instant, for marginal_step."""
    share = np.exp(-(45 * PS + instant) / SETTLE)
    return (h1_loop.MARGINAL - OPPOSITE * share) / (UNIT * (1 - share))


def record(step_sign=-1, overshoot=0.0, h1_settle=H1_SETTLE, measured_gain=None, drift=0.0, window=True,
           weight=True, clock_sign=1):
    """A bench record: a sweep between a trial and a measured marginal bit, with a latch and an h1 step.

    The even latch takes a data change when it comes before its clkp fall plus INSTANT and shows
    its decision DECIDED after the fall. The odd summer output follows each decision with a
    first-order step of H1_SETTLE, plus an overshoot share decaying with it.
    """
    time = TIME
    clock = 0.3 * np.cos(2 * np.pi * (time - FIRST_FALL + PERIOD / 4) / PERIOD) * clock_sign
    measured_gain = gain_for_marginal() if measured_gain is None else measured_gain

    # even summer output
    even = np.full_like(time, OPPOSITE)
    even[time < 10 * PS] = UNIT
    trial_start = FALLS[TRIAL] - 45 * PS
    even = np.where((time >= trial_start) & (time < FALLS[TRIAL] + 55 * PS), marginal_step(time, trial_start, GUESS), even)
    level = SWING
    for count, fall in enumerate(FALLS[list(SWEEP)]):
        change = fall + (-20 + 2 * count) * PS
        if count == 0:
            even = np.where(time >= FALLS[TRIAL] + 55 * PS, SWING, even)
        new = -level
        even = np.where(time >= change - 40 * PS, level + (new - level) * smooth_step(time, change, 4 * PS), even)
        level = new
    even = np.where(time >= FALLS[SWEEP[-1]] + 80 * PS, OPPOSITE, even)
    start = FALLS[MEASURED] - 45 * PS
    even = np.where(time >= start, marginal_step(time, start, measured_gain), even)
    even = np.where(time >= FALLS[MEASURED] + 55 * PS, -OPPOSITE, even)

    # even latch and odd summer output
    decisions = np.sign(np.interp(FALLS + INSTANT, time, even))
    evenq = np.full_like(time, -LATCH)
    odd = np.full_like(time, -step_sign * H1)
    previous = -1.0
    for fall, decision in zip(FALLS, decisions):
        if decision != previous:
            evenq += LATCH * (decision - previous) * smooth_step(time, fall + DECIDED, 2 * PS)
            after = np.clip(time - fall - DECIDED, 0, None)
            response = (1 - np.exp(-after / h1_settle)) + overshoot * after / h1_settle * np.exp(-after / h1_settle)
            odd += step_sign * H1 * (decision - previous) * np.where(time > fall + DECIDED, response, 0.0)
            previous = decision
    odd += drift * np.clip((time - FALLS[MEASURED] - 500 * PS) / (200 * PS), 0, None)

    vectors = {
        "clock": clock,
        "even": even,
        "odd": odd,
        "evenq": evenq,
        "weight": (((time >= trial_start - PS) & (time < FALLS[TRIAL] + 55 * PS))
                   | ((time >= start - PS) & (time < FALLS[MEASURED] + 55 * PS))).astype(float) * weight,
        "window": ((time > FALLS[TRIAL] + 60 * PS) & (time < FALLS[SWEEP[-1]] + 75 * PS)).astype(float) * window,
        "gain": np.where(time < FALLS[SWEEP[-1]] + 90 * PS, GUESS, measured_gain),
    }
    return time, vectors


def expected_remainder(found_instant, h1_settle=H1_SETTLE):
    odd_instant = FALLS[MEASURED] + PERIOD / 2 + found_instant
    return 2 * H1 * np.exp(-(odd_instant - FALLS[MEASURED] - DECIDED) / h1_settle)


def write(path, time, vectors):
    names = list(vectors)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack([time] + [vectors[name] for name in names])]
    path.write_text("\n".join(lines) + "\n")


# sampling instant

def test_instant_from_the_sweep():
    found = h1_loop.latch_instant(*record())
    assert abs(found.instant - INSTANT) <= 1.5 * PS


def test_no_sweep_fails():
    with pytest.raises(ValueError, match="sweep"):
        h1_loop.latch_instant(*record(window=False))


# the loop

def test_known_answer():
    time, vectors = record()
    found = h1_loop.loop(time, vectors)
    expected = expected_remainder(found.instant)
    assert 3e-3 < expected < 8e-3
    assert found.unsettled == pytest.approx(expected, rel=0.02)
    assert found.remainder == pytest.approx(expected, rel=0.02)
    assert found.step == pytest.approx(-2 * H1, rel=0.01)
    assert found.marginal == pytest.approx(h1_loop.MARGINAL, abs=0.5e-3)
    assert found.resolve == pytest.approx(DECIDED, abs=0.5 * PS)


def test_slower_step_leaves_more():
    time, vectors = record(h1_settle=2 * H1_SETTLE)
    found = h1_loop.loop(time, vectors)
    assert found.unsettled == pytest.approx(expected_remainder(found.instant, 2 * H1_SETTLE), rel=0.02)
    assert found.unsettled > 5 * h1_loop.loop(*record()).unsettled


def test_step_of_either_sign():
    down = h1_loop.loop(*record(step_sign=-1))
    up = h1_loop.loop(*record(step_sign=+1))
    assert up.step == pytest.approx(-down.step, rel=1e-6)
    assert up.unsettled == pytest.approx(down.unsettled, rel=1e-6)
    assert up.remainder > 0 and down.remainder > 0


def test_overshoot_counts_as_unsettled_and_shows_in_the_remainder():
    found = h1_loop.loop(*record(overshoot=3.0, h1_settle=12 * PS))
    assert found.remainder < 0
    assert found.unsettled == pytest.approx(-found.remainder)
    assert found.unsettled > 1e-3


def test_inverted_clock_is_refused():
    with pytest.raises(ValueError):
        h1_loop.loop(*record(clock_sign=-1))


def test_moving_reference_fails():
    with pytest.raises(ValueError, match="still moves"):
        h1_loop.loop(*record(drift=1e-3))


def test_bit_that_is_not_marginal_fails():
    with pytest.raises(ValueError, match="marginal bit reaches"):
        h1_loop.loop(*record(measured_gain=gain_for_marginal() * 1.5))


def test_no_marginal_bit_fails():
    with pytest.raises(ValueError, match="no marginal bit"):
        h1_loop.loop(*record(weight=False))


def test_no_step_fails():
    time, vectors = record()
    vectors["odd"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="h1 step"):
        h1_loop.loop(time, vectors)


# calibration from the trial bit

def test_trial_gain_known_answer():
    time, vectors = record()
    instant = h1_loop.latch_instant(time, vectors).instant
    assert h1_loop.trial_gain(time, vectors, instant) == pytest.approx(gain_for_marginal(instant), rel=1e-4)


def test_trial_gain_depends_on_the_instant():
    time, vectors = record()
    early = h1_loop.trial_gain(time, vectors, -8 * PS)
    late = h1_loop.trial_gain(time, vectors, -2 * PS)
    assert early == pytest.approx(gain_for_marginal(-8 * PS), rel=1e-4)
    assert late == pytest.approx(gain_for_marginal(-2 * PS), rel=1e-4)
    assert early > late


def test_trial_without_step_fails():
    time, vectors = record()
    vectors["even"] = np.where(vectors["weight"] > 0.5, OPPOSITE, vectors["even"])
    with pytest.raises(ValueError):
        h1_loop.trial_gain(time, vectors, INSTANT)


def test_gain_file(tmp_path):
    h1_loop.write_gain(tmp_path / "gain.raw", 6.5515)
    text = (tmp_path / "gain.raw").read_text()
    assert "No. Points: 1" in text
    assert text.split("Values:")[1].split() == ["0", "6.5515"]


# files

def test_main_prints_the_figures(tmp_path, capsys):
    time, vectors = record()
    write(tmp_path / h1_loop.DATA_FILE, time, vectors)
    h1_loop.main([str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    found = h1_loop.loop(time, vectors)
    assert float(printed["unsettled_mv"]) == pytest.approx(found.unsettled * 1e3, abs=1e-3)
    assert float(printed["marginal_mv"]) == pytest.approx(found.marginal * 1e3, abs=1e-3)


def test_main_writes_the_gain(tmp_path):
    time, vectors = record()
    write(tmp_path / "trial.dat", time, vectors)
    (tmp_path / "gain.raw").write_text("stale")
    h1_loop.main(["--gain", str(tmp_path / "trial.dat"), str(tmp_path / "gain.raw")])
    written = float((tmp_path / "gain.raw").read_text().split("Values:")[1].split()[1])
    instant = h1_loop.latch_instant(time, vectors).instant
    assert written == pytest.approx(gain_for_marginal(instant), rel=1e-6)


def test_failed_calibration_leaves_no_gain(tmp_path):
    time, vectors = record(window=False)
    write(tmp_path / "trial.dat", time, vectors)
    (tmp_path / "gain.raw").write_text("stale")
    with pytest.raises(ValueError):
        h1_loop.main(["--gain", str(tmp_path / "trial.dat"), str(tmp_path / "gain.raw")])
    assert not (tmp_path / "gain.raw").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        h1_loop.main([str(tmp_path)])


def test_missing_vector_fails(tmp_path):
    time, vectors = record()
    del vectors["window"]
    write(tmp_path / h1_loop.DATA_FILE, time, vectors)
    with pytest.raises(ValueError, match="window"):
        h1_loop.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    time, vectors = record()
    write(tmp_path / h1_loop.DATA_FILE, time, vectors)
    lines = (tmp_path / h1_loop.DATA_FILE).read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan", 1)
    (tmp_path / h1_loop.DATA_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        h1_loop.main([str(tmp_path)])


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        h1_loop.main([])
