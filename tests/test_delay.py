import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay  # noqa: E402

# level 1 stand-ins for the kit's devices, wrapped like the kit so the vectors are named as in a real run
KIT = """.model nchannel nmos level=1 vto=0.5 kp=1e-3
.model pchannel pmos level=1 vto=-0.5 kp=1e-3
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_g5v0d10v5 d g s b nchannel w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_g5v0d10v5 d g s b pchannel w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b body l=1
rbody a b {l*1e3}
.ends
"""

# flat, as Magic writes it: fingers apart, drain and source in either order, and a decoy on pull_down
FLAT = """* kanuka_active_diode, extracted
.subckt kanuka_active_diode gate pull_up pull_down vdd vss
X0 gate pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.7 pd=10.34 as=1.7 ps=10.34 w=1000 l=1
X1 vss pull_down gate vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.7 pd=10.34 as=1.7 ps=10.34 w=1000 l=1
X2 vdd pull_up gate vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.7 pd=10.34 as=1.7 ps=10.34
+ w=2000 l=1
X3 lock pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1
X4 lock net_7 vss sky130_fd_pr__res_high_po_0p35 l=50
.ends
"""

HIERARCHY = """.subckt kanuka_output_stage pull_up pull_down vdd vss gate
xmoutn gate pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6
xmoutp gate pull_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30
.ends
.subckt kanuka_gate_driver in vdd vss gate pull_up pull_down
xmpdlockp pd1 pull_down pdz vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
xmpdn pull_up pd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5
xmpass gate in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
.subckt kanuka_active_diode sense vdd vss gate
xdriver decision vdd vss gate pull_up pull_down kanuka_gate_driver
xoutput pull_up pull_down vdd vss gate kanuka_output_stage
.ends
"""

NFET = "msky130_fd_pr__nfet_g5v0d10v5[id]"
PFET = "msky130_fd_pr__pfet_g5v0d10v5[id]"


def test_output_devices_of_the_schematic():
    assert delay.output_devices(HIERARCHY) == {"pull_up": [f"@m.xdut.xoutput.xmoutp.{PFET}"],
                                              "pull_down": [f"@m.xdut.xoutput.xmoutn.{NFET}"]}


def test_output_devices_of_the_extraction_take_every_finger():
    assert delay.output_devices(FLAT) == {"pull_up": [f"@m.xdut.x2.{PFET}"],
                                         "pull_down": [f"@m.xdut.x0.{NFET}", f"@m.xdut.x1.{NFET}"]}


def test_nets_inside_a_block_are_not_top_level_nets():
    local = HIERARCHY.replace("xoutput pull_up pull_down", "xoutput pull_up inner")
    with pytest.raises(delay.DelayBenchError, match="on pull_down"):
        delay.output_devices(local)


@pytest.mark.parametrize("netlist, message", [
    (FLAT.replace("X0 gate pull_down", "X0 gate other").replace("X1 vss pull_down", "X1 vss other"), "on pull_down"),
    (FLAT.replace("X2 vdd pull_up", "X2 vss pull_up"), "on pull_up"),
    (FLAT.replace("kanuka_active_diode", "kanuka_other"), "no subcircuit kanuka_active_diode"),
    (FLAT.replace(".ends", ""), "has no .ends"),
    ("+ w=2\n" + FLAT, "nothing to continue"),
    (FLAT.replace("X0 gate pull_down vss vss", "X0 gate pull_down vss"), "3 terminals"),
    (HIERARCHY.replace("xoutput pull_up pull_down vdd vss gate", "xoutput pull_up pull_down vdd gate"), "4 nodes"),
    ("", "no subcircuit"),
])
def test_missing_or_garbled_netlist_fails(netlist, message):
    with pytest.raises(delay.DelayBenchError, match=message):
        delay.output_devices(netlist)


def test_deck_needs_both_markers():
    devices = delay.output_devices(FLAT)
    with pytest.raises(delay.DelayBenchError, match="crowbar_measures"):
        delay.deck("title\nsave {crowbar_vectors}\n.end\n", "/h", "/n", {"turnoff_fall": 1e6, "turnon_rise": 1e7}, devices)


def run_crowbar(tmp_path, netlist):
    """A known crowbar: the gate node sits between 1 kohm to each rail, so a device that is on carries 1 mA. The
    pull-up is on for 20 ns of the turn-on window and 5 ns of the turn-off window, the pull-down for 10 ns and 30 ns,
    and the decoy on pull_down would carry 10 mA."""
    vectors, lines = delay.crowbar(delay.output_devices(netlist))
    deck = f"""crowbar known answer
{KIT}{netlist}
vsupply vdd 0 1
rup vdd gate 1k
rdown gate 0 1k
rlock vdd lock 100
vup pull_up 0 pwl(0 1 10n 1 10.01n 0 30n 0 30.01n 1 150n 1 150.01n 0 155n 0 155.01n 1)
vdown pull_down 0 pwl(0 0 50n 0 50.01n 1 60n 1 60.01n 0 120n 0 120.01n 1 150n 1 150.01n 0)
xdut gate pull_up pull_down vdd 0 kanuka_active_diode
.csparam tfast=0 tmid=100n tend=200n
.control
save {vectors}
tran 0.01n 200n
{lines}
.endc
.end
"""
    path = tmp_path / "crowbar.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    return dict(delay.figures(done.stdout))


def test_crowbar_known_answer(tmp_path):
    printed = run_crowbar(tmp_path, FLAT)
    assert printed["crowbar_on_pc"] == pytest.approx(20, rel=0.02)
    assert printed["crowbar_off_pc"] == pytest.approx(30, rel=0.02)


def test_crowbar_known_answer_of_the_schematic(tmp_path):
    schematic = HIERARCHY.replace("w=60 l=0.5 nf=6", "w=2000 l=1").replace("w=300 l=0.5 nf=30", "w=2000 l=1")
    schematic = schematic.replace(".subckt kanuka_active_diode sense vdd vss gate", ".subckt kanuka_active_diode gate pull_up pull_down vdd vss")
    schematic = schematic.replace("xdriver decision vdd vss gate pull_up pull_down kanuka_gate_driver\n", "")
    printed = run_crowbar(tmp_path, schematic)
    assert printed["crowbar_on_pc"] == pytest.approx(20, rel=0.02)
    assert printed["crowbar_off_pc"] == pytest.approx(30, rel=0.02)
