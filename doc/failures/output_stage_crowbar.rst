Crowbar current in the output stage
===================================

At every edge both output devices of the gate driver conducted at once. On the schematic the output NMOS carried 2.93 pC while the output PMOS lifted the gate at ss_cold and 3.6 V, and 2.59 pC at ff_high_hot and 3.6 V. At the turn-on the output PMOS carried 1.35 and 1.67 pC. Figures from scratch copies of the delay deck as ``benches/delay.py`` builds it, with the charge integrated over each edge.

Cause
-----

The pull-up path had three stages from ``onb`` (``pd0``, ``pd1``, ``pg``) and the release of the pull-down five (``onb``, ``on``, ``nd0`` to ``nd2``, ``ng``), and the ``hold`` path had the same skew. At turn-off ``pg`` crossed half the rail 0.27 ns before ``ng`` on the schematic at ss_cold and 3.6 V. At turn-on the heavy ``pg`` rose after ``ng``.

Fix
---

Both gates are now three stages from ``onb``: a request gate (``request`` = on and en), a cross-locked gate and an inverter. The pull-up's lock gate is driven only once ``pull_down`` is below an NMOS threshold, and the pull-down's only once ``pull_up`` is above the rail less a PMOS threshold, so each output device releases before the other drives. ``in`` releases the pull-down two stages after the decision, ahead of the pull-up, which keeps the turn-off's time. ``ready`` low holds the pull-up gate high and the pull-down gate low, so the gate still floats onto the passive path. The output devices form the block ``kanuka_output_stage``, whose gate nets ``pull_up`` and ``pull_down`` are nets of the core's top cell.

Attempts
--------

All on the schematic, with the limited keepers of the failure note Level shifter fight at the high rail, in scratch copies of the delay deck. The former driver gave 9.47 ns of turn-off and 6.76 ns of turn-on at ss_hot and 2.5 V.

1. The former pull-up chain with a lock in its second stage, and a pull-down path of three stages from ``onb``. The crowbar fell to 0.01 to 0.29 pC, but at ss_hot and 2.5 V the turn-off took 10.01 ns and the turn-on 8.18 ns, because both releases waited for the whole other path.
2. As 1, with ``in`` releasing the pull-down and the stages sized up: 9.69 to 9.73 ns of turn-off and 7.81 to 7.84 ns of turn-on. The lock on the pull-up's second stage still waited for ``pd0``, one stage more than the release.
3. The present structure, sized on a scratch bench of the driver alone, whose input buffers take a ramp on ``shiftb`` through 50 kohm, by scoring both edges at ss_hot 2.5 V, ss_cold 3.6 V and ff_high_hot 3.6 V. The full delay deck gives 9.55 ns of turn-off and 7.16 ns of turn-on at ss_hot and 2.5 V, 7.96 and 3.40 ns at ss_cold and 3.6 V, and a crowbar of 0.02 to 0.26 pC (``signoff sim signoff/active_diode.toml delay --schematic``).

The turn-on at ss_hot and 2.5 V stays 0.4 ns longer than with the former driver, because the pull-down now waits for the pull-up's release behind the 300 um output PMOS. The output NMOS was widened from 60 to 100 um to take part of it back.
