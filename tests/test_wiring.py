import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wiring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

MAGIC_NETLIST = """* NGSPICE file created from flat.ext - technology: sky130A

.subckt flat
X0 a_10_20# sense vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
X1 gate a_10_20# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 a_30_40# vout ibias vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 other ready hold vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 gate vss 2.5f
C1 a_10_20# sense 0.5f
C2 vdd vss 0.52472p $ **FLOATING
C3 a_30_40# vss 0
.ends
"""


def test_each_corner_takes_the_style_of_its_cap_setting():
    assert wiring.style("tt") == "ngspice()"
    assert wiring.style("ss_cold") == "ngspice(hrhc)"
    assert wiring.style("ss_hot") == "ngspice(hrhc)"
    assert wiring.style("ff_hot") == "ngspice(lrlc)"
    with pytest.raises(wiring.WiringError, match="no wiring style"):
        wiring.style("sf_27")


def test_subcircuit_takes_the_schematic_port_order():
    text = wiring.subcircuit(MAGIC_NETLIST)
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt kanuka_active_diode sense other vout vdd vss ibias ready hold gate"
    assert lines[-1] == ".ends kanuka_active_diode"
    assert "X0 a_10_20# sense vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5" in lines
    assert "C2 vdd vss 0.52472p" in lines
    assert len(lines) == 10


def test_subcircuit_refuses_a_port_with_no_net():
    with pytest.raises(wiring.WiringError, match="no net labelled hold"):
        wiring.subcircuit(MAGIC_NETLIST.replace(" hold ", " a_50_60# "))


def test_subcircuit_refuses_a_garbled_netlist():
    with pytest.raises(wiring.WiringError, match="no whole subcircuit"):
        wiring.subcircuit(MAGIC_NETLIST.replace(".ends", ""))
    with pytest.raises(wiring.WiringError, match="no whole subcircuit"):
        wiring.subcircuit("")
    with pytest.raises(wiring.WiringError, match="no device"):
        wiring.subcircuit(".subckt flat\nC0 gate vss 1f\n.ends\n")


def test_numbers_keep_their_scale():
    assert wiring.value("2.5f") == pytest.approx(2.5e-15)
    assert wiring.value("0.52472p") == pytest.approx(5.2472e-13)
    assert wiring.value("1.3538e-16") == pytest.approx(1.3538e-16)
    assert wiring.value("3meg") == pytest.approx(3e6)
    assert wiring.value("0") == 0
    with pytest.raises(wiring.WiringError):
        wiring.value("fast")


def test_wiring_capacitance_adds_every_capacitor():
    assert wiring.wiring_capacitance(MAGIC_NETLIST) == pytest.approx(2.5e-15 + 0.5e-15 + 0.52472e-12)
    with pytest.raises(wiring.WiringError):
        wiring.wiring_capacitance(".subckt flat\nC0 gate vss\n.ends\n")


SIGNOFF_NETLIST = MAGIC_NETLIST.replace("a_10_20#", "xdriver_pg").replace("a_30_40#", "xcomparator_tail").replace(
    ".subckt flat", ".subckt kanuka_active_diode sense other vout vdd vss ibias ready hold gate")


def test_nets_take_signoff_names_device_by_device():
    names = wiring.signoff_names(MAGIC_NETLIST, SIGNOFF_NETLIST)
    assert names["a_10_20#"] == "xdriver_pg"
    assert names["a_30_40#"] == "xcomparator_tail"
    assert names["gate"] == "gate"
    text = wiring.renamed(wiring.subcircuit(MAGIC_NETLIST), names)
    assert "X0 xdriver_pg sense vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5" in text
    assert "C1 xdriver_pg sense 0.5f" in text
    assert "C3 xcomparator_tail vss 0" in text
    assert "#" not in text


def test_another_layout_is_refused():
    with pytest.raises(wiring.WiringError, match="device 1 is"):
        wiring.signoff_names(MAGIC_NETLIST, SIGNOFF_NETLIST.replace("w=2 l=0.5", "w=2 l=1"))
    fewer = "\n".join(line for line in SIGNOFF_NETLIST.split("\n") if not line.startswith("X3"))
    with pytest.raises(wiring.WiringError, match="4 devices and signoff's 3"):
        wiring.signoff_names(MAGIC_NETLIST, fewer)
    with pytest.raises(wiring.WiringError, match="no device"):
        wiring.signoff_names(MAGIC_NETLIST, "* empty\n")


def test_nets_that_signoff_names_otherwise_are_refused():
    with pytest.raises(wiring.WiringError, match="both"):
        wiring.signoff_names(MAGIC_NETLIST, SIGNOFF_NETLIST.replace("X1 gate xdriver_pg", "X1 gate xdriver_ng"))
    with pytest.raises(wiring.WiringError, match="two nets"):
        wiring.signoff_names(MAGIC_NETLIST, SIGNOFF_NETLIST.replace("xcomparator_tail", "xdriver_pg"))
    with pytest.raises(wiring.WiringError, match="port hold"):
        wiring.signoff_names(MAGIC_NETLIST, SIGNOFF_NETLIST.replace(" ready hold vss", " ready xguard_hold vss"))


def test_a_missing_figure_fails():
    assert wiring.needed({"delay_ns": 14.2, "von_mv": 80.0}, ["delay_ns"], "delay") == [14.2]
    with pytest.raises(wiring.WiringError, match="printed no margin_ns"):
        wiring.needed({"early": 1.0}, ["early", "margin_ns"], "turnoff")


def layout(path, top="kanuka_active_diode"):
    """A top cell with one label and a metal pin shape, and a cell below it with a label of its own."""
    library = gdstk.Library()
    below = gdstk.Cell("below")
    below.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    below.add(gdstk.Label("inner", (0.5, 0.5), layer=68, texttype=5))
    cell = gdstk.Cell(top)
    cell.add(gdstk.Reference(below, (10, 0)))
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=69, datatype=20))
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=69, datatype=16))
    cell.add(gdstk.Label("gate", (1, 1), layer=69, texttype=5))
    library.add(cell, below)
    library.write_gds(str(path))
    return path


def test_flat_layout_keeps_only_the_top_labels_and_no_pin_shapes(tmp_path):
    flat = wiring.flat_layout(layout(tmp_path / "core.gds"), tmp_path / "flat.gds")
    cells = gdstk.read_gds(str(flat)).cells
    assert [cell.name for cell in cells] == ["flat"]
    assert not cells[0].references
    assert [label.text for label in cells[0].labels] == ["gate"]
    assert sorted((polygon.layer, polygon.datatype) for polygon in cells[0].polygons) == [(68, 20), (69, 20)]


def test_flat_layout_fails_without_the_layout_or_its_cell(tmp_path):
    with pytest.raises(wiring.WiringError, match="no layout"):
        wiring.flat_layout(tmp_path / "missing.gds", tmp_path / "flat.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(wiring.WiringError, match="can't read"):
        wiring.flat_layout(tmp_path / "garbled.gds", tmp_path / "flat.gds")
    with pytest.raises(wiring.WiringError, match="holds no cell"):
        wiring.flat_layout(layout(tmp_path / "other.gds", top="another"), tmp_path / "flat.gds")


def test_extraction_fails_without_magic(tmp_path):
    with pytest.raises(wiring.WiringError, match="not installed"):
        wiring.extract(tmp_path / "flat.gds", tmp_path, "ngspice(hrhc)", magic="magic_that_is_not_there")


def test_the_bench_fails_without_the_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "LAYOUT", tmp_path / "missing.gds")
    (tmp_path / "signoff.spice").write_text(MAGIC_NETLIST)
    with pytest.raises(wiring.WiringError, match="no layout"):
        wiring.measure("ss_cold", 3.6, tmp_path / "header.spice", tmp_path / "signoff.spice", tmp_path)


def test_high_wiring_style_adds_capacitance_to_the_drawn_core(tmp_path):
    gds = tmp_path / "core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/kanuka_active_diode.py"), str(gds)], check=True, capture_output=True)
    flat = wiring.flat_layout(gds, tmp_path / "flat.gds")
    found = {}
    for name, style in (("typical", "ngspice()"), ("high", "ngspice(hrhc)"), ("low", "ngspice(lrlc)")):
        folder = tmp_path / name
        folder.mkdir()
        text = wiring.subcircuit(wiring.extract(flat, folder, style).read_text())
        found[name] = wiring.wiring_capacitance(text)
        assert wiring.signoff_names(text, text)
    assert 1.05 < found["high"] / found["typical"] < 1.4
    assert 0.6 < found["low"] / found["typical"] < 0.95
