Slow turn-off of the comparator latch
=====================================

The first cut missed the delay row at 2.5 V: 17.78 ns at ss_cold, 14.61 ns at tt and 11.74 ns at ff_hot and 3.6 V, with the input falling at the whole circuit's own slope (0.86, 0.98 and 1.12 V/us). These and the figures below come from the schematic, in scratch copies of the delay deck that saved the latch nodes and took the slopes of the efficiency runs; the rows themselves were not run until the last attempt.

Cause
-----

Before the trip the two Moff units hold ``latchb`` low. Once they saturate, ``latchb`` is a high-impedance node of about 20 fF that the growing imbalance current must carry from about 0.5 V to the NMOS threshold before the latch regenerates, and that took 12 of the 16 ns of the comparator at ss_cold. The time goes as the square root of the node's charge over the latch current, and the beta multiplier gave the comparator only 0.59 of its typical current at ss_cold.

Attempt 1, sizing within the first cut
--------------------------------------

Latch units of 0.5/0.5 um brought ss_cold to 15.19 ns; 0.42/0.5 um units, six Mon units, a wider input pair, a weaker or stronger level shifter and a lower tail current each moved the delay by less than 1 ns or made it worse. A latch of one Moff unit against three diode units took 39 ns. More latch current was the only lever that worked: twice the reference current gave 10.74 ns at ss_cold, with a comparator that the quiescent budget could not hold at typical.

Attempt 2, a comparator reference that holds over the corners
-------------------------------------------------------------

The comparators' references now come from a gate-source voltage of the beta multiplier's own unit across a 250 um ``res_high_po`` (3.7 to 5.0 uA over the corners at 2.5 V, against 3.1 to 5.8 uA from the loop alone). With 0.42/0.5 um units this gave 11.52 ns at ss_cold, 13.76 ns at ss_hot, 12.26 ns at tt and 13.02 ns at ff_hot and 3.6 V, and Voff rose to 53 mV at ss_cold while it fell at ff_hot. Adding 8 fF to each latch node, as a drawn core would, cost 2 ns.

Attempt 3, current only while the comparator can act
----------------------------------------------------

Only one comparator of the pair can see its input near the rail at any time, so each now wakes when its ``sense`` passes about half the rail and sleeps otherwise, keeping only its bias branches. The awake comparator runs at 2.5 times the first cut's current (ib of 88 uA, iss of 66 uA at tt) within the same quiescent budget. Two PMOS a side lift the rising side of the level shifter until the output has followed, which took 2.9 ns off the turn-on at ss_hot, and a reset keeps a sleeping comparator's output at off. The driver's output PMOS doubled to 300 um. The scratch deck then gave 9.50 to 12.46 ns over the four corners and both output points on the schematic with estimated wire loads (worst at ss_hot and 2.5 V, with the 0.9 V/us assumed there), Voff from 44 mV (ss_cold) to 96 mV (ff_hot, 3.6 V) and 8.6 mV rms of Voff over 12 mismatch samples at ss_cold.

Drawn core
----------

The first drawing of the core took the turn-off to 34.6 ns at ss_cold, because its wiring put 25 to 32 fF on each latch node against the 3 fF that the schematic had estimated. Adding only the extracted latch-node capacitance to the schematic cost 3.6 ns at tt, more than every other net together, since ``latcha`` and ``latchb`` swing apart and their mutual capacitance counts twice. The layout now draws the 17 latch units as one strip with each node's contacts on its own side, a vss bar between them and the level shifter at the strip's ends, which gives 7.9 and 10.4 fF with 0.35 fF between them; the fold sources went from 20 to 10 fingers.

The level shifter's boost PMOS of attempt 3 were removed. On the extracted core they lifted ``shiftb`` while the latch had not yet flipped, so the output pulsed once, the lock-out cleared its arm and the PMOS did not turn on in that half cycle (quiescent bench at tt, 3.3 V, ac2 rising at 2 V/us). The level shifter's PMOS became 0.42/1 instead, and the comparator reference resistor went from 250 to 180 um, which raised the awake comparator's current to ib of 120 uA and iss of 90 uA at tt and the quiescent worst state to 243.9 uA.

The extracted core then gives 13.5 to 14.6 ns (ss_hot, 2.5 V) at the corners' own drop slopes, against 8.1 to 9.9 ns on the schematic without wire loads (``signoff sim signoff/active_diode.toml delay``, with and without ``--schematic``).
