Level shifter fight at the high rail
====================================

The core's turn-off was 1.5 to 1.8 ns longer at 3.6 V than at 2.5 V, and longest at ss_cold and 3.6 V: 14.67 ns on the extracted core against 12.85 ns at 2.5 V (README, section Results). On the schematic at ss_cold and 3.6 V, ``latchb`` reached its high level 6.7 ns after the input crossing, but ``shiftb`` fell through half the rail only at 7.7 ns and ``decision`` at 8.1 ns.

Cause
-----

``xmshiftnb`` (2/0.5 um) pulls ``shiftb`` down with only the latch's high level on its gate, a single gate-source voltage of 1.0 to 1.22 V over the corners. It fights ``xmshiftpb`` (0.42/1 um), whose gate ``shifta`` is at vss, so the keeper sees the whole rail and its current grows with it. The extracted ``shiftb`` carries about 13 fF of wiring, which the fight has to discharge.

Fix
---

Each keeper sources through a PMOS on ``ibias`` (``xmlimita``, ``xmlimitb``), so its current is a mirror of the comparator's reference, as the latch's own current is, and no longer depends on the rail. Side a restores ``shifta`` only after a turn-off and is held to a 1/1 um mirror. Side b raises ``shiftb`` at every turn-on, so its mirror (8/1 um) was sized to keep that rise at ss_hot and 2.5 V close to the former keeper's. No keeper conducts at rest: the quiescent bench gives 243.78 uA at tt and 3.3 V on the schematic before and after (``signoff sim signoff/adsr.toml quiescent --corner tt --schematic``).

Attempts
--------

The attempts were scratch copies of the delay deck as ``benches/delay.py`` builds it, on the schematic with the former gate driver, at ss_cold and 3.6 V for the turn-off and ss_hot and 2.5 V for the turn-on. The former shifter gave 8.94 and 6.76 ns.

=======================================  ======================  ======================
Side b mirror                            Turn-off, ss_cold 3.6 V  Turn-on, ss_hot 2.5 V
=======================================  ======================  ======================
former keeper, no mirror                 8.94 ns                 6.76 ns
1/1 um                                   7.59 ns                 8.87 ns
4/1 um                                   7.75 ns                 7.06 ns
8/1 um                                   8.05 ns                 6.85 ns
16/1 um                                  8.56 ns                 6.77 ns
=======================================  ======================  ======================

A weak mirror on side b slows the turn-on, because ``shiftb`` then rises at the mirror's current. A pulse of strong pull-up on ``shiftb`` was tried to take that back: two PMOS in series from the rail, one gated by ``shifta`` delayed through two inverters and one by ``shifta`` delayed through three, conduct for one inverter delay after ``shifta`` falls, and side b's mirror was cut to 2/1 um. On the schematic with the new driver this gave 7.60 ns of turn-off at ss_cold and 3.6 V and 6.56 ns of turn-on at ss_hot and 2.5 V. At ff_high_hot and 3.6 V, however, the deck's slow ramp moves the latch through its trip point slowly, ``shifta`` falls while ``latchb`` is still at 0.9 V, and the pulse lifted ``shiftb`` for a moment before ``xmshiftnb`` pulled it down again. That short ``decision`` pulse consumed the lock-out, the power gate did not follow the later fast edge, and the deck measured Von at 196 mV. A pulse that does not wait for the latch cannot be safe at a slow input, so it was dropped for the 8/1 um mirror.
