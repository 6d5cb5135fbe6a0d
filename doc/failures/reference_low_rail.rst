Comparator reference below a 2.5 V rail
=======================================

While the rail climbs from about 1.9 V to 2.5 V in start-up, after ``ready``, the comparator reference followed the rail at ss_cold, and the nominal turn-off margin at the weak drive fell from 27.8 ns at 2.5 V to 3.7 ns at 2.05 V and -3.0 ns on a 1.91 V rail, so the PMOS opened after the coil current had reversed (design review A4).

Cause
-----

The reference was a gate-source voltage of the loop's unit, about 1.09 V, across a 180 um ``res_high_po``, driven by followers on a stack of two diodes. The followers' drains sit a source-gate voltage of the comparator mirror below the rail, so at ss_cold and 2.5 V they kept only 30 mV, and below 2.5 V the reference fell by about 4 uA/V.

Fix
---

The two diodes of the stack became one weakly inverted NMOS (``xmn_stack``, 32/8 um) with a resistor divider from its drain to its gate, which holds its drain at 1.63 of its gate-source voltage. Followers of 320/2 um on that node put about 0.5 V across 122 um resistors, and keep 0.55 V of headroom at ss_cold and 2.5 V (56 mV at 2.0 V). A PMOS in accumulation (``xmp_stack_capacitor``, 18/18 um, about 0.9 pF) across the upper resistor stops the stack from ringing after start-up.

Reference current into two comparators with their inputs at vss, in uA, from a DC sweep of the rail in a scratch deck of the bias schematic at each corner:

===============  =======  =======  =======  =======  =======  =======
Corner           1.8 V    2.0 V    2.2 V    2.5 V    3.3 V    3.6 V
===============  =======  =======  =======  =======  =======  =======
tt before        2.997    3.885    4.772    5.915    6.153    6.172
tt after         5.458    6.059    6.090    6.115    6.167    6.186
ss_cold before   2.306    3.157    4.025    5.282    5.666    5.681
ss_cold after    4.242    5.473    5.545    5.570    5.620    5.637
ss_hot before    2.807    3.578    4.335    5.223    5.384    5.402
ss_hot after     4.959    5.241    5.263    5.285    5.331    5.347
ff_hot before    3.754    4.695    5.612    6.738    7.115    7.139
ff_hot after     6.693    7.014    7.044    7.072    7.132    7.153
===============  =======  =======  =======  =======  =======  =======

At 3.3 and 3.6 V the reference moved by 1% or less; at 2.5 V it rose by 1.2 to 5.4%, since the former value already sat on the knee. Nominal turn-off margin at ss_cold in a scratch copy of the turnoff deck with the rail set lower, the slope scaled with the rail and ``ready`` held high (extracted core of the comparator before its fold sources moved to the rail):

==========  ========  ========  ========  =================
Rail        2.5 V     2.2 V     2.05 V    1.96 V (1.91 V)
==========  ========  ========  ========  =================
before      27.83 ns  13.12 ns  3.66 ns   -3.03 ns
after       28.94 ns  18.97 ns  11.78 ns  6.18 ns
==========  ========  ========  ========  =================

The bias bench (``signoff sim signoff/adsr.toml bias``, schematic) starts 1 us later at every corner (3.16 us at ss_cold, against 10 us allowed), since the stack now charges about 3 pF of follower gate, and the ``ready`` thresholds did not move. The quiescent row rose by 0.5 uA (``signoff sim signoff/adsr.toml quiescent --corner tt``). Over 100 mismatch samples of an operating point the reference's sigma is 0.60 to 0.69%, against 0.57 to 0.65% before at 3.3 V; at ss_cold and 2.5 V it is 0.69% against 0.27%, because the former reference there was set by the rail rather than by the loop. It moves ib and iss together, so it barely reaches Voff.

Attempts that missed
--------------------

1. One strongly inverted diode as the stack (1/8 to 2/16 um) with followers of 20/2 or 40/1 um and resistors of 72 to 122 um: flat to 2.0 V, but at 3.3 V the reference moved by -31% at ss_cold, +18% at ss_hot and +33% at ff_hot, since a difference of gate-source voltages follows the loop current, which falls to 0.6 of typical at ss_cold.
2. The two-diode stack with a narrow follower (0.42/8 to 1/20 um) for a smaller voltage across the resistor: -26 to -51% over the corners, and the stack still sat at 2.41 V, leaving ``xmp_stack`` no headroom.
3. The divided stack with a short lower resistor (1000 um) and 40 um followers: tracking held within 0.7% at 3.3 and 3.6 V, but the reference's sigma rose to 0.88 and 0.99% against 0.63 and 0.56%, since the divider carried more of the loop's mismatch; with 500 um the divider starved the stack at ss_cold (-21%).
4. The final sizes without the capacitor: the stack rang after start-up, the reference overshot to 9.0 uA (+63%) at ss_cold, and the bias start-up took 3.6 to 5.7 us.

These ran on the bias schematic in scratch DC sweeps, operating-point mismatch runs and the bias bench, at tt, ss_cold, ss_hot and ff_hot.
