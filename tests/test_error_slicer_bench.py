"""The error slicer bench's offset and hysteresis bisection, run on a comparator of known thresholds."""
import re
from pathlib import Path

import pytest

from ngspice_run import figure, run

BENCH = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "error_slicer.sp"


def bisection_control():
    """The bench's vector declarations and its bisection, as the bench has them."""
    text = BENCH.read_text()
    control = text[text.index(".control"):]
    declarations = [line for line in control[:control.index("\nop\n")].split("\n") if line.startswith("let ")]
    start = text.index("* Offset and hysteresis")
    end = text.index("* Stack at trim codes")
    return declarations, text[start:end]


def comparator_deck(offset, hysteresis, output="state", drive=True):
    """A Schmitt trigger on the bench's input sources: it flips up at offset + hysteresis and down at offset - hysteresis."""
    declarations, bisection = bisection_control()
    gain = "1e5" if drive else "0"
    lines = [
        "comparator of known offset and hysteresis",
        "vdif dif step 0",
        "vstep step 0 pulse(0 0 400p 20p 20p 10n 20n)",
        f"bdecide raw 0 v = tanh({gain} * (v(dif) - {offset} + {hysteresis} * v(state)) - 0.5 * {1 - int(drive)})",
        "rstate raw state 1k",
        "cstate state 0 10f",
        f"edecisionp dcq 0 {output} 0 0.1",
        f"edecisionn dcqn 0 {output} 0 -0.1",
        "rload dcq dcqn 1meg",
        ".control",
        "set num_threads=1",
        *declarations,
        bisection,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset, hysteresis", [(0.003, 0.0015), (-0.005, 0.0005)])
def test_known_comparator(tmp_path, offset, hysteresis):
    log = run(tmp_path, comparator_deck(offset, hysteresis))
    assert figure(log, "offset_mv") == pytest.approx(1000 * offset, abs=0.2)
    assert figure(log, "hysteresis_mv") == pytest.approx(1000 * hysteresis, abs=0.2)
    assert figure(log, "flip_up_mv") > figure(log, "flip_down_mv")


def test_stuck_comparator_is_undecided(tmp_path):
    log = run(tmp_path, comparator_deck(0.0, 0.001, drive=False))
    assert "undecided" in log
    assert not re.search(r"(?m)^offset_mv = [-+0-9.]", log)


def test_dead_output_is_undecided(tmp_path):
    log = run(tmp_path, comparator_deck(0.0, 0.001, output="0"))
    assert "undecided" in log
    assert not re.search(r"(?m)^hysteresis_mv = ", log)
