import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycles  # noqa: E402
import efficiency  # noqa: E402
import model  # noqa: E402
from test_cycles import synthetic  # noqa: E402
from test_measure import write_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
THERMAL_27 = model.BOLTZMANN_V_K * 300.15


def test_figure_must_be_there_and_a_number():
    assert model.figure({"von_mv": 112.5}, "von_mv") == 112.5
    with pytest.raises(model.ExtractError, match="no figure"):
        model.figure({"voff_mv": 71.6}, "von_mv")
    with pytest.raises(model.ExtractError, match="not a number"):
        model.figure({"von_mv": math.nan}, "von_mv")


def test_on_resistance_of_a_known_channel():
    assert model.on_resistance(0.1, 0.0737) == pytest.approx(1.3569, rel=1e-4)
    with pytest.raises(model.ExtractError):
        model.on_resistance(0.1, -0.0737)


def test_threshold_takes_the_polarity_of_the_device():
    assert model.threshold(2.443, 3.4, "p") == pytest.approx(0.957)
    assert model.threshold(0.71, -0.1, "n") == pytest.approx(0.81)
    with pytest.raises(model.ExtractError):
        model.threshold(3.4, 2.443, "p")
    with pytest.raises(model.ExtractError):
        model.threshold(-0.1, 0.71, "n")


def diode_voltage(current, saturation, emission, thermal=THERMAL_27):
    return emission * thermal * math.log(current / saturation + 1)


def test_junction_of_a_known_diode():
    low = diode_voltage(1e-3, 2e-14, 1.15)
    high = diode_voltage(30e-3, 2e-14, 1.15)
    saturation, emission = model.junction(low, 1e-3, high, 30e-3, 27.0)
    assert saturation == pytest.approx(2e-14, rel=1e-6)
    assert emission == pytest.approx(1.15, rel=1e-6)


def test_junction_knows_its_temperature():
    thermal = model.BOLTZMANN_V_K * 233.15
    low, high = diode_voltage(1e-3, 1e-18, 1.0, thermal), diode_voltage(30e-3, 1e-18, 1.0, thermal)
    assert model.junction(low, 1e-3, high, 30e-3, -40.0)[1] == pytest.approx(1.0, rel=1e-6)
    assert model.junction(low, 1e-3, high, 30e-3, 27.0)[1] == pytest.approx(233.15 / 300.15, rel=1e-6)


@pytest.mark.parametrize("points", [(0.83, 1e-3, 0.73, 30e-3), (0.73, 30e-3, 0.83, 1e-3), (-0.73, 1e-3, -0.83, 30e-3)])
def test_junction_refuses_points_out_of_order_or_of_the_wrong_sign(points):
    with pytest.raises(model.ExtractError):
        model.junction(*points, 27.0)


def test_beta_of_the_drain_pnp():
    assert model.beta(30e-3, 27.3e-3) == pytest.approx(10.111, rel=1e-3)
    with pytest.raises(model.ExtractError):
        model.beta(27.3e-3, 30e-3)


def test_gate_charge_is_the_free_pulse_less_the_held_one():
    assert model.gate_charge(130e-12, 165e-12) == pytest.approx(35e-12)
    with pytest.raises(model.ExtractError):
        model.gate_charge(165e-12, 130e-12)


def test_controller_currents_split_idle_and_awake():
    idle, awake = model.controller_currents(61e-6, 235e-6, 237e-6)
    assert idle == pytest.approx(61e-6)
    assert awake == pytest.approx(175e-6)
    with pytest.raises(model.ExtractError):
        model.controller_currents(61e-6, 50e-6, 52e-6)
    with pytest.raises(model.ExtractError):
        model.controller_currents(-1e-6, 235e-6, 237e-6)


def test_failures_pass_only_the_tolerated_measures():
    log = "von_mv = 112.5\nError: measure  pulloff  when(WHEN) : no such vector\n"
    assert model.failures(log, model.DELAY_STAGES) == []
    assert model.failures(log) == ["Error: measure  pulloff  when(WHEN) : no such vector"]
    assert model.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", model.DELAY_STAGES)


def test_devices_deck_gives_the_sweeps_numbers():
    text = model.DEVICES.format(corner="tt", header="/h.spice", netlist="/n.spice", root=ROOT, drop=0.1,
                                threshold_current=1e-3, supply=3.3, gate_start=3.4, pnp_low=1e-3, pnp_high=30e-3,
                                low_low=1e-5, low_high=1e-3)
    control = text.split(".control")[1]
    assert "{" not in control
    assert "dc vgate_swept 3.4 0 -2m" in control
    assert "vgate_full gate_full 0 0.1" in text


def test_instance_sets_the_drive_and_the_reference():
    line = model.instance({"mp_resistance": 1.357, "turn_on_delay": 6.31e-9}, 2.5, 1.2)
    assert line.split() == ["mp_resistance=1.357", "turn_on_delay=6.31e-09", "drive_v=2.5", "reference_v=1.2"]


def test_model_deck_replaces_the_transistors():
    text = efficiency.deck("tt", 3.3, 0.78, "/h.spice", "/n.spice", "/d.txt", dut=model.MODEL.format(parameters="a=1"),
                           probes=model.MODEL_PROBES, drains=model.MODEL_DRAINS)
    assert "ndut ac1 ac2 vout 0 vref rectifier_model a=1" in text
    assert "xdut" not in text and "xpnp" not in text
    save = [line for line in text.split("\n") if line.startswith("wrdata")][0]
    assert "v(ndut#gate1)" in save and "@ndut[mp2_current]" in save


def write_model_run(path, table, leave_out=()):
    """The transistor run's file with the model's columns: signed drains and a ready state from 0 to 1."""
    write_run(path, table)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rename = {"v(xdut.gate1)": "v(ndut#gate1)", "v(xdut.gate2)": "v(ndut#gate2)", "v(xdut.ready)": "v(ndut#ready)"}
    keep = [index for index, name in enumerate(names) if "[id]" not in name and rename.get(name, name) not in leave_out]
    rows = [line.split() for line in lines[1:] if line]
    ready = names.index("v(xdut.ready)")
    header = [rename.get(names[index], names[index]) for index in keep] + model.MODEL_DRAINS
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for number, row in enumerate(rows):
            values = [row[index] if index != ready else "1.0" for index in keep]
            values += [f"{table['drain1'][number]:.9e}", f"{table['drain2'][number]:.9e}"]
            handle.write(" ".join(values) + "\n")
    return path


def test_model_measure_reads_the_model_columns(tmp_path):
    figures = model.model_measure(write_model_run(tmp_path / "run.txt", synthetic()), 2.5)
    assert figures["eff_pct"] == pytest.approx(80.0, abs=0.3)
    assert figures["pulses_per_cycle"] == 1


def test_model_measure_fails_on_a_missing_drain(tmp_path):
    path = write_model_run(tmp_path / "run.txt", synthetic())
    lines = path.read_text().split("\n")
    path.write_text("\n".join([" ".join(lines[0].split()[:-1])] + [" ".join(line.split()[:-1]) for line in lines[1:]]))
    with pytest.raises(cycles.MeasureError):
        model.model_measure(path, 2.5)


def test_model_measure_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ac1)\n0 1\nnot numbers\n")
    with pytest.raises(cycles.MeasureError):
        model.model_measure(path, 2.5)


MODEL_DECK = """model on-resistance and controller current
vrail vout 0 3.3
vac1 ac1 0 pwl(0 0 0.5u 0 0.6u 3.5)
vac2 ac2 0 0
vreference vref 0 1.2
ndut ac1 ac2 vout 0 vref rectifier_model mp_resistance=1.5 mp_threshold=1.0 drive_v=3.5 idle_current=50u
+ awake_current=100u pnp_saturation=1e-20
.model rectifier_model kanuka_rectifier_model
.control
pre_osdi {osdi}
tran 1n 2u
meas tran channel_a find i(vac1) at=2u
meas tran rail_a find i(vrail) at=2u
let channel_ma = -1000*channel_a
let rail_ma = 1000*rail_a
print channel_ma rail_ma
.endc
.end
"""


def test_model_conducts_at_its_on_resistance_and_draws_its_controller_current(tmp_path):
    """The compiled model, held on: 0.2 V across 1.5 ohm at its gate drive, and the idle and one awake current."""
    osdi = ROOT / "build/model/rectifier.osdi"
    assert osdi.exists(), "build the model first (make model)"
    deck = tmp_path / "model.sp"
    deck.write_text(MODEL_DECK.format(osdi=osdi))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(model.delay.figures(done.stdout))
    assert printed["channel_ma"] == pytest.approx(200 / 1.5, rel=0.01)
    # the rail takes the channel's current, less the controller's 150 uA
    assert printed["rail_ma"] - printed["channel_ma"] == pytest.approx(-0.15, rel=0.02)
