import numpy as np
import pytest

from kakrx import frequency
from kakrx.post import ctle as ctle_post
from kakrx.post import return_loss as return_loss_post

BAND = 5e9


def sweep(stop=10e9, points=61):
    return np.union1d(np.logspace(6, np.log10(stop), points), [BAND] if stop >= BAND else [])


# return loss

def test_matched_load_has_no_reflection():
    freq = sweep()
    loss, _ = frequency.worst_return_loss(freq, np.full(len(freq), 100 + 0j), BAND)
    assert loss == np.inf


def test_half_and_double_impedance_give_the_same_known_loss():
    assert frequency.return_loss_db(50 + 0j) == pytest.approx(9.542, abs=1e-3)
    assert frequency.return_loss_db(200 + 0j) == pytest.approx(9.542, abs=1e-3)
    assert frequency.return_loss_db(75 + 0j) == pytest.approx(16.902, abs=1e-3)


def test_reactive_load_against_hand_value():
    # 100 ohm in parallel with 100 fF differential at 5 GHz: gamma = 0.314 / |2 + 0.314j|
    admittance = 1 / 100 + 2j * np.pi * BAND * 100e-15
    assert frequency.return_loss_db(1 / admittance) == pytest.approx(16.18, abs=0.01)


@pytest.mark.parametrize("where", [0, 17, 60])
def test_worst_point_found_wherever_it_lies(where):
    freq = np.linspace(0, BAND, 61)
    impedance = np.full(len(freq), 90 + 0j)
    impedance[where] = 50
    loss, at = frequency.worst_return_loss(freq, impedance, BAND)
    assert loss == pytest.approx(9.542, abs=1e-3)
    assert at == freq[where]


def test_worst_of_two_unequal_points_in_both_orders():
    freq = np.linspace(1e6, BAND, 11)
    for first, second in [(60, 50), (50, 60)]:
        impedance = np.full(len(freq), 100 + 0j)
        impedance[3], impedance[7] = first, second
        loss, at = frequency.worst_return_loss(freq, impedance, BAND)
        assert loss == pytest.approx(9.542, abs=1e-3)
        expected = freq[3] if first == 50 else freq[7]
        assert at == expected


def test_points_above_the_band_are_ignored():
    freq = sweep(stop=20e9)
    impedance = np.where(freq > BAND * 1.01, 10 + 0j, 75 + 0j)
    loss, at = frequency.worst_return_loss(freq, impedance, BAND)
    assert loss == pytest.approx(16.902, abs=1e-3)
    assert at <= BAND


def test_sweep_short_of_the_band_fails():
    freq = sweep(stop=1e9)
    with pytest.raises(ValueError, match="short of"):
        frequency.worst_return_loss(freq, np.full(len(freq), 100 + 0j), BAND)


def test_sweep_without_the_band_edge_fails():
    freq = np.logspace(6, 10, 41)
    with pytest.raises(ValueError, match="band edge"):
        frequency.worst_return_loss(freq, np.full(len(freq), 100 + 0j), BAND)


def test_real_impedance_or_bad_sweep_fails():
    freq = sweep()
    with pytest.raises(ValueError, match="complex"):
        frequency.worst_return_loss(freq, np.full(len(freq), 100.0), BAND)
    impedance = np.full(len(freq), 100 + 0j)
    impedance[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        frequency.worst_return_loss(freq, impedance, BAND)
    with pytest.raises(ValueError, match="increasing"):
        frequency.worst_return_loss(freq[::-1], np.full(len(freq), 100 + 0j), BAND)


# peaking

def test_peaking_of_a_known_zero():
    # one zero at 1 GHz: |H(5 GHz)| / |H(0)| = sqrt(26)
    freq = sweep()
    gain = 0.5 * (1 + 1j * freq / 1e9)
    expected = 20 * np.log10(np.sqrt(26))
    assert frequency.peaking_db(freq, gain, BAND) == pytest.approx(expected, abs=0.02)


def test_falling_response_gives_negative_peaking():
    freq = sweep()
    gain = 2 / (1 + 1j * freq / 1e9)
    assert frequency.peaking_db(freq, gain, BAND) == pytest.approx(-20 * np.log10(np.sqrt(26)), abs=0.02)


def test_flat_gain_scale_does_not_matter():
    freq = sweep()
    assert frequency.peaking_db(freq, np.full(len(freq), 3.0 + 0j), BAND) == pytest.approx(0, abs=1e-12)


def test_exact_grid_point_and_interpolation_agree():
    freq = np.array([1e6, 1e9, 5e9, 10e9])
    gain = np.array([1, 2, 4, 8], dtype=complex)
    assert frequency.gain_at(freq, gain, 5e9) == pytest.approx(4)
    assert frequency.peaking_db(freq, gain, 5e9) == pytest.approx(12.041, abs=1e-3)


def test_peak_frequency_outside_the_sweep_fails():
    freq = sweep(stop=4e9)
    with pytest.raises(ValueError, match="outside"):
        frequency.peaking_db(freq, np.ones(len(freq), dtype=complex), BAND)


# post scripts on files in the layout the benches write

def write_wrdata(path, freq, first, second, names):
    lines = [f" frequency {names[0]} {names[0]} {names[1]} {names[1]}"]
    for f, a, b in zip(freq, first, second):
        lines.append(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}")
    path.write_text("\n".join(lines) + "\n")


def test_return_loss_post_prints_known_figure(tmp_path, monkeypatch, capsys):
    freq = sweep()
    voltage = np.full(len(freq), 0.4 + 0j)
    current = voltage / 50
    write_wrdata(tmp_path / return_loss_post.DATA_FILE, freq, voltage, current, ["vpad", "ipad"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return_loss_post.main()
    assert "rl_min_db = 9.542" in capsys.readouterr().out


def test_ctle_post_prints_known_figure(tmp_path, monkeypatch, capsys):
    freq = sweep()
    pad = np.full(len(freq), 0.48 + 0j)
    out = pad * 0.5 * (1 + 1j * freq / 1e9)
    write_wrdata(tmp_path / ctle_post.DATA_FILE, freq, pad, out, ["vpad", "vout"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ctle_post.main()
    printed = capsys.readouterr().out
    figure = float(printed.split("peaking_db =")[1])
    assert figure == pytest.approx(20 * np.log10(np.sqrt(26)), abs=0.02)


@pytest.mark.parametrize("post", [return_loss_post, ctle_post])
def test_post_fails_on_missing_file(tmp_path, monkeypatch, post):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.main()


@pytest.mark.parametrize("post", [return_loss_post, ctle_post])
def test_post_fails_on_garbled_file(tmp_path, monkeypatch, post):
    (tmp_path / post.DATA_FILE).write_text(" frequency vpad vpad\n 1e6 0.4 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main()


@pytest.mark.parametrize("post", [return_loss_post, ctle_post])
def test_post_fails_without_run_folder(monkeypatch, post):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main()
