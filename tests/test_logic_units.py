"""Unit tests of the lane logic: cocotb modules on Icarus, synthesis in Yosys."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PACKAGE = RTL / "kakrx_logic_package.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def sources():
    files = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    assert PACKAGE.exists() and files
    return [PACKAGE] + files


# cocotb module, top level, number of tests it holds
UNITS = [
    ("unit_fold", "kakrx_word_fold", 2),
    ("unit_partner", "kakrx_partner_search", 4),
    ("unit_sar", "kakrx_offset_sar", 5),
    ("unit_lms", "kakrx_lms", 3),
    ("unit_generator", "kakrx_prbs_generator", 2),
    ("unit_checker", "kakrx_prbs_checker", 5),
    ("unit_sequencer", "kakrx_sequencer", 4),
    ("unit_logic", "kakrx_logic", 3),
]


@pytest.mark.parametrize("module, toplevel, count", UNITS, ids=[unit[0] for unit in UNITS])
def test_unit(tmp_path, monkeypatch, module, toplevel, count):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    # The simulator's Python takes its path from ours.
    monkeypatch.syspath_prepend(str(ROOT / "tests" / "logic"))
    monkeypatch.syspath_prepend(str(ROOT))

    tool("iverilog")
    runner = get_runner("icarus")
    runner.build(
        sources=sources(), hdl_toplevel=toplevel, build_dir=tmp_path,
        timescale=("1ns", "1ps"), always=True,
    )
    results = runner.test(
        hdl_toplevel=toplevel, test_module=module,
        build_dir=tmp_path, test_dir=tmp_path, timescale=("1ns", "1ps"),
    )
    assert get_results(results) == (count, 0)


def test_synthesis_has_no_latch():
    files = " ".join(str(path) for path in sources())
    script = f"read_slang {files}; synth -top kakrx_logic; check -assert; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "Latch inferred" not in result.stdout
    cells = re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", result.stdout, re.MULTILINE)
    assert cells, "no cell counts in the synthesis report"
    assert not [name for _, name in cells if "LATCH" in name.upper()]
    flops = sum(int(count) for count, name in cells if "DFF" in name)
    assert flops > 1000
