import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycles  # noqa: E402
import drives  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 4.7e-6
CAPACITANCE = 220e-9
LOAD_CURRENT = 10e-3
# the window opens once the rail drifts less than 1 mV a cycle, in the first few cycles of a precharged
# run, and lasts ten cycles; a window that does not fit in the run makes the measure fail
STOP_US = 20

DECK = """efficiency at {corner}, {supply} V
.include {header}
.include {netlist}
.include {root}/cells/kanuka_rectifier.spice
.include {root}/tests/cases/pickup.spice

* pickup from its steady state, probed ahead of the rectifier and the drain pnps
xpickup pick1 ac2 pickup amplitude={amplitude} ramp=1n peak={peak} phase=1.570796327
vprobe pick1 ac1 0
{dut}
xload vout 0 output_load point={supply} current={current}

* bench reference through its source impedance
vreference reference 0 {{vref}}
rreference reference vref 10k

.ic v(vout)={supply}
.control
save time v(ac1) v(ac2) v(vout) i(vprobe) {probes} v(xpickup.n0) v(xpickup.n1) i(l.xpickup.l2) {drains}
tran 0.5n {stop}u 0 1n
set wr_singlescale
set wr_vecnames
wrdata {data} v(ac1) v(ac2) v(vout) i(vprobe) {probes} v(xpickup.n0) v(xpickup.n1) i(l.xpickup.l2) {drains}
.endc
"""

FINGERS = "abcde"
TRANSISTORS = "xdut ac1 ac2 vout 0 vref kanuka_rectifier\nxpnp ac1 ac2 vout 0 drain_pnp"
PICKUP = ["v(ac1)", "v(ac2)", "v(vout)", "i(vprobe)", "v(xpickup.n0)", "v(xpickup.n1)", "i(l.xpickup.l2)"]
PROBES = ["v(xdut.gate1)", "v(xdut.gate2)", "v(xdut.ready)"]


def drain_vector(side, finger):
    return f"@m.xdut.xbridge.xmp{side}{finger}.msky130_fd_pr__pfet_g5v0d10v5[id]"


def deck(corner, supply, amplitude, header, netlist, data, stop=STOP_US, dut=TRANSISTORS, probes=None, drains=None,
         current=LOAD_CURRENT):
    """The efficiency deck; a model passes its own instance, its gate and ready vectors and its drain currents."""
    if drains is None:
        drains = [drain_vector(side, finger) for side in "12" for finger in FINGERS]
    return DECK.format(corner=corner, supply=supply, header=header, netlist=netlist, root=ROOT, amplitude=amplitude,
                       peak=supply + 0.1, current=current, stop=stop, dut=dut, probes=" ".join(probes or PROBES),
                       drains=" ".join(drains), data=data)


def pickup_table(raw):
    """The columns that every rectifier run shares: ac nodes, rail, pickup and coil."""
    return {
        "time": raw["time"], "ac1": raw["v(ac1)"], "ac2": raw["v(ac2)"], "vout": raw["v(vout)"],
        "input_current": raw["i(vprobe)"], "coil_voltage": raw["v(xpickup.n0)"] - raw["v(xpickup.n1)"],
        "inductance": INDUCTANCE, "coil_current": raw["i(l.xpickup.l2)"],
    }


def measure(data, supply):
    names = PICKUP + PROBES + [drain_vector(side, finger) for side in "12" for finger in FINGERS]
    raw = cycles.read_table(data, names)
    table = pickup_table(raw)
    table.update(gate1=raw["v(xdut.gate1)"], gate2=raw["v(xdut.gate2)"], ready=raw["v(xdut.ready)"])
    for side in "12":
        magnitude = sum(raw[drain_vector(side, finger)] for finger in FINGERS)
        table["drain" + side] = cycles.oriented(magnitude, table["ac" + side], table["vout"])
    return cycles.efficiency(table, supply / LOAD_CURRENT, CAPACITANCE, supply)


def main():
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        amplitude = drives.drive(ROOT / "tests/cases/drives.spice", corner, supply)
    except drives.DriveError as error:
        sys.exit(f"no drive: {error}")
    path = folder / "efficiency.sp"
    data = folder / "efficiency.txt"
    path.write_text(deck(corner, supply, amplitude, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], data))
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "efficiency.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.exists():
        sys.exit(f"ngspice failed on {path} (exit {done.returncode}); see efficiency.log")
    try:
        figures = measure(data, supply)
    except cycles.MeasureError as error:
        sys.exit(f"no value: {error}")
    print(f"drive_v = {amplitude:.6g}")
    for name, value in figures.items():
        print(f"{name} = {cycles.check_number(name, value):.6g}")


if __name__ == "__main__":
    main()
