Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working cases by hand; nothing was simulated in the review itself. A second reading of the plan added S1 to S4. Each row gives the failing case, its severity, the fix or the reason for none, and the bench or run that covers it. The figures that these runs gave are in the README's table of results.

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
     - The core gets a configuration of kind analog with those two rows once it is drawn; until then the layout stands in ``signoff/pending``.
     - Not built yet.
