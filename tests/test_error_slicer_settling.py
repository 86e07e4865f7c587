"""The error slicer's power-up and trim-step measurements, run on stand-ins of known settling."""
import math
import re
from pathlib import Path

import pytest

from ngspice_run import figure, run

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"


def control(name):
    text = (BLOCKS / name).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


# power-up: a gate line that follows a known piecewise-linear path to 300 mV
PORTS = "dp dn clkp clkn qp qn t5 t4 t3 t2 t1 t0 l5 l4 l3 l2 l1 l0 vbn vdd vddl vss"


def power_up_deck(points, line=True):
    path = " ".join(f"{time} {volts}" for time, volts in points)
    inside = f"vline vunit vss dc 0.3 pwl({path})" if line else "rother other vss 1k"
    nodes = " ".join(f"n{index}" for index in range(len(PORTS.split()) - 1)) + " 0"
    return "\n".join([
        "gate line of known settling",
        f".subckt error_slicer {PORTS}",
        inside,
        ".ends",
        f"xerror {nodes} error_slicer",
        control("error_slicer_power_up.sp"),
        ".end",
    ]) + "\n"


EARLY_PEAK = [(0, 0), ("2n", 0.25), ("2.5n", 0.31), ("3n", 0.295), ("4n", 0.3008), ("5n", 0.2997),
              ("8n", 0.3002), ("12n", 0.29995), ("12.5n", 0.3)]
LATE_PEAK = [(0, 0), ("2n", 0.28), ("3n", 0.2992), ("4n", 0.2996), ("5n", 0.3001), ("8n", 0.302),
             ("12n", 0.299), ("12.5n", 0.3)]


def test_power_up_known_line(tmp_path):
    log = run(tmp_path, power_up_deck(EARLY_PEAK))
    assert figure(log, "vunit_op_mv") == pytest.approx(300, abs=0.01)
    for instant, error in (("3ns", -5), ("4ns", 0.8), ("5ns", -0.3), ("8ns", 0.2), ("12ns", -0.05)):
        assert figure(log, f"vunit_error_mv_{instant}") == pytest.approx(error, abs=0.01)
    assert figure(log, "vunit_peak_after_2ns_mv") == pytest.approx(10, abs=0.01)
    assert figure(log, "vunit_dip_after_4ns_mv") == pytest.approx(-0.3, abs=0.01)


def test_power_up_extremes_in_the_other_order(tmp_path):
    log = run(tmp_path, power_up_deck(LATE_PEAK))
    assert figure(log, "vunit_error_mv_3ns") == pytest.approx(-0.8, abs=0.01)
    assert figure(log, "vunit_peak_after_2ns_mv") == pytest.approx(2, abs=0.01)
    assert figure(log, "vunit_dip_after_4ns_mv") == pytest.approx(-1, abs=0.01)


def test_power_up_without_line_fails(tmp_path):
    log = run(tmp_path, power_up_deck(EARLY_PEAK, line=False))
    assert "vunit_settling = failed" in log
    assert not re.search(r"(?m)^vunit_(op|error|peak|dip)\S* = ", log)


# trim steps: a stage of gain 0.6 whose threshold, (32 - code) mV, follows the code through an
# RC lag, with one time constant while it rises and another while it falls
def trim_step_deck(rising_tau, falling_tau, stage=True):
    bits = [f"vtrim{bit} trim{bit} 0 dc 0 pwl(0 0 1n 0)" for bit in range(6)]
    outputs = ["bsp sp 0 v = 1 + 0.3 * (v(dif) - v(lag))", "bsn sn 0 v = 1 - 0.3 * (v(dif) - v(lag))"]
    return "\n".join([
        "stage of known threshold lag",
        "vsupl vddl 0 1.2",
        *bits,
        "vdif dif 0 0.05",
        ".subckt error_slicer dif t5 t4 t3 t2 t1 t0 vddl",
        "bthreshold threshold 0 v = 1e-3 * (32 - (32 * v(t5) + 16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0)) / v(vddl))",
        f"blag 0 lag i = (v(threshold) - v(lag)) / (v(threshold) > v(lag) ? {rising_tau / 100e-15:g} : {falling_tau / 100e-15:g})",
        "clag lag 0 100f",
        "rlag lag 0 1e12",
        *(outputs if stage else []),
        ".ends",
        "xerror dif trim5 trim4 trim3 trim2 trim1 trim0 vddl error_slicer",
        control("error_slicer_trim_step.sp"),
        ".end",
    ]) + "\n"


def expected(old, new, rising_tau, falling_tau, after=200e-12):
    """Threshold left over at the instant, as the bench refers it: stepped minus settled stage output over the gain."""
    change = new - old
    tau = rising_tau if change < 0 else falling_tau
    return -change * math.exp(-(after - 10e-12) / tau)


@pytest.mark.parametrize("rising_tau, falling_tau", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_trim_step_known_lag(tmp_path, rising_tau, falling_tau):
    log = run(tmp_path, trim_step_deck(rising_tau, falling_tau))
    assert figure(log, "stage_gain") == pytest.approx(0.6, rel=1e-3)
    steps = re.findall(r"(?m)^step (\d+) to (\d+), (\d+) ps after: (\S+) mV$", log)
    assert len(steps) == 24
    for old, new, after, value in steps:
        want = expected(int(old), int(new), rising_tau, falling_tau, int(after) * 1e-12)
        assert float(value) == pytest.approx(want, rel=0.12, abs=0.002)
    worst = max((expected(old, new, rising_tau, falling_tau) for old, new in
                 ((31, 32), (32, 31), (32, 16), (16, 32), (15, 47), (47, 15))), key=abs)
    assert figure(log, "trim_step_worst_200ps_mv") == pytest.approx(worst, rel=0.12)
    worst_read = max((expected(old, new, rising_tau, falling_tau, 520e-12) for old, new in
                      ((31, 32), (32, 31), (32, 16), (16, 32), (15, 47), (47, 15))), key=abs)
    assert figure(log, "trim_step_worst_520ps_mv") == pytest.approx(worst_read, rel=0.12, abs=0.002)


def test_trim_step_without_stage_fails(tmp_path):
    log = run(tmp_path, trim_step_deck(50e-12, 100e-12, stage=False))
    assert "trim_step_worst_200ps_mv = failed" in log
    assert "trim_step_worst_520ps_mv = failed" in log
    assert not re.search(r"(?m)^trim_step_worst_(200|520)ps_mv = [-+0-9.]", log)
