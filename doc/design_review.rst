Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working cases by hand; nothing was simulated in the review itself. A second reading of the plan added S1 to S4, and the review of the first landing added F1 to F7. The later change of the architecture (the comparator's sleep below its wake level and its reference from a gate-source voltage across a resistor) was reviewed in the same way from the specification, the plan and the changed cells, this time with ngspice runs of the extracted core, which gave A1 to A5. The later work on the turn-off's margin (the level shifter, the output stage's break-before-make and the delay bench's probes) was checked with runs of the extracted core and gave B1 to B3. Each row gives the failing case, its severity, the fix or the reason for none, and the bench or run that covers it. The figures that these runs gave are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A latch of one beta ratio trips at zero or below, so Voff is not positive and the PMOS opens after the current reverses (about 11% reverse charge at ss_cold, 2.5 V).
     - serious
     - Asymmetric beta ratio in ``diode_comparator``: Moff < 1 and Mon·Moff > 1 put both trips above zero.
     - ``delay`` prints ``voff_mv`` and ``von_mv`` with their signs at every corner and both output points; rows turn_off_yield and reverse_charge.
   * - R2
     - At the lowest Ron the current at turn-off lifts the drop across the open PMOS above Von, so the PMOS fires again.
     - serious
     - One-pulse lock-out in ``gate_driver``, re-armed when ``sense`` falls below vdd/2. A replica of MP was not taken, because the lock-out needs fewer devices in the drawn core.
     - Row one_pulse; ``efficiency`` prints ``off_current_ma`` and ``drop_after_mv``.
   * - R3
     - A turnoff stimulus at the drain current's own slope, which falls at the switching edge, fails every good sample.
     - serious
     - The stimulus falls at the coil current's slope at the end of conduction, recorded in ``tests/cases`` with its run; the deck stops if it lies outside 25% of vdd/L2.
     - ``turnoff`` checks the slope; ``efficiency`` prints ``slope_ma_ns``, 0.595 mA/ns at ss_cold and 2.5 V, which ``tests/cases/turnoff_slope.spice`` records.
   * - R4
     - Voff budgeted at ss_hot but judged at ss_cold, where X is smaller, leaves about 1.9 sigma of margin.
     - serious
     - Voff is designed for 30 mV at ss_cold with 2.6 sigma of offset, and the turnoff deck takes its bias from the schematic ``bias`` block.
     - Row turn_off_yield, 100 samples at ss_cold.
   * - R5
     - A 50 uA comparator at ss_cold, 2.5 V takes 8 to 14 ns alone, so the chain misses 15 ns.
     - serious
     - About 90 uA a comparator, latch units near minimum, matching area in the input pair, each part budgeted at its own worst corner.
     - Rows delay and quiescent.
   * - R6
     - Each MP drain is the emitter of a vertical PNP; with the gate at the rail the junction carries the passive current and most of it is lost to the substrate.
     - serious
     - The benches carry each drain's PNP, scaled to its area. While ``ready`` is low the PMOS gate follows the opposite ac node.
     - ``startup`` prints ``substrate_ma``, the PNP collector current before ``ready``. A run of the startup deck at ss_cold outside CI with the PNPs taken out brought up ``ready`` at 87.07 us against 87.17 us with them, since the channels carry the passive current; the substrate loss is largest at ss_hot (1.2 mA).
   * - R7
     - A rectifier stuck in its passive phase still reaches 90% of its own settled value in time, so the startup row passes a design that never turns active.
     - serious
     - ``startup`` prints the time ``ready`` rises and settles its value over 10 us ending 45 us after ``ready``; a rail that never brings up ``ready`` gives no value.
     - Row startup at every corner.
   * - R8
     - A 20-cycle settle against a 45 to 61 us rail time constant measures a rail still rising.
     - minor
     - The efficiency run starts the tank in its steady state from a precharged rail, uses the drive searched for that corner and point, opens its window once the rail moves less than 1 mV a cycle, and gives no value beyond 2% from the point.
     - ``efficiency`` prints ``rail_v``, ``drift_mv`` and ``window_us``.
   * - R9
     - The startup runs alone could exceed the CI time.
     - minor
     - The CPU time of each bench was measured and is in the README; the startup runs are the longest.
     - Timed CI run on 8 cores.
   * - R10
     - A 4 mm MP is about 2.6 ohm at ss_hot and 2.5 V.
     - minor
     - MP is 5 mm.
     - The sizing tables' on-resistance of MP at every corner.
   * - S1
     - With each PMOS gate simply following the opposite ac node while ``ready`` is low, the four power devices conduct backwards after each peak and the rail stalls below the 2.0 V ``ready`` level.
     - serious
     - Confirmed before the fix: the plain cross-coupled path held the rail at 1.47 V at tt with a 0.75 V drive. ``gate_driver`` now adds a common-gate PMOS comparator of ``sense`` against the rail that pulls the gate to the rail while ``sense`` is below it, so the channel carries no reverse current during cold start.
     - Row startup at every corner, ff_hot included, with ``t_ready_us`` printed.
   * - S2
     - Current probes at the rectifier's own ports would miss the PNP emitter current and overstate efficiency.
     - serious
     - The probe sits between the pickup, C2 included, and the node that joins the rectifier's port and the PNP emitter.
     - ``efficiency`` deck; its input power includes all PNP current.
   * - S3
     - ``hold`` asserted while ``ready`` is low would hold the PMOS off during cold start and leave the current to the junctions.
     - serious
     - ``hold`` is asserted only for shorting, and ``ready`` low overrides it: the output stage and the hold pull-up are off and the passive path is on.
     - Row startup.
   * - S4
     - The delay and turn_off_yield rows are run on the core's schematic in a configuration of kind models, so a layout that slows the core or breaks LVS would still pass.
     - serious
     - The core is drawn, and the delay row lives in ``signoff/active_diode.toml``, of kind analog, which checks its layout in Magic and KLayout, matches it in netgen and judges the delay on its extracted netlist. In ``signoff/adsr.toml`` the core carries its ``layout`` key, so row turn_off_yield and every whole-circuit bench simulate the extracted core.
     - Rows delay and voff_positive of ``signoff/active_diode.toml`` with its DRC, LVS and extraction; row turn_off_yield of ``signoff/adsr.toml``.
   * - F1
     - The swing path of ``reverse_guard`` stays on after ``ready``: with an ac node above an NMOS threshold and its PMOS off, about the rail over 10 kohm flows from the gate driver into the other ac node. The quiescent bench held both ac nodes at vss, the one state in which the path is off, so its row passed.
     - serious
     - Confirmed before the fix on the schematic at tt, 3.3 V: 388.1 uA with one ac node at half the rail, against 210.3 uA with both at vss. A second NMOS in series with the swing path takes its gate from a node that ``sense`` charges through a PMOS while ``ready`` is low and that ``ready`` discharges, so the path still works from a rail near zero and is off once ``ready`` is high; an NMOS gated by the inverse of ``ready`` would not conduct below about one threshold of rail. The quiescent bench now builds the rectifier from its blocks with the controller's supply apart from the bridge's source, and takes the worst of both ac nodes low, each between the rails, and each 0.4 V above the rail with its PMOS on (failure note Swing path drawing from the driver after ready).
     - Row quiescent at tt, 3.3 V, schematic: 226.3 uA, in the state between the rails (210.3 uA with both ac nodes at vss or one conducting); 224.3 uA, in the conducting state, in a later run with the changed comparator and bias block. Row startup passes at every corner with the fix (see F3).
   * - F2
     - The delay bench ramps the turn-off drop at 1.3 ohm × vdd/4.7 uH at every corner and point rather than at the circuit's own rate, and does not show which stage takes the delay.
     - minor
     - The efficiency bench prints the drop's fall over the 10 ns that end 4 ns before each turn-off edge (``turnoff_fall_v_us``) and its rise from the rail to each turn-on (``turnon_rise_v_us``). ``scripts/find_drives.py`` (``make drives``) records both for each corner and point in ``tests/cases/drop_slopes.spice`` with the runs that gave them: 0.83 to 1.19 V/us and 13.5 to 19.5 V/us. The delay bench is a command bench, ``benches/delay.py``, that writes these slopes into ``benches/delay.sp`` for its own corner and point, and prints the turn-off delay's stages: the comparator to its output, the lock-out and buffers to the output stage's gate, and the output stage to 50% of the power gate.
     - Row delay, with the first cut's comparator on the schematic: 11.76 to 17.79 ns, worst at ss_cold, 2.5 V (18.81 ns there with the former stimulus). With the comparator of this landing (failure note Slow turn-off of the comparator latch): 8.12 to 9.90 ns on the schematic and 13.5 to 14.6 ns on the extracted core, worst at ss_hot, 2.5 V; on the schematic the comparator takes 7.27 to 8.36 ns, the lock-out and buffers 0.42 to 0.85 ns and the output stage 0.38 to 0.69 ns. Voff 47.8 to 108.0 mV and Von 89.4 to 164.2 mV on the schematic, all above zero; the project row voff_positive holds Voff above zero on the extracted core.
   * - F3
     - The startup bench settles its value over 35 to 45 us after ``ready``, one rail time constant, so t90 is taken against a rail still short of its end (2.314 V against 2.495 V at tt).
     - serious
     - The run lasts 360 us, about five rail time constants of 45 us (measured from the weak drive at tt, 2.5 V) after ``ready``; the settled value is the mean of the last 10 us, and the run gives no value if that differs by more than 2 mV from the 10 us before, which leaves under 2 us of error in t90.
     - Row startup, schematic, in runs of 310 us with the drives of the former search: t90 110.0 us at ss_cold, 117.5 us at tt, 132.5 us at ss_hot and 124.5 us at ff_hot; ``ready`` at 90 to 132 us on a rail of 2.14 to 2.24 V; settled 2.461 to 2.546 V with 0.87 to 1.45 mV of drift over the last 10 us. A run of 360 us at ff_hot with the drives of the new search gave 127.1 us, ``ready`` at 133.6 us and 0.40 mV of drift.
   * - F4
     - The turnoff fixture puts the tank capacitor from ``sense`` to ground and feeds the rail through 0.5 ohm, so that the rail falls with the current; its nominal margin at ss_cold, 2.5 V is about 2 ns larger than the whole circuit's.
     - serious
     - The tank capacitor spans ``sense`` and ``other``, ``other`` has the bridge's low-side pair and is released from the rail at the start, and the rail is the output's 220 nF with 10 mA, fed through 10 ohm so that it rises with the PMOS current as in the circuit. With the capacitor across the nodes and the stiff rail, the fixture gave 6.4 ns. The efficiency bench prints ``margin_ns``, the worst time in its window from a gate's 50% rise to the coil current's zero.
     - At ss_cold, 2.5 V without mismatch, schematic: the fixture gives 9.91 ns (12.0 ns before), and the efficiency run 9.84 ns at its worst turn-off and 10.06 ns on average. With the comparator of this landing and its extracted core, row turn_off_yield gives 100 of 100 samples early at ss_cold, with a margin of 28.1 ns mean and 7.7 ns rms (12.1 ns at least); the project row turn_off_margin holds the mean less three standard deviations above zero.
   * - F5
     - The overvoltage bench takes the rail's peak up to the first release of shorting only.
     - serious
     - The run ends at the fifth release of shorting, and the peak is the maximum over the whole run; a run that reaches 300 us without the fifth release gives no value.
     - Row overvoltage, schematic: 3.771 V at tt and 3.778 V at ss_cold, in runs of 170 us whose fifth release fell at 163.6 and 159.8 us, after which the run became 200 us long. Runs of 200 us gave 3.784 V at ff_hot, against 3.774 V up to its first release, and 3.757 V at ss_hot, with the fifth release at 163.8 and 158.3 us. All four with the drives of the new search.
   * - F6
     - The test of stored energy in the efficiency measurement asks only for more than 25 mW, so it passes with the capacitor's term deleted or doubled; ``efficiency.measure`` and ``find_drives.rail_slope`` have no test with a known answer.
     - minor
     - The test expects the load's power plus 0.39 mW of stored energy within 0.02 mW. New tests run ``efficiency.measure`` on a written run (columns in either order, drains as five BSIM magnitudes, a reverse tail that only the orientation makes reverse, swapped ac nodes, a missing column), ``rail_slope`` on a stand-in ngspice with drifts of +0.4, -0.4 and +0.8 mV a cycle, too few cycles and a failed run, and the new margin and slope figures.
     - ``python3 -m pytest -q tests``; deleting or doubling the stored-energy term, dropping the drain orientation, or swapping the gate or ac columns in ``measure`` each fails a test.
   * - F7
     - The drive bench averages 30 to 40 us after a precharge to the point itself, so only about half of a drive's error shows in weak_rail and strong_rail.
     - serious
     - The rail starts 0.2 V below the point and runs 220 us at the weak drive and 290 us at the strong one, about five rail time constants; each value is the mean of the last 10 us and is given only if it moved less than 1 mV from the 10 us before. The stricter bench showed the drives of the former search off by the controller current that F1 removed (2.5146 V and 3.6413 V, strong_rail missed), so the drive search was run again.
     - Rows weak_rail and strong_rail, schematic: with the drives of the former search 2.5146 V (drift 0.47 mV) and 3.6413 V (drift 0.39 mV), strong_rail missed. With the drives of the new search the extracted core gives 2.490 V (drift 0.36 mV) and 3.573 V (drift 0.26 mV) in ``signoff sim signoff/adsr.toml drive --corner tt``, which now runs the two points at once.
   * - A1
     - With one ac node held between the rails where its comparator wakes, the awake comparator and the crowbar current of the inverters on ``sense`` draw more than 250 uA at tt and 3.3 V. The quiescent bench held the node at half the rail, just below the wake level, so the row passed.
     - serious
     - Confirmed: a scratch DC sweep of the extracted core at tt, 3.3 V stays above 250 uA from 1.90 to 2.28 V of ac1. The quiescent bench now steps each ac node from 0.30 to 0.80 of the rail and judges the worst step. Both inverters on ``sense`` are now long and weak (0.42/2 um), which moves the wake to about 0.42 of the rail at tt and leaves little crowbar current (failure note Quiescent current in the comparator's wake band).
     - Row quiescent, extracted core (``signoff sim signoff/adsr.toml quiescent --corner tt``): 279.7 uA at 0.60 of the rail before the fix, 244.1 uA at the worst step after it, and 60.3 uA with both nodes at vss; 246.0 uA at 0.44 of the rail in a clean-clone run without the bias block's shunts, before A2 to A4 were mended, and 243.4 uA at 0.425 of the rail in a later clean-clone run; C1 found a band that those steps missed.
   * - A2
     - The fold switches sit in the fold sources' source leads. As they close at wake, the step couples through the fold sources' gate capacitance onto ``ibias`` and pulls the mirror's source-gate voltage down by 170 to 230 mV for about 150 ns, while the turn-on follows the wake by 34 to 62 ns. The delay bench wakes the core at least 130 ns ahead and does not see it.
     - erodes a margin
     - Mended. The fold sources now sit on the rail with no switch, and a sleeping comparator turns its cascodes off instead (``xmcasoff`` pulls their gate to the rail), so the fold sources' drains rise to the rail and they carry no current while their gates and sources stay put. The delay bench now reaches the turn-on crossing from 0 in 40 ns, which wakes the core about 35 ns ahead, as close as the 34 ns seen at twice the strong drive. On that bench the former core took 56.63 ns to turn on at ss_hot and 2.5 V, the mended one 10.51 ns (``signoff sim signoff/active_diode.toml delay --corner ss_hot --at vdd=2.5``, extracted core, each in a scratch clone). Failure note Slow turn-on after a wake.
     - Row delay of ``signoff/active_diode.toml``, whose turn-on half now starts from a wake 35 ns ahead, at every corner and both output points.
   * - A3
     - The 30 mV across each fold switch cuts ib to 93 uA at tt instead of the 116 uA of the mirror's ratio, so the latch gets 34% less current at tt and 39% less at ss_cold, and the switch's drop falls as the rail rises, which carries the rail into ib and Voff.
     - erodes a margin
     - Mended with A2: no switch is left in the fold path. The fold sources are cut from 160 to 118 um so that 2 ib - iss keeps Voff near its former value at ss_cold; Voff now falls slightly with the rail at ff_hot (98.3 mV at 2.5 V, 94.5 mV at 3.6 V), and the current left at ff_hot and 3.6 V is 44.2 mA (failure note Current left at turn-off at ff_hot and 3.6 V, attempt 6).
     - Rows delay and voff_positive of ``signoff/active_diode.toml``; ``efficiency`` prints ``off_current_ma`` at ff_hot and 3.6 V.
   * - A4
     - At ss_cold and 2.5 V the reference's followers keep only 30 mV, so below 2.5 V the reference follows the rail (about 4 uA/V) and the comparator slows. The nominal turn-off margin at the weak drive falls from about 28 ns at 2.5 V to 12.9 ns at 2.19 V, 4.7 ns at 2.05 V and 1.2 ns at 1.96 V, against 7.7 ns rms over mismatch.
     - erodes a margin
     - Mended in the bias block: a stack at 1.63 gate-source voltages of a weakly inverted NMOS, with wide followers over 122 um resistors, keeps 0.55 V on the followers at ss_cold and 2.5 V, and the reference within 2% of its 2.5 V value down to 2.0 V. The nominal margin at 2.05 V rose from 3.66 to 11.78 ns and on a 1.91 V rail from -3.03 to 6.18 ns. Failure note Comparator reference below a 2.5 V rail.
     - Scratch DC sweeps of the bias block with two comparators as load, and scratch copies of the turnoff deck at 2.2, 2.05 and 1.96 V (extracted core); the bias bench at every corner; no row below 2.5 V, which is outside the specification's range.
   * - A5
     - The comparator's comments put its wake at half the rail and 90 ns or more ahead of each turn-on, and the followers' headroom at 70 mV.
     - minor
     - Corrected from the runs: the wake lies at 0.51 to 0.61 of the rail, 55 to 62 ns ahead of ``sense`` reaching the rail at the weak and strong drives and 34 to 47 ns at twice the strong drive, and the followers keep 30 mV at ss_cold and 2.5 V. The long inverters of A1 later moved the wake to about 0.42 of the rail at tt, and the stack of A4 gave the followers 0.55 V; the comments give those.
     - Scratch DC sweep of the wake inverter over the corners and both rails; the efficiency runs.
   * - B1
     - The level shifter's pull-down ``xmshiftnb`` has only the latch's high level on its gate, one gate-source voltage (1.22 V at ss_cold and 3.6 V on the schematic), and fights ``xmshiftpb``, whose gate sees the whole rail. The turn-off is 1.5 to 1.8 ns longer at 3.6 V than at 2.5 V: 14.67 ns on the extracted core at ss_cold and 3.6 V, and 15.47 ns at the crossing of ff with high passives and 3.6 V, above the specification's 15 ns.
     - erodes a margin
     - Each keeper sources through a PMOS on ``ibias`` (1/1 um on side a, 8/1 um on side b), so the pull-down beats a mirror of the comparator's reference, which the latch's current also follows, and no keeper conducts at rest. A weaker side b slows the turn-on, and a pulsed pull-up on ``shiftb`` made a false decision at a slow input, so neither was kept (failure note Level shifter fight at the high rail).
     - Row delay of ``signoff/active_diode.toml``, extracted: 10.61 to 12.67 ns (10.61 ns at ss_cold and 3.6 V), turn-on 5.32 to 10.59 ns; 12.86 ns at the crossing; quiescent 243.39 uA at tt. The project's 12.5 and 10 ns targets stay open at ss_hot and 2.5 V (failure note Turn-off and turn-on targets at ss_hot and 2.5 V).
   * - B2
     - The pull-up path of the output stage was three stages from ``onb`` and the release of the pull-down five, and the ``hold`` path had the same skew, so the output PMOS drove while the output NMOS still conducted. On the former extracted core, at ss_hot and 2.5 V and at ss_cold, ff_hot and ff with high passives and 85 C at 3.6 V, the output NMOS carried 6.38 to 9.01 pC in each turn-off and the output PMOS 0.16 to 0.68 pC in each turn-on (the new delay bench on that extraction with the output gate nets renamed).
     - erodes a margin
     - Both gates are three stages from ``onb``, a request gate (on and en), a cross-locked gate and an inverter. The pull-up's lock gate drives only once ``pull_down`` is below an NMOS threshold and the pull-down's only once ``pull_up`` is within a PMOS threshold of the rail, and a falling ``in`` releases the pull-down two stages after the decision. ``ready`` low holds both output devices off, ``hold`` drives the gate to vdd, and the lock-out is unchanged. The output NMOS is 100 um (failure note Crowbar current in the output stage).
     - Project rows crowbar_off and crowbar_on of ``signoff/active_diode.toml`` (at most 1 pC), extracted: 0.033 to 0.067 pC at turn-off and 0.12 to 0.31 pC at turn-on over the locked corners and both points, at most 0.31 pC at the crossings. Rows efficiency (88.8 to 94.0%), reverse_charge and one_pulse at every corner and point, turn_off_yield 100 of 100 with 8.76 ns of margin less three standard deviations at ss_cold.
   * - B3
     - The delay deck probed ``xdut.xdriver.pg``, which the flat extraction names ``xdut.xdriver_pg``, so ``buffer_ns`` and ``driver_ns`` were missing from every extracted run, and the bench's ``may_fail`` hid it.
     - minor
     - The output devices form ``kanuka_output_stage``, instanced in ``kanuka_active_diode``, so their gate nets ``pull_up`` and ``pull_down`` are nets of the top cell and keep their names in the extraction. The deck probes ``xdut.pull_up``, and ``may_fail`` is gone: ``comparator_ns`` uses ``decision``, also a top-level net, whose crossing lies between the input's and the gate's, which the bench requires anyway. ``benches/delay.py`` finds the output devices in the run's netlist by their nets to measure the crowbar charge.
     - Every extracted delay run prints ``buffer_ns`` (0.61 to 1.20 ns) and ``driver_ns`` (0.32 to 0.61 ns); ``tests/test_delay.py`` finds the devices in a hierarchical and a flat netlist and checks a known crowbar charge in ngspice.
   * - C1
     - Steps of 0.0125 of the rail missed a 6 mV band above the wake level, with ``asleep`` mid-rail: 309.4 uA at tt.
     - serious
     - Schmitt-trigger wake stage; the quiescent bench steps 0.0001 of the rail across each transition.
     - Row quiescent: 245.0 uA.

The review of A1 to A5 also found no false pulse from the wake or the sleep while ``sense`` stays below the rail (ss_cold and ff_hot, with fast edges and at twice the strong drive), a start-up of the new reference in 2.22 us at ss_cold with one crossing and 5.9% overshoot after a dip, and both comparators asleep with ``hold`` leading ``short_gate`` through the shorting phase.
