Lock-out clearing its own turn-on
=================================

In a transient of the lock-out sequence at tt with a 2 ns maximum step, the gate never turned on: the arm latch was cleared from onb in the same step in which onb began to fall, before the on latch had latched, and the driver settled in the other consistent state with arm and on both low.
The arm latch now clears from onlate, an inverter after on, so that it can only fall once on holds the turn-on path itself.
With a 0.5 ns and a 0.1 ns step the same sequence (turn-on, turn-off, a second crossing of Von without re-arming, re-arm, hold, and the passive path while ready is low) gave the expected gate at every check, so the benches keep a 0.5 ns step.
