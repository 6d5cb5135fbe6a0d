# kanuka-bridge

kanuka-bridge is a SKY130 hard macro that rectifies a 1 MHz parallel-tuned inductive pickup into a 2.5 to 3.6 V rail at 10 mA for a batteryless radio chip. Two high-side PMOS active diodes carry the pickup current into the rail and a cross-coupled NMOS pair returns it from ground. Each active diode is switched by a folded-cascode comparator whose beta-ratio latch sets a turn-off threshold above zero, so the PMOS opens before the current reverses. A hysteretic comparator shorts the pickup through two NMOS switches when the rail rises past 3.75 V. Every device is a 5 V `g5v0d10v5` transistor or the kit's `res_high_po`.

The whole circuit is hand-written transistor schematics with a bench for every transistor row. The active-diode core (`kanuka_active_diode`: comparator, gate driver and reverse guard) is drawn by a gdstk script, checked in Magic and KLayout, matched by netgen, and simulated from its extracted netlist in every bench that uses it. The Verilog-A model is not written yet.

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
   reverse_guard        reverse_guard
```

| Block | File | Ports |
|---|---|---|
| `kanuka_rectifier` | `cells/kanuka_rectifier.spice` | ac1 ac2 vout vss vref |
| `kanuka_power_bridge` | `cells/kanuka_power_bridge.spice` | ac1 ac2 vout vss gate1 gate2 short_gate |
| `kanuka_active_diode` | `cells/kanuka_active_diode.spice` | sense other vout vdd vss ibias ready hold gate |
| `kanuka_diode_comparator` | `cells/kanuka_diode_comparator.spice` | inp inn vdd vss ibias out |
| `kanuka_gate_driver` | `cells/kanuka_gate_driver.spice` | in sense other vdd vss ready hold gate |
| `kanuka_reverse_guard` | `cells/kanuka_reverse_guard.spice` | sense other vdd vss ready gate |
| `kanuka_bias` | `cells/kanuka_bias.spice` | vdd vss ibias1 ibias2 ibias3 ready |
| `kanuka_shorting_comparator` | `cells/kanuka_shorting_comparator.spice` | vdd vss vref ibias ready hold short_gate |

`ready` rises once the bias current is above half its value and the rail above about 2.1 V, and falls below about 1.8 V. While it is low, each PMOS gate follows the opposite ac node, and `reverse_guard` pulls the gate to the rail whenever its own ac node is below the rail, so the bridge carries no reverse current during cold start; its swing path is shut once `ready` is high. `hold` is asserted only for shorting and turns both PMOS off before `short_gate` rises.

Each comparator wakes when its own `sense` passes about half the rail and sleeps below it, keeping only its bias branches, so only one comparator of the pair draws its full current at any time; a sleeping comparator's output reads as off. Its reference comes from the bias block as a gate-source voltage of the beta multiplier's unit across a `res_high_po`, which holds the comparator's current within 0.87 to 1.13 of typical over the corners, where the loop current alone falls to 0.6 of typical at ss_cold.

The macro's pins are those of `kanuka_rectifier`:

| Pin | Direction | Domain | Range | Driven or loaded by |
|---|---|---|---|---|
| ac1, ac2 | inout | pickup | -0.7 V to vout + 0.3 V | the parallel-tuned pickup (L2, C2) |
| vout | output | rail | 2.5 to 3.6 V in operation, at most 4.0 V | 220 nF and the load; supplies the controller |
| vss | ground | | 0 V | substrate and the low-side pair |
| vref | input | rail | 1.2 V | the reference of the chip, through 10 kohm in the benches |

## Results

Every figure below comes from the schematic (transistor level, junction areas and estimated wire loads), in the run of `signoff run signoff/adsr.toml` made by `make test`; none comes from an extracted layout or from the model. A limit is the specification's.

| Row | Limit | Figure | Where the worst lies | Status |
|---|---|---|---|---|
| efficiency | at least 75% | 86.7% (86.7 to 93.2%) | ff_hot, 2.5 V | met |
| reverse_charge | at most 2% | 3.3e-5% | ff_hot, 3.6 V | met |
| one_pulse | exactly 1 | 1 | every corner and point | met |
| weak_rail | 2.475 to 2.525 V | 2.496 V | tt | met |
| strong_rail | 3.564 to 3.636 V | 3.596 V | tt | met |
| turn_off_yield | at least 0.98 of 100 samples | 0.96 | ss_cold | missed, pending |
| delay | at most 15 ns | 18.81 ns (12.14 to 18.81 ns) | ss_cold, 2.5 V | missed at 2.5 V, pending |
| delay_stretch | at most 8 ns | 18.81 ns | ss_cold, 2.5 V | missed (stretch) |
| overvoltage | at most 4.0 V | 3.786 V (3.776 to 3.786 V) | ss_hot | met |
| shorting_trip | 3.6 to 4.0 V over 30 samples | 3.752 to 3.797 V | tt | met |
| startup | at most 200 us | 92.0 us (87.5 to 92.0 us) | ss_hot | met |
| bias_startup | at most 10 us | 1.81 us | ss_cold | met |
| quiescent | at most 250 uA | 210.3 uA | tt, 3.3 V | met |
| efficiency_stretch | at least 82% | 91.1% | tt, 3.3 V | met (stretch) |
| model_agreement | at most 3 points | not built | | pending |

The benches print more than their rows judge. At every corner the efficiency bench settles its window within 1 mV a cycle of drift and prints the current left in the PMOS at turn-off (3.9 mA at ss_cold and 2.5 V, up to 46 mA at ff_hot and 3.6 V) and the peak drop after it. The delay bench prints Voff and Von with their signs: Voff runs from 34.5 mV (ss_cold) to 103 mV (ff_hot), Von from 87.5 mV to 216 mV. In the startup bench `ready` rises at 85 to 87 us on a rail of 2.02 to 2.12 V.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet, each with its reason.

| Command | What it does |
|---|---|
| `make` | builds the sizing tables into `build/tables` (gm/ID, inverter delay, power-device on-resistance and gate charge at each corner) |
| `make test` | `make`, the project's unit tests, the pending list, then `signoff run` on each configuration in `signoff/` |
| `make drives` | searches the pickup drive for each corner and output point on the whole circuit and rewrites `tests/cases/drives.spice` (about 8 minutes on 8 cores) |
| `signoff sim signoff/adsr.toml BENCH --corner tt` | one bench at one corner, while designing |

CI (`.ci/run`) installs what it uses and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits |
| `benches/` | plain ngspice decks, one a bench; `efficiency.py` runs the efficiency deck for a corner's drive, and `cycles.py` measures it cycle by cycle |
| `tests/cases/` | the pickup, the drain PNPs, the output load, the drives and the turn-off slope |
| `sizing/` | the scripts of the sizing tables and small generated summaries |
| `scripts/` | the drive search |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and a note for each design failure |

## Run time

Each bench runs one ngspice thread a run. The CPU time below was read from the run folders of one `.ci/run` on a clean clone on 8 cores, which took 17 minutes of wall time and 106 minutes of CPU; the sizing tables took 98 s of it. The whole circuit at tt costs 2.75 s of CPU per simulated microsecond at a 1 ns maximum time step (the efficiency run at 2.5 V), and 2.2 s in the startup run, whose passive phase is cheaper.

| Bench | Simulated | CPU per run: tt, ss_cold, ss_hot, ff_hot | Runs |
|---|---|---|---|
| startup | 200 us | 435, 430, 432, 470 s | 4 |
| drive | 2 x 40 us | 205 s (tt only) | 1 |
| overvoltage | 90 us | 167, 156, 160, 168 s | 4 |
| efficiency | 40 us | 104 to 120 s | 9 |
| delay | one core, about 50 us | 67 to 70 s | 8 |
| turnoff | one core | 16 s a sample (ss_cold) | 100 |
| quiescent | 50 us | 6 s (tt only) | 1 |
| shorting | one block | 3.6 s a sample (tt) | 30 |
| bias | one block | 1 to 2 s | 4 |

The longest whole-circuit run, startup at ff_hot, takes under 8 minutes. signoff starts the runs in the order of the locked rows, so the startup runs begin last and set the end of CI.
