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


def write_raw(path, time, vectors, points=None, flags="real", scale="time"):
    names = [scale] + list(vectors)
    plot = "Transient Analysis" if scale == "time" else "DC transfer characteristic"
    lines = ["Title: power-up case", "Date: none", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time) if points is None else points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name if index == 0 else f'v({name})'}\t{kind}")
    data = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


SWEEP_VDD = np.round(np.arange(1.0, 3.0 + 1e-9, 0.025), 6)


def write_sweep(folder, name, stress, pin=None, vdd=SWEEP_VDD, stress_b=None, **options):
    """One DC sweep: device a has stress(vdd) from drain to source, device b 0.6 V unless stress_b is given."""
    vectors = {
        "vdd": vdd,
        "xrx.da": stress(vdd),
        "xrx.ga": np.full_like(vdd, 0.3),
        "xrx.db": np.full_like(vdd, 1.0) if stress_b is None else 1.2 - stress_b(vdd),
        "xrx.gb": np.full_like(vdd, 0.6) if stress_b is None else np.full_like(vdd, 1.2),
        "vddl": np.full_like(vdd, 1.2),
        "xrx.gc": np.zeros_like(vdd),
    }
    if pin is not None:
        vectors["iref"] = pin(vdd)
    write_raw(folder / f"power_up_{name}.raw", vdd, vectors, scale="v(v-sweep)", **options)


def sweeps(folder, cold=None, hot=None, hot_pin=None):
    """Sweeps with the reference: 0.4 vdd on device a, pin at 0.3 vdd. Without: 0.8 vdd on device a."""
    write_sweep(folder, "dc_m40_iref", cold or (lambda vdd: 0.4 * vdd), pin=lambda vdd: 0.3 * vdd)
    write_sweep(folder, "dc_m40_no_iref", lambda vdd: 0.8 * vdd)
    write_sweep(folder, "dc_125_iref", hot or (lambda vdd: 0.4 * vdd), pin=hot_pin or (lambda vdd: 0.3 * vdd))
    write_sweep(folder, "dc_125_no_iref", lambda vdd: 0.8 * vdd)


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
    sweeps(folder)
    return time


def test_worst_known_answer(tmp_path):
    case(tmp_path)
    result = power_up.measure(tmp_path)
    assert [device.name for device in result.devices] == ["xrx.xa.xm1", "xrx.xb.xm2"]
    worst = result.ramp
    assert worst.volts == pytest.approx(1.5)
    assert worst.device == "xrx.xa.xm1"
    assert worst.pair == ("d", "s")
    assert worst.at == pytest.approx(2e-9)
    assert result.worst == worst


def test_worst_in_both_orders(tmp_path):
    case(tmp_path, high_on_a=False)
    result = power_up.measure(tmp_path)
    worst = result.ramp
    assert worst.volts == pytest.approx(1.2)
    assert worst.device == "xrx.xb.xm2"
    assert worst.pair == ("s", "d")
    assert worst.at == pytest.approx(3e-9)

    # the sweeps' 1.2 V ties the ramp here, and the applied part of a sweep without the reference is 1.2 V too
    assert result.worst.volts == pytest.approx(1.2)


def test_hv_and_outside_devices_are_left_out():
    devices = power_up.lv_devices(LISTING)
    assert all(device.name.startswith("xrx.x") for device in devices)
    assert "xrx.xc.xm3" not in [device.name for device in devices]


def test_settle_known_answer(tmp_path):
    time = case(tmp_path)
    result = power_up.measure(tmp_path)
    settle, final = result.settle, result.final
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
    write_raw(tmp_path / "power_up.raw", time, {"xrx.da": time, "xrx.vbn": time, "vdd": time})
    with pytest.raises(PowerUpError, match="no voltage saved for node xrx.ga"):
        power_up.measure(tmp_path)
    write_raw(tmp_path / "power_up.raw", time, {"xrx.da": time, "xrx.vbn": time})
    with pytest.raises(PowerUpError, match="no voltage saved for vdd"):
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
    result = power_up.measure(tmp_path)
    assert len(result.devices) == 3
    assert result.ramp.device == "xrx.xn"
    assert result.ramp.pair == ("d", "s")
    assert result.ramp.volts == pytest.approx(1.0, abs=1e-3)
    assert result.final == pytest.approx(0.7, abs=1e-3)
    assert result.settle == pytest.approx(np.log(100) * 1e-9, abs=0.05e-9)

    # xs takes 0.32 vdd with the reference and 0.64 vdd without it, swept from 1 V to 2.5 V
    found = {sweep.sweep.name: sweep for sweep in result.sweeps}
    for name in ("dc_m40_iref", "dc_125_iref"):
        assert found[name].worst.device == "xrx.xs"
        assert found[name].worst.pair == ("d", "g")
        assert found[name].worst.volts == pytest.approx(0.8, abs=1e-3)
        assert found[name].worst.at == pytest.approx(2.5)
        assert found[name].first_over is None
        assert found[name].pin_low == pytest.approx(0.75, abs=1e-3)
    for name in ("dc_m40_no_iref", "dc_125_no_iref"):
        assert found[name].worst.volts == pytest.approx(1.6, abs=1e-3)
        assert found[name].first_over == pytest.approx(2.075)
        assert found[name].applied.volts == pytest.approx(0.96, abs=1e-3)
        assert found[name].applied.at == pytest.approx(1.5)
    assert result.worst == result.ramp


def test_sweep_known_answer(tmp_path):
    case(tmp_path)
    found = {sweep.sweep.name: sweep for sweep in power_up.measure(tmp_path).sweeps}
    assert [sweep.name for sweep in power_up.SWEEPS] == list(found)
    for name in ("dc_m40_iref", "dc_125_iref"):
        assert found[name].worst.volts == pytest.approx(1.2)
        assert found[name].worst.device == "xrx.xa.xm1"
        assert found[name].worst.pair == ("d", "s")
        assert found[name].worst.at == pytest.approx(3.0)
        assert found[name].first_over is None
        assert found[name].applied == found[name].worst
        assert found[name].pin_low == pytest.approx(0.45)

    # without the reference: 0.8 vdd passes 1.32 V first at 1.675 V, and counts up to 1.5 V only
    for name in ("dc_m40_no_iref", "dc_125_no_iref"):
        assert found[name].worst.volts == pytest.approx(2.4)
        assert found[name].worst.at == pytest.approx(3.0)
        assert found[name].first_over == pytest.approx(1.675)
        assert found[name].applied.volts == pytest.approx(1.2)
        assert found[name].applied.at == pytest.approx(1.5)
        assert found[name].pin_low is None


def test_sweep_worst_in_both_orders(tmp_path):
    case(tmp_path)
    sweeps(tmp_path, cold=lambda vdd: 0.55 * vdd, hot=lambda vdd: 0.5 * vdd)
    result = power_up.measure(tmp_path)
    found = {sweep.sweep.name: sweep for sweep in result.sweeps}
    assert result.worst.volts == pytest.approx(1.65)
    assert result.worst.at == pytest.approx(3.0)
    assert found["dc_m40_iref"].first_over == pytest.approx(2.425)
    assert found["dc_125_iref"].first_over == pytest.approx(2.65)

    sweeps(tmp_path, cold=lambda vdd: 0.5 * vdd, hot=lambda vdd: 0.52 * vdd)
    result = power_up.measure(tmp_path)
    found = {sweep.sweep.name: sweep for sweep in result.sweeps}
    assert result.worst.volts == pytest.approx(1.56)
    assert found["dc_m40_iref"].worst.volts == pytest.approx(1.5)
    assert found["dc_125_iref"].worst.volts == pytest.approx(1.56)
    assert found["dc_125_iref"].first_over == pytest.approx(2.55)


def test_sweep_worst_device_in_both_orders(tmp_path):
    case(tmp_path)
    write_sweep(tmp_path, "dc_m40_iref", lambda vdd: 0.4 * vdd, pin=lambda vdd: 0.3 * vdd,
                stress_b=lambda vdd: 0.45 * vdd)
    found = {sweep.sweep.name: sweep for sweep in power_up.measure(tmp_path).sweeps}
    assert found["dc_m40_iref"].worst.device == "xrx.xb.xm2"
    assert found["dc_m40_iref"].worst.pair == ("g", "d")
    assert found["dc_m40_iref"].worst.volts == pytest.approx(1.35)

    write_sweep(tmp_path, "dc_m40_iref", lambda vdd: 0.45 * vdd, pin=lambda vdd: 0.3 * vdd,
                stress_b=lambda vdd: 0.4 * vdd)
    found = {sweep.sweep.name: sweep for sweep in power_up.measure(tmp_path).sweeps}
    assert found["dc_m40_iref"].worst.device == "xrx.xa.xm1"
    assert found["dc_m40_iref"].worst.pair == ("d", "s")
    assert found["dc_m40_iref"].worst.volts == pytest.approx(1.35)


def test_sweep_without_reference_counts_until_compliance(tmp_path):
    case(tmp_path)

    # the pin reaches 0.3 V at 2 V at 125 C only, so that sweep without the reference counts up to 2 V
    sweeps(tmp_path, hot_pin=lambda vdd: 0.3 * (vdd - 1.0))
    result = power_up.measure(tmp_path)
    found = {sweep.sweep.name: sweep for sweep in result.sweeps}
    assert found["dc_125_no_iref"].applied.volts == pytest.approx(1.6)
    assert found["dc_125_no_iref"].applied.at == pytest.approx(2.0)
    assert found["dc_m40_no_iref"].applied.volts == pytest.approx(1.2)
    assert found["dc_125_iref"].pin_low == pytest.approx(0.15)
    assert result.worst.volts == pytest.approx(1.6)

    # a pin that never reaches it lets the whole sweep count
    sweeps(tmp_path, hot_pin=lambda vdd: np.full_like(vdd, 0.2))
    result = power_up.measure(tmp_path)
    assert result.worst.volts == pytest.approx(2.4)


def test_compliance_from():
    vdd = np.array([1.0, 1.1, 1.2, 1.3])
    assert power_up.compliance_from(vdd, np.array([0.4, 0.5, 0.6, 0.7])) == pytest.approx(1.0)
    assert power_up.compliance_from(vdd, np.array([0.1, 0.4, 0.2, 0.5])) == pytest.approx(1.3)
    assert power_up.compliance_from(vdd, np.array([0.4, 0.5, 0.6, 0.2])) is None
    assert power_up.compliance_from(vdd, np.array([0.3, 0.3, 0.3, 0.3])) == pytest.approx(1.0)


def test_missing_sweep_fails(tmp_path):
    for sweep in power_up.SWEEPS:
        case(tmp_path)
        (tmp_path / sweep.raw).unlink()
        with pytest.raises(PowerUpError, match=f"{sweep.raw} is missing"):
            power_up.measure(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    case(tmp_path)
    raw = tmp_path / "power_up_dc_125_no_iref.raw"
    content = raw.read_bytes()
    raw.write_bytes(content[:-8])
    with pytest.raises(PowerUpError, match="data bytes"):
        power_up.measure(tmp_path)
    raw.write_bytes(content.replace(b"v(v-sweep)", b"time      "))
    with pytest.raises(PowerUpError, match="runs over time where v\\(v-sweep\\) was expected"):
        power_up.measure(tmp_path)

    # a sweep that stops short of the corner's vdd, starts above 1 V, steps coarsely or moves another source
    write_sweep(tmp_path, "dc_125_no_iref", lambda vdd: 0.8 * vdd, vdd=SWEEP_VDD[:60])
    with pytest.raises(PowerUpError, match="not from 1 V to 3.000 V"):
        power_up.measure(tmp_path)
    write_sweep(tmp_path, "dc_125_no_iref", lambda vdd: 0.8 * vdd, vdd=SWEEP_VDD[4:])
    with pytest.raises(PowerUpError, match="not from 1 V"):
        power_up.measure(tmp_path)
    write_sweep(tmp_path, "dc_125_no_iref", lambda vdd: 0.8 * vdd, vdd=SWEEP_VDD[::2])
    with pytest.raises(PowerUpError, match="steps of vdd over 25 mV"):
        power_up.measure(tmp_path)
    write_sweep(tmp_path, "dc_125_no_iref", lambda vdd: 0.8 * vdd)
    sweep = tmp_path / "power_up_dc_125_no_iref.raw"
    sweep.write_bytes(sweep.read_bytes().replace(b"\tv(vdd)\t", b"\tv(vxx)\t"))
    with pytest.raises(PowerUpError, match="does not move vdd"):
        power_up.measure(tmp_path)


def test_sweep_without_pin_fails(tmp_path):
    case(tmp_path)
    write_sweep(tmp_path, "dc_m40_iref", lambda vdd: 0.4 * vdd)
    with pytest.raises(PowerUpError, match="no voltage saved for iref"):
        power_up.measure(tmp_path)


def test_sweep_missing_node_fails(tmp_path):
    case(tmp_path)
    write_raw(tmp_path / "power_up_dc_m40_no_iref.raw", SWEEP_VDD, {"vdd": SWEEP_VDD, "xrx.da": SWEEP_VDD},
              scale="v(v-sweep)")
    with pytest.raises(PowerUpError, match="no voltage saved for node xrx.ga"):
        power_up.measure(tmp_path)


def test_transient_log_stops_at_the_sweeps():
    log = "transient line\npower_up: DC sweeps of vdd follow\nInstance: q.x Model: x |Vce|=2 has exceeded Vce_max=1.6\n"
    assert power_up.transient_log(log) == "transient line"
    with pytest.raises(PowerUpError, match="0 lines"):
        power_up.transient_log("transient line\n")
    with pytest.raises(PowerUpError, match="2 lines"):
        power_up.transient_log(log + "power_up: DC sweeps of vdd follow\n")
