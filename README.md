# kanuka-bridge

kanuka-bridge is a SKY130 hard macro that rectifies a 1 MHz parallel-tuned inductive pickup into a 2.5 to 3.6 V rail at 10 mA for a batteryless radio chip. Two high-side PMOS active diodes carry the pickup current into the rail and a cross-coupled NMOS pair returns it from ground. Each active diode is switched by a folded-cascode comparator whose beta-ratio latch sets a turn-off threshold above zero, so the PMOS opens before the current reverses. A hysteretic comparator shorts the pickup through two NMOS switches when the rail rises past 3.75 V. Every device is a 5 V `g5v0d10v5` transistor or the kit's `res_high_po`.

The whole circuit is hand-written transistor schematics with a bench for every transistor row. The active-diode core (`kanuka_active_diode`: comparator, gate driver and reverse guard) is drawn by a gdstk script, checked in Magic and KLayout, matched by netgen, and simulated from its extracted netlist in every bench that uses it. A Verilog-A model of the whole rectifier, compiled by OpenVAF, takes its parameters from block simulations at each corner, and its efficiency is compared with the transistors' in the same pickup and window. The datasheet, `doc/datasheet.rst`, gives the macro's pins, conditions and characteristics for an integrator.

## Block diagram

```
            L2, R2, C2 (bench)
        ac1 o-----------------o ac2
            |                 |
   +--------+-----------------+--------+
   | power_bridge                      |
   |   MP1 (gate1)  MP2 (gate2)  -> vout (220 nF, load)
   |   MN1, MN2 cross-coupled    -> vss
   |   MS1, MS2 (short_gate)     -> vss
   +--------+-----------------+--------+
            |                 |
   active_diode 1       active_diode 2       bias             shorting_comparator
   sense ac1, other ac2 sense ac2, other ac1 ibias1..3, ready vout/divider vs vref
   diode_comparator     diode_comparator                      hold, short_gate
   gate_driver          gate_driver
   output_stage         output_stage
   reverse_guard        reverse_guard
```

| Block | File | Ports |
|---|---|---|
| `kanuka_rectifier` | `cells/kanuka_rectifier.spice` | ac1 ac2 vout vss vref |
| `kanuka_power_bridge` | `cells/kanuka_power_bridge.spice` | ac1 ac2 vout vss gate1 gate2 short_gate |
| `kanuka_active_diode` | `cells/kanuka_active_diode.spice` | sense other vout vdd vss ibias ready hold gate |
| `kanuka_diode_comparator` | `cells/kanuka_diode_comparator.spice` | inp inn vdd vss ibias out |
| `kanuka_gate_driver` | `cells/kanuka_gate_driver.spice` | in sense other vdd vss ready hold gate pull_up pull_down |
| `kanuka_output_stage` | `cells/kanuka_output_stage.spice` | pull_up pull_down vdd vss gate |
| `kanuka_reverse_guard` | `cells/kanuka_reverse_guard.spice` | sense other vdd vss ready gate |
| `kanuka_bias` | `cells/kanuka_bias.spice` | vdd vss ibias1 ibias2 ibias3 ready |
| `kanuka_shorting_comparator` | `cells/kanuka_shorting_comparator.spice` | vdd vss vref ibias ready hold short_gate |

`ready` rises once the bias current is above half its value and the rail above about 2.1 V, and falls below about 1.8 V. While it is low, each PMOS gate follows the opposite ac node, and `reverse_guard` pulls the gate to the rail whenever its own ac node is below the rail, so the bridge carries no reverse current during cold start; its swing path is shut once `ready` is high. `hold` is asserted only for shorting and turns both PMOS off before `short_gate` rises.

The comparator's latch swings only one gate-source voltage, so a level shifter lifts it to the rail. Its cross-coupled keepers source through PMOS mirrors of the comparator's reference, so the latch-driven pull-down fights a current that follows the latch's own and not the rail, and the turn-off at 3.6 V is now no slower than at 2.5 V. The gate driver's pull-up and pull-down gates are each three stages from the on latch, and each is cross-locked on the other output device's gate: the output PMOS drives only once the output NMOS gate is below an NMOS threshold, and the output NMOS only once the output PMOS gate is within a PMOS threshold of the rail. A falling decision releases the output NMOS two stages after the comparator, ahead of the pull-up, so the break-before-make costs the turn-off little. The output devices form `kanuka_output_stage`, whose gate nets `pull_up` and `pull_down` are nets of the core's top cell, so the delay bench probes them by the same name on the schematic and on the extraction.

Each comparator wakes when its own `sense` rises past 0.374 of the rail and sleeps when it falls below 0.273 of it (at tt), keeping only its bias branches, so only one comparator of the pair draws its full current at any time; a sleeping comparator's output reads as off. The wake stage is a Schmitt trigger, whose output stays within 0.2 V of its rail until it snaps, so no level of `sense` holds the stages that it switches partly on. It sleeps by turning its cascodes off, which leaves its fold sources at zero drain-source voltage with their gates and sources where they are, so a wake does not disturb the bias that the turn-on needs. Its reference comes from the bias block: wide followers on a stack held at 1.63 gate-source voltages of a weakly inverted NMOS put about 0.5 V across a `res_high_po`, which holds the comparator's current within 0.86 to 1.16 of typical over the corners, where the loop current alone falls to 0.6 of typical at ss_cold, and keeps it within 2% of its 2.5 V value down to a 2.0 V rail at ss_cold, so the comparators keep their speed while the rail climbs in start-up.

The macro's pins are those of `kanuka_rectifier`:

| Pin | Direction | Domain | Range | Driven or loaded by |
|---|---|---|---|---|
| ac1, ac2 | inout | pickup | -0.7 V to a drain-junction drop above vout | the parallel-tuned pickup (L2, C2) |
| vout | output | rail | 2.5 to 3.6 V in operation, at most 4.0 V | 220 nF and the load; supplies the controller |
| vss | ground | | 0 V | substrate and the low-side pair |
| vref | input | rail | 1.2 V | the reference of the chip, through 10 kohm in the benches |

## Results

Each row below names its source. The core (`kanuka_active_diode`) is simulated from its extracted layout, capacitance only, in every bench that uses it, so every whole-circuit row and both core configurations judge the extracted core; the other blocks are schematics with junction areas. Only model_agreement comes from the model, set against the extracted core. A limit is the specification's. The figures come from `signoff run` of both configurations in a clean clone with an empty HOME (`.ci/run`) of the commit before the one that wrote this paragraph, which changed only documents and the pending list; both configurations gave SIGNOFF PASS. The drives of `tests/cases` were searched on the circuit before its wake stage became a Schmitt trigger, whose comparators are now awake longer each cycle, and the weak drive now settles the rail 0.5 mV above the weak_rail row's lower limit; `make drives` searches them anew. The open items of the project's own stand in `signoff/pending`. signoff's own table words every row "met on the schematic" even where the core is extracted.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| efficiency | at least 75% | 88.6% (88.6 to 93.8%) | ff_hot, 2.5 V | extracted core | met |
| reverse_charge | at most 2% | 3.3e-5% | ff_hot, 3.6 V | extracted core | met |
| one_pulse | exactly 1 | 1 | every corner and point | extracted core | met |
| weak_rail | 2.475 to 2.525 V | 2.4755 V | tt | extracted core | met |
| strong_rail | 3.564 to 3.636 V | 3.576 V | tt | extracted core | met |
| turn_off_yield | at least 0.98 of 100 samples | 1.00 | ss_cold | extracted core | met |
| turn_off_margin (project) | mean less 3 sigma above 0 | 10.7 ns (31.4 ns mean, 6.9 ns rms, 12.0 ns least) | ss_cold | extracted core | met |
| turn_off_nominal (project) | early without mismatch | 1 (31.4 ns of margin) | ss_cold | extracted core | met |
| delay | at most 15 ns | 12.77 ns (10.75 to 12.77 ns) | ss_hot, 2.5 V | extracted core | met |
| delay_stretch | at most 8 ns | 12.77 ns | ss_hot, 2.5 V | extracted core | missed (stretch) |
| voff_positive (project) | above 0 | 47.4 mV (47.4 to 101.2 mV) | ss_cold, 3.6 V | extracted core | met |
| crowbar_off (project) | at most 1 pC | 0.065 pC (0.031 to 0.065 pC) | ff_hot, 3.6 V | extracted core | met |
| crowbar_on (project) | at most 1 pC | 0.30 pC (0.12 to 0.30 pC) | ff_hot, 3.6 V | extracted core | met |
| delay_wiring_corner (project) | at most 15 ns | 13.79 ns (10.99 to 13.79 ns) | ss_hot, 2.5 V | extracted core, wiring of the corner | met |
| overvoltage | at most 4.0 V | 3.788 V (3.774 to 3.788 V) | ss_cold | extracted core | met |
| shorting_trip | 3.6 to 4.0 V over 30 samples | 3.733 to 3.794 V | tt | schematic | met |
| startup | at most 200 us | 132.0 us (109.0 to 132.0 us) | ss_hot | extracted core | met |
| bias_startup | at most 10 us | 3.16 us (1.76 to 3.16 us) | ss_cold | schematic | met |
| quiescent | at most 250 uA | 245.0 uA | tt, 3.3 V, ac1 stepped up to 0.3737 of the rail, the step on which the wake stage snaps (241.5 uA at most once settled) | extracted core | met |
| efficiency_stretch | at least 82% | 92.2% | tt, 3.3 V | extracted core | met (stretch) |
| model_agreement | at most 3 points | 0.23 points (0.21 to 0.23) | tt, 3.3 V | model against the extracted core | met |

DRC finds no error in Magic or KLayout, netgen matches the layout to the schematic, and the core covers 10,807 um2. The planted faults are caught: an opened latch bar in the layout fails LVS, a third Moff unit in the latch fails turn_off_nominal, and comparator reference resistors drawn 100 um long instead of 122 um fail quiescent (on a patched copy the quiescent bench gave 286.1 uA at tt).

The delay bench of the same run gives these turn-off and turn-on delays on the extracted core.

| Corner | Turn-off, 2.5 V | Turn-on, 2.5 V | Turn-off, 3.6 V | Turn-on, 3.6 V |
|---|---|---|---|---|
| tt | 11.41 ns | 8.50 ns | 10.99 ns | 6.00 ns |
| ss_cold | 11.38 ns | 8.14 ns | 10.75 ns | 5.41 ns |
| ss_hot | 12.77 ns | 10.59 ns | 12.11 ns | 7.45 ns |
| ff_hot | 11.48 ns | 8.75 ns | 11.36 ns | 6.40 ns |

At ss_hot and 2.5 V the project's targets of 12.5 ns of turn-off and 10 ns of turn-on are missed (failure note Turn-off and turn-on targets at ss_hot and 2.5 V). The comparator takes 9.82 to 10.98 ns of the turn-off, the lock-out and buffers 0.60 to 1.18 ns and the output stage 0.33 to 0.61 ns, and Von runs from 82.5 to 153.9 mV.

The efficiency bench prints the current left in the PMOS at turn-off, the turn-off margin against the coil current's zero and the drop's slopes into each crossing. The current left is 7.6 mA at ss_cold and 2.5 V, 29.0 mA at ff_hot and 2.5 V and 47.6 mA at ff_hot and 3.6 V, and the margin is 30.4 ns at ss_cold and 2.5 V, the least over the nine points. In the startup bench `ready` rises at 96 to 141 us on a rail of 2.15 to 2.24 V, and the rail settles at 2.444 to 2.493 V.

signoff extracts the core once, in Magic's typical wiring style, and uses that netlist at every corner, so a corner's `cap = "high"` reaches only the kit's capacitor devices. The bench `wiring` of `signoff/active_diode.toml` extracts the same layout with Magic in the style of each corner's cap setting (`ngspice(hrhc)` at ss_cold and ss_hot, `ngspice(lrlc)` at ff_hot, the typical style at tt), gives its nets signoff's names by matching the two extractions device by device, and runs the delay deck on that netlist for the project's row delay_wiring_corner, at most 15 ns against a target of 14 ns. At ss_cold and 2.5 V it also runs the turnoff deck once without mismatch on it, which gives 30.37 ns of margin against 31.43 ns with the typical style. The high style adds 16.8% of wiring capacitance to the present core (1513.8 against 1296.5 fF) and the low style takes 7.0% away. The turn-off delays of the same run are below; at tt they equal the `delay` bench's.

| Corner | Style | 2.5 V | 3.6 V |
|---|---|---|---|
| tt | typical | 11.41 ns | 10.99 ns |
| ss_cold | high | 12.36 ns | 11.69 ns |
| ss_hot | high | 13.79 ns | 13.11 ns |
| ff_hot | low | 11.11 ns | 10.99 ns |

## Model

`model/rectifier.va` is a Verilog-A model of `kanuka_rectifier` with the same ports. It is continuous-time throughout, because OpenVAF compiles the event functions without error and gets them wrong. Each threshold is an internal state that relaxes to a tanh of its comparison, with its hysteresis fed back from the state, and each delay is a state that ramps at a fixed rate. Its parameters are instance parameters in SI units, with defaults near their tt values. `make` compiles it into `build/model/rectifier.osdi`, which `[spice] osdi` in `signoff/adsr.toml` loads into every ngspice run of that configuration, the command benches' own runs too. signoff refuses every bench of that configuration while the file is missing, so `make` must come before any `signoff sim` or `signoff run`.

Each power PMOS conducts from its ac node to vout with a conductance of (Vsg - Vtp)/(Ron (Vdrive - Vtp)), smoothed below the threshold, where Vsg is taken from the higher of the ac node and vout. Its gate is an internal node that the driver pulls to vout or to vss through a capacitance of Qg/Vdrive, so that each pulse draws Qg from the rail. The driver holds the PMOS on while on = decision and (arm or on), ready is high and shorting is off. The decision follows the comparator's trip after the turn-on or turn-off delay, and the trip compares v(ac) - v(vout) with Von while off and with Voff while on. arm is set while the ac node is below 0.42 of the rail and is cleared by a turn-on, which gives one pulse a half cycle. Each low-side NMOS conducts from its ac node to vss by the same law, gated by the other ac node. Each PMOS drain is the emitter of a PNP carrying Is (exp(Veb/(n Vt)) - 1), of which 1/(beta + 1) reaches vout and the rest vss, and each low-side drain is a junction to vss. The controller draws its idle current, and the awake current of a comparator while its ac node is above the wake level. Shorting starts and stops at its trip and release levels on vout, scaled by vref, turns both PMOS off at once and closes the switches from each ac node to vss within 100 ns. ready rises at 2.2 V and falls at 1.76 V, and while it is low both PMOS stay off and only the junctions conduct.

The `model` bench takes the parameters at its own corner and vdd from block simulations, runs the efficiency deck on the model and on the transistors with the same pickup, drive, load and window, and prints both efficiencies and their difference. The gate's edge (0.5 ns), the delay of the shorting switches and the ready levels are defaults, not extracted.

| Parameter | Taken from | tt, 3.3 V | ss_cold, 2.5 V |
|---|---|---|---|
| mp_resistance, mn_resistance | MP and MN of the power bridge at vdd of gate drive and 0.1 V of drop | 1.357, 1.110 ohm | 1.586, 1.148 ohm |
| mp_threshold, mn_threshold | gate-source voltage at which MP or MN carries 1 mA at 0.1 V of drop | 0.957, 0.810 V | 1.131, 0.939 V |
| short_resistance | MS with its gate at vdd, 0.1 V of drop | 2.241 ohm | 2.328 ohm |
| pnp_saturation, pnp_emission | the drain PNPs of `tests/cases`, through 1 and 30 mA of emitter current | 16.8 fA, 1.143 | 8.1e-5 fA, 1.141 |
| pnp_beta | collector over base current at 30 mA | 10.2 | 8.63 |
| low_saturation, low_emission | the low-side drains of the bridge, through 10 uA and 1 mA | 171 pA, 1.414 | 374 fA, 1.524 |
| turn_on_v, turn_off_v | the delay deck's slow ramp, extracted core | 112.6, 71.1 mV | 91.3, 48.7 mV |
| turn_on_delay, turn_off_delay | the delay deck at the corner's drop slopes, extracted core | 6.47, 11.06 ns | 8.14, 11.38 ns |
| idle_current | the controller with both ac nodes at vss | 61.1 uA | 47.7 uA |
| awake_current | the increase with one ac node at 0.8 of the rail, the mean of both sides | 174.4 uA | 151.9 uA |
| gate_charge | the supply's charge over a pulse of the extracted core and its PMOS, less that over a pulse with hold high | 28.4 pC | 19.5 pC |
| short_trip_v, short_release_v | the shorting deck | 3.765, 3.621 V | 3.768, 3.619 V |

| Corner | Model | Extracted core | Difference | Wall time of the bench |
|---|---|---|---|---|
| tt, 3.3 V | 92.45% | 92.22% | 0.23 points | 10.1 min |
| ss_cold, 2.5 V | 92.40% | 92.19% | 0.21 points | 10.1 min |
| ss_hot, 2.5 V | 90.12% | 89.91% | 0.21 points | 9.9 min |
| ff_hot, 3.6 V | 91.34% | 91.12% | 0.22 points | 10.1 min |

The figures above come from the clean-clone run of the Results. The model keeps one level, 0.42 of the rail, for the wake, the sleep and the lock-out's re-arm, where the transistors wake at 0.374 and sleep at 0.273 of the rail at tt. In runs of the circuit before its wake stage became a Schmitt trigger, at tt the model's PMOS conduction loss was 1.02 mW against the transistors' 1.00 mW and its low-side loss 0.80 mW against 0.80 mW, from the waveforms of the two runs, and at none of the four corners did either run carry measurable current in the drain PNPs. The current left in the PMOS at turn-off was less in the model (36 against 45 mA at ff_hot, 6.2 against 6.8 mA at ss_cold), and it charges the tank capacitor in both.

## Waveforms

`make plots` draws these from one run each of the benches named below, on the transistor circuit with the extracted core. Each plot names its bench and corner. The plots and the figures beside them come from runs of the circuit before its wake stage became a Schmitt trigger and were not redrawn. In the clean-clone run of the Results the startup bench at tt brings `ready` up at 108.9 us on a 2.15 V rail and settles the rail at 2.473 V (t90 117.5 us), and the efficiency bench at ss_cold and 2.5 V leaves 7.6 mA in the PMOS at turn-off.

![Start-up at tt](doc/startup_tt.png)

From zero at the weak drive with 10 mA (startup bench, tt), `ready` rises at 109.6 us with the rail at 2.17 V, and the rail settles at 2.477 V (t90 118.5 us).

![One cycle at ss_cold](doc/efficiency_cycle_ss_cold.png)

One cycle of active diode 1 at ss_cold and 2.5 V (efficiency bench): `gate1` falls once ac1 passes the rail, rises ahead of the coil current's zero, and ac1 then rises about 0.12 V above the rail on the current left at turn-off (6.8 mA).

![A shorting cycle at tt](doc/shorting_cycle_tt.png)

At twice the strong drive with 1 mA (overvoltage bench, tt), shorting holds the rail between about 3.64 and 3.77 V. While `short_gate` is high the rail falls on its load, and each release lets a few cycles lift it back past the trip.

## Passive bridge

`benches/passive_bridge.sp` replaces the rectifier by a full bridge of four `sky130_fd_pr__diode_pw2nd_05v5` (n+ to p-well) diodes of 5000 um2 each, with the pickup, weak drive and 220 nF and 250 ohm load of the efficiency bench at 2.5 V. The n+ to p-well diode is used on both sides because it forms no parasitic PNP to the substrate. The high pair sits in isolated p-wells over a deep n-well tied to vout, whose own bipolar has its emitter and collector both on vout. The p+ to n-well diode would form the same vertical PNP as the PMOS drains. Each diode has about the active area of one power PMOS (5 mm by 0.5 um), and the 66.5 mA peak is 13 uA/um2 (1.3 kA/cm2). The bench runs from zero for 600 us and measures the last 10 whole cycles with the efficiency bench's definitions. It has no row and is run by `signoff sim signoff/adsr.toml passive_bridge --corner tt` (8 s). The active figures are those of the efficiency bench at tt and 2.5 V, whose rail starts precharged, on the extracted core.

| Figure (tt, weak drive, 250 ohm) | Passive bridge | Active rectifier |
|---|---|---|
| rail | 2.318 V | 2.494 V |
| efficiency at the rectifier's terminals | 61.1% | 90.7% |
| output power | 21.5 mW | 24.8 mW |
| input power | 35.1 mW | 27.3 mW |
| tank peak | 3.82 V | |
| peak diode current | 66.5 mA | |

The kit's diode model has an effective series resistance of about 2e-13 ohm at this area, which stalls ngspice's time step, so the bench sets `rs_int=0` as the kit's own ESD diode does. The series resistance of the well and contacts is therefore left out, as is the p-well to deep n-well junction, whose kit model has the same fault and lies in parallel with each high-side diode. A run outside the bench with 1 ohm in series with each diode gave 59.8% at a 2.309 V rail, and diodes of 2500 and 10000 um2 gave 60.3% and 62.0%.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45, OpenVAF and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet, each with its reason.

| Command | What it does |
|---|---|
| `make` | builds the sizing tables into `build/tables` (gm/ID, inverter delay, power-device on-resistance and gate charge at each corner), the core's GDS into `build/gds` and the model into `build/model/rectifier.osdi` |
| `make test` | `make`, the project's unit tests, the pending list, then `signoff run` on each configuration in `signoff/`, all of them at once (Run time) |
| `make drives` | searches the pickup drive for each corner and output point on the whole circuit with the extracted core, and rewrites `tests/cases/drives.spice` and the drop slopes of `tests/cases/drop_slopes.spice` (about 12 minutes on 8 cores with the schematic core; about twice that extracted, not timed) |
| `make crossings` | runs each block's shortest bench and the efficiency bench at the crossings outside CI (`crossings/crossings.toml`) with the core extracted, and writes their table to `build/crossings` (53 minutes with `JOBS=4`) |
| `make sweeps` | takes the model's parameters at tt, ss_cold and ff_hot from the model bench and sweeps the model's efficiency over load and drive, writing `doc/sweep_load.csv`, `doc/sweep_coupling.csv` and their plots (11.5 minutes with `JOBS=4`) |
| `make plots` | runs the startup bench at tt, the efficiency bench at ss_cold and 2.5 V and the overvoltage bench at tt with the extracted core into `build/plots`, and draws the waveform plots in `doc/` (22 minutes with `JOBS=2`, set by the startup run) |
| `signoff sim signoff/adsr.toml BENCH --corner tt` | one bench at one corner, while designing |

CI (`.ci/run`) installs what it uses and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits |
| `model/` | the Verilog-A model of the rectifier |
| `layout/` | the gdstk script of the core and the script of its picture, `doc/kanuka_active_diode_layout.png` |
| `benches/` | plain ngspice decks, one a bench; `efficiency.py` runs the efficiency deck for a corner's drive and `cycles.py` measures it cycle by cycle; `delay.py` runs the delay deck at its corner's drop slopes; `drive.py` runs the drive deck at the weak and strong points at once, each its own ngspice run; `model.py` extracts the model's parameters at its corner and runs the efficiency deck on the model and on the transistors; `wiring.py` extracts the core with Magic in the wiring style of its corner and runs the delay deck on it |
| `tests/cases/` | the pickup, the drain PNPs, the output load, the drives, the drop slopes and the turn-off slope, each with the run that made it |
| `tests/faults/` | the planted faults, as patches |
| `sizing/` | the scripts of the sizing tables and small generated summaries |
| `scripts/` | the drive search, the crossings' scripts and the waveform plots |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings outside CI |
| `doc/` | the design review, the crossings and a note for each design failure |

## Run time

Each bench runs one ngspice thread a run, and every run uses KLU as its sparse solver, which gave the same figures to their printed digits and about 20% less time. The extracted core makes the whole circuit about twice as slow to simulate as its schematic did. signoff starts the rows in the order of the locked limits file, so the whole circuit's four startup runs start only after the efficiency, drive, turn-off and overvoltage runs. `make test` therefore runs both configurations at once: `signoff/adsr.toml` with three quarters of the cores (at least two) and `signoff/active_diode.toml` beside it on the rest (at least one), whose log it prints after the whole circuit's. `.ci/run` passes the machine's core count and prints its own wall time and the CPU time of every process that it ran.

The table gives each bench's time from the timed run named in it, a `signoff sim signoff/adsr.toml` with the extracted core unless it names the core's configuration, and the runs that one CI run makes. The machine ran 6 to 10 simulations at once during these runs, which lengthens each by up to a third against an idle machine: the startup run at tt took 915 s of CPU alone and 1210 s beside nine others.

| Bench | Timed run | Simulated | Wall per run | CPU per run | Runs | CPU in CI |
|---|---|---|---|---|---|---|
| startup | `startup --corner tt` | 360 us | 15.0 min | 900 s | 4 | 60 min |
| drive | `drive --corner tt` | 220 and 290 us at once | 21.9 min | 2199 s | 1 | 37 min |
| overvoltage | `overvoltage --corner tt,ss_cold` | to the fifth release of shorting, 159 to 169 us | 8.4 min | 502 s | 4 | 33 min |
| efficiency | `efficiency --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.5,3.3,3.6` | 20 us | 1.9 min | 108 s | 9 | 16 min |
| model | `model --corner tt` | the blocks, then 20 us of the model and of the transistors | 5.7 min | 341 s | 4 | 23 min |
| turnoff | `turnoff --corner ss_cold --samples 8` | one core | 5.8 s | 5.7 s | 101 | 10 min |
| delay | `signoff/active_diode.toml delay --corner ss_cold --at vdd=3.6` | one core | 2.8 min | 167 s | 8 | 22 min |
| wiring | `signoff/active_diode.toml wiring --corner ss_cold --at vdd=3.6` | Magic, then one core | 2.8 min | 169 s | 8 | 23 min |
| quiescent | `quiescent --corner tt`, on the present circuit | a coarse pass of 158 us, then a fine pass of 281 us | 5.6 min | 338 s | 2 (one for a fault) | 11 min |
| shorting | `shorting --corner tt --samples 30` | one block | 4.5 s | 3.9 s | 31 | 2 min |
| bias | `bias --corner tt` | one block | 7 s | 5 s | 4 | 0.3 min |
| DRC, LVS and extraction | `signoff run signoff/active_diode.toml --only drc,lvs,pex`, not a `signoff sim` | | 7 s | 9 s | 2 (one for a fault) | 0.3 min |
| sizing tables | `python3 sizing/tables.py --jobs 3`, not a `signoff sim` | | 3.1 min | 459 s | 1 | 8 min |

The runs add up to about 246 CPU-minutes. The quiescent bench was timed on the present circuit, the model, delay and wiring benches on the circuit before its wake stage changed, and the others on the circuit before its level shifter and output stage changed. The whole circuit's runs take most of the time, and their steps are set by the switching edges rather than by a step limit (failure note Step limits and solver options on the whole circuit in doc). The delay deck holds every step to 0.5 ns over its whole run of about 52 us, and that is most of the delay, wiring and model benches' time, about 56 CPU-minutes together (the model bench's delay run took 153 s at tt). In a scratch copy of the present deck at ss_cold and 3.6 V, a 5 ns limit with a truncation tolerance of 0.5 took 19 s of CPU instead of 167 s and gave 10.60 ns of delay and 5.41 ns of turn-on, against 10.61 and 5.32 ns with the deck's steps and 10.71 and 5.41 ns with 0.25 ns steps, with Voff within 0.04% and the crowbar charges within 0.4%.

With these times a list schedule of both configurations' runs in signoff's order, on 8 cores with 6 and 2 of them, ends after about 30 minutes on an idle machine and 33 to 38 minutes with the slowing above, plus about 1.5 minutes for `make` and the unit tests.

The clean-clone run of the Results, on a machine of 8 cores, took 91.2 minutes of wall time and 535.9 minutes of CPU time. Every simulation ran about 2.3 times slower there than in the timed runs of the table: the efficiency bench at tt, which the table gives at 1.9 min a point, took 13.0 min for its three points on the circuit before the wake stage changed and 13.3 min on the present one, run side by side on the otherwise idle machine. In a clean-clone run of the commit before, the startup runs took 49 to 60 minutes, the overvoltage runs 33 to 35, the efficiency and model runs 6.7 to 10.1, the quiescent run 6.5 and the delay and wiring runs 2.0 to 3.4, and the drive bench ran past its former time-out of 60 minutes. In the run of the Results it took 77 minutes, within its time-out of 120.
