import math
import re
import shutil
import subprocess

import pytest

from kakrx import junction
from kakrx.junction import JunctionError

CELLS = """\
* two cells
.subckt pair a b vdd vddl vss
xq1 a b e vss npn13G2 Nx=1 selft=0
xq2 b a e vss npn13G2 Nx=4 selft=0 dtemp=6.5
xm1 e vbn vss vss sg13_lv_nmos w=2u l=0.5u
.ends pair
.subckt bias iref vbn vdd vddl vss
xqref iref iref ref vss npn13G2v Nx=3 selft=0
.ends bias
"""

SLICE = """\
.subckt rx_slice a b iref
+ vdd vddl vss
xbias iref vbn vdd vddl vss bias
xone a b vdd vddl vss
+ pair
xtwo b a vdd vddl vss pair
.ends rx_slice
"""


def placed():
    return junction.placed_devices(junction.slice_instances(SLICE), junction.cell_devices(CELLS))


def printout(values, before="", after=""):
    body = "\n".join(f"{name} = {value}" for name, value in values.items())
    return f"Circuit: case\n{before}junction-begin\n{body}\njunction-end\n{after}ngspice-45 done\n"


def known_values():
    """xone.xq1 at 1 mW (11.35 K), xone.xq2 at 1 mW (3.26 K), xtwo.xq1 at 0.25 mW, xtwo.xq2 idle, reference 0.2 mW."""
    values = {"vdd": 2.5, "xrx.xone.e": 0.9, "q.xrx.xone.xq1.qnpn13g2#collci": 2.3}
    for path, power in (("xrx.xone.xq1", 1e-3), ("xrx.xone.xq2", 1e-3), ("xrx.xtwo.xq1", 0.25e-3),
                        ("xrx.xtwo.xq2", 0.0), ("xrx.xbias.xqref", 0.2e-3)):
        device = next(device for device in placed() if device.path == path)
        values[device.thermal_node] = power * device.device.rth
        values[device.power_vector] = power
    return values


# corner header

def test_slow_header_follows_the_locked_corner():
    lines, corner = junction.corner_header("slow", junction.CORNERS.read_text())
    text = "\n".join(lines)
    for expected in ("cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs", "cornerMOSlv.lib mos_ss", "cornerDIO.lib dio_ss",
                     ".temp 125", ".param vdd=2.375", ".param vddl=1.14"):
        assert expected in text
    assert corner["vdd"] == 2.375


def test_typical_header_takes_typical_sections():
    text = "\n".join(junction.corner_header("tt", junction.CORNERS.read_text())[0])
    assert "hbt_typ" in text and "res_typ" in text and ".temp 27" in text


def test_unknown_corner_fails():
    with pytest.raises(JunctionError, match="nokit"):
        junction.corner_header("nokit", junction.CORNERS.read_text())


# cells and slice

def test_emitter_length_with_suffix():
    devices = junction.cell_devices(CELLS.replace("xq1 a b e vss npn13G2 Nx=1 selft=0",
                                                  "xq1 a b e vss npn13G2V Nx=1 le=1.5u selft=0"))
    assert devices["pair"][0].model == "npn13g2v"
    assert devices["pair"][0].le == pytest.approx(1.5e-6)


def test_cells_known_answer():
    devices = junction.cell_devices(CELLS)
    assert [(device.name, device.model, device.nx, device.dtemp) for device in devices["pair"]] == [
        ("xq1", "npn13g2", 1.0, 0.0), ("xq2", "npn13g2", 4.0, 6.5)]
    assert devices["pair"][0].rth == pytest.approx(11354, rel=1e-3)
    assert devices["pair"][1].rth == pytest.approx(3260, rel=1e-6)
    assert devices["bias"][0].rth == pytest.approx(1.55e3 * (4 / 3) ** 0.88, rel=1e-6)


@pytest.mark.parametrize("line", [
    "xq3 a b e vss npn13G2 Nx={2*n} selft=0",
    "xq3 a b e vss npn13G2 Nx=1 selft=0 area=2",
    "xq3 a b e vss npn13G2V Nx=1 le=1.5x selft=0",
    "xq3 a b e vss npn13G2l Nx=1 selft=0",
    "xq3 a b vss npn13G2 Nx=1",
    "xq3 a b e vss npn13G2 Nx=1 selft=0\n+ dtemp=3",
])
def test_hbt_line_not_understood_fails(line):
    with pytest.raises(JunctionError):
        junction.cell_devices(CELLS.replace("xq1 a b e vss npn13G2 Nx=1 selft=0", line))


def test_heated_sets_selft_and_takes_dtemp_off():
    text = junction.heated(CELLS, 1)
    assert "selft=0" not in text and "dtemp" not in text
    assert len(re.findall(r"selft=1", text)) == 3
    assert "sg13_lv_nmos w=2u l=0.5u\n" in text


def test_heated_writes_the_given_dtemp():
    text = junction.heated(CELLS, 0, {("pair", "xq1"): 3.0})
    assert "xq1 a b e vss npn13G2 Nx=1 selft=0 dtemp=3\n" in text
    assert "xq2 b a e vss npn13G2 Nx=4 selft=0\n" in text


def test_slice_known_answer():
    assert junction.slice_instances(SLICE) == [("xbias", "bias"), ("xone", "pair"), ("xtwo", "pair")]
    assert [device.path for device in placed()] == ["xrx.xbias.xqref", "xrx.xone.xq1", "xrx.xone.xq2",
                                                    "xrx.xtwo.xq1", "xrx.xtwo.xq2"]
    assert placed()[1].power_vector == "@q.xrx.xone.xq1.qnpn13g2[p]"
    assert placed()[0].power_vector == "@q.xrx.xbias.xqref.qnpn13g2v[p]"


def test_slice_with_an_unknown_cell_fails():
    with pytest.raises(JunctionError, match="latch"):
        junction.placed_devices(junction.slice_instances(SLICE.replace("pair\n", "latch\n", 1)),
                                junction.cell_devices(CELLS))


def test_project_cells_are_all_read():
    text = "".join((junction.CELLS / f"{cell}.spice").read_text() + "\n"
                   for cell in junction.library_cells(junction.CONFIGURATION.read_text()))
    devices = junction.cell_devices(text)
    count = sum(len(found) for found in devices.values())
    assert count == len(re.findall(r"(?im)^x\S*\s.*\bnpn13G2v?\b", text))
    lines = [line for line in junction.heated(text, 1).splitlines() if re.search(r"(?i)\bnpn13G2v? ", line)
             and not line.startswith("*")]
    assert len(lines) == count
    assert all(line.endswith(" selft=1") and "dtemp" not in line for line in lines)
    junction.placed_devices(junction.slice_instances(junction.SLICE.read_text()), devices)


# printout and rises

def test_rises_known_answer():
    rises = junction.device_rises(junction.read_printout(printout(known_values())), placed())
    assert rises["xrx.xone.xq1"].kelvin == pytest.approx(11.354, abs=0.01)
    assert rises["xrx.xone.xq2"].kelvin == pytest.approx(3.26, abs=0.01)
    assert rises["xrx.xtwo.xq1"].power == pytest.approx(0.25e-3)


def test_rise_against_a_wrong_dissipation_fails():
    values = known_values()
    values["@q.xrx.xone.xq1.qnpn13g2[p]"] = 0.5e-3
    with pytest.raises(JunctionError, match="xone.xq1"):
        junction.device_rises(junction.read_printout(printout(values)), placed())


def test_missing_thermal_node_fails():
    values = known_values()
    del values["xrx.xtwo.xq2.t"]
    with pytest.raises(JunctionError, match="xtwo.xq2.t"):
        junction.device_rises(junction.read_printout(printout(values)), placed())


@pytest.mark.parametrize("text", [
    printout({"vdd": 2.5}).replace("vdd = 2.5", "vdd = nan"),
    printout({"vdd": 2.5}).replace("vdd = 2.5", "vdd = 2.5.1"),
    printout({"vdd": 2.5}).replace("vdd = 2.5", "vdd 2.5"),
    printout({"vdd": 2.5}) .replace("vdd = 2.5", "vdd = 2.5\nvdd = 2.5"),
    printout({"vdd": 2.5}).replace("junction-end\n", ""),
    printout({"vdd": 2.5}, before="Error: no such vector @q.x[p]\n"),
    printout({"vdd": 2.5}, before="doAnalyses: iteration limit reached\n"),
    printout({}),
    "",
])
def test_garbled_or_failed_printout_fails(text):
    with pytest.raises(JunctionError):
        junction.read_printout(text)


def test_hottest_use_in_both_orders():
    rises = junction.device_rises(junction.read_printout(printout(known_values())), placed())
    swapped = {path.replace("xone", "xtmp").replace("xtwo", "xone").replace("xtmp", "xtwo"): rise
               for path, rise in rises.items()}
    for by_state in ({"a": rises}, {"a": swapped}, {"a": rises, "b": swapped}):
        table = junction.hottest_by_cell(placed(), by_state)
        assert table[("pair", "xq1")].kelvin == pytest.approx(11.354, abs=0.01)
        assert table[("pair", "xq1")].coolest == pytest.approx(2.84, abs=0.01)
    table = junction.hottest_by_cell(placed(), {"a": rises})
    assert table[("pair", "xq1")].where == "xone, a"
    assert junction.hottest_by_cell(placed(), {"a": swapped})[("pair", "xq1")].where == "xtwo, a"


@pytest.mark.parametrize("kelvin, expected", [
    (2.85, 3.0), (2.0, None), (2.1, 2.0), (2.74, 2.5), (2.76, 3.0), (11.0, 11.0), (0.0, None), (6.24, 6.0)])
def test_dtemp_known_answers(kelvin, expected):
    assert junction.dtemp(kelvin) == expected


def test_dtemp_of_no_number_fails():
    with pytest.raises(JunctionError):
        junction.dtemp(math.nan)


def test_cell_lines_that_differ_are_listed():
    rises = junction.device_rises(junction.read_printout(printout(known_values())), placed())
    table = junction.hottest_by_cell(placed(), {"a": rises})
    devices = junction.cell_devices(CELLS)
    assert junction.differing(table, devices) == [
        "pair xq1: dtemp 0 in the cell, 11.5 from the rises",
        "pair xq2: dtemp 6.5 in the cell, 3.5 from the rises"]


def test_largest_node_difference_either_sign():
    assert junction.largest_difference({"a": 1.0, "b": 2.0}, {"a": 1.01, "b": 1.995}) == ("a", pytest.approx(-0.01), [])
    assert junction.largest_difference({"a": 1.01, "b": 1.98}, {"a": 1.0, "b": 2.0}) == ("b", pytest.approx(-0.02), [])
    with pytest.raises(JunctionError):
        junction.largest_difference({"a": 1.0}, {"b": 1.0})


def test_block_in_another_state_is_left_out():
    first = {"xrx.xdiv.qp": 2.3, "xrx.xdiv.qn": 2.0, "xrx.xctle.e": 1.20, "xrx.cp": 2.2}
    second = {"xrx.xdiv.qp": 2.0, "xrx.xdiv.qn": 2.29, "xrx.xctle.e": 1.21, "xrx.cp": 2.195}
    assert junction.largest_difference(first, second) == ("xrx.xctle.e", pytest.approx(-0.01), ["xrx.xdiv"])
    assert junction.largest_difference(second, first) == ("xrx.xctle.e", pytest.approx(0.01), ["xrx.xdiv"])
    with pytest.raises(JunctionError):
        junction.largest_difference({"xrx.xdiv.qp": 2.3}, {"xrx.xdiv.qp": 2.0})


def test_node_voltages_leave_out_device_values():
    assert junction.node_voltages(known_values()) == {"vdd": 2.5, "xrx.xone.e": 0.9}


# the kit's own thermal node, one operating point

KIT_CELLS = """\
.subckt pair c b vdd vddl vss
xq1 c b e1 vss npn13G2 Nx=1 selft=0
xq4 c b e4 vss npn13G2 Nx=4 selft=0
ie1 e1 vss 1m
ie4 e4 vss 1m
.ends pair
.subckt bias iref vbn vdd vddl vss
xqref iref iref vss vss npn13G2v Nx=3 selft=0
.ends bias
.subckt rx_slice c b iref vdd vddl vss
xone c b vdd vddl vss pair
xbias iref vbn vdd vddl vss bias
.ends rx_slice
"""


def test_kit_thermal_node_matches_dissipation(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    header, _ = junction.corner_header("slow", junction.CORNERS.read_text())
    shutil.copy(junction.SPICEINIT, tmp_path / ".spiceinit")
    devices = junction.placed_devices(junction.slice_instances(KIT_CELLS), junction.cell_devices(KIT_CELLS))
    deck = "\n".join([
        "* one cell use with known emitter currents", *header, junction.heated(KIT_CELLS, 1),
        "xrx c b iref vdd vddl 0 rx_slice", "vvdd vdd 0 2.5", "vvddl vddl 0 1.2", "vc c 0 2.0", "vb b 0 0.9",
        "iiref vdd iref 0.2m",
        ".control", "set num_threads=1", "op", "echo junction-begin", "print all",
        *[f"print {device.power_vector}" for device in devices], "echo junction-end", "quit", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**junction.os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(junction.PDK_ROOT)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = junction.read_printout(done.stdout + done.stderr)
    rises = junction.device_rises(values, devices)

    # 1 mA at about 1.9 V of Vce: 21 K on Nx=1, 6 K on Nx=4
    for name, rth in (("xq1", 11354), ("xq4", 3260)):
        power = 1e-3 * (2.0 - values[f"xrx.xone.e{name[-1]}"])
        assert rises[f"xrx.xone.{name}"].power == pytest.approx(power, rel=0.02)
        assert rises[f"xrx.xone.{name}"].kelvin == pytest.approx(power * rth, rel=0.02)
    assert rises["xrx.xone.xq1"].kelvin == pytest.approx(21, abs=1.5)
    assert rises["xrx.xbias.xqref"].kelvin == pytest.approx(0.2e-3 * values["iref"] * 1.55e3 * (4 / 3) ** 0.88, rel=0.05)


PAIR = """\
.subckt latch a b t vdd vddl vss
xqa a b t vss npn13G2 Nx=1 selft=0
xqb b a t vss npn13G2 Nx=1 selft=0
xqc a b t2 vss npn13G2 Nx=1 selft=0
.ends latch
"""


@pytest.mark.parametrize("rises", [(3.1, 1.0, 2.6), (1.0, 3.1, 2.6)])
def test_devices_on_one_emitter_share_the_largest_rise(rises):
    devices = junction.cell_devices(PAIR)
    table = {}
    for name, kelvin in zip(("xqa", "xqb", "xqc"), rises):
        table[("latch", name)] = junction.Hottest("latch", name)
        table[("latch", name)].take(kelvin, "xone", "operation")
    assert junction.proposed_dtemps(table, devices) == {("latch", "xqa"): 3.0, ("latch", "xqb"): 3.0,
                                                        ("latch", "xqc"): 2.5}
