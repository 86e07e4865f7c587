import subprocess
from pathlib import Path

import numpy as np
import pytest

from kakrx import power_up
from kakrx.power_up import PowerUpError

MAKE_CASE = Path(__file__).parent / "cases" / "make_power_up.sh"

LISTING = """\
     1 : power-up case
   285 : n.xrx.xa.xm1.nsg13_lv_nmos xrx.da xrx.ga 0 0 xrx.xa.xm1:sg13g2_lv_nmos_psp w=    2.0e-06     l=    5.0e-07
   412 : n.xrx.xb.xm2.nsg13_lv_pmos xrx.db xrx.gb vddl vddl xrx.xb.xm2:sg13g2_lv_pmos_psp w=    1.0e-06
   300 : n.xrx.xc.xm3.nsg13_hv_nmos vdd xrx.gc 0 0 xrx.xc.xm3:sg13g2_hv_nmos_psp w=    1.0e-06
   301 : n.xother.xm4.nsg13_lv_nmos vdd xrx.gc 0 0 xother.xm4:sg13g2_lv_nmos_psp w=    1.0e-06
  1415 : n.xrx.xr.nr1 vdd 0 xrx.vcm xrx.xr.dt xrx.xr:res_rppd l=    1.7e-05
  2651 : .tran 1p    1.000000000000000e-08     0 2p uic
"""


def write_raw(path, time, vectors, points=None, flags="real"):
    names = ["time"] + list(vectors)
    lines = ["Title: power-up case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time) if points is None else points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name if index == 0 else f'v({name})'}\t{'time' if index == 0 else 'voltage'}")
    data = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def case(folder, high_on_a=True):
    """Device a has 1.5 V from drain to source at 2 ns, device b 1.2 V from source to drain at 3 ns."""
    time = np.linspace(0, 10e-9, 1001)
    pulse_a = np.where(np.isclose(time, 2e-9, rtol=0, atol=1e-15), 1.5, 0.4)
    pulse_b = np.where(np.isclose(time, 3e-9, rtol=0, atol=1e-15), 0.0, 1.0)
    vectors = {
        "xrx.da": pulse_a if high_on_a else pulse_a * 0.5,
        "xrx.ga": np.full_like(time, 0.3),
        "xrx.db": pulse_b,
        "xrx.gb": np.full_like(time, 0.6),
        "vddl": np.full_like(time, 1.2),
        "xrx.gc": np.full_like(time, 0.0),
        "vdd": np.full_like(time, 3.0),
        "xrx.vbn": 0.7 * (1 - np.exp(-time / 1e-9)),
    }
    (folder / "power_up.lst").write_text(LISTING)
    write_raw(folder / "power_up.raw", time, vectors)
    return time


def test_worst_known_answer(tmp_path):
    case(tmp_path)
    devices, worst, settle, final = power_up.measure(tmp_path)
    assert [device.name for device in devices] == ["xrx.xa.xm1", "xrx.xb.xm2"]
    assert worst.volts == pytest.approx(1.5)
    assert worst.device == "xrx.xa.xm1"
    assert worst.pair == ("d", "s")
    assert worst.time == pytest.approx(2e-9)


def test_worst_in_both_orders(tmp_path):
    case(tmp_path, high_on_a=False)
    _, worst, _, _ = power_up.measure(tmp_path)
    assert worst.volts == pytest.approx(1.2)
    assert worst.device == "xrx.xb.xm2"
    assert worst.pair == ("s", "d")
    assert worst.time == pytest.approx(3e-9)


def test_hv_and_outside_devices_are_left_out():
    devices = power_up.lv_devices(LISTING)
    assert all(device.name.startswith("xrx.x") for device in devices)
    assert "xrx.xc.xm3" not in [device.name for device in devices]


def test_settle_known_answer(tmp_path):
    time = case(tmp_path)
    _, _, settle, final = power_up.measure(tmp_path)
    assert final == pytest.approx(0.7, rel=1e-3)

    # 0.7 (1 - exp(-t / 1 ns)) is within 1 % of 0.7 after ln(100) ns
    assert settle == pytest.approx(np.log(100) * 1e-9, abs=0.02e-9)
    longer = np.linspace(0, 30e-9, 3001)
    slower = 0.7 * (1 - np.exp(-longer / 2e-9))
    assert power_up.settle_time(longer, slower)[0] == pytest.approx(np.log(100) * 2e-9, abs=0.02e-9)


def test_settle_from_above_and_below():
    time = np.linspace(0, 20e-9, 2001)
    below = 0.7 - 0.2 * np.exp(-time / 1e-9)
    above = 0.7 + 0.2 * np.exp(-time / 1e-9)
    expected = np.log(0.2 / 0.007) * 1e-9
    assert power_up.settle_time(time, below)[0] == pytest.approx(expected, abs=0.02e-9)
    assert power_up.settle_time(time, above)[0] == pytest.approx(expected, abs=0.02e-9)


def test_unsettled_run_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(PowerUpError, match="not settled"):
        power_up.settle_time(time, 0.7 * (1 - np.exp(-time / 5e-9)))
    with pytest.raises(PowerUpError, match="too short"):
        power_up.settle_time(time[:150], np.full(150, 0.7))


def test_missing_files_fail(tmp_path):
    with pytest.raises(PowerUpError, match="missing"):
        power_up.measure(tmp_path)
    case(tmp_path)
    (tmp_path / "power_up.raw").unlink()
    with pytest.raises(PowerUpError, match="missing"):
        power_up.measure(tmp_path)


def test_garbled_raw_fails(tmp_path):
    case(tmp_path)
    raw = tmp_path / "power_up.raw"
    content = raw.read_bytes()
    raw.write_bytes(content[:-8])
    with pytest.raises(PowerUpError, match="data bytes"):
        power_up.measure(tmp_path)
    raw.write_bytes(content.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(PowerUpError, match="no binary section"):
        power_up.measure(tmp_path)
    raw.write_bytes(content.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(PowerUpError, match="real"):
        power_up.measure(tmp_path)


def test_missing_node_fails(tmp_path):
    time = case(tmp_path)
    write_raw(tmp_path / "power_up.raw", time, {"xrx.da": time, "xrx.vbn": time})
    with pytest.raises(PowerUpError, match="no voltage saved for node xrx.ga"):
        power_up.measure(tmp_path)


def test_garbled_listing_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "power_up.lst").write_text("   285 : n.xrx.xa.xm1.nsg13_lv_nmos xrx.da xrx.ga\n")
    with pytest.raises(PowerUpError, match="fewer than four nodes"):
        power_up.measure(tmp_path)
    (tmp_path / "power_up.lst").write_text("no devices here\n")
    with pytest.raises(PowerUpError, match="no sg13_lv device"):
        power_up.measure(tmp_path)


def test_aborted_run_fails(tmp_path):
    case(tmp_path)
    listing = tmp_path / "power_up.lst"
    listing.write_text(LISTING.replace("1.000000000000000e-08", "12n"))
    with pytest.raises(PowerUpError, match="ends at 10.000 ns of 12.000 ns"):
        power_up.measure(tmp_path)
    listing.write_text(LISTING.replace("  2651 : .tran", "  2651 : * tran"))
    with pytest.raises(PowerUpError, match="0 .tran lines"):
        power_up.measure(tmp_path)


def test_spice_numbers():
    assert power_up.spice_number("8n") == pytest.approx(8e-9)
    assert power_up.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert power_up.spice_number("1.0e-08") == pytest.approx(1e-8)
    with pytest.raises(PowerUpError):
        power_up.spice_number("stop")


def test_ngspice_files(tmp_path):
    subprocess.run(["bash", str(MAKE_CASE), str(tmp_path)], check=True)
    devices, worst, settle, final = power_up.measure(tmp_path)
    assert len(devices) == 2
    assert worst.device == "xrx.xn"
    assert worst.pair == ("d", "s")
    assert worst.volts == pytest.approx(1.0, abs=1e-3)
    assert final == pytest.approx(0.7, abs=1e-3)
    assert settle == pytest.approx(np.log(100) * 1e-9, abs=0.05e-9)
