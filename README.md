# kanuka-bridge

kanuka-bridge is a SKY130 hard macro that rectifies a 1 MHz parallel-tuned inductive pickup into a 2.5 to 3.6 V rail at 10 mA for a batteryless radio chip. Two high-side PMOS active diodes carry the pickup current into the rail and a cross-coupled NMOS pair returns it from ground. Each active diode is switched by a folded-cascode comparator whose beta-ratio latch sets a turn-off threshold above zero, so the PMOS opens before the current reverses. A hysteretic comparator shorts the pickup through two NMOS switches when the rail rises past 3.75 V. Every device is a 5 V `g5v0d10v5` transistor or the kit's `res_high_po`.

This is the first cut: the whole circuit as hand-written transistor schematics, working at every locked corner, with a bench for every transistor row. The core is not drawn yet, and the Verilog-A model is not written yet.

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
| `rectifier` | `cells/rectifier.spice` | ac1 ac2 vout vss vref |
| `power_bridge` | `cells/power_bridge.spice` | ac1 ac2 vout vss gate1 gate2 short_gate |
| `active_diode` | `cells/active_diode.spice` | sense other vout vdd vss ibias ready hold gate |
| `diode_comparator` | `cells/diode_comparator.spice` | inp inn vdd vss ibias out |
| `gate_driver` | `cells/gate_driver.spice` | in sense other vdd vss ready hold gate |
| `reverse_guard` | `cells/reverse_guard.spice` | sense other vdd vss ready gate |
| `bias` | `cells/bias.spice` | vdd vss ibias1 ibias2 ibias3 ready |
| `shorting_comparator` | `cells/shorting_comparator.spice` | vdd vss vref ibias ready hold short_gate |

`ready` rises once the bias current is above half its value and the rail above 2.0 V. While it is low, each PMOS gate follows the opposite ac node, and `reverse_guard` pulls the gate to the rail whenever its own ac node is below the rail, so the bridge carries no reverse current during cold start. `hold` is asserted only for shorting and turns both PMOS off before `short_gate` rises.

## Results

RESULTS_TABLE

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

RUNTIME_TABLE
