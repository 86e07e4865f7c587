import re
from pathlib import Path

import numpy as np
import pytest

from kakrx import channel, lane, transmitter
from kakrx.prbs import line_bits

STEP = 0.25e-12


def quiet_aggressors(monkeypatch):
    monkeypatch.setattr(lane, "line_bits", lambda line, count: np.zeros(count, dtype=np.uint8))


def module_response(bits, start, driven="victim"):
    """The channel module's own far-end voltage for one driven line, source behind Z0, no pad."""
    time = np.arange(0.0, 60e-9, STEP)
    edges, values = transmitter.waveform(bits)
    source = np.interp(time, edges + start, values) - values[0]
    source *= np.clip((30e-9 - time) / 5e-9, 0.0, 1.0)
    response = channel.far_end_response(source, STEP, driven=driven)
    return time, response + (values[0] / 2 if driven == "victim" else 0.0)


def test_far_end_matches_the_channel_module(monkeypatch):
    quiet_aggressors(monkeypatch)
    monkeypatch.setattr(transmitter, "PAD_CAPACITANCE", 0.0)
    victim = line_bits("victim", 40)
    grid, positive, negative = lane.far_end_sources(victim, 1e-9, 5e-9, 1.5, -28.0)
    time, response = module_response(victim, 1e-9)
    expected = 2 * np.interp(grid, time, response)
    assert np.abs(positive - 1.5 - expected).max() < 0.2e-3
    assert np.abs(negative - 1.5 + expected).max() < 0.2e-3
    assert expected.max() - expected.min() > 0.5


def test_far_end_level_before_the_bits_arrive(monkeypatch):
    quiet_aggressors(monkeypatch)
    victim = np.ones(30, dtype=np.uint8)
    grid, positive, negative = lane.far_end_sources(victim, 2e-9, 4e-9, 1.59, -28.0)
    level = transmitter.OPEN_CIRCUIT_SWING / 4
    early = grid < 2e-9 + channel.LINE_DELAY
    assert np.allclose(positive[early], 1.59 + level, atol=1e-4)
    assert np.allclose(negative[early], 1.59 - level, atol=1e-4)


def test_far_end_crosstalk_follows_fext(monkeypatch):
    # victim held, aggressor 1 switching: the victim sees far-end crosstalk that grows by 6 dB
    # from -28 to -22 dB, and it is the module's own crosstalk response
    monkeypatch.setattr(transmitter, "PAD_CAPACITANCE", 0.0)
    monkeypatch.setattr(lane, "line_bits", lambda line, count: line_bits("a1", count) if line == "a1"
                        else np.zeros(count, dtype=np.uint8))
    victim = np.zeros(40, dtype=np.uint8)
    peaks = []
    for fext_db in (-28.0, -22.0):
        grid, positive, _ = lane.far_end_sources(victim, 1e-9, 5e-9, 0.0, fext_db)
        peaks.append(np.abs(positive - positive[0]).max())
    assert 1.9 < peaks[1] / peaks[0] < 2.1
    time, response = module_response(line_bits("a1", 40), 1e-9, driven="a1")
    grid, positive, _ = lane.far_end_sources(victim, 1e-9, 5e-9, 0.0, -28.0)
    assert np.abs(positive - positive[0] - 2 * np.interp(grid, time, response)).max() < 0.2e-3


def test_far_end_pad_capacitance_slows_the_edge(monkeypatch):
    quiet_aggressors(monkeypatch)
    victim = np.zeros(40, dtype=np.uint8)
    victim[20:] = 1
    slopes = []
    for pad in (0.0, transmitter.PAD_CAPACITANCE):
        monkeypatch.setattr(transmitter, "PAD_CAPACITANCE", pad)
        grid, positive, _ = lane.far_end_sources(victim, 1e-9, 5e-9, 0.0, -28.0)
        slopes.append(np.diff(positive).max())
    assert slopes[1] < slopes[0]


@pytest.mark.parametrize("victim", [np.zeros(0), np.array([0, 1, 2, 1])])
def test_far_end_refuses_bad_bits(victim):
    with pytest.raises(ValueError):
        lane.far_end_sources(victim, 1e-9, 3e-9, 1.5, -28.0)


def test_pwl_source_holds_both_ends():
    lines = lane.pwl_source("bx", "x", np.array([0.0, 1e-9]), np.array([0.2, 0.7]))
    assert lines[0] == "bx x 0 v = pwl(time,"
    assert lines[1] == "+ -1.000000e+00, 0.2,"
    assert lines[-2] == "+ 1.000000e+00, 0.7"
    assert lines[-1] == "+ )"


def test_pwl_source_on_a_base():
    lines = lane.pwl_source("bx", "x", np.array([0.0, 1e-9]), np.array([0.2, 0.7]), "0.636*v(vdd)")
    assert lines[0] == "bx x 0 v = 0.636*v(vdd) + pwl(time,"
    assert lines[-1] == "+ )"


TAP_STEP_LOG = Path(__file__).parent / "cases" / "lane" / "tap_step.log"


def test_tap_step_from_the_deck_output():
    assert lane.printed_step(TAP_STEP_LOG.read_text()) == pytest.approx(2.02791e-3, rel=1e-9)


def test_tap_step_keeps_its_sign_and_unit():
    output = TAP_STEP_LOG.read_text()
    with pytest.raises(lane.LaneError):
        lane.printed_step(output.replace("2.027910e-03", "-2.027910e-03"))
    assert lane.printed_step(output.replace("2.027910e-03", "4.05582e-03")) == pytest.approx(4.05582e-3)


@pytest.mark.parametrize("output", [
    "",
    "No. of Data Rows : 1\nngspice-45 done\n",
    "step = 2.027910e-03\nstep = 2.1e-03\n",
    "step = 2.02x\n",
    "step = nan\n",
    "step = 2.027910e+00\n",
])
def test_tap_step_refuses_missing_or_garbled_output(output):
    with pytest.raises(lane.LaneError):
        lane.printed_step(output)


TAP_STEP_LATCH_LOG = Path(__file__).parent / "cases" / "lane" / "tap_step_latch.log"


def test_latch_levels_from_the_deck_output():
    output = TAP_STEP_LATCH_LOG.read_text()
    assert lane.printed_step(output) == pytest.approx(2.027778e-3, rel=1e-6)
    assert lane.printed_value(output, "latch_high") == pytest.approx(2.49292)
    assert lane.printed_value(output, "latch_low") == pytest.approx(2.22123)


@pytest.mark.parametrize("output", [
    "",
    "latch_high = 2.49\nlatch_high = 2.48\n",
    "latch_high = 2.4x\n",
    "latch_high = nan\n",
    "latch_highest = 2.49\n",
])
def test_printed_value_refuses_missing_or_garbled_output(output):
    with pytest.raises(lane.LaneError):
        lane.printed_value(output, "latch_high")


def differential_clock(fall, period=200e-12, stop=2e-9, drift=0.0):
    """A sine clock that falls through zero at fall plus whole periods, its period growing with drift."""
    time = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * (time - fall) / period
    phase = phase - 2 * np.pi * drift * ((time - fall) / period) ** 2 / period
    return time, 0.3 * np.sin(phase + np.pi)


def test_clock_edge_known_fall():
    time, clock = differential_clock(123.4e-12)
    assert lane.settled_edge(time, clock, 0.6e-9) == pytest.approx(123.4e-12, abs=0.05e-12)


def test_clock_edge_takes_the_fall_not_the_rise():
    time, clock = differential_clock(123.4e-12)
    assert lane.settled_edge(time, -clock, 0.6e-9) == pytest.approx(23.4e-12, abs=0.05e-12)
    _, early = differential_clock(23.4e-12)
    assert lane.settled_edge(time, early, 0.6e-9) == pytest.approx(23.4e-12, abs=0.05e-12)


def test_clock_edge_of_an_unsettled_clock_fails():
    time, clock = differential_clock(123.4e-12, drift=2e-12)
    with pytest.raises(lane.LaneError):
        lane.settled_edge(time, clock, 0.6e-9)


@pytest.mark.parametrize("stop", [0.7e-9, 0.2e-9])
def test_clock_edge_without_falls_fails(stop):
    time, clock = differential_clock(123.4e-12, stop=stop)
    with pytest.raises((lane.LaneError, ValueError)):
        lane.settled_edge(time, clock, 0.6e-9)


def test_clock_edge_refuses_a_garbled_record():
    time, clock = differential_clock(123.4e-12)
    clock[500] = np.nan
    with pytest.raises(ValueError):
        lane.settled_edge(time, clock, 0.6e-9)


@pytest.mark.parametrize("name, fext_db, judged", [
    ("tt", -28.0, True), ("tt", -22.0, False), ("slow", -28.0, False), ("fast", -28.0, False),
])
def test_energy_only_where_the_row_judges_it(name, fext_db, judged):
    corner = lane.Corner(Path("."), Path("h"), Path("n"), name, 2.5, 1.2, fext_db)
    assert lane.judges_energy(corner) is judged


def reference_current(line, pin, time=1.0):
    """Current of a reference line at a pin voltage, from its B source expression."""
    name, high, low, expression = line.split(maxsplit=3)
    assert (name, high, low) == ("biref", "iref", "0") and expression.startswith("i=")
    text = expression[2:].replace("v(iref)", repr(pin)).replace("time", repr(time))
    return eval(text, {"__builtins__": {}}, {"tanh": np.tanh, "min": min})


def test_reference_sinks_its_current_above_the_compliance():
    line = lane.reference_source()
    assert reference_current(line, 0.3) == pytest.approx(50e-6, rel=0.01)
    assert reference_current(line, 1.5) == pytest.approx(50e-6, rel=1e-6)
    assert reference_current(line, 0.15) < 0.95 * 50e-6
    assert reference_current(line, 0.0) == 0.0


def test_reference_ramps_with_the_supplies():
    line = lane.reference_source(0.5e-9)
    assert reference_current(line, 1.5, time=0.25e-9) == pytest.approx(25e-6, rel=1e-6)
    assert reference_current(line, 1.5, time=2e-9) == pytest.approx(50e-6, rel=1e-6)


def test_no_deck_feeds_iref_from_a_supply():
    root = Path(__file__).resolve().parent.parent
    current_source = re.compile(r"(?i)(^|[\s\"'])i\w*\s+\S+\s+iref\b")
    found = []
    for path in [*root.glob("benches/**/*.sp"), *root.glob("kakrx/**/*.py")]:
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if current_source.search(line):
                found.append(f"{path.relative_to(root)}:{number}")
    assert not found
