import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kakrx import lane, power_up, soa
from kakrx.soa import SoaError

MAKE_CASE = Path(__file__).parent / "cases" / "make_soa.sh"

LISTING = """\
     1 : soa case
  1474 : q.xrx.xa.xq1.qnpn13g2 xrx.ca xrx.ba xrx.ea xrx.xa.xq1.s1 xrx.xa.xq1.t xrx.xa.xq1:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1474 : q.xrx.xb.xq2.qnpn13g2 xrx.cb xrx.bb 0 xrx.xb.xq2.s1 xrx.xb.xq2.t xrx.xb.xq2:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1584 : q.xrx.xv.xq3.qnpn13g2v vdd xrx.bv 0 xrx.xv.xq3.s1 xrx.xv.xq3.t xrx.xv.xq3:npn13g2v_nx_vbic dtemp=    0.0e+00     m=1
   285 : n.xrx.xa.xm1.nsg13_lv_nmos xrx.ea xrx.ga 0 0 xrx.xa.xm1:sg13g2_lv_nmos_psp w=    2.0e-06     l=    5.0e-07
"""

LOG = """\
Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time: 2e-09 |Vce|=1.63 has exceeded Vce_max=1.6
Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time: 2.1e-09 |Vbe|=1.61 has exceeded Vbe_max=1.6
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def waves(high_on_a=True):
    """Device a reaches 1.7 V at 2 ns, device b 1.3 V at 3 ns (or a 0.85 V and b 1.3 V);
    a's base sits 2.4 V above its emitter at 1 ns, which is no Vce."""
    time = np.linspace(0, 10e-9, 1001)
    at = lambda instant: np.isclose(time, instant, rtol=0, atol=1e-15)
    peak_a = 1.7 if high_on_a else 0.85
    return time, {
        "xrx.ca": np.where(at(2e-9), 0.5 + peak_a, 1.5),
        "xrx.ba": np.where(at(1e-9), 2.9, 1.3),
        "xrx.ea": np.full_like(time, 0.5),
        "xrx.cb": np.where(at(3e-9), 1.3, 0.9),
        "xrx.bb": np.full_like(time, 0.8),
        "xrx.bv": np.full_like(time, 0.8),
        "vdd": np.full_like(time, 2.5),
    }


def test_devices_from_the_listing():
    devices = soa.npn_devices(LISTING)
    assert [(device.name, device.collector, device.base, device.emitter) for device in devices] == [
        ("xrx.xa.xq1", "xrx.ca", "xrx.ba", "xrx.ea"), ("xrx.xb.xq2", "xrx.cb", "xrx.bb", "0")]
    assert soa.nodes(devices) == ["xrx.ca", "xrx.cb", "xrx.ea"]


def test_worst_known_answer():
    time, voltages = waves()
    peaks = soa.vce_peaks(soa.npn_devices(LISTING), time, voltages)
    assert [peak.volts for peak in peaks] == pytest.approx([1.7, 1.3])
    worst = soa.worst_vce(soa.npn_devices(LISTING), time, voltages)
    assert (worst.device, worst.volts, worst.time) == ("xrx.xa.xq1", pytest.approx(1.7), pytest.approx(2e-9))


def test_worst_in_both_orders():
    time, voltages = waves(high_on_a=False)
    devices = soa.npn_devices(LISTING)
    for order in (devices, devices[::-1]):
        worst = soa.worst_vce(order, time, voltages)
        assert (worst.device, worst.volts, worst.time) == ("xrx.xb.xq2", pytest.approx(1.3), pytest.approx(3e-9))


def test_reverse_vce_counts_by_magnitude():
    time, voltages = waves(high_on_a=False)
    voltages["xrx.ea"] = np.where(np.isclose(time, 5e-9, rtol=0, atol=1e-15), 3.2, 0.5)
    worst = soa.worst_vce(soa.npn_devices(LISTING), time, voltages)
    assert (worst.device, worst.volts, worst.time) == ("xrx.xa.xq1", pytest.approx(1.7), pytest.approx(5e-9))


def test_cell_peaks_keep_the_worst_of_each_cell():
    peaks = [soa.Peak(1.2, "xrx.xa.xq1", 1e-9), soa.Peak(1.5, "xrx.xa.xq2", 2e-9), soa.Peak(1.4, "xrx.xb.xq1", 3e-9)]
    for order in (peaks, peaks[::-1]):
        assert [(peak.device, peak.volts) for peak in soa.cell_peaks(order)] == [("xrx.xa.xq2", 1.5),
                                                                                  ("xrx.xb.xq1", 1.4)]


def test_report_lines():
    peaks = [soa.Peak(1.2345678, "xrx.xa.xq1", 1e-9), soa.Peak(1.5, "xrx.xb.xq2", 2e-9)]
    lines = soa.report(peaks, soa.warnings(LOG))
    assert "worst_vce_v = 1.5000" in lines
    assert "soa_warnings = 2" in lines
    assert all(line.startswith("#") for line in lines[:-2])


def test_missing_node_fails():
    time, voltages = waves()
    del voltages["xrx.ea"]
    with pytest.raises(SoaError, match="no voltage saved for node xrx.ea of xrx.xa.xq1"):
        soa.vce_peaks(soa.npn_devices(LISTING), time, voltages)
    time, voltages = waves()
    voltages["xrx.cb"] = voltages["xrx.cb"][:-1]
    with pytest.raises(SoaError, match="time axis"):
        soa.vce_peaks(soa.npn_devices(LISTING), time, voltages)


def test_garbled_listing_fails():
    with pytest.raises(SoaError, match="fewer than three nodes"):
        soa.npn_devices("  1474 : q.xrx.xa.xq1.qnpn13g2 xrx.ca xrx.xa.xq1:npn13g2_nx_vbic dtemp= 0\n")
    with pytest.raises(SoaError, match="no npn13G2"):
        soa.npn_devices(LISTING.replace("npn13g2_nx_vbic", "npn13g2v_nx_vbic"))
    with pytest.raises(SoaError, match="no npn13G2"):
        soa.npn_devices("")


def test_warning_lines():
    found = soa.warnings(LOG)
    assert [(line.quantity, line.volts, line.limit, line.time) for line in found] == [
        ("Vce", 1.63, 1.6, 2e-9), ("Vbe", 1.61, 1.6, 2.1e-9)]
    assert found[0].instance == "q.xrx.xa.xq1.qnpn13g2"
    assert soa.warnings("Doing analysis at TEMP = 27.000000\n") == []


@pytest.mark.parametrize("line", [
    "Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time: 2e-09 |Vce|=1.63 has exceeded",
    "Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time: 2e-09 |Vce|=high has exceeded Vce_max=1.6",
    "Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time: 2e-09 |Vce|=1.63 has exceeded Vbe_max=1.6",
    "Instance: q.xrx.xa.xq1.qnpn13g2 Model: xrx.xa.xq1:npn13g2_nx_vbic Time:",
])
def test_garbled_warning_fails(line):
    with pytest.raises(SoaError):
        soa.warnings(LOG + line + "\n")


def test_power_up_folder_needs_its_log(tmp_path):
    subprocess.run(["bash", str(MAKE_CASE), str(tmp_path)], check=True)
    (tmp_path / "run.log").unlink()
    with pytest.raises(power_up.PowerUpError, match="run.log is missing"):
        power_up.safe_operating_area(tmp_path)


def test_ngspice_run(tmp_path):
    # One npn13G2 whose collector ramps to 2.2 V over an emitter at 0 V, capped at three warning
    # lines, beside an npn13G2V at 2 V that is left out and an npn13G2 that stays at 1 V.
    subprocess.run(["bash", str(MAKE_CASE), str(tmp_path)], check=True)
    peaks, lines = power_up.safe_operating_area(tmp_path)
    assert sorted(peak.device for peak in peaks) == ["xhigh", "xlow"]
    worst = max(peaks, key=lambda peak: peak.volts)
    assert (worst.device, worst.volts, worst.time) == ("xhigh", pytest.approx(2.2, abs=1e-3), pytest.approx(1e-9))
    assert min(peak.volts for peak in peaks) == pytest.approx(1.0, abs=1e-3)
    vce = [line for line in lines if line.quantity == "Vce"]
    assert len(vce) == 3
    assert all(line.instance == "q.xhigh.qnpn13g2" and line.volts > 1.6 for line in vce)


class Folder:
    def __init__(self, folder):
        self.folder = folder


def test_lane_devices_from_a_listing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    deck = tmp_path / "lane.sp"
    deck.write_text("\n".join([
        "* listing case", ".lib cornerHBT.lib hbt_typ", "vc c 0 2", "vb b 0 0.8",
        "xq c b e 0 npn13G2 Nx=1 selft=0", "xv c b 0 0 npn13G2V Nx=1 selft=0", "re e 0 1k",
        ".tran 10p 1n", ".control", "run", ".endc", ".end"]) + "\n")
    devices = lane.npn_devices(Folder(tmp_path), deck)
    assert [(device.name, device.collector, device.emitter) for device in devices] == [("xq", "c", "e")]
    deck.write_text(deck.read_text().replace(".control\nrun\n.endc\n", ""))
    with pytest.raises(lane.LaneError, match="no control block"):
        lane.npn_devices(Folder(tmp_path), deck)


def test_lane_figures_from_its_files(tmp_path):
    subprocess.run(["bash", str(MAKE_CASE), str(tmp_path)], check=True)
    (tmp_path / "power_up.raw").rename(tmp_path / "lane_soa.raw")
    (tmp_path / "run.log").rename(tmp_path / "lane.log")
    devices = soa.npn_devices((tmp_path / "power_up.lst").read_text())
    peaks, lines = lane.safe_operating_area(Folder(tmp_path), devices)
    assert max(peak.volts for peak in peaks) == pytest.approx(2.2, abs=1e-3)
    assert len([line for line in lines if line.quantity == "Vce"]) == 3
    (tmp_path / "lane.log").write_text("Instance: q.xhigh.qnpn13g2 Model: xhigh:npn13g2_nx_vbic Time:\n")
    with pytest.raises(lane.LaneError, match="does not parse"):
        lane.safe_operating_area(Folder(tmp_path), devices)
    (tmp_path / "lane_soa.raw").unlink()
    with pytest.raises(FileNotFoundError):
        lane.safe_operating_area(Folder(tmp_path), devices)
