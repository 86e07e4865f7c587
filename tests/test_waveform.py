from pathlib import Path

import numpy as np
import pytest

from kakrx.waveform import crossings, read_wrdata, simplify

# Files written by tests/cases/make_wrdata.sh: 1 kohm and 100 fF (tau 100 ps) driven by
# a 1 V pulse with 10 ps edges, rising from 0.1 ns and falling from 1.11 ns.
CASES = Path(__file__).parent / "cases" / "wrdata"
TAU = 1e3 * 100e-15
TRAN_FILES = ["tran_plain", "tran_names", "tran_single", "tran_single_names"]
AC_FILES = ["ac_plain", "ac_names", "ac_single", "ac_single_names"]


def case(name):
    return CASES / f"{name}.txt"


def ramp_response(t, start, rise, tau):
    """RC output for a unit input ramping from start over rise."""
    s = np.asarray(t) - start
    during = (s - tau * (1 - np.exp(-s / tau))) / rise
    after = 1 - tau / rise * (np.exp(-(s - rise) / tau) - np.exp(-s / tau))
    return np.where(s <= 0, 0.0, np.where(s < rise, during, after))


# ngspice files

@pytest.mark.parametrize("name", TRAN_FILES)
def test_tran_layouts_give_the_pulse(name):
    t, vectors = read_wrdata(case(name), ["v(in)", "v(out)"])
    assert len(t) == 171
    assert vectors["v(in)"].dtype == float
    assert crossings(t, vectors["v(in)"], 0.5, 1) == pytest.approx([0.105e-9], abs=1e-14)
    assert crossings(t, vectors["v(in)"], 0.5, -1) == pytest.approx([1.115e-9], abs=1e-14)

    expected = ramp_response(t, 0.1e-9, 10e-12, TAU) - ramp_response(t, 1.11e-9, 10e-12, TAU)
    assert np.max(np.abs(vectors["v(out)"] - expected)) < 1e-3
    rise = crossings(t, vectors["v(out)"], 0.5, 1)
    assert len(rise) == 1
    assert rise[0] == pytest.approx(0.105e-9 + TAU * np.log(2), abs=0.5e-12)
    fall = crossings(t, vectors["v(out)"], 0.5, -1)
    assert fall == pytest.approx([1.115e-9 + TAU * np.log(2)], abs=0.5e-12)


def test_tran_layouts_agree():
    reference = read_wrdata(case("tran_plain"), ["v(in)", "v(out)"])
    for name in TRAN_FILES[1:]:
        # a header allows any order, a bare file needs the written one
        order = ["v(out)", "v(in)"] if "names" in name else ["v(in)", "v(out)"]
        t, vectors = read_wrdata(case(name), order)
        assert np.array_equal(t, reference[0])
        for key in vectors:
            assert np.array_equal(vectors[key], reference[1][key])


@pytest.mark.parametrize("name", AC_FILES)
def test_ac_layouts_give_the_low_pass(name):
    f, vectors = read_wrdata(case(name), ["v(out)", "v(in)"], complex=True)
    assert len(f) == 31
    assert f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(1e11)
    expected = 1 / (1 + 2j * np.pi * f * TAU)
    assert vectors["v(out)"].dtype == complex
    assert np.max(np.abs(vectors["v(out)"] / expected - 1)) < 1e-6
    assert np.allclose(vectors["v(in)"], 1, atol=1e-12)


@pytest.mark.parametrize("name", ["ac_mixed_names", "ac_mixed_single_names"])
def test_header_tells_real_from_complex(name):
    f, vectors = read_wrdata(case(name), ["VDB(OUT)", "v(out)"])
    assert vectors["VDB(OUT)"].dtype == float
    assert vectors["v(out)"].dtype == complex
    assert np.allclose(vectors["VDB(OUT)"], 20 * np.log10(np.abs(vectors["v(out)"])), atol=1e-6)
    assert vectors["VDB(OUT)"][-1] == pytest.approx(20 * np.log10(1 / abs(1 + 2j * np.pi * 1e11 * TAU)), abs=1e-5)


def test_single_name_as_a_string():
    t, vectors = read_wrdata(case("tran_names"), "V(OUT)")
    assert list(vectors) == ["V(OUT)"]
    assert vectors["V(OUT)"].max() == pytest.approx(1 - np.exp(-1e-9 / TAU), abs=2e-3)


def test_falling_dc_sweep_is_monotonic():
    sweep, vectors = read_wrdata(case("dc_down_single_names"), ["v(out)"])
    assert sweep.tolist() == [1.0, 0.75, 0.5, 0.25, 0.0]
    assert np.array_equal(vectors["v(out)"], sweep)


def test_bare_file_mixing_real_and_complex_is_refused():
    with pytest.raises(ValueError, match="ambiguous"):
        read_wrdata(case("ac_mixed"), ["vdb(out)", "v(out)"], complex=True)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(case("ac_mixed"), ["vdb(out)", "v(out)"])


def test_bare_file_needs_every_vector_and_the_right_kind():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(case("tran_plain"), ["v(out)"])
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(case("tran_plain"), ["v(in)", "v(out)"], complex=True)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(case("ac_plain"), ["v(out)", "v(in)"])


# garbled input

def write(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    return path


def tran_lines():
    return case("tran_names").read_text().splitlines()


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("text", ["", "\n  \n", " time v(out)\n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(ValueError, match="empty|no data"):
        read_wrdata(write(tmp_path, text), ["v(out)"])


def test_no_names(tmp_path):
    with pytest.raises(ValueError, match="no vector names"):
        read_wrdata(case("tran_names"), [])


def test_non_numeric_field(tmp_path):
    lines = tran_lines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    with pytest.raises(ValueError, match=":41: non-numeric"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


def test_mixed_header_line(tmp_path):
    lines = tran_lines()
    lines[0] = " time 1.0 time v(out)"
    with pytest.raises(ValueError, match="non-numeric"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


def test_non_finite_value(tmp_path):
    lines = tran_lines()
    fields = lines[20].split()
    fields[3] = "nan"
    lines[20] = " ".join(fields)
    with pytest.raises(ValueError, match=":21: non-finite"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


@pytest.mark.parametrize("change", ["drop", "add"])
def test_row_of_wrong_width(tmp_path, change):
    lines = tran_lines()
    fields = lines[100].split()
    fields = fields[:-1] if change == "drop" else fields + ["0.0"]
    lines[100] = " ".join(fields)
    with pytest.raises(ValueError, match=":101: .* fields where 4 expected"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(in)", "v(out)"])


def test_truncated_last_row(tmp_path):
    text = case("tran_plain").read_text().rstrip("\n")
    with pytest.raises(ValueError, match="fields where 4 expected"):
        read_wrdata(write(tmp_path, text[:-20]), ["v(in)", "v(out)"])


def test_name_not_in_header():
    with pytest.raises(ValueError, match="'v\\(mid\\)' not in the header"):
        read_wrdata(case("tran_names"), ["v(out)", "v(mid)"])


def test_non_monotonic_scale(tmp_path):
    lines = tran_lines()
    lines[50], lines[51] = lines[51], lines[50]
    with pytest.raises(ValueError, match="not monotonic"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


def test_repeated_time_is_not_monotonic(tmp_path):
    lines = tran_lines()
    lines[51] = lines[50]
    with pytest.raises(ValueError, match=":52: scale is not monotonic"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


def test_appended_second_run_is_refused(tmp_path):
    body = case("tran_plain").read_text()
    with pytest.raises(ValueError, match="not monotonic"):
        read_wrdata(write(tmp_path, body + body), ["v(in)", "v(out)"])


def test_scale_columns_must_agree(tmp_path):
    lines = tran_lines()
    fields = lines[30].split()
    fields[2] = "1.0e-3"
    lines[30] = " ".join(fields)
    with pytest.raises(ValueError, match="scale column 3 differs"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


def test_header_of_wrong_shape(tmp_path):
    lines = tran_lines()
    lines[0] = " time v(in) v(mid) time v(out)"
    lines = [lines[0]] + [line + " 0.0" for line in lines[1:]]
    with pytest.raises(ValueError, match="neither a real nor a complex"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(out)"])


# crossings

def test_crossings_of_a_triangle():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 0.0, 2.0]
    assert crossings(t, v, 0.5, 1).tolist() == [0.25, 2.25]
    assert crossings(t, v, 0.5, -1).tolist() == [1.75]
    assert crossings(t, v, 0.5, 0).tolist() == [0.25, 1.75, 2.25]
    assert crossings(t, v, 1.5, 1).tolist() == [0.75, 2.75]


def test_crossings_of_a_sine():
    frequency = 5e9
    t = np.linspace(0, 1e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * frequency * t)
    rising = crossings(t, v, 0.15, 1)
    falling = crossings(t, v, 0.15, -1)
    period = 1 / frequency
    assert rising == pytest.approx(np.arange(5) * period + period / 12, abs=1e-15)
    assert falling == pytest.approx(np.arange(5) * period + 5 * period / 12, abs=1e-15)


def test_crossings_on_the_level():
    assert crossings([0, 1, 2, 3], [0, 1, 1, 2], 1, 1).tolist() == [1.0]
    assert crossings([0, 1, 2, 3], [0, 1, 1, 2], 1, -1).tolist() == []
    assert crossings([0, 1, 2], [0, 1, 0], 1, 0).tolist() == []
    assert crossings([0, 1, 2], [2, 1, 0], 1, -1).tolist() == [1.0]
    assert crossings([0, 1], [0, 0], 0, 0).tolist() == []


@pytest.mark.parametrize("direction", [2, 0.5, "rise", None])
def test_crossings_bad_direction(direction):
    with pytest.raises(ValueError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, direction)


@pytest.mark.parametrize(
    "t, v",
    [
        ([0, 1, 1, 2], [0, 1, 0, 1]),
        ([0, 2, 1], [0, 1, 0]),
        ([0, 1, 2], [0, 1]),
        ([0], [0]),
        ([0, 1, 2], [0, np.nan, 1]),
    ],
)
def test_crossings_bad_record(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, 0)


# simplify

def replay_error(t, values, kept):
    return np.abs(np.interp(t, t[kept], values[kept]) - values).max()


def test_simplify_keeps_within_tolerance():
    t = np.linspace(0.0, 8e-9, 4001)
    clock = 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * t / 800e-12) * 8)
    data = np.where((t > 2e-9) & (t < 5e-9), 1.2, 0.0)
    data = np.convolve(data, np.ones(21) / 21, mode="same")
    kept = simplify(t, [clock, data], 2e-3)
    assert kept[0] == 0 and kept[-1] == len(t) - 1
    assert replay_error(t, clock, kept) <= 2e-3
    assert replay_error(t, data, kept) <= 2e-3
    assert len(kept) < len(t) / 4


def test_simplify_straight_lines_need_two_points():
    t = np.linspace(0.0, 1.0, 101)
    assert list(simplify(t, [3 * t - 1, np.full(101, 0.5)], 1e-6)) == [0, 100]


def test_simplify_tolerance_matters():
    t = np.linspace(0.0, 1.0, 1001)
    curve = np.sin(2 * np.pi * t)
    assert len(simplify(t, [curve], 1e-4)) > 2 * len(simplify(t, [curve], 1e-2))


@pytest.mark.parametrize("t, curves, tolerance", [
    (np.linspace(0, 1, 11), [np.zeros(10)], 1e-3),
    (np.linspace(0, 1, 11), [np.full(11, np.nan)], 1e-3),
    (np.linspace(1, 0, 11), [np.zeros(11)], 1e-3),
    (np.linspace(0, 1, 11), [], 1e-3),
    (np.linspace(0, 1, 11), [np.zeros(11)], 0.0),
    (np.array([0.0]), [np.zeros(1)], 1e-3),
])
def test_simplify_garbled(t, curves, tolerance):
    with pytest.raises(ValueError):
        simplify(t, curves, tolerance)
