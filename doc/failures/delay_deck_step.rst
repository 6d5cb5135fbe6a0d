Delay deck's fixed step
=======================

The delay deck held every step to 0.5 ns over its whole run of about 52 us. That took 167 s of CPU a run at ss_cold and 3.6 V, and the delays it gave were not settled in the step: at ss_hot and 2.5 V the turn-off read 12.67 ns with 0.5 ns steps, 12.77 ns with 0.25 ns and 12.80 ns with 0.1 ns, and the turn-on 10.59, 10.64 and 10.66 ns. Every figure below is from ``signoff sim signoff/active_diode.toml delay --corner ss_hot --at vdd=2.5`` on the extracted core, in a scratch clone with the deck's ``tran`` line changed.

Cause
-----

The turn-off node of the latch integrates a slowly growing imbalance before it regenerates, and with the signoff options' ``reltol=1e-3`` the truncation error allowed over that stretch is loose, so only the fixed step held the integration, and 0.5 ns was too coarse for it.

Fix
---

The deck lets the step grow to 5 ns and sets the truncation error instead (``trtol=0.1``, ``reltol=1e-5`` in the deck's own options). The slow ramp that sets Voff and Von moves 0.1 mV in 5 ns, so its trip points keep their figures within 0.04 mV.

==============================================  ===========  =========  =========
Deck's step at ss_hot and 2.5 V                 Turn-off     Turn-on    CPU
==============================================  ===========  =========  =========
0.1 ns fixed                                    12.80 ns     10.66 ns   734 s
0.25 ns fixed                                   12.77 ns     10.64 ns
0.5 ns fixed (the deck before)                  12.67 ns     10.59 ns
up to 1 ns, trtol 0.5                           12.50 ns     10.60 ns   93 s
up to 5 ns, trtol 0.5                           12.55 ns     10.60 ns
up to 5 ns, trtol 0.1                           12.69 ns     10.62 ns   35 s
up to 5 ns, trtol 0.1, reltol 1e-4              12.75 ns     10.63 ns   33 s
up to 5 ns, trtol 0.1, reltol 1e-5 (kept)       12.77 ns     10.63 ns   48 s
==============================================  ===========  =========  =========

At ss_cold and 3.6 V the kept deck gives 10.75 ns of turn-off and 5.44 ns of turn-on, and 0.1 ns steps 10.75 and 5.45 ns; at tt and 3.6 V it gives 10.99 ns against 10.96 ns with 0.25 ns steps. The CPU times were taken on a shared machine. The model bench's delay run and the wiring bench build their decks from the same template and take the same options.
