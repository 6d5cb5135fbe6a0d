Current left at turn-off at ff_hot and 3.6 V
============================================

At ff_hot and 3.6 V the power PMOS opened with 51.3 mA still in it (``off_current_ma`` of ``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=3.6``, extracted core), against 46 mA in the first cut. Voff rose by 10 to 16 mV from 2.5 to 3.6 V at every corner, from 93.2 to 105.6 mV at ff_hot and from 47.6 to 57.2 mV at ss_cold (``signoff sim signoff/active_diode.toml delay --corner ff_hot,ss_cold --at vdd=2.5,3.6``, extracted core). At ff_hot the current left falls by about 0.6 mA for each millivolt of Voff.

Cause
-----

The comparator's fold sources take their current through the switches ``xmfoldon1`` and ``xmfoldon2``, whose gates sit at vss while the comparator is awake. Their source-gate voltage is the whole rail, so at 3.6 V they drop less than at 2.5 V (38 against 46 mV at ff_hot), the fold sources get more source-gate voltage and ib rises faster than iss. X = (2 ib - iss)/gm follows, and Voff with it.

The devices that see the rail were found in a scratch copy of the delay deck's slow ramp on the schematic core, at ff_hot. A voltage source worth vdd - 2.5 V in series with a device's drain (or, for the fold switches, its gate) held that device at its 2.5 V bias while the rest of the circuit ran at 3.6 V. The schematic gives 96.2 mV at 2.5 V and 108.0 mV at 3.6 V. Holding every device below gives 96.5 mV at 3.6 V, so the list accounts for the whole rise.

=====================================================  ====================  ===================
Held at its 2.5 V bias                                 Voff at 3.6 V          Share of the rise
=====================================================  ====================  ===================
nothing                                                108.0 mV
fold switches ``xmfoldon1``, ``xmfoldon2`` (gate)      90.8 mV                +17.2 mV
stack PMOS ``xmp_stack``                               106.0 mV               +2.0 mV
followers ``xmn_follow1``, ``xmn_follow2``             106.8 mV               +1.2 mV
loop ``xmp_left``, ``xmn_wide1`` to ``xmn_wide4``      107.6 mV               +0.4 mV
tail ``xmtail`` and ``xmtailon`` (drain)               109.7 mV               -1.7 mV
cascodes and ``xmcassink``                             110.1 mV               -2.1 mV
input pair bodies                                      110.4 mV               -2.4 mV
tail reference ``xmtailref``                           111.7 mV               -3.7 mV
=====================================================  ====================  ===================

The stack PMOS and the followers run short of headroom at 2.5 V, so the reference (``xmbias``) rises from 6.74 to 7.14 uA between the two points. The tail source and its reference gain current with the rail through their output conductance, which lowers Voff. Only the fold switches carry a large share, and they are in the drawn core.

Attempt 1, a resistor from the rail into each flat node
-------------------------------------------------------

Three 250 um ``res_high_po`` from the rail into ``flat1`` and ``flat2``, with the flat resistors shortened from 180 to 140 um, make the comparator reference fall with the rail. In the scratch deck (schematic) Voff at ff_hot and 3.6 V fell from 108.0 to 98.3 mV, but Voff at ss_cold and 2.5 V fell from 47.8 to 46.9 mV. A resistor draws the same share at every corner, so holding ss_cold at 2.5 V would have taken about 25% of the reference at ss_hot and ss_cold at 3.6 V, where the delay has the least room. It was not run on the extracted core.

Attempt 2, wider fold switches
------------------------------

``xmfoldon1`` and ``xmfoldon2`` at 80 um instead of 20 um remove the cause. In the scratch deck (schematic) Voff then fell with the rail at ff_hot, 168.8 mV at 2.5 V and 159.6 mV at 3.6 V, because ib rose by about 20% at every corner and Voff is the small difference 2 ib - iss. Keeping X would need a new ratio of fold sources to tail and a new reference within the quiescent budget, with a new drawing of the core, so this was not carried further.

Attempt 3, fold switches at the drains
--------------------------------------

With the switches moved from the fold sources' sources to their drains, the fold sources keep their full source-gate voltage and the switch drop no longer reaches ib. In ``signoff sim signoff/active_diode.toml delay --schematic`` with the fold sources cut from 160 to 128 um to hold ib, Voff now fell with the rail (58.6 mV at 2.5 V and 53.3 mV at 3.6 V at ss_cold, 126.1 and 114.8 mV at ff_hot), but it rose at 2.5 V at every corner against the drawn design's 47.8 mV at ss_cold and 96.2 mV at ff_hot, and the delay at ss_hot and 2.5 V stayed at 9.9 ns. Bringing Voff back down needs less ib and so more delay at ss_hot and 2.5 V, where the extracted core has 0.43 ns left, and a new drawing of the core. It was not carried further.

Attempt 4, PMOS diode shunts at 3/2 um
--------------------------------------

Two PMOS diodes in series from the rail into each flat node conduct only near the top of the rail and mostly at fast corners, so they take current off the reference where Voff is highest and leave 2.5 V and ss_cold alone. With 3/2 um devices the extracted core gave 97.1 mV and 13.63 ns at ff_hot and 3.6 V, 83.2 mV and 14.19 ns at ss_hot and 3.6 V, and unchanged figures at 2.5 V (``signoff sim signoff/active_diode.toml delay --corner ff_hot,ss_hot --at vdd=2.5,3.6`` and ``--corner ss_cold``). The current left was 46.7 mA (``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=3.6``, extracted core), which missed.

Attempt 5, PMOS diode shunts at 4/2 um, taken out
-------------------------------------------------

With 4/2 um shunts (``xmp_shunt1_top``, ``xmp_shunt1_bottom`` and the same for the second output). In a scratch DC sweep of one pair into a node held at 1.15 V they carry 1.9 uA at ff_hot and 3.6 V and 0.8 uA at ss_hot and 3.6 V. They carry 0.05 uA at tt and 3.3 V, 0.02 uA at ss_cold and 3.6 V and less than 1 nA at 2.5 V. Above the rail's range they grow fast, to 5.4 uA at ff_hot and 4.0 V. The drawn core is unchanged, so DRC and LVS were not rerun. The fold switches still carry the rail into ib, and the shunts cancel that near 3.6 V rather than remove it.

Above the rail's range the shunts slow the comparators. At 3.8 V the delay is 16.0 ns at ss_hot and 15.96 ns at ff_hot, against 13.45 and 12.77 ns without the shunts (``signoff sim signoff/active_diode.toml delay --corner ss_hot,ff_hot --at vdd=3.8``, extracted core, in scratch copies whose slope file gave 3.8 V the slopes of 3.6 V). The delay rows are stated at 2.5 and 3.6 V. The rail passes 3.6 V only while shorting sheds the pickup's excess, up to the 3.78 V peak of the overvoltage bench, and there Voff is still 80 mV or more, which at the drop's 1.16 V/us puts the turn-off some 50 ns ahead of the current's reversal.

At the crossing of ff with high passives and 3.6 V, however, the high resistors lower the reference to 4.86 uA, and the shunts took 2 uA of it, which left 2.79 uA and a delay of 22.58 ns (turn-on 20.29 ns), above the 15 ns of the delay row, and a turn-off 5.6 ns after the coil current's zero (``make crossings`` with scratch delay runs at 3.6 V, extracted core; see Crossings outside CI in doc). A fixed current taken off a reference that the resistors scale cannot hold over the passives' range, so the shunts were taken out again.

All figures below come from the extracted core, except the bias bench, which runs the bias schematic alone. The figures before the shunts at ff_hot and ss_cold come from ``signoff sim signoff/active_diode.toml delay --corner ff_hot,ss_cold --at vdd=2.5,3.6`` and the efficiency run above, and the others from the clean-clone run of the README (section Results).

=============================  ===========  ===========  ================================================================================
Check                          Before       After        Run
=============================  ===========  ===========  ================================================================================
current left, ff_hot 3.6 V     51.3 mA      45.6 mA      ``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=3.6``
efficiency, ff_hot 3.6 V       not run      91.6%        the same run
Voff, ff_hot 3.6 V             105.6 mV     95.3 mV      ``signoff sim signoff/active_diode.toml delay --corner ss_hot,ff_hot --at vdd=3.6``
delay, ff_hot 3.6 V            12.69 ns     13.89 ns     the same run
delay, ss_hot 3.6 V            13.49 ns     14.38 ns     the same run
delay, tt 3.6 V                12.55 ns     13.01 ns     ``signoff sim signoff/active_diode.toml delay --corner tt --at vdd=3.6``
delay, ss_hot 2.5 V            14.57 ns     14.57 ns     ``signoff sim signoff/active_diode.toml delay --corner ss_hot,ss_cold --at vdd=2.5``
Voff, ss_cold 2.5 V            47.6 mV      47.6 mV      the same run
turn-off margin, ss_cold       not run      27.61 ns     ``signoff sim signoff/adsr.toml turnoff --corner ss_cold --samples 0``
quiescent, tt 3.3 V            243.9 uA     241.9 uA     ``signoff sim signoff/adsr.toml quiescent --corner tt``
bias start-up, worst           2.20 us      2.20 us      ``signoff sim signoff/adsr.toml bias`` (schematic)
=============================  ===========  ===========  ================================================================================

At ss_cold and 2.5 V the shunts carry less than a nanoampere, and the nominal margin and Voff there did not move.

Attempt 6, fold sources on the rail, asleep by the cascodes
-----------------------------------------------------------

The fold switches are gone. The fold sources' sources sit on the rail, and a sleeping comparator turns its two cascodes off instead: ``xmcasoff`` pulls the cascodes' gate to the rail, so the fold sources' drains rise to the rail and they carry no current. Without the switches' drop ib follows the mirror's ratio, so the fold sources are cut from 160 to 118 um (14.75 times the reference against the tail's 15) to keep Voff at ss_cold where it was. A width of 128 um gave 56.6 mV at ss_cold and 114.2 mV at ff_hot and 3.6 V, and 120 um gave 48.4 and 99.0 mV (``signoff sim signoff/active_diode.toml delay --schematic``); 120 um left 46.1 mA at ff_hot and 3.6 V on the extracted core, just above the first cut, so the width went down to 118 um. The core was redrawn (DRC and LVS pass, 15,448 um²).

All figures below come from the extracted core, in scratch clones of the change, with the delay bench that wakes the core 35 ns ahead of the turn-on crossing (design review A2).

=============================  ===========  ===========  ================================================================================
Check                          Before       After        Run
=============================  ===========  ===========  ================================================================================
current left, ff_hot 3.6 V     50.0 mA      44.2 mA      ``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=3.6``
efficiency, ff_hot 3.6 V       not kept     91.2%        the same run
current left, ff_hot 2.5 V     26.1 mA      28.0 mA      ``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=2.5``, at 120 um
Voff, ff_hot 2.5 V             93.2 mV      98.3 mV      ``signoff sim signoff/active_diode.toml delay --corner ff_hot --at vdd=2.5,3.6``
Voff, ff_hot 3.6 V             105.6 mV     94.5 mV      the same run
Voff, ss_cold 2.5 V            47.6 mV      47.6 mV      ``signoff sim signoff/active_diode.toml delay --corner ss_cold --at vdd=2.5``
delay, worst                   14.59 ns     14.41 ns     delay at ss_hot, ss_cold, ff_hot and tt, 2.5 and 3.6 V (before: ss_hot 2.5 V; after: ss_cold 3.6 V)
turn-off margin, ss_cold       4.9 ns       5.76 ns      ``signoff sim signoff/adsr.toml turnoff --corner ss_cold``, mean less 3 sigma of 100 samples, all turned off early
quiescent, tt 3.3 V            246.0 uA     244.9 uA     ``signoff sim signoff/adsr.toml quiescent --corner tt``, at 120 um
=============================  ===========  ===========  ================================================================================

The figures before come from the clean-clone run of the former core; those marked at 120 um come from the run at that width, one step before the final one.

The comparator reference was changed afterwards (failure note Comparator reference below a 2.5 V rail); with both changes the current left at ff_hot and 2.5 V is 28.0 mA (``signoff sim signoff/adsr.toml efficiency --corner ff_hot --at vdd=2.5``, extracted core, scratch clone), and the clean-clone run of the README gives the final figures.

Status
------

Met by attempt 6: 44.2 mA at ff_hot and 3.6 V against the first cut's 46 mA, with the cause removed rather than cancelled. Voff no longer rises with the rail at any corner measured (ss_cold 47.6 and 48.1 mV, ss_hot 77.6 and 76.3 mV, tt 70.6 and 73.0 mV, ff_hot 98.3 and 94.5 mV at 2.5 and 3.6 V); at tt it still rises by 2.4 mV, from the tail's output conductance.
