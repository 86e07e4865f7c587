import re
from pathlib import Path

import numpy as np
import pytest

from kakrx import capture

ROOT = Path(__file__).resolve().parent.parent
HIGH = 1.2
THRESHOLD = 0.6
STEP = 5e-12
RAMP = 40e-12


def sent_words(first, count):
    data, error = capture.bench_bits()
    rows = []
    for word in range(count):
        groups = range(first + 4 * word, first + 4 * word + 4)
        rows.append(np.concatenate([data[group] for group in groups] + [error[list(groups)]]))
    return np.array(rows, dtype=np.uint8)


# word check

def test_words_in_order_match_at_their_alignment():
    found = capture.check_words(sent_words(5, 16), *capture.bench_bits())
    assert (found.words, found.errors, found.bit_errors, found.first_group) == (16, 0, 0, 5)


def test_one_wrong_bit_is_one_word_error():
    words = sent_words(3, 16)
    words[7, 12] ^= 1
    found = capture.check_words(words, *capture.bench_bits())
    assert (found.errors, found.bit_errors, found.first_group) == (1, 1, 3)


def test_reversed_bit_order_fails():
    words = sent_words(5, 16)
    words[:, :32] = words[:, 31::-1]
    assert capture.check_words(words, *capture.bench_bits()).errors >= 15


def test_reversed_group_order_fails():
    words = sent_words(5, 16)
    words[:, :32] = words[:, :32].reshape(16, 4, 8)[:, ::-1, :].reshape(16, 32)
    assert capture.check_words(words, *capture.bench_bits()).errors >= 15


def test_reversed_error_bits_fail():
    words = sent_words(5, 16)
    words[:, 32:] = words[:, 35:31:-1]
    assert capture.check_words(words, *capture.bench_bits()).errors > 0


def test_garbled_words_raise():
    with pytest.raises(ValueError):
        capture.check_words(np.zeros((16, 35), dtype=np.uint8), *capture.bench_bits())
    with pytest.raises(ValueError):
        capture.check_words(np.zeros((0, 36), dtype=np.uint8), *capture.bench_bits())
    with pytest.raises(ValueError):
        capture.check_words(np.zeros((40, 36), dtype=np.uint8), *capture.bench_bits())


# waveform measurements

def trace(time, changes, levels, initial=0.0, ramp=RAMP):
    points_t, points_v, level = [time[0]], [initial], initial
    for change, new in zip(changes, levels):
        if new == level:
            continue
        points_t += [change - ramp / 2, change + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def word_waveforms(first, count, shift=0.0):
    """clk312 rising at 1.2 ns + n word periods, outputs changing 1.6 ns before each edge plus shift."""
    time = np.arange(0.0, 1.2e-9 + (count - 1) * capture.WORD_PERIOD + 1e-9, STEP)
    edges = 1.2e-9 + capture.WORD_PERIOD * np.arange(count)
    clock_changes = np.sort(np.concatenate([edges, edges + capture.WORD_PERIOD / 2]))
    clock_levels = np.resize([HIGH, 0.0], len(clock_changes))
    vectors = {"v(clk312)": trace(time, clock_changes, clock_levels)}
    words = sent_words(first, count)
    updates = edges[:count] - capture.WORD_PERIOD / 2 + shift
    for column, name in enumerate(capture.WORD_NAMES):
        vectors[f"v({name})"] = trace(time, updates, HIGH * words[:, column])
    return time, vectors, edges


def test_sampled_words_and_margins():
    time, vectors, edges = word_waveforms(9, 4, shift=200e-12)
    found_edges, words = capture.sample_words(time, vectors, THRESHOLD, 0.5e-9)
    assert np.allclose(found_edges, edges, atol=1e-12)
    assert capture.check_words(words, *capture.bench_bits()).first_group == 9
    setup, hold = capture.margins(time, vectors, [f"v({name})" for name in capture.WORD_NAMES], THRESHOLD, found_edges)
    assert setup == pytest.approx(1.4e-9, abs=5e-12)
    assert hold == pytest.approx(1.8e-9, abs=5e-12)
    late_time, late_vectors, _ = word_waveforms(9, 4, shift=-300e-12)
    assert capture.margins(late_time, late_vectors, [f"v({name})" for name in capture.WORD_NAMES], THRESHOLD, found_edges)[0] == pytest.approx(1.9e-9, abs=5e-12)


def test_a_wrong_clock_period_raises():
    time, vectors, _ = word_waveforms(9, 4)
    vectors["v(clk312)"] = trace(time, np.arange(1, 40) * 0.8e-9, np.resize([HIGH, 0.0], 39))
    with pytest.raises(ValueError):
        capture.sample_words(time, vectors, THRESHOLD, 0.5e-9)


def test_input_skews_in_both_orders():
    time = np.arange(0.0, 6e-9, STEP)
    clock = trace(time, np.arange(1, 14) * 0.4e-9, np.resize([HIGH, 0.0], 13))
    vectors = {"v(clk1g25)": clock}
    for index, name in enumerate(capture.DATA_NAMES):
        delay = 150e-12 if index == 2 else 260e-12 if index == 6 else 200e-12
        vectors[f"v({name})"] = trace(time, 0.4e-9 + 0.8e-9 * np.arange(1, 6) + delay, np.resize([HIGH, 0.0], 5))
    early, late = capture.input_skews(time, vectors, THRESHOLD, 0.0)
    assert (early, late) == (pytest.approx(150e-12, abs=2e-12), pytest.approx(260e-12, abs=2e-12))
    vectors["v(d2)"], vectors["v(d6)"] = vectors["v(d6)"], vectors["v(d2)"]
    assert capture.input_skews(time, vectors, THRESHOLD, 0.0) == (pytest.approx(early), pytest.approx(late))


def test_edge_figures_known_clock():
    time = np.arange(0.0, 8e-9, 1e-12)
    changes = np.arange(1, 19) * 0.4e-9
    clock = trace(time, changes, np.resize([1.1, 0.05], 18), initial=0.05, ramp=100e-12)
    rise, fall, top, bottom = capture.edge_figures(time, clock, HIGH, 0.0, 8e-9)
    # 20-80 % of 1.2 V on a 100 ps ramp from 0.05 to 1.1 V
    assert rise == pytest.approx(0.72 / 1.05 * 100e-12, rel=0.02)
    assert fall == pytest.approx(rise, rel=0.02)
    assert (top, bottom) == (pytest.approx(1.1), pytest.approx(0.05))


def test_a_clock_that_never_reaches_80_percent_raises():
    time = np.arange(0.0, 8e-9, 1e-12)
    clock = trace(time, np.arange(1, 19) * 0.4e-9, np.resize([0.9, 0.0], 18))
    with pytest.raises(ValueError):
        capture.edge_figures(time, clock, HIGH, 0.0, 8e-9)


def test_average_power_weights_uneven_steps():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.01e-9, 2e-9, 3)])
    current = np.where(time < 1e-9, 1e-3, 3e-3)
    power = capture.average_power(time, current, HIGH, 0.0, 2e-9)
    assert power == pytest.approx(HIGH * 2e-3, rel=0.01)
    with pytest.raises(ValueError):
        capture.average_power(time, current, HIGH, 1e-9, 1e-9)


def test_elapsed_seconds():
    assert capture.elapsed_seconds("x\nTotal elapsed time (seconds) = 123.4 \n") == 123.4
    with pytest.raises(ValueError):
        capture.elapsed_seconds("simulation ended")


PROCESS = "4242 (ngspice) R 4240 4240 6751 0 -1 4194304 91211 0 3 0 12345 655 0 0 20 0 1 0 98920 20029440 3323"


def test_cpu_seconds_from_the_process_line():
    # the line can follow ngspice's progress output without a line break
    log = f"Total elapsed time (seconds) = 140.2\n Reference value :  5.9e-08{PROCESS} 18446744073709551615\n"
    assert capture.cpu_seconds(log, ticks_per_second=100) == pytest.approx(130.0)
    assert capture.cpu_seconds(log, ticks_per_second=1000) == pytest.approx(13.0)


def test_cpu_seconds_refuses_a_missing_or_cut_line():
    with pytest.raises(ValueError):
        capture.cpu_seconds("Total elapsed time (seconds) = 140.2\n", ticks_per_second=100)
    with pytest.raises(ValueError):
        capture.cpu_seconds("4242 (ngspice) R 4240 4240 6751 0 -1 4194304 91211\n", ticks_per_second=100)
    with pytest.raises(ValueError):
        capture.cpu_seconds(PROCESS.replace("(ngspice)", "(sh)"), ticks_per_second=100)


def test_newton_iterations():
    assert capture.newton_iterations("Total iterations = 10838\nTransient iterations = 10593\n") == 10838
    with pytest.raises(ValueError):
        capture.newton_iterations("Transient iterations = 10593\n")


def test_clock_delay_from_the_falling_edge():
    time = np.arange(0.0, 6e-9, 1e-12)
    changes = np.arange(1, 14) * 0.4e-9
    vectors = {"v(clk1g25)": trace(time, changes, np.resize([HIGH, 0.0], 13))}
    inverted = HIGH - vectors["v(clk1g25)"]
    vectors[capture.CLOCK_NETS[0]] = np.interp(time - 150e-12, time, inverted)
    assert capture.clock_delay(time, vectors, THRESHOLD, 0.5e-9) == pytest.approx(150e-12, abs=2e-12)
    vectors[capture.CLOCK_NETS[0]] = np.interp(time - 250e-12, time, inverted)
    assert capture.clock_delay(time, vectors, THRESHOLD, 0.5e-9) == pytest.approx(250e-12, abs=2e-12)


def test_missing_or_incomplete_bench_data_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        capture.bench_figures(tmp_path, HIGH)
    (tmp_path / capture.DATA_FILE).write_text("time v(clk1g25)\n0 0\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        capture.bench_figures(tmp_path, HIGH)


# deck

def evaluate(expression, time):
    """Value of a generated source expression, read back from its text."""
    text = re.sub(r"([0-9.]+)n\b", r"(\1e-9)", expression)
    assert re.fullmatch(r"[-+*/().0-9e time tanh]+", text)
    return eval(text, {"__builtins__": {}}, {"tanh": np.tanh, "time": time})


def test_clock_source_is_the_cml_clock():
    time = np.arange(0.0, 3e-9, 0.1e-12)
    level = evaluate(capture.edge_sum(capture.clock_changes(stop=3e-9)), time)
    rising = capture.waveform.crossings(time, level, 0.5, +1)
    falling = capture.waveform.crossings(time, level, 0.5, -1)
    assert rising == pytest.approx(capture.CLOCK_START + capture.CLOCK_PERIOD * np.arange(len(rising)), abs=0.05e-12)
    assert falling == pytest.approx(rising[:len(falling)] + capture.CLOCK_PERIOD / 2, abs=0.05e-12)
    assert len(falling) == len(rising) - 1
    assert rising[-1] > 3e-9 - capture.CLOCK_PERIOD
    # levels settle between edges, and the 20-80 % time is that of the 25 ps ramp
    assert np.interp([0.2e-9, 0.6e-9, 1.0e-9], time, level) == pytest.approx([0, 1, 0], abs=1e-6)
    low = capture.waveform.crossings(time, level, 0.2, +1)[0]
    high = capture.waveform.crossings(time, level, 0.8, +1)[0]
    assert high - low == pytest.approx(0.6 * capture.CML_EDGE, abs=0.2e-12)


def test_bit_sources_change_at_both_skews():
    bits = np.array([1, 0, 0, 1, 1, 0, 1], dtype=np.uint8)
    time = np.arange(0.0, 6.5e-9, 0.1e-12)
    for line in (0, 1):
        level = evaluate(capture.edge_sum(capture.bit_changes(bits, line)), time)
        changes = capture.waveform.crossings(time, level, 0.5, 0)
        groups = [group for group in range(len(bits)) if bits[group] != (bits[group - 1] if group else 0)]
        expected = [capture.CLOCK_START + group * capture.CLOCK_PERIOD + capture.skew(group, line) for group in groups]
        assert changes == pytest.approx(expected, abs=0.05e-12)
        middle = capture.CLOCK_START + np.arange(len(bits)) * capture.CLOCK_PERIOD + 0.6e-9
        assert np.interp(middle, time, level) == pytest.approx(bits, abs=1e-6)
    assert capture.skew(0, 0) == capture.SKEW_EARLY and capture.skew(0, 1) == capture.SKEW_LATE


def test_deck_holds_the_generated_stimulus():
    deck = (ROOT / "benches" / "capture.sp").read_text().splitlines()
    for line in capture.stimulus_lines():
        assert line in deck


def test_deck_runs_to_the_end_of_the_stimulus():
    deck = (ROOT / "benches" / "capture.sp").read_text()
    stop = re.findall(r"(?m)^tran \S+ ([0-9.]+)n ", deck)
    assert len(stop) == 1 and float(stop[0]) * 1e-9 == pytest.approx(capture.STOP)


def test_written_stimulus_replaces_every_source(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n" + "\n".join(line.split(" v = ")[0] + " v = 0" for line in capture.stimulus_lines()) + "\n.end\n")
    capture.write_stimulus(deck)
    assert deck.read_text().splitlines()[1:-1] == capture.stimulus_lines()
    deck.write_text("title\nbclock clock 0 v = 0\n.end\n")
    with pytest.raises(ValueError):
        capture.write_stimulus(deck)


def lane_clock(time, first=0.4e-9):
    """A 1.25 GHz converter clock rising at first + k * 800 ps."""
    changes = np.arange(first, time[-1], capture.CLOCK_PERIOD / 2)
    return trace(time, changes, np.resize([HIGH, 0.0], len(changes)))


def lane_outputs(stop=12e-9):
    time = np.arange(0.0, stop, 10e-12)
    outputs = {name: np.zeros_like(time) for name in capture.DATA_NAMES}
    outputs["clk1g25"] = lane_clock(time)
    return time, outputs


def test_power_deck_needs_every_waveform():
    time, outputs = lane_outputs()
    text = capture.power_deck("header.spice", "cells.spice", time, outputs, HIGH)
    assert "xcapture d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25 q0" in text
    assert text.count("v = pwl(time, ") == 10
    assert " pwl(" not in text.replace("v = pwl(time, ", "")
    del outputs["err"]
    with pytest.raises(ValueError):
        capture.power_deck("header.spice", "cells.spice", time, outputs, HIGH)


def test_power_deck_needs_enough_time():
    time, outputs = lane_outputs(stop=3e-9)
    with pytest.raises(ValueError):
        capture.power_deck("header.spice", "cells.spice", time, outputs, HIGH)


def test_power_deck_needs_clock_edges():
    time, outputs = lane_outputs()
    outputs["clk1g25"] = np.full_like(time, HIGH)
    with pytest.raises(ValueError):
        capture.power_deck("header.spice", "cells.spice", time, outputs, HIGH)


def test_power_window_takes_the_last_whole_cycles():
    time = np.arange(0.0, 12e-9, 1e-12)
    start, stop = capture.power_window(time, lane_clock(time), THRESHOLD, 1)
    # edges at 0.4 + 0.8k ns; the last one with its tail inside is 11.6 ns
    assert start == pytest.approx(8.4e-9 - capture.POWER_SETTLE, abs=1e-12)
    assert stop == pytest.approx(11.6e-9 + capture.POWER_TAIL, abs=1e-12)
    start, stop = capture.power_window(time, lane_clock(time, first=0.79e-9), THRESHOLD, 2)
    # an edge 20 ps before the end has no room for its tail, so the window ends an edge earlier
    assert stop == pytest.approx(11.19e-9 + capture.POWER_TAIL, abs=1e-12)
    assert start == pytest.approx(11.19e-9 - 8 * capture.CLOCK_PERIOD - capture.POWER_SETTLE, abs=1e-12)


def test_power_deck_runs_over_the_window():
    time, outputs = lane_outputs()
    text = capture.power_deck("header.spice", "cells.spice", time, outputs, HIGH, words=1)
    length = capture.POWER_SETTLE + 4 * capture.CLOCK_PERIOD + capture.POWER_TAIL
    stop = [line for line in text.splitlines() if line.startswith("tran ")][0].split()[2]
    assert float(stop) == pytest.approx(length, rel=1e-4)
    clock = [line for line in text.splitlines() if line.startswith("bsourceclk1g25 ")][0]
    values = [float(item) for item in clock.split("pwl(time, ")[1].rstrip(")").split(", ")]
    points_time, points_value = np.array(values[0::2]), np.array(values[1::2])
    # replay time 0 is POWER_SETTLE before a rising edge, so the edge sits at POWER_SETTLE
    edges = capture.waveform.crossings(points_time, points_value, THRESHOLD, +1)
    assert np.any(np.abs(edges - capture.POWER_SETTLE) < 2e-12)


def test_power_deck_includes_the_kit_cells_only_when_missing(tmp_path):
    time, outputs = lane_outputs()
    bare = tmp_path / "capture.spice"
    bare.write_text(".subckt capture d0\n.ends\n")
    full = tmp_path / "cells.spice"
    full.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    assert str(capture.STDCELLS) in capture.power_deck("header.spice", bare, time, outputs, HIGH)
    assert str(capture.STDCELLS) not in capture.power_deck("header.spice", full, time, outputs, HIGH)


class FakeRun:
    def __init__(self, text, folder=None, current=None):
        self.text, self.folder, self.current = text, folder, current

    def __call__(self, command, cwd, capture_output, text):
        if self.current is not None:
            time = np.arange(0.0, 9e-9, 2e-12)
            clock = np.where((time % 0.8e-9) < 0.4e-9, HIGH, 0.0)
            rows = "\n".join(f"{t:.6e} {c:.3f} {self.current(t):.6e}" for t, c in zip(time, clock))
            (Path(cwd) / "capture_power.dat").write_text("time v(clk1g25) ivddl\n" + rows + "\n")

        class Done:
            returncode = 0
            stdout = self.text
            stderr = ""
        return Done()


def test_capture_power_known_current(tmp_path, monkeypatch):
    monkeypatch.setattr(capture.subprocess, "run", FakeRun("done", current=lambda t: 2e-3 + 1e-3 * (t % 0.8e-9 < 0.4e-9)))
    power = capture.capture_power_w("header.spice", "cells.spice", tmp_path, *lane_outputs(), vddl=HIGH)
    assert power == pytest.approx(HIGH * 2.5e-3, rel=0.01)


def test_capture_power_fails_with_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(capture.subprocess, "run", FakeRun("Error: unknown subckt capture"))
    with pytest.raises(capture.CaptureError):
        capture.capture_power_w("header.spice", "cells.spice", tmp_path, *lane_outputs(), vddl=HIGH)


def test_simplified_pwl_follows_the_waveform_with_few_points():
    time = np.arange(0.0, 8e-9, 1e-12)
    changes = np.arange(1, 19) * 0.4e-9
    clock = trace(time, changes, np.resize([HIGH, 0.0], 18), ramp=60e-12)
    points_t, points_v = capture.simplify(time, clock)
    assert len(points_t) < 150
    assert np.max(np.abs(np.interp(time[:-10], points_t, points_v) - clock[:-10])) < 0.01


# run comparison

def shifted_runs(delay):
    time = np.arange(0.0, 6e-9, STEP)
    changes = np.arange(1, 14) * 0.4e-9
    levels = np.resize([HIGH, 0.0], 13)
    first = {"v(clk1g25)": trace(time, changes, levels), "v(d0)": trace(time, changes + 0.2e-9, levels)}
    second = {"v(clk1g25)": trace(time, changes, levels), "v(d0)": trace(time, changes + 0.2e-9 + delay, levels)}
    return (time, first), (time, second)


def test_edge_shift_finds_the_moved_line_in_both_orders():
    first, second = shifted_runs(3e-12)
    shift, name = capture.edge_shift(first, second, ["v(clk1g25)", "v(d0)"], THRESHOLD, 0.0, 6e-9)
    assert (shift, name) == (pytest.approx(3e-12, abs=0.2e-12), "v(d0)")
    assert capture.edge_shift(second, first, ["v(d0)", "v(clk1g25)"], THRESHOLD, 0.0, 6e-9)[0] == pytest.approx(shift)


def test_edge_shift_refuses_runs_that_differ():
    first, second = shifted_runs(0.0)
    time, vectors = second
    vectors["v(d0)"] = HIGH - vectors["v(d0)"]
    with pytest.raises(ValueError):
        capture.edge_shift(first, second, ["v(d0)"], THRESHOLD, 0.0, 6e-9)
    vectors["v(d0)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        capture.edge_shift(first, second, ["v(d0)"], THRESHOLD, 0.0, 6e-9)
    with pytest.raises(ValueError):
        capture.edge_shift(second, second, ["v(d0)"], THRESHOLD, 0.0, 6e-9)


# decided words for the logic bench

def test_word_lines_put_q0_and_e0_in_the_least_significant_bit(tmp_path):
    words = np.zeros((2, 36), dtype=np.uint8)
    words[0, 0] = 1
    words[0, 32] = 1
    words[1, 31] = 1
    words[1, 35] = 1
    assert capture.word_lines(words) == ["00000001 1", "80000000 8"]
    capture.write_words(tmp_path / "words.txt", words)
    assert capture.read_words(tmp_path / "words.txt") == [(1, 1), (0x80000000, 8)]


def test_sent_words_round_trip(tmp_path):
    words = sent_words(5, 16)
    capture.write_words(tmp_path / "words.txt", words)
    captures = capture.read_words(tmp_path / "words.txt")
    assert len(captures) == 16
    rebuilt = np.array([[(q >> bit) & 1 for bit in range(32)] + [(e >> bit) & 1 for bit in range(4)]
                        for q, e in captures], dtype=np.uint8)
    assert (rebuilt == words).all()


def test_garbled_word_files_raise(tmp_path):
    with pytest.raises(ValueError):
        capture.word_lines(np.zeros((3, 35), dtype=np.uint8))
    with pytest.raises(ValueError):
        capture.word_lines(np.full((3, 36), 2, dtype=np.uint8))
    path = tmp_path / "words.txt"
    for text in ("# header only\n", "0000000g 1\n", "00000001\n", "00000001 10\n", "0001 1\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            capture.read_words(path)
    with pytest.raises(FileNotFoundError):
        capture.read_words(tmp_path / "missing.txt")
