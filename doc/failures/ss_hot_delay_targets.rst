Turn-off and turn-on targets at ss_hot and 2.5 V
================================================

The project aims at 12.5 ns of turn-off delay and 10 ns of turn-on delay on the extracted core at every locked corner and both output points, to leave margin under the specification's 15 ns. With the limited shifter keepers and the break-before-make output stage, drawn and extracted, the delay bench gives 10.61 to 12.67 ns of delay and 5.32 to 10.59 ns of turn-on (``signoff sim signoff/active_diode.toml delay --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.5,3.6``). Both targets are missed at ss_hot and 2.5 V only: 12.67 ns of turn-off and 10.59 ns of turn-on. Every other point meets both.

Cause
-----

At ss_hot and 2.5 V the wiring adds 3.5 ns to the turn-on and 3.1 ns to the turn-off against the schematic (7.16 and 9.55 ns). Nodes probed in a scratch copy of the deck on the extraction put most of it in the comparator: the latch reaches ``shifta`` 1.5 ns later at turn-on and ``shiftb`` 2.5 ns later at turn-off. ``shiftb`` carries 8.6 fF of wiring and rises at the side-b keeper's current, 2.7 ns from ``shifta`` against 1.4 ns on the schematic. The keeper sets a trade between the two edges: a stronger keeper raises ``shiftb`` sooner at the turn-on and fights the pull-down longer at the turn-off.

Attempts
--------

The attempts were made on the drawing before the last change of the shift nodes' tracks, which gave 12.69 and 10.62 ns there. Attempts 2 and 3 are edited copies of its extracted netlist, run as ``benches/delay.py`` builds its deck, at ss_hot and 2.5 V unless stated.

=============================================================  ===========  ==========
Core                                                           Turn-off     Turn-on
=============================================================  ===========  ==========
1, as drawn                                                    12.69 ns     10.62 ns
2a, side-b mirror 16/1 um instead of 8/1 um                    12.75 ns     10.43 ns
2b, side-b keeper 1/1 um instead of 0.42/1 um                  13.20 ns     9.54 ns
2c, both                                                       13.61 ns     9.31 ns
3a, pull-up and release edges of the driver 1.5 times wider    12.80 ns     10.35 ns
3b, as 3a with a 0.6/1 um side-b keeper                        12.95 ns     9.86 ns
=============================================================  ===========  ==========

At ff_high_hot and 3.6 V the turn-off of 2a, 2b and 2c rose from 12.86 ns to 13.98, 13.52 and 20.30 ns. 3a widened ``xmreqp1``, ``xmreqp2``, ``xmupp`` and ``xmdownp``, and left ss_cold and ff_hot at 3.6 V within 0.06 ns. Over every attempt the two delays at ss_hot and 2.5 V add up to 22.7 to 23.3 ns, against the 22.5 ns that both targets allow, so neither the keeper nor the driver's sizing meets both targets. The drawn core is kept, since it gives the shortest turn-off.

Status
------

Open, with the best figures those of the present drawing, 12.67 and 10.59 ns, and listed in ``signoff/pending``. Meeting both targets needs 0.3 to 0.8 ns, depending on the keeper, out of the wiring of the comparator's latch and fold nodes.
