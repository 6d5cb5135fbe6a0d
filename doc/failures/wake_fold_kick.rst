Slow turn-on after a wake
=========================

At twice the strong drive in start-up at ss_hot the comparator woke only 34 ns ahead of the turn-on crossing, and the turn-on took 17.6 to 24.9 ns on a rail of 2.83 to 2.40 V, against 10.8 ns at the rows' drives (design review A2, scratch runs of the efficiency deck, extracted core). The delay bench woke the core at least 130 ns ahead and did not see it.

Cause
-----

The comparator slept by opening switches in its fold sources' source leads. At wake the switches closed, the sources rose to the rail, and the step coupled through the fold sources' large gate capacitance onto ``ibias``, which took about 150 ns to recover; until then the latch had too little current to regenerate.

Fix
---

The fold sources sit on the rail with no switch, and a sleeping comparator turns its cascodes off (``xmcasoff`` pulls their gate to the rail), so the fold sources' drains rise to the rail and they carry no current while their gates and sources stay where they are. The fold sources are cut to 118 um to hold Voff (failure note Current left at turn-off at ff_hot and 3.6 V, attempt 6). The delay bench now reaches the turn-on crossing from 0 in 40 ns, so it wakes the core about 35 ns ahead.

==========================  ===========  ===========
Turn-on delay, 2.5 V        Before       After
==========================  ===========  ===========
ss_hot                      56.63 ns     10.51 ns
==========================  ===========  ===========

Both from ``signoff sim signoff/active_diode.toml delay --corner ss_hot --at vdd=2.5`` with the new bench, extracted core, each core in its own scratch clone. On the schematic with a 22 V/us edge from 0 the turn-on took 12.67 ns before and 5.84 ns after (fold sources at 120 um) at ss_hot and 2.5 V.
