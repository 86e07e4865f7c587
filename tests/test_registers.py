import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kakrx import regmap, registers

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / regmap.OUTPUTS["verilog"]
HEADER = ROOT / regmap.OUTPUTS["header"]
COCOTB_TESTS = 7


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_generated_files_are_current(tmp_path):
    subprocess.run(
        [sys.executable, "-m", "kakrx.regmap", "--out", str(tmp_path)],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )
    for relative in regmap.OUTPUTS.values():
        committed = (ROOT / relative).read_text()
        assert (tmp_path / relative).read_text() == committed, f"{relative} differs from its source"
        assert committed.splitlines()[0].endswith(regmap.STAMP + (" -->" if relative.endswith(".md") else ""))


def test_constants():
    assert registers.CODES == 0x08 and registers.BIT_COUNT == 0x34
    assert registers.TRIMS_TRIM_ODD_SHIFT == 8 and registers.TRIMS_TRIM_ODD_MASK == 0x3F00
    assert registers.TRIMS_TRIM_ODD_RESET == 32
    assert registers.ADAPTATION_MINIMUM_MASK == 0xFFFF0000
    assert registers.ADAPTATION_LIMIT_WORDS_RESET == 65536
    assert registers.STATUS_STATE_SHIFT == 4 and registers.STATUS_CAUSE_WIDTH == 3
    assert [registers.STATE_IDLE, registers.STATE_CALIBRATE_ERROR, registers.STATE_DONE] == [0, 4, 7]
    assert [registers.CAUSE_NONE, registers.CAUSE_TOO_FEW_SAMPLES, registers.CAUSE_ABORTED] == [0, 3, 5]
    assert registers.FIELDS["control"]["start"].access == "w1 pulse"
    assert registers.FIELDS["status"]["busy"].reset is None

    # no two fields of a register overlap
    for fields in registers.FIELDS.values():
        used = 0
        for field in fields.values():
            mask = ((1 << field.width) - 1) << field.shift
            assert not used & mask
            used |= mask
        assert used < 1 << 32


@pytest.mark.parametrize("change, message", [
    ("field status_f { sw = r; hw = w; };", "field status_f { sw = r; hw = w; rclr; };"),
    ("field control_f { sw = rw; hw = r; };", "field control_f { sw = rw; hw = r; woclr; };"),
    ("} codes @ 0x08;", "} codes @ 0x108;"),
])
def test_unsupported_source_refused(tmp_path, change, message):
    source = (ROOT / regmap.SOURCE).read_text()
    assert change in source
    broken = tmp_path / "broken.rdl"
    broken.write_text(source.replace(change, message))
    with pytest.raises(ValueError):
        regmap.generate(broken)


def test_header_compiles(tmp_path):
    program = tmp_path / "use.c"
    program.write_text(
        "#include <stddef.h>\n"
        '#include "kakrx_registers.h"\n'
        "int main(void) {\n"
        "  return offsetof(kakrx_t, bit_count) == 0x34 && KAKRX__TRIMS__TRIM_ODD_bm == 0x3f00\n"
        "      && KAKRX__CODES__BOOST_reset == 7 && KAKRX__STATUS__CAUSE__ABORTED == 5 ? 0 : 1;\n"
        "}\n"
    )
    subprocess.run(
        [tool("gcc"), "-Wall", "-Wextra", "-Werror", "-I", str(HEADER.parent), "-o", str(tmp_path / "use"), str(program)],
        check=True,
    )
    subprocess.run([str(tmp_path / "use")], check=True)


def test_module_compiles(tmp_path):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "registers.vvp"), str(VERILOG)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr


def test_module_synthesises():
    # Every stored bit is a flop with an asynchronous active-low reset: 173 field bits, the
    # 32 bits of prdata and pslverr.
    script = (
        f"read_slang {VERILOG}; synth -top kakrx_registers; check -assert; "
        "select -assert-count 206 t:$_DFF_PN?_ t:$_DFFE_PN??_ %u; "
        "select -assert-count 206 t:$_*DFF* t:$_*LATCH* %u"
    )
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_apb(tmp_path, monkeypatch):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    # The simulator's Python takes its path from ours.
    monkeypatch.syspath_prepend(str(ROOT / "tests" / "logic"))
    monkeypatch.syspath_prepend(str(ROOT))

    tool("iverilog")
    runner = get_runner("icarus")
    runner.build(
        sources=[VERILOG], hdl_toplevel="kakrx_registers", build_dir=tmp_path,
        timescale=("1ns", "1ps"), always=True,
    )
    results = runner.test(
        hdl_toplevel="kakrx_registers", test_module="registers_apb",
        build_dir=tmp_path, test_dir=tmp_path, timescale=("1ns", "1ps"),
    )
    assert get_results(results) == (COCOTB_TESTS, 0)
