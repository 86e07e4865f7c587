import re
from pathlib import Path

import pytest

from kakrx import crossed

CASES = Path(__file__).parent / "cases" / "crossed"
BENCHES = {bench.name: bench for bench in crossed.BENCHES}


def flop_log():
    return (CASES / "flop.log").read_text()


# figures

def test_known_figures_are_read():
    figures, garbled = crossed.parse_figures(flop_log())
    assert garbled == []
    assert figures["clk_to_q_ps"] == 7.2
    assert figures["swing_mv"] == 276.1
    assert figures["vbe_rev_max_v"] == -0.46
    assert figures["errors"] == 0


def test_known_log_passes():
    result = crossed.judge(BENCHES["flop"], "slow_cold", flop_log())
    assert result.passed, result.failures
    assert result.figures["i_ma"] == pytest.approx(1.9031)


@pytest.mark.parametrize("value", ["nan", "$&swing_mv", "2.76.1", "276 mV", "inf", ""])
def test_garbled_figure_fails(value):
    text = flop_log().replace("swing_mv = 276.1", f"swing_mv = {value}")
    result = crossed.judge(BENCHES["flop"], "slow_cold", text)
    assert not result.passed
    assert any(failure.startswith("swing_mv") for failure in result.failures)


def test_missing_figure_fails():
    text = flop_log().replace("clk_to_q_ps = 7.2\n", "")
    result = crossed.judge(BENCHES["flop"], "slow_cold", text)
    assert result.failures == ["clk_to_q_ps missing"]


def test_missing_check_figure_fails():
    text = flop_log().replace("powerup_complete = 1\n", "")
    assert crossed.judge(BENCHES["flop"], "slow_cold", text).failures == ["powerup_complete missing"]


def test_empty_log_fails_on_every_figure():
    result = crossed.judge(BENCHES["flop"], "slow_cold", "")
    assert len(result.failures) >= len(BENCHES["flop"].shown)


# limits

@pytest.mark.parametrize("line, figure", [
    ("errors = 0", "errors = 1"),
    ("vce_min_v = 0.67", "vce_min_v = 0.34"),
    ("vbc_fwd_max_v = 0.28", "vbc_fwd_max_v = 0.31"),
    ("tail_max_v = 0.53", "tail_max_v = 1.33"),
    ("tail_min_v = 0.39", "tail_min_v = 0.29"),
    ("powerup_complete = 1", "powerup_complete = 0"),
    ("i_ma = 1.9031", "i_ma = 3.8"),
    ("vbe_rev_max_v = -0.46", "vbe_rev_max_v = 1.05"),
])
def test_figure_outside_its_limit_fails(line, figure):
    result = crossed.judge(BENCHES["flop"], "slow_cold", flop_log().replace(line, figure))
    assert len(result.failures) == 1
    assert result.failures[0].startswith(figure.split()[0])


def test_limit_edges():
    check = crossed.Check("rl_min_db", low=10, source=crossed.SPEC)
    bench = crossed.Bench("rl", "none.sp", ("rl_min_db",), (check,))
    assert crossed.judge(bench, "x", "rl_min_db = 10").passed
    assert not crossed.judge(bench, "x", "rl_min_db = 9.99").passed
    # a factor of 2 below must fail, and a negative figure is no pass
    assert not crossed.judge(bench, "x", "rl_min_db = 5").passed
    assert not crossed.judge(bench, "x", "rl_min_db = -12").passed


def test_repeated_figure_keeps_print_order():
    bench = crossed.Bench("b", "none.sp", ("swing_mv",), (crossed.Check("swing_mv", high=300),))
    # a second printing is renamed, so it needs its own check
    assert not crossed.judge(bench, "x", "swing_mv = 310\nswing_mv = 250").passed
    assert crossed.judge(bench, "x", "swing_mv = 250\nswing_mv = 310").passed
    figures, _ = crossed.parse_figures("swing_mv = 250\nswing_mv = 310")
    assert figures == {"swing_mv": 250, "swing_mv#2": 310}


# ngspice failures

@pytest.mark.parametrize("line", [
    "Error: measure  t_settle  (WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"x1.c\"",
    "tran simulation(s) aborted",
    "Error: no such vector vbn_final",
    "Fatal error: cannot open file",
    "error: ngspice exit 1",
    "Traceback (most recent call last):",
])
def test_spice_failure_fails_a_run(line):
    result = crossed.judge(BENCHES["flop"], "slow_cold", flop_log() + line + "\n")
    assert not result.passed
    assert result.failures[0].startswith("ngspice")


def test_figure_names_with_error_in_them_are_no_failure():
    assert crossed.spice_failures("errors = 0\nsettled_error_mv = 1\nOSDI(debug) WARNING: vmax\n") == []


def test_title_naming_the_error_slicer_is_no_failure():
    title = "Circuit: error slicer bench: gain, trim and level dacs, the error latch and its error bit\n"
    assert crossed.spice_failures(title) == []
    assert crossed.spice_failures(title + "stdin: error: unknown subckt\n") != []


# ctle stack: printed by print, steady state before power-up

def test_ctle_stack_names_follow_print_order():
    result = crossed.judge(BENCHES["ctle_stack"], "slow_cold", (CASES / "ctle_stack.log").read_text())
    assert result.passed, result.failures
    figures = result.figures
    assert figures["vce1_max_v"] == pytest.approx(1.52)
    assert figures["powerup_vce1_max_v"] == pytest.approx(1.18)
    assert figures["vbc1_max_v"] == pytest.approx(0.0)
    assert figures["powerup_vbc1_max_v"] == pytest.approx(0.34)
    assert figures["idd_ma"] == pytest.approx(7.8)
    assert figures["settled_error_mv"] == pytest.approx(-1.0)


def test_ctle_stack_swapped_prints_fail():
    # power-up figures printed first: the steady Vbc reads 0.34 V and must fail
    text = (CASES / "ctle_stack.log").read_text()
    text = text.replace("vecmax(vbc1) = 0.000000e+00", "vecmax(vbc1) = @").replace(
        "vecmax(vbc1) = 3.400000e-01", "vecmax(vbc1) = 0.000000e+00").replace("vecmax(vbc1) = @",
                                                                              "vecmax(vbc1) = 3.400000e-01")
    result = crossed.judge(BENCHES["ctle_stack"], "slow_cold", text)
    assert [failure.split()[0] for failure in result.failures] == ["vbc1_max_v"]


def test_ctle_stack_settled_output_must_match_operating_point():
    text = (CASES / "ctle_stack.log").read_text().replace("v(outp)[length(time)-1] = 2.212000e+00",
                                                           "v(outp)[length(time)-1] = 2.313000e+00")
    result = crossed.judge(BENCHES["ctle_stack"], "slow_cold", text)
    assert [failure.split()[0] for failure in result.failures] == ["settled_error_mv"]


# decks

def test_deck_takes_the_crossing_header(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dut.spice").write_text("* dut\n")
    bench = tmp_path / "benches" / "dut.sp"
    bench.parent.mkdir()
    bench.write_text("dut bench\n.lib cornerMOSlv.lib mos_tt\n.LIB cornerHBT.lib hbt_typ\n"
                     ".include ../cells/dut.spice\n.param vdd=2.5 vddl=1.2 ton=0 tonl=2n\n.param vdd = 2.5\n"
                     ".temp 27\nv1 vdd 0 {vdd}\n.end\n")
    crossing = crossed.CROSSINGS[1]
    deck = crossed.crossed_deck(bench, crossing).splitlines()
    assert deck[0] == "dut bench"
    assert "hbt_typ" not in "\n".join(deck) and "mos_tt" not in "\n".join(deck)
    assert [line for line in deck if line.startswith(".temp")] == [".temp 125"]
    supplies = [line for line in deck if re.search(r"\bvddl?\s*=", line)]
    assert supplies == [".param vdd=2.375", ".param vddl=1.14"]
    assert ".param ton=0 tonl=2n" in deck
    assert f'.include "{tmp_path / "cells" / "dut.spice"}"' in deck
    assert any(line.endswith("cornerHBT.lib hbt_bcs") for line in deck)
    assert any(line.endswith("cornerMOShv.lib mos_ff") for line in deck)
    assert any(line.endswith("cornerDIO.lib dio_ff") for line in deck)


def test_crossings_are_the_four_asked_for():
    found = {(c.mos, c.res, c.cap, c.hbt, c.vdd, c.vddl, c.temp) for c in crossed.CROSSINGS}
    assert found == {("ss", "wcs", "wcs", "wcs", 2.375, 1.14, -40), ("ff", "bcs", "bcs", "bcs", 2.375, 1.14, 125),
                     ("ff", "wcs", "wcs", "bcs", 2.5, 1.2, 27), ("ss", "bcs", "bcs", "wcs", 2.5, 1.2, 27)}


def test_every_block_bench_is_run_or_given_a_reason():
    decks = {bench.deck for bench in crossed.bench_list()}
    blocks = {f"benches/blocks/{path.name}" for path in (crossed.ROOT / "benches" / "blocks").glob("*.sp")}
    assert blocks | {"benches/ctle.sp", "benches/return_loss.sp"} <= decks | set(crossed.NOT_RUN)
    assert not decks & set(crossed.NOT_RUN)
    assert all(reason.strip() for reason in crossed.NOT_RUN.values())


def test_table_names_the_benches_not_run(tmp_path):
    table = tmp_path / "table.md"
    crossed.write_table([], crossed.BENCHES[:1], crossed.CROSSINGS, table, 0.0)
    for deck in crossed.NOT_RUN:
        assert f"Not run here: {deck}" in table.read_text()


def test_bench_without_limits_is_run_and_fails(tmp_path):
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    (tmp_path / "benches" / "blocks" / "capture.sp").write_text("capture bench\n.end\n")
    (tmp_path / "benches" / "blocks" / "flop.sp").write_text("flop bench\n.end\n")
    extra = [bench for bench in crossed.bench_list(tmp_path) if not bench.known]
    assert [bench.deck for bench in extra] == ["benches/blocks/capture.sp"]
    result = crossed.judge(extra[0], "slow_cold", "errors = 0\n")
    assert result.failures == ["no limits in kakrx/crossed.py for this bench"]
    assert result.figures == {"errors": 0}


def test_collect_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    result = crossed.collect(BENCHES["flop"], crossed.CROSSINGS[0])
    assert result.failures == ["not run (no log)"]


# cml2cmos: both input levels must give the same delay

def cml2cmos_log(clock_level, data_level):
    figures = {"clock_load_delay_ps": 392.0, "clock_level_delay_ps": clock_level, "clock_load_duty_pct": 50.2,
               "clock_level_duty_pct": 50.2, "data_load_delay_ps": 406.0, "data_load_jitter_ps": 10.0,
               "data_level_delay_ps": data_level, "data_level_jitter_ps": 10.0, "out_high_v": 1.22,
               "out_low_v": -0.02, "vdd_current_ua": 316, "vddl_current_ua": 150, "vddl_data_current_ua": 99}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


@pytest.mark.parametrize("clock_level, data_level, difference", [
    (392.5, 406.0, 0.5), (391.5, 406.0, 0.5), (392.0, 412.0, 6.0), (392.0, 400.0, 6.0), (394.0, 407.0, 2.0),
])
def test_cml2cmos_level_difference_is_the_worst_of_both(clock_level, data_level, difference):
    result = crossed.judge(BENCHES["cml2cmos"], "slow_cold", cml2cmos_log(clock_level, data_level))
    assert result.figures["level_difference_ps"] == pytest.approx(difference)
    assert result.passed == (difference <= 1)


def test_cml2cmos_without_a_level_delay_fails():
    text = cml2cmos_log(392.0, 406.0).replace("data_level_delay_ps = 406.0\n", "")
    failures = crossed.judge(BENCHES["cml2cmos"], "slow_cold", text).failures
    assert "data_level_delay_ps missing" in failures and "level_difference_ps missing" in failures
