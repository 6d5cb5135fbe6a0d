Turn-off delay at ff with high passives
=======================================

At the crossing of fast process with high passives, 85 C and 3.6 V (``ff_high_hot`` in the crossings' configuration), the core's delay bench gives 15.47 ns on the extracted core, above the 15 ns of the specification's delay row. At the same crossing and 2.5 V it gives 13.95 ns, and over the locked corners 12.41 to 14.67 ns. Figures from ``make crossings JOBS=4`` (Crossings outside CI).

Cause
-----

The turn-off takes all of it: the comparator 14.0 ns from the crossing of Voff to its decision, and the driver 1.5 ns more. The comparator's speed follows its reference, a voltage across a ``res_high_po`` from followers on a weakly inverted NMOS stack. Fast NMOS lower that voltage and high passives raise the resistor, so both cut the current at this crossing, where in the locked corners slow NMOS come with high passives and fast with low, and the two partly cancel. Reference current from the bias bench at 2.5 V:

==================  =========
Corner              Reference
==================  =========
ss_low_cold         7.67 uA
ff_hot              7.15 uA
fs_27               6.24 uA
tt                  6.17 uA
sf_27               5.99 uA
ss_cold             5.52 uA
ss_hot              5.26 uA
ff_high_hot         4.93 uA
==================  =========

The locked corners are from ``signoff sim signoff/adsr.toml bias --corner tt,ff_hot,ss_cold,ss_hot`` in a scratch clone of this circuit, the crossings from ``make crossings``; all schematic.

Status
------

The reference was left as it is. In a scratch copy with both reference resistors 110 um long instead of 122 um, about 11% more reference current, the delay at this crossing and 3.6 V fell to 14.46 ns (``signoff sim crossings/crossings.toml delay --corner ff_high_hot --at vdd=3.6``, extracted core). The comparator's current follows the same reference at tt, so that change would lift the quiescent row by roughly 11% of the comparator's share, past the 250 uA of the specification, which the final circuit meets at 243.4 uA; that estimate was not simulated. A reference that spreads less over the crossings has not been tried.

Mended with the level shifter's limited keepers (failure note Level shifter fight at the high rail), not with the reference. The same bench on the core drawn for them gives 12.86 ns at this crossing and 3.6 V and 12.68 ns at 2.5 V (``signoff sim crossings/crossings.toml delay --corner ff_high_hot --at vdd=2.5,3.6``, extracted core), and the case has left ``signoff/pending``. The reference still spreads as above.
