import json
import re
import shutil
import subprocess

import numpy as np
import pytest

from kakrx import characterise, pulse
from kakrx.lane import LaneError
from kakrx.model import codes as model_codes

BAND = characterise.NOISE_BANDWIDTH


# noise gain

def test_noise_gain_of_a_flat_transfer_is_its_gain():
    frequency = pulse.frequencies()
    transfer = 0.7 * np.exp(-2j * np.pi * frequency * 1e-9)
    assert characterise.noise_gain(frequency, transfer) == pytest.approx(0.7, rel=1e-12)


@pytest.mark.parametrize("corner, expected", [(BAND, np.sqrt(np.pi / 4)), (2 * BAND, np.sqrt(2 * np.arctan(0.5)))])
def test_noise_gain_of_one_pole(corner, expected):
    # mean of 1 / (1 + (f / fc)^2) over 0 to B is (fc / B) atan(B / fc)
    frequency = pulse.frequencies(10e6, 40e9)
    transfer = 3.0 / (1 + 1j * frequency / corner)
    assert characterise.noise_gain(frequency, transfer) == pytest.approx(3.0 * expected, rel=1e-5)


def test_noise_gain_averages_power_not_amplitude():
    # 2 over the lower half of the band and 0 above: power mean 2, amplitude mean 1
    frequency = pulse.frequencies(1e6, 20e9)
    transfer = np.where(frequency < BAND / 2, 2.0, 0.0)
    assert characterise.noise_gain(frequency, transfer) == pytest.approx(np.sqrt(2.0), rel=1e-3)


def test_noise_gain_stops_at_the_band():
    frequency = pulse.frequencies()
    transfer = np.where(frequency <= BAND, 1.0, 10.0)
    assert characterise.noise_gain(frequency, transfer) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("frequency, transfer", [
    (pulse.frequencies(300e6, 40e9), None),
    (pulse.frequencies()[1:], None),
    (pulse.frequencies(), np.ones(10)),
    (pulse.frequencies(), np.full(401, np.nan)),
    (pulse.frequencies(100e6, 5e9), None),
])
def test_noise_gain_refuses_a_grid_without_the_band_or_a_garbled_transfer(frequency, transfer):
    transfer = np.ones(len(frequency)) if transfer is None else transfer
    with pytest.raises(ValueError):
        characterise.noise_gain(frequency, transfer)


# mismatch

def test_mismatch_sigma_of_a_known_set():
    samples = np.arange(1, 65) * 1e-3
    assert characterise.mismatch_sigma(samples) == pytest.approx(np.sqrt(64 * 65 / 12) * 1e-3, rel=1e-12)
    assert characterise.mismatch_sigma(samples + 5e-3) == pytest.approx(characterise.mismatch_sigma(samples))
    assert characterise.mismatch_sigma(-2 * samples) == pytest.approx(2 * characterise.mismatch_sigma(samples))


@pytest.mark.parametrize("samples", [np.arange(63.0), np.r_[np.arange(63.0), np.nan], np.r_[np.arange(63.0), 3.0],
                                     np.arange(64.0).reshape(8, 8)])
def test_mismatch_sigma_refuses_short_garbled_or_repeated_samples(samples):
    with pytest.raises(ValueError):
        characterise.mismatch_sigma(samples)


def test_mismatch_loop_draws_from_its_seeds(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = "\n".join([
        "* seeded draws",
        ".param draw = agauss(1, 0.1, 1)",
        "v1 a 0 1",
        "r1 a 0 {1000 * draw}",
        ".control",
        "set num_threads=1",
        *characterise.mismatch_loop("-i(v1)", samples=4),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    runs = []
    for _ in range(2):
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        runs.append(characterise.mismatch_values(done.stdout, samples=4))
    assert runs[0] == runs[1]
    assert len(set(runs[0])) == 4
    assert all(0.5e-3 < value < 2e-3 for value in runs[0])


def loop_output(values, repeat):
    return "\n".join([*(f"sample_{index} = {value}" for index, value in enumerate(values, 1)), f"repeat = {repeat}"])


def test_mismatch_values_read_in_order():
    assert characterise.mismatch_values(loop_output([0.003, -0.001], 0.003), samples=2) == [0.003, -0.001]


@pytest.mark.parametrize("output", [
    loop_output([0.003, -0.001], 0.0031),
    loop_output([0.003], 0.003),
    loop_output([0.003, "nan"], 0.003),
    loop_output([0.003, "-0.001x"], 0.003),
    loop_output([0.003, -0.001], 0.003).replace("repeat", "again"),
    loop_output([0.003, -0.001], 0.003) + "\nsample_2 = 0.002",
])
def test_mismatch_values_refuse_missing_garbled_or_unrepeated_output(output):
    with pytest.raises(LaneError):
        characterise.mismatch_values(output, samples=2)


@pytest.fixture
def corner_libraries(tmp_path):
    names = {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs",
             "cornerCAP.lib": "cap_wcs", "cornerHBT.lib": "hbt_wcs", "cornerDIO.lib": "dio_ss"}
    header = ["* slow"]
    for name, section in names.items():
        sections = [section] if name == "cornerDIO.lib" else [section, f"{section}_mismatch"]
        (tmp_path / name).write_text("".join(f".LIB {item}\n.ENDL {item}\n" for item in sections))
        header.append(f".lib {tmp_path / name} {section}")
    header += [".option seed=1 ", ".temp 125", ".param vdd=2.375"]
    return tmp_path, "\n".join(header) + "\n"


def test_mismatch_header_loads_the_mismatch_sections(corner_libraries):
    folder, header = corner_libraries
    lines = characterise.mismatch_header(header).splitlines()
    assert f".lib {folder / 'cornerHBT.lib'} hbt_wcs_mismatch" in lines
    assert f".lib {folder / 'cornerMOSlv.lib'} mos_ss_mismatch" in lines
    assert f".lib {folder / 'cornerRES.lib'} res_wcs_mismatch" in lines
    assert f".lib {folder / 'cornerDIO.lib'} dio_ss" in lines
    assert not any("seed" in line for line in lines)
    assert ".temp 125" in lines and len(lines) == len(header.splitlines()) - 1


def test_mismatch_header_refuses_a_library_without_the_section(corner_libraries):
    folder, header = corner_libraries
    (folder / "cornerCAP.lib").write_text(".LIB cap_wcs\n.ENDL cap_wcs\n")
    with pytest.raises(LaneError, match="cap_wcs_mismatch"):
        characterise.mismatch_header(header)


def test_mismatch_header_refuses_a_missing_library(corner_libraries):
    folder, header = corner_libraries
    with pytest.raises(LaneError, match="cornerHBT.lib"):
        characterise.mismatch_header("\n".join(line for line in header.splitlines() if "cornerHBT" not in line))
    (folder / "cornerRES.lib").unlink()
    with pytest.raises(LaneError, match="cornerRES.lib"):
        characterise.mismatch_header(header)


# slicer offsets

OFFSET = {"even": 0.7e-3, "odd": -0.4e-3, "error": 0.3e-3}
STEP = {"even": 1.0e-3, "odd": 1.1e-3, "error": 1.05e-3}
LEVEL_STEP = 5.1e-3


def summer(side, code):
    return OFFSET[side] + (code - 32) * STEP[side]


def error_threshold(trim, level):
    """The error slicer's input threshold that the interface's decision rule gives with the even trim at 32."""
    return summer("even", 32) - OFFSET["error"] - (trim - 32) * STEP["error"] + level * LEVEL_STEP


def readings():
    summers = {f"trim{code}": {side: summer(side, code) for side in ("even", "odd")} for code in (16, 32, 48)}
    thresholds = {f"trim{code}": error_threshold(code, 0) - summer("even", code) for code in (16, 32, 48)}
    thresholds["level40"] = error_threshold(32, 40) - summer("even", 32)
    return summers, thresholds


def test_offsets_from_known_readings():
    found = characterise.offsets_from_sweeps(*readings())
    for side in ("even", "odd", "error"):
        assert found["offset"][side] == pytest.approx(OFFSET[side], abs=1e-12)
        assert found["trim_step"][side] == pytest.approx(STEP[side], rel=1e-9)
    assert found["level_step"] == pytest.approx(LEVEL_STEP, rel=1e-9)


def test_offsets_refuse_a_trim_that_moves_the_wrong_way():
    summers, thresholds = readings()
    summers["trim16"]["odd"], summers["trim48"]["odd"] = summers["trim48"]["odd"], summers["trim16"]["odd"]
    with pytest.raises(LaneError, match="odd trim step"):
        characterise.offsets_from_sweeps(summers, thresholds)


def test_offsets_refuse_a_level_step_in_the_wrong_unit():
    summers, thresholds = readings()
    thresholds["level40"] = thresholds["trim32"] + 40 * 5.1e-6
    with pytest.raises(LaneError, match="level step"):
        characterise.offsets_from_sweeps(summers, thresholds)


def write_offsets(path, rows=None, stage_gain=0.6):
    """An offset deck's record from the readings above, the stage linear in its input."""
    sweeps, shift = characterise.offset_sweeps()
    lines = ["v-sweep shift even odd stage"]
    count = len(sweeps[0][3])
    for index, value in enumerate(shift):
        name, trim, level, _ = sweeps[index // count]
        even, odd = summer("even", trim), summer("odd", trim)
        stage = stage_gain * (even + value - error_threshold(trim, level))
        lines.append(f"{index} {value:.12e} {even:.12e} {odd:.12e} {stage:.12e}")
    if rows is not None:
        lines = rows(lines)
    path.write_text("\n".join(lines) + "\n")


def test_slicer_offsets_read_from_the_deck_record(tmp_path):
    write_offsets(tmp_path / "offsets.dat")
    found = characterise.offsets_from_sweeps(*characterise.read_slicer_offsets(tmp_path / "offsets.dat"))
    for side in ("even", "odd", "error"):
        assert found["offset"][side] == pytest.approx(OFFSET[side], abs=1e-9)
        assert found["trim_step"][side] == pytest.approx(STEP[side], rel=1e-6)
    assert found["level_step"] == pytest.approx(LEVEL_STEP, rel=1e-6)


@pytest.mark.parametrize("rows", [
    lambda lines: lines[:-1],
    lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:],
    lambda lines: [lines[0].replace("stage", "other")] + lines[1:],
    lambda lines: lines[:50] + [" ".join(lines[50].split()[:1] + ["1.0e-1"] + lines[50].split()[2:])] + lines[51:],
])
def test_slicer_offsets_refuse_a_missing_or_garbled_record(tmp_path, rows):
    write_offsets(tmp_path / "offsets.dat", rows)
    with pytest.raises((LaneError, ValueError)):
        characterise.offsets_from_sweeps(*characterise.read_slicer_offsets(tmp_path / "offsets.dat"))


def test_slicer_offsets_refuse_a_stage_that_never_passes_zero(tmp_path):
    write_offsets(tmp_path / "offsets.dat", stage_gain=0.0)
    with pytest.raises(LaneError, match="threshold"):
        characterise.read_slicer_offsets(tmp_path / "offsets.dat")
    with pytest.raises(FileNotFoundError):
        characterise.read_slicer_offsets(tmp_path / "none.dat")


# pulse check

def write_check(path, peak_time, stop, level=0.2e-3):
    time = np.arange(0.0, stop, 2e-12)
    absolute = time + characterise.PULSE_CHECK_START
    output = level + 0.2 * np.exp(-((absolute - peak_time) / 60e-12) ** 2)
    path.write_text("time output\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, output)))


def test_pulse_check_cursors_from_the_record(tmp_path):
    peak = 1.1e-9
    write_check(tmp_path / "check.dat", peak + 2e-12, 0.7e-9)
    cursors, own = characterise.pulse_check_cursors(tmp_path / "check.dat", peak)
    expected = {k: 0.2 * np.exp(-((k * 100e-12 - 2e-12) / 60e-12) ** 2) for k in (-1, 0, 1, 2, 3)}
    assert set(cursors) == set(expected)
    for k, value in expected.items():
        assert cursors[k] == pytest.approx(value, abs=2e-4)
    assert cursors[1] > cursors[-1]
    assert own == pytest.approx(peak + 2e-12, abs=0.2e-12)


def test_pulse_check_refuses_a_short_or_garbled_record(tmp_path):
    write_check(tmp_path / "check.dat", 1.1e-9, 0.5e-9)
    with pytest.raises(LaneError, match="before its last cursor"):
        characterise.pulse_check_cursors(tmp_path / "check.dat", 1.1e-9)
    write_check(tmp_path / "check.dat", 1.1e-9, 0.7e-9)
    text = (tmp_path / "check.dat").read_text().splitlines()
    text[40] = text[40].split()[0] + " nan"
    (tmp_path / "check.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        characterise.pulse_check_cursors(tmp_path / "check.dat", 1.1e-9)


# static curve

def test_static_curve_mirrors_below_zero_past_the_top():
    source = np.arange(-1.0, 0.5 + 1e-9, 0.02)
    source[np.argmin(np.abs(source))] = 0.0
    output = 0.3 * np.tanh(source / 0.6) + 2e-3
    curve = characterise.static_curve(source, output, 0.45)
    linear, found = np.array(curve["linear"]), np.array(curve["output"])
    assert np.all(np.diff(linear) > 0)
    assert linear[0] == pytest.approx(-0.45) and linear[-1] == pytest.approx(0.45)
    assert np.allclose(found, 0.3 * np.tanh(linear / 0.45 / 0.6), atol=1e-12)


def test_static_curve_refuses_an_asymmetric_or_garbled_sweep():
    source = np.arange(-1.0, 0.5 + 1e-9, 0.02)
    source[np.argmin(np.abs(source))] = 0.0
    with pytest.raises(LaneError, match="symmetry"):
        characterise.static_curve(source, 0.3 * np.tanh(source) + 2e-3 * source ** 2, 0.45)
    with pytest.raises(LaneError, match="zero input"):
        characterise.static_curve(source + 0.01, np.tanh(source), 0.45)
    with pytest.raises(LaneError):
        characterise.static_curve(source[::-1], np.tanh(source[::-1]), 0.45)
    with pytest.raises(LaneError):
        characterise.static_curve(source, np.r_[np.tanh(source[:-1]), np.nan], 0.45)


# codes and figures

def parameters(curve=None):
    victim = np.zeros(10000)
    victim[[900, 1000, 1100, 1200]] = [0.01, 0.2, 0.0213, 0.005]
    aggressor = np.zeros(10000)
    aggressor[[1060, 1100]] = [-0.021, 0.007]
    linear = np.linspace(-1.0, 1.0, 201)
    return {
        "corner": "tt", "fext_db": -28.0, "boost": 7, "unit_interval": 1e-10, "pulse_step": 1e-12,
        "victim": victim.tolist(), "aggressors": [aggressor.tolist(), (-aggressor).tolist()],
        "sampling_time": 1e-9, "tap_step": 2e-3, "level_step": 4.7e-3,
        "trim_step": {"even": 1e-3, "odd": 0.9e-3, "error": 1.05e-3},
        "offset": {"even": 2.4e-3, "odd": -1.6e-3, "error": 0.3e-3},
        "pad_noise_rms": 1.5e-3, "noise_bandwidth": 10e9, "noise_gain": 2.0, "noise_rms": 3e-3,
        "jitter_rms": 1e-12, "ctle_offset_sigma": 6e-3, "ctle_offset_method": "fixed-seed mismatch loop, 64 samples",
        "curve": curve or {"linear": linear.tolist(), "output": linear.tolist()},
        "latch_instant": -4e-12, "error_instant": -5e-12,
        "word_path": {"error_group_shift": 1, "error_bit": 0, "latency_ui": 82.0},
    }


def test_optimum_codes_of_a_known_set():
    codes, cursors = characterise.optimum_codes(parameters())
    found = model_codes.optimum(parameters()).codes
    assert {name: getattr(codes, name) for name in found} == found

    # even 32 - 2.4 / 1 -> 30, odd 32 + 1.6 / 0.9 -> 34, and the error slicer sees the even
    # summer's residual of 0.4 mV: 32 - (0.3 + 0.4) / 1.05 -> 31
    assert (codes.tap, codes.trim_even, codes.trim_odd, codes.trim_error) == (11, 30, 34, 31)
    assert cursors["h1"] == pytest.approx(0.0213)
    assert not any(cursors["at_end"].values())


def test_word_path_of_a_corner(tmp_path):
    path = tmp_path / "word_path.json"
    path.write_text(json.dumps({"corners": {"tt": {"error_group_shift": 1, "error_bit": 0, "latency_ui": 82},
                                            "slow": {"error_group_shift": -1, "error_bit": 6, "latency_ui": 89}}}))
    assert characterise.word_path("slow", path) == {"error_group_shift": -1, "error_bit": 6, "latency_ui": 89.0}
    with pytest.raises(LaneError):
        characterise.word_path("fast", path)
    path.write_text('{"corners": {"tt": {"error_group_shift": 1}}}')
    with pytest.raises(LaneError):
        characterise.word_path("tt", path)
    path.write_text("{garbled")
    with pytest.raises(LaneError):
        characterise.word_path("tt", path)
    with pytest.raises(LaneError):
        characterise.word_path("tt", tmp_path / "missing.json")


def test_committed_word_path_covers_every_corner():
    for corner in ("tt", "slow", "fast"):
        assert characterise.word_path(corner)["latency_ui"] > 0


def test_parameter_figures_in_their_units():
    found = parameters()
    codes, _ = characterise.optimum_codes(found)
    figures = characterise.parameter_figures(found, codes)
    assert figures["victim_main_mv"] == pytest.approx(200.0)
    assert figures["victim_h1_mv"] == pytest.approx(21.3)
    assert figures["victim_pre1_mv"] == pytest.approx(10.0)
    assert figures["aggressor_a1_peak_mv"] == pytest.approx(-21.0)
    assert figures["aggressor_a1_peak_ps"] == pytest.approx(1060.0)
    assert figures["aggressor_a1_worst_cursor_mv"] == pytest.approx(7.0)
    assert figures["aggressor_a1_worst_cursor_ui"] == 1
    assert figures["aggressor_a2_worst_cursor_mv"] == pytest.approx(-7.0)
    assert figures["tap_step_mv"] == pytest.approx(2.0) and figures["level_step_mv"] == pytest.approx(4.7)
    assert figures["offset_odd_mv"] == pytest.approx(-1.6) and figures["trim_step_error_mv"] == pytest.approx(1.05)
    assert figures["ctle_offset_sigma_mv"] == pytest.approx(6.0) and figures["noise_rms_mv"] == pytest.approx(3.0)
    assert all(re.fullmatch(r"[a-z0-9_]+", name) for name in figures)


def test_parameter_text_is_json_that_reads_back():
    found = parameters()
    assert json.loads(characterise.parameter_text(found)) == found


def test_model_bench_fails_outside_the_sign_off(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main() == 1
    assert "model: not run by the sign-off command" in capsys.readouterr().err


def test_model_bench_fails_when_a_deck_fails(monkeypatch, tmp_path, capsys):
    environment = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                   "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.5",
                   "SIGNOFF_VDDL": "1.2", "SIGNOFF_FEXT_DB": "-28"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))

    def failed(corner, name, lines):
        raise characterise.LaneError(f"ngspice failed on {name}.sp")

    monkeypatch.setattr(characterise.lane, "run_deck", failed)
    assert characterise.main() == 1
    assert "ngspice failed on front_end_ac.sp" in capsys.readouterr().err
    assert not (tmp_path / "run" / "parameters.json").exists()
