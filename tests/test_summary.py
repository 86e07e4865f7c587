import pytest

from kakrx.summary import SummaryError, main, summary

OUTPUT = """lane tt: errors=0 bits=144
row prbs_errors_tt, met on the schematic: 0 (at most 0) at tt
row prbs_bits_tt, met on the schematic: 144 (at least 127) at tt
row energy, missed on the schematic: 26.1 pJ (at most 25) at tt
row model_agreement, not measured: lane.model_error_pct was not printed
"""

LOG = """tap_code = 5
errors = 0
bits = 144
eye_schematic_mv = 301.2
energy_pj = 26.1
cpu_s_total = 512.4
"""


def test_summary_known_answer():
    line = summary(OUTPUT, {"tt": LOG})
    assert line.startswith("lane at tt: errors 0, bits 144, eye_schematic_mv 301.2, energy_pj 26.1;")
    assert "rows met 2" in line
    assert "missed 1 (energy)" in line
    assert "not measured 1 (model_agreement)" in line


def test_summary_counts_errors():
    line = summary(OUTPUT, {"tt": LOG.replace("errors = 0", "errors = 3")})
    assert "errors 3," in line


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("bits = 144\n", ""),
    LOG.replace("eye_schematic_mv = 301.2", "eye_schematic_mv = nan?"),
    LOG.replace("errors = 0", "errors = nan"),
    "lane: ngspice failed on lane.sp (timestep too small)\n",
])
def test_summary_refuses_a_lane_without_figures(log):
    with pytest.raises(SummaryError):
        summary(OUTPUT, {"tt": LOG, "tt_fext_db_-22": log})


def test_summary_refuses_output_without_rows():
    with pytest.raises(SummaryError):
        summary("lane tt: errors=0\n", {"tt": LOG})


def test_main_status(tmp_path):
    output, runs = tmp_path / "sim.txt", tmp_path / "lane"
    output.write_text(OUTPUT)
    (runs / "tt_fext_db_-28.0").mkdir(parents=True)
    log = runs / "tt_fext_db_-28.0" / "command.log"
    log.write_text(LOG)
    assert main([str(output), str(runs)]) == 0
    log.write_text("lane: the slicer search printed the codes []\n")
    assert main([str(output), str(runs)]) == 1
    log.unlink()
    assert main([str(output), str(runs)]) == 1


def test_summary_gives_every_run():
    line = summary(OUTPUT, {"tt_fext_db_-22": LOG.replace("bits = 144", "bits = 136"), "tt": LOG})
    assert line.startswith("lane at tt: errors 0, bits 144,")
    assert "; lane at tt fext_db=-22: errors 0, bits 136," in line


def test_summary_refuses_no_run():
    with pytest.raises(SummaryError):
        summary(OUTPUT, {})
