kanuka-bridge
=============

kanuka-bridge is a SKY130 hard macro that rectifies a 1 MHz parallel-tuned inductive pickup into a 2.5 to 3.6 V rail at 10 mA for a batteryless radio chip, and shorts the pickup when the rail rises past about 3.77 V. Two high-side PMOS active diodes carry the pickup current into the rail and a cross-coupled NMOS pair returns it from ground. Each active diode is switched by a folded-cascode comparator whose beta-ratio latch of matched unit transistors sets a turn-off threshold above zero, so the PMOS opens before the current reverses. The macro needs no supply of its own: it starts passively through the PMOS body diodes and runs its controller from the rail it makes. Every device is a 5 V ``g5v0d10v5`` transistor or the kit's ``res_high_po``.

Each figure below names its source: the transistor schematic, the extracted layout of the active-diode core (``kanuka_active_diode``, simulated with the other blocks as schematics), or the Verilog-A model, and the run that made it.

Block diagram
-------------

::

            L2, R2, C2 (pickup)
        ac1 o-----------------o ac2
            |                 |
   +--------+-----------------+--------+
   | power bridge                      |
   |   MP1 (gate1)  MP2 (gate2)  -> vout (220 nF, load)
   |   MN1, MN2 cross-coupled    -> vss
   |   MS1, MS2 (short_gate)     -> vss
   +--------+-----------------+--------+
            |                 |
   active diode 1       active diode 2       bias             shorting comparator
   sense ac1            sense ac2            references,      rail divider against vref,
   comparator, driver,  comparator, driver,  ready            hold, short_gate
   reverse guard        reverse guard

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range
     - Driven or loaded by
   * - ac1, ac2
     - inout
     - pickup
     - -0.7 V to a drain-junction drop above vout
     - the parallel-tuned pickup (L2, C2 across ac1 and ac2)
   * - vout
     - output
     - rail
     - 2.5 to 3.6 V in operation, at most 4.0 V
     - 220 nF and the load; supplies the controller
   * - vss
     - ground
     -
     - 0 V
     - substrate and the low-side pair
   * - vref
     - input
     - rail
     - 1.2 V
     - the chip's reference, through 10 kohm in the benches

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Rail in operation
     - 2.5 to 3.6 V
   * - Load
     - 10 mA (the model's sweeps run 1 to 20 mA)
   * - Temperature
     - -40 to 85 C
   * - Pickup
     - L2 4.7 uH, Q 20 at 1 MHz (1.48 ohm), C2 5.39 nF across ac1 and ac2
   * - Output capacitor
     - 220 nF
   * - vref
     - 1.2 V
   * - Drive
     - from the weak drive (rail at 2.5 V at tt and 10 mA) to twice the strong drive (3.6 V)

Operation
---------

From zero the pickup charges the rail through the PMOS body diodes and the low-side pair. While ``ready`` is low each PMOS gate follows the opposite ac node, and a reverse guard pulls the gate to the rail whenever its ac node is below the rail, so the bridge carries no reverse current. ``ready`` rises once the bias current is above half its value and the rail above about 2.2 V at tt, and falls below about 1.8 V.

Once ``ready`` is high, each comparator wakes as its ac node rises past about 0.37 of the rail, sleeps as it falls below about 0.27 of it, and while awake compares the drop across its PMOS with its two trip points. It turns the PMOS on at Von and off at Voff, both above zero, and a lock-out allows one pulse a half cycle. A sleeping comparator keeps only its bias branches.

When the rail passes the shorting trip, the shorting comparator raises ``hold``, which turns both PMOS off, and then ``short_gate``, which shorts both ac nodes to ground. The rail falls on its load to the release level and the cycle repeats.

Characteristics
---------------

The transistor figures come from ``signoff run`` of ``signoff/adsr.toml`` and ``signoff/active_diode.toml`` in a clean clone with an empty HOME (``.ci/run``), the run of the README's table of results, which also ran the model bench at each corner. Typical is tt at 27 C; the corners are tt, ss at -40 C and at 85 C with high passives, and ff at 85 C with low passives, at 2.5 and 3.6 V where the row names the rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Efficiency
     - 10 mA, 2.5 and 3.6 V, every corner
     - 88.6%
     - 90.6% (2.5 V), 92.5% (3.6 V)
     - 93.8%
     - at least 75%
     - extracted core
   * - Reverse charge
     - of the delivered charge a cycle, every corner and rail
     -
     -
     - 3.3e-5%
     - at most 2%
     - extracted core
   * - Pulses a half cycle
     - every corner and rail
     - 1
     - 1
     - 1
     - exactly 1
     - extracted core
   * - Rail at the weak and the strong drive
     - tt, 10 mA
     -
     - 2.4755 V, 3.576 V
     -
     - within 1% of 2.5 and 3.6 V
     - extracted core
   * - Turn-off delay
     - input crossing to 50% of the power gate, every corner and rail
     - 10.75 ns
     - 11.41 ns (2.5 V)
     - 12.77 ns
     - at most 15 ns
     - extracted core
   * - Turn-off threshold Voff
     - slow ramp, every corner and rail
     - 47.4 mV
     - 71.7 mV (2.5 V)
     - 101.2 mV
     - above 0
     - extracted core
   * - Turn-on threshold Von
     - slow ramp, every corner and rail
     - 82.5 mV
     - 121.2 mV (2.5 V)
     - 153.9 mV
     -
     - extracted core
   * - Turn-off yield
     - ss, -40 C, 2.5 V, 100 mismatch samples
     - 1.00
     -
     -
     - at least 0.98
     - extracted core
   * - Turn-off margin
     - same samples: mean 31.4 ns, 6.9 ns rms
     - 12.0 ns
     - 31.4 ns
     -
     - mean less 3 sigma above 0 (10.7 ns)
     - extracted core
   * - Rail peak
     - twice the strong drive, 1 mA, every corner
     - 3.774 V
     -
     - 3.788 V
     - at most 4.0 V
     - extracted core
   * - Shorting trip
     - tt, 30 mismatch samples
     - 3.733 V
     - 3.765 V
     - 3.794 V
     - 3.6 to 4.0 V
     - schematic
   * - Shorting release
     - tt, nominal
     -
     - 3.621 V
     -
     -
     - schematic
   * - Start-up to 90% of the settled rail
     - weak drive, 10 mA, every corner
     - 109.0 us
     - 117.5 us
     - 132.0 us
     - at most 200 us
     - extracted core
   * - Bias start-up
     - after the rail passes 2 V, every corner
     - 1.76 us
     - 1.76 us
     - 3.16 us
     - at most 10 us
     - schematic
   * - Controller current
     - tt, 3.3 V, the worst state: an ac node stepped up to 0.3737 of the rail, the step on which the wake stage snaps (241.5 uA at most once settled)
     -
     - 245.0 uA
     -
     - at most 250 uA
     - extracted core
   * - Controller current, both ac nodes at vss
     - tt, 3.3 V
     -
     - 61.1 uA
     -
     -
     - extracted core
   * - Model agreement
     - efficiency at 10 mA, every corner
     - 0.21 points
     -
     - 0.23 points
     - at most 3 points
     - model against extracted core

The current left in a PMOS at its turn-off is 7.6 mA at ss, -40 C and 2.5 V and 47.6 mA at ff, 85 C and 3.6 V; it charges the tank capacitor and is not lost. At the crossings outside the locked corners (sf and fs at 27 C, ss with low passives at -40 C, ff with high passives at 85 C) every figure above holds (the delay at most 12.88 ns, at ff with high passives and 3.6 V), and the controller current at ss with low passives and 2.5 V is 279.3 uA (Crossings outside CI).

Curves
------

Efficiency against load and against coupling come from the model (``make sweeps``, Sweeps of the model below); the waveforms from one run each of the transistor benches with the extracted core (``make plots``).

.. image:: startup_tt.png

Start-up from zero at the weak drive with 10 mA, tt (startup bench): ``ready`` rises at 109.6 us on a 2.17 V rail, and the rail settles at 2.477 V with t90 at 118.5 us.

.. image:: efficiency_cycle_ss_cold.png

One cycle of active diode 1 at ss, -40 C and 2.5 V (efficiency bench): ``gate1`` falls once ac1 passes Von, rises ahead of the coil current's zero, and ac1 then rises about 0.12 V above the rail on the current left at turn-off.

.. image:: shorting_cycle_tt.png

Shorting at twice the strong drive with 1 mA, tt (overvoltage bench): the rail swings between about 3.64 and 3.77 V.

.. image:: kanuka_active_diode_layout.png

The layout of the core (``layout/kanuka_active_diode.py``): 138.8 by 77.8 um, 10,807 um2, with the input pair and the fold sources in common centroid with dummies, the latch units interleaved on one centroid, guard rings, and the thick-oxide marker over every device. DRC finds no error in Magic or KLayout and netgen matches it to the schematic.

Passive bridge
--------------

The bridge that a user would otherwise take, four ``sky130_fd_pr__diode_pw2nd_05v5`` diodes of 5000 um2 each with the same pickup, weak drive and load, settles the rail at 2.318 V with 61.1% efficiency at tt (``signoff sim signoff/adsr.toml passive_bridge --corner tt``, schematic), against 2.494 V and 90.7% for this macro at the same drive (efficiency bench, tt, 2.5 V, extracted core). The bridge's diodes have no series resistance in that bench, because the kit's model stalls the time step with its own, so its figure is slightly kind to it.

Move to SKY130
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Source
   * - Device
     - ``g5v0d10v5``: 5.0 V across the gate oxide, 10.5 V drain to source
     - the kit's device name
   * - Peak against the limits
     - The rail peaks at 3.788 V at twice the strong drive. The ac nodes rise above the rail until the power PMOS drain junctions conduct. They rise most at the onset of shorting, when ``hold`` turns a conducting PMOS off and the coil current flows through its drain junction into the rail and the substrate until ``short_gate`` closes.
     - overvoltage bench, extracted core
   * - Gate oxide
     - 11.75 nm (``toxe`` of the 5 V PMOS), 2.94 fF/um2
     - the kit's model file of ``pfet_g5v0d10v5``
   * - Power PMOS gate
     - 5 mm by 0.5 um a side, 7.92 pF on at tt (3.17 fF/um2 with overlap), 21.9 pC from on to off at 3.3 V
     - ``sizing/mp_gate.csv`` (``make tables``)
   * - Gate charge at 1 MHz
     - 34.7 pC a pulse from the rail at tt and 3.3 V with the driver, 0.23 mW for both sides, 0.7% of the 33 mW delivered
     - model bench, tt, extracted core
   * - Threshold mismatch
     - A_VT 8.2 mV um for the NMOS, 12 mV um for the PMOS (``sw_mm_vth0``, the only mismatch of the 5 V devices)
     - the kit's ``models_global.spice``
   * - Input pair
     - 36 by 3 um NMOS, 0.79 mV a device
     - A_VT over the square root of the area
   * - Latch unit
     - 0.42 by 0.5 um NMOS, 17.9 mV a unit; the trip points follow the ratios of 9, 3 and 2 units, so the spread is carried by the turn-off margin (7.2 ns rms at ss, -40 C)
     - A_VT; turnoff bench, 100 samples
   * - Fold sources
     - 118 by 3 um PMOS, 0.64 mV a device
     - A_VT

Noise
-----

Noise is not stated. ngspice has no periodic noise analysis and its devices are silent in transient, and no ``.noise`` estimate has been made.

Sweeps of the model
-------------------

``make sweeps`` takes the model's parameters at tt (3.3 V), ss at -40 C (2.5 V) and ff at 85 C (3.6 V) from the model bench of each corner, which also gives the transistor point at 10 mA, and then runs the model alone. Each corner's parameters are used at every rail, so the ss figures at 3.3 and 3.6 V are likely a little kind. The run took 11.5 minutes with ``JOBS=4``, of which the three model benches took 7.3 to 7.9 minutes side by side and the model's own runs 2.8 minutes. The results are in ``doc/sweep_load.csv`` and ``doc/sweep_coupling.csv``, written by ``scripts/sweeps.py``.

.. image:: sweep_load.png

Efficiency against load, the rail held at 2.5, 3.3 and 3.6 V by a drive searched for each point (model; the stars are the transistor runs with the extracted core). All 54 points settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.5 V
     - 3.3 V
     - 3.6 V
     - Transistors at 10 mA (model)
   * - tt
     - 76.2 to 90.5%
     - 76.7 to 92.6%
     - 75.7 to 93.1%
     - 92.29% at 3.3 V (92.32%)
   * - ss, -40 C
     - 79.7 to 92.3%
     - 78.9 to 94.1%
     - 79.3 to 94.6%
     - 92.28% at 2.5 V (92.31%)
   * - ff, 85 C
     - 72.1 to 88.8%
     - 73.0 to 91.2%
     - 72.6 to 91.8%
     - 91.19% at 3.6 V (91.26%)

The low end of each range is at 1 mA, where the controller's current is a larger share of the output.

.. image:: sweep_coupling.png

Efficiency and rail against drive at a 10 mA sink, from a rail precharged to 2.5 V over 800 us (model). At 0.9 of the weak drive (0.662 V) the rail falls through ``ready``'s fall level and collapses at tt and ff; at ss the model run stopped on its time step after the collapse, and the point is marked failed. At 0.751 V the rail settles at 2.59 to 2.76 V. From about 0.85 V shorting takes over (at ff first), and from 0.966 V up to twice the strong drive the rail averages 3.65 to 3.67 V between about 3.55 and 3.76 V, with the efficiency falling from about 87% to 69 to 72%, since the shorted pickup still carries its circulating current.
