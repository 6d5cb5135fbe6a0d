import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycles  # noqa: E402
import delay  # noqa: E402
import drives  # noqa: E402
import efficiency  # noqa: E402
import slopes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_V_K = 8.617333262e-5
DROP = 0.1
THRESHOLD_CURRENT = 1e-3
PNP_CURRENTS = (1e-3, 30e-3)
LOW_CURRENTS = (10e-6, 1e-3)
DELAY_STAGES = ("decisionoff", "pulloff", "comparator_ns", "buffer_ns", "driver_ns")

DEVICES = """power devices and junctions at {corner}
.include {header}
.include {netlist}
.include {root}/tests/cases/pickup.spice

vrail rail 0 {{vdd}}

* power pmos, drain 0.1 V above the rail; at vdd of gate drive, and swept for its threshold
vp_full p_full 0 {{vdd + {drop}}}
vgate_full gate_full 0 {drop}
xp_full p_full 0 rail 0 gate_full rail 0 kanuka_power_bridge
vp_swept p_swept 0 {{vdd + {drop}}}
vgate_swept gate_swept 0 {drop}
xp_swept p_swept 0 rail 0 gate_swept rail 0 kanuka_power_bridge

* low-side nmos, drain 0.1 V below vss, gated by the other ac node
vn_full n_full 0 -{drop}
vother_full other_full 0 {{vdd - {drop}}}
xn_full n_full other_full rail 0 rail rail 0 kanuka_power_bridge
vn_swept n_swept 0 -{drop}
vother_swept other_swept 0 {{vdd - {drop}}}
xn_swept n_swept other_swept rail 0 rail rail 0 kanuka_power_bridge

* shorting switch, drain 0.1 V above vss
vs_full s_full 0 {drop}
xs_full s_full 0 rail 0 rail rail rail kanuka_power_bridge

* drain pnp: emitter above its base on the rail, collector measured on vss
vbase base 0 {{vdd}}
vemitter emitter_in base 0.6
vemitter_meter emitter_in emitter 0
vcollector collector 0 0
xpnp emitter base base collector drain_pnp

* low-side drains below vss, both ac nodes together so that neither nmos conducts
vlow low_in 0 -0.6
vlow_meter low low_in 0
xlow low low rail 0 rail rail 0 kanuka_power_bridge

.control
op
let mp_full_a = abs(i(vp_full))
let mn_full_a = abs(i(vn_full))
let ms_full_a = abs(i(vs_full))
print mp_full_a mn_full_a ms_full_a
* thresholds where the channel carries {threshold_current} A at the 0.1 V drop
dc vgate_swept {gate_start} 0 -2m
meas dc mp_gate_v when i(vp_swept)=-{threshold_current}
print mp_gate_v
dc vother_swept -{drop} {supply} 2m
meas dc mn_gate_v when i(vn_swept)={threshold_current}
print mn_gate_v
dc vemitter 0.05 0.95 0.002
meas dc pnp_low_v when i(vemitter_meter)={pnp_low}
meas dc pnp_high_v when i(vemitter_meter)={pnp_high}
meas dc pnp_collector_a find i(vcollector) when i(vemitter_meter)={pnp_high}
print pnp_low_v pnp_high_v pnp_collector_a
dc vlow -0.05 -0.95 -0.002
meas dc low_low_v when i(vlow_meter)={low_low}
meas dc low_high_v when i(vlow_meter)={low_high}
print low_low_v low_high_v
.endc
.end
"""

CONTROLLER = """controller current at {corner}
.include {header}
.include {netlist}

* the controller's supply split from the bridge's source, as in the quiescent bench
xbridge ac1 ac2 vout 0 gate1 gate2 short_gate kanuka_power_bridge
xdiode1 ac1 ac2 vout controller 0 ibias1 ready hold gate1 kanuka_active_diode
xdiode2 ac2 ac1 vout controller 0 ibias2 ready hold gate2 kanuka_active_diode
xbias controller 0 ibias1 ibias2 ibias3 ready kanuka_bias
xshort controller 0 vref ibias3 ready hold short_gate kanuka_shorting_comparator
vcontroller vout controller 0
vsupply supply 0 pwl(0 0 1u {{vdd}})
rsupply supply vout 10m

* both ac nodes low, then each in turn at 0.8 of the rail, which wakes its comparator
.param t1=12u t2=18u t3=24u settle=3u
vac1 ac1in 0 pwl(0 0 {{t1}} 0 {{t1 + 0.1u}} {{0.8*vdd}} {{t2}} {{0.8*vdd}} {{t2 + 0.1u}} 0)
rac1 ac1in ac1 1
vac2 ac2in 0 pwl(0 0 {{t2}} 0 {{t2 + 0.1u}} {{0.8*vdd}} {{t3}} {{0.8*vdd}})
rac2 ac2in ac2 1
vreference reference 0 {{vref}}
rreference reference vref 10k

.csparam t1={{t1}} t2={{t2}} t3={{t3}} settle={{settle}}
.control
save v(vout) v(ready) i(vcontroller)
* static states, so the step may grow to 10 ns between the edges; the currents agree with 1 ns steps
* to five digits at tt
tran 1n $&t3 0 10n
let from = t1 - settle
meas tran idle_a avg i(vcontroller) from=from to=t1
let from = t2 - settle
meas tran awake1_a avg i(vcontroller) from=from to=t2
let from = t3 - settle
meas tran awake2_a avg i(vcontroller) from=from to=t3
meas tran ready_v find v(ready) at=t1
print idle_a awake1_a awake2_a ready_v
.endc
.end
"""

GATE = """gate charge of the power pmos at {corner}
.include {header}
.include {netlist}

* rail and bias as in the delay bench
vsupply supply 0 pwl(0 0 2u {{vdd}})
rsupply supply rail 0.5
cdecouple rail 0 10n
xbias rail 0 ibias ibias2 ibias3 ready kanuka_bias
xload2 ibias2 ibias2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ibias3 ibias3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core and the power pmos, drain on the rail
xdut sense other rail rail 0 ibias ready hold gate kanuka_active_diode
xpowera rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerb rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerc rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerd rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowere rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58

* one pulse a microsecond from 6 us; hold keeps the gate off for the first two, so the difference
* of the supply's charge between a held and a free pulse is the charge of the gate and its driver
vsense sensein 0 pulse(0 {{vdd + 0.25}} 6u 100n 300n 200n 1u)
rsense sensein sense 10
vother otherin 0 pulse({{vdd}} 0 6u 100n 300n 200n 1u)
rother otherin other 10
vhold holdin 0 pwl(0 0 1u {{vdd}} 7.9u {{vdd}} 7.92u 0)
rhold holdin hold 10k

.control
save v(rail) v(gate) v(ready) i(vsupply)
tran 0.5n 9.9u 0 1n
meas tran held_c integ i(vsupply) from=6.9u to=7.9u
meas tran free_c integ i(vsupply) from=8.9u to=9.9u
meas tran held_gate_v min v(gate) from=6.9u to=7.9u
meas tran free_gate_v min v(gate) from=8.9u to=9.9u
meas tran ready_v find v(ready) at=6u
print held_c free_c held_gate_v free_gate_v ready_v
.endc
.end
"""

MODEL = "ndut ac1 ac2 vout 0 vref rectifier_model {parameters}\n.model rectifier_model kanuka_rectifier_model"
MODEL_PROBES = ["v(ndut#gate1)", "v(ndut#gate2)", "v(ndut#ready)"]
MODEL_DRAINS = ["@ndut[mp1_current]", "@ndut[mp2_current]"]


class ExtractError(Exception):
    pass


def figure(printed, name):
    """A figure that ngspice printed, which must be there and be a number."""
    if name not in printed:
        raise ExtractError(f"no figure {name}")
    value = printed[name]
    if not math.isfinite(value):
        raise ExtractError(f"{name} is not a number")
    return value


def on_resistance(drop, current):
    """Channel resistance from the drop across it and the current that it carries."""
    if drop <= 0 or current <= 0:
        raise ExtractError(f"no on-resistance from a drop of {drop} V and {current} A")
    return drop / current


def threshold(gate, source, polarity):
    """Gate-source voltage at which a channel starts to carry its threshold current, positive for either polarity."""
    value = {"n": gate - source, "p": source - gate}[polarity]
    if value <= 0:
        raise ExtractError(f"no {polarity}mos threshold from a gate at {gate} V and a source at {source} V")
    return value


def junction(voltage_low, current_low, voltage_high, current_high, temperature_c):
    """Saturation current and emission coefficient of a junction through two points of its forward curve."""
    if not (0 < current_low < current_high and 0 < voltage_low < voltage_high):
        raise ExtractError(f"no junction from {current_low} A at {voltage_low} V and {current_high} A at {voltage_high} V")
    thermal = BOLTZMANN_V_K * (temperature_c + 273.15)
    slope = (voltage_high - voltage_low) / math.log(current_high / current_low)
    emission = slope / thermal
    saturation = current_low * math.exp(-voltage_low / slope)
    return saturation, emission


def beta(emitter, collector):
    """Current gain of the drain pnp from its emitter and collector currents."""
    if not 0 < collector < emitter:
        raise ExtractError(f"no gain from {emitter} A of emitter and {collector} A of collector")
    return collector / (emitter - collector)


def gate_charge(held, free):
    """Charge of one gate pulse: the supply's charge over a free pulse less that over a held one."""
    charge = free - held
    if charge <= 0:
        raise ExtractError(f"a free pulse takes {free} C, no more than a held one's {held} C")
    return charge


def controller_currents(idle, awake1, awake2):
    """Idle controller current and the increment of one awake comparator, the mean of the two sides."""
    if idle <= 0:
        raise ExtractError(f"idle controller current {idle} A")
    awake = 0.5 * (awake1 + awake2) - idle
    if awake <= 0:
        raise ExtractError(f"an awake comparator adds {awake} A")
    return idle, awake


FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|simulation interrupted", re.I)


def failures(log, tolerated=()):
    """Lines of an ngspice log that void its run, less those about a measure that may fail."""
    return [line.strip() for line in log.split("\n")
            if FATAL.search(line) and not any(name in line for name in tolerated)]


def run(folder, name, text, tolerated=()):
    """One ngspice run in the folder; its printed figures."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ExtractError(f"ngspice failed on {path} (exit {done.returncode}); see {name}.log")
    if found := failures(log, tolerated):
        raise ExtractError(f"ngspice failed on {path}: {found[0]}; see {name}.log")
    return dict(delay.figures(done.stdout))


def devices(folder, corner, header, netlist, supply, temperature):
    text = DEVICES.format(corner=corner, header=header, netlist=netlist, root=ROOT, drop=DROP, threshold_current=THRESHOLD_CURRENT,
                          supply=supply, gate_start=supply + DROP,
                          pnp_low=PNP_CURRENTS[0], pnp_high=PNP_CURRENTS[1], low_low=LOW_CURRENTS[0],
                          low_high=LOW_CURRENTS[1])
    printed = run(folder, "devices", text)
    pnp_saturation, pnp_emission = junction(figure(printed, "pnp_low_v"), PNP_CURRENTS[0],
                                            figure(printed, "pnp_high_v"), PNP_CURRENTS[1], temperature)
    low_saturation, low_emission = junction(-figure(printed, "low_low_v"), LOW_CURRENTS[0],
                                            -figure(printed, "low_high_v"), LOW_CURRENTS[1], temperature)
    return {
        "mp_resistance": on_resistance(DROP, figure(printed, "mp_full_a")),
        "mp_threshold": threshold(figure(printed, "mp_gate_v"), supply + DROP, "p"),
        "mn_resistance": on_resistance(DROP, figure(printed, "mn_full_a")),
        "mn_threshold": threshold(figure(printed, "mn_gate_v"), -DROP, "n"),
        "short_resistance": on_resistance(DROP, figure(printed, "ms_full_a")),
        "pnp_saturation": pnp_saturation,
        "pnp_emission": pnp_emission,
        "pnp_beta": beta(PNP_CURRENTS[1], figure(printed, "pnp_collector_a")),
        "low_saturation": low_saturation,
        "low_emission": low_emission,
    }


def comparator(folder, corner, header, netlist, supply):
    """Trip points and delays of the core from the delay deck at the corner's slopes."""
    try:
        measured = slopes.slopes(ROOT / "tests/cases/drop_slopes.spice", corner, supply)
    except slopes.SlopeError as error:
        raise ExtractError(f"no slopes: {error}") from None
    template = (ROOT / "benches/delay.sp").read_text()
    try:
        text = delay.deck(template, header, netlist, measured, delay.output_devices(Path(netlist).read_text()))
    except (OSError, delay.DelayBenchError) as error:
        raise ExtractError(f"no delay deck: {error}") from None
    printed = run(folder, "delay", text, tolerated=DELAY_STAGES)
    turn_on, turn_off = 1e-3 * figure(printed, "von_mv"), 1e-3 * figure(printed, "voff_mv")
    if not turn_on > turn_off:
        raise ExtractError(f"Von {turn_on} V is not above Voff {turn_off} V")
    delays = 1e-9 * figure(printed, "delay_on_ns"), 1e-9 * figure(printed, "delay_off_ns")
    if not all(0 < value < 1e-6 for value in delays):
        raise ExtractError(f"delays {delays} s")
    return {"turn_on_v": turn_on, "turn_off_v": turn_off, "turn_on_delay": delays[0], "turn_off_delay": delays[1]}


def controller(folder, corner, header, netlist, supply):
    printed = run(folder, "controller", CONTROLLER.format(corner=corner, header=header, netlist=netlist))
    if figure(printed, "ready_v") < 0.5 * supply:
        raise ExtractError("ready is low in the controller run")
    idle, awake = controller_currents(figure(printed, "idle_a"), figure(printed, "awake1_a"), figure(printed, "awake2_a"))
    return {"idle_current": idle, "awake_current": awake}


def gate(folder, corner, header, netlist, supply):
    printed = run(folder, "gate", GATE.format(corner=corner, header=header, netlist=netlist))
    if figure(printed, "ready_v") < 0.5 * supply:
        raise ExtractError("ready is low in the gate charge run")
    if figure(printed, "held_gate_v") < 0.9 * supply or figure(printed, "free_gate_v") > 0.1 * supply:
        raise ExtractError("the held pulse turns the gate on, or the free pulse does not")
    return {"gate_charge": gate_charge(-figure(printed, "held_c"), -figure(printed, "free_c"))}


def shorting(folder, corner, header, netlist):
    template = (ROOT / "benches/shorting.sp").read_text()
    printed = run(folder, "shorting", delay.placed(template, header, netlist))
    trip, release = figure(printed, "trip_v"), figure(printed, "release_v")
    if not trip > release > 0:
        raise ExtractError(f"shorting trips at {trip} V and releases at {release} V")
    return {"short_trip_v": trip, "short_release_v": release}


def instance(parameters, supply, reference):
    """The model's instance parameters, in SI units, from the extracted ones."""
    values = dict(parameters, drive_v=supply, reference_v=reference)
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def model_measure(data, supply, current=efficiency.LOAD_CURRENT):
    """Efficiency figures of the model's run; its ready state runs from 0 to 1 and scales to the rail."""
    raw = cycles.read_table(data, efficiency.PICKUP + MODEL_PROBES + MODEL_DRAINS)
    table = efficiency.pickup_table(raw)
    table.update(gate1=raw["v(ndut#gate1)"], gate2=raw["v(ndut#gate2)"], ready=raw["v(ndut#ready)"] * table["vout"],
                 drain1=raw["@ndut[mp1_current]"], drain2=raw["@ndut[mp2_current]"])
    return cycles.efficiency(table, supply / current, efficiency.CAPACITANCE, supply)


def efficiencies(folder, corner, supply, header, netlist, parameters, reference):
    try:
        amplitude = drives.drive(ROOT / "tests/cases/drives.spice", corner, supply)
    except drives.DriveError as error:
        raise ExtractError(f"no drive: {error}") from None
    data = folder / "model.txt"
    text = efficiency.deck(corner, supply, amplitude, header, netlist, data,
                           dut=MODEL.format(parameters=instance(parameters, supply, reference)),
                           probes=MODEL_PROBES, drains=MODEL_DRAINS)
    run(folder, "model", text)
    modelled = model_measure(data, supply)
    data = folder / "transistors.txt"
    run(folder, "transistors", efficiency.deck(corner, supply, amplitude, header, netlist, data))
    measured = efficiency.measure(data, supply)
    return modelled, measured


UNITS = {
    "mp_resistance": ("mp_resistance_ohm", 1), "mp_threshold": ("mp_threshold_v", 1),
    "mn_resistance": ("mn_resistance_ohm", 1), "mn_threshold": ("mn_threshold_v", 1),
    "short_resistance": ("short_resistance_ohm", 1),
    "pnp_saturation": ("pnp_saturation_fa", 1e15), "pnp_emission": ("pnp_emission", 1), "pnp_beta": ("pnp_beta", 1),
    "low_saturation": ("low_saturation_fa", 1e15), "low_emission": ("low_emission", 1),
    "turn_on_v": ("turn_on_mv", 1e3), "turn_off_v": ("turn_off_mv", 1e3),
    "turn_on_delay": ("turn_on_delay_ns", 1e9), "turn_off_delay": ("turn_off_delay_ns", 1e9),
    "idle_current": ("idle_current_ua", 1e6), "awake_current": ("awake_current_ua", 1e6),
    "gate_charge": ("gate_charge_pc", 1e12),
    "short_trip_v": ("short_trip_v", 1), "short_release_v": ("short_release_v", 1),
}


def main():
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    temperature, reference = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VREF"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = devices(folder, corner, header, netlist, supply, temperature)
        parameters |= comparator(folder, corner, header, netlist, supply)
        parameters |= controller(folder, corner, header, netlist, supply)
        parameters |= gate(folder, corner, header, netlist, supply)
        parameters |= shorting(folder, corner, header, netlist)
        for name, value in parameters.items():
            printed, factor = UNITS[name]
            print(f"{printed} = {cycles.check_number(printed, factor * value):.6g}", flush=True)
        modelled, measured = efficiencies(folder, corner, supply, header, netlist, parameters, reference)
        eff_model = cycles.check_number("eff_model_pct", modelled["eff_pct"])
        eff_transistor = cycles.check_number("eff_transistor_pct", measured["eff_pct"])
    except (ExtractError, cycles.MeasureError) as error:
        sys.exit(f"model bench failed: {error}")
    print(f"eff_model_pct = {eff_model:.6g}")
    print(f"eff_transistor_pct = {eff_transistor:.6g}")
    print(f"eff_error_pts = {abs(eff_model - eff_transistor):.6g}")


if __name__ == "__main__":
    main()
