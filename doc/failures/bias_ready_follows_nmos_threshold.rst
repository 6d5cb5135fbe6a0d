Ready rising below 2.0 V at sf
==============================

In the startup bench at sf, 27 C and 2.5 V, ``ready`` rose on a 1.80 V rail (Crossings outside CI). Two causes lay behind it.

The rail detector of ``kanuka_bias`` tripped where the divider tap, half the rail, reached the gate voltage of an NMOS at the loop diode's current density, so its level was twice that gate voltage and followed the NMOS threshold, which the kit's sf corner sets 45 mV low. On the 50 mV/us ramp of the bias bench the level ran from 1.909 V (ff, 85 C, high passives) to 2.206 V (ss, -40 C, low passives), 1.961 V at sf.

The second cause held even with a higher level. Near 1.8 V at sf the loop starts over about a microsecond, and as it starts the current detector released about 0.1 us before the rail detector had tripped, so both inputs of the ready NOR were low; ``ready`` rose, and the hysteresis of the divider then held it. A scratch startup run at sf with probes in the bias block showed this, with ``ready`` rising at 71.1 us on a 1.812 V rail although the new level stood at 2.05 V. The bias bench now ends with a step of the rail from 1 V to 1.9 V, above where the loop starts and below every level, and prints the highest ``ready`` after it (``step_ready_v``); with the new level alone it gave 1.918 V at sf.

The detector NMOS now runs at about three times the diode's current density (0.7/8 in place of 2/8), where its gate voltage spreads least over process, temperature and resistor corners, and the divider taps 5/9 of the rail until ``ready`` and 2/3 after (twelve 250 kohm units in place of nine). The NOR's pullups are 0.42/20 and charge a 0.2 pF gate capacitor, so ``ready`` rises only once both detectors have agreed for about a microsecond near 2 V, and still falls at once. A capacitor on the inverter after the NOR was tried first and rejected: it lifted ``ready`` up to 0.5 V while the rail was still below 1.2 V on the bias bench's first start (``low_rail_ready_v``, now 0.03 to 0.05 V).

The figures below are the schematic's, from ``signoff sim`` of the bias bench (the locked corners with ``signoff/adsr.toml``, the crossings with ``crossings/crossings.toml``), after the change; the earlier levels come from the same bench run by hand on the decks that ``signoff sim`` writes, with the earlier block. The rise on the ramp includes the filter's delay, about 0.05 V at 50 mV/us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rises, before
     - Falls, before
     - Rises, after
     - Falls, after
     - After the step, after
   * - tt
     - 2.061 V
     - 1.820 V
     - 2.224 V
     - 1.760 V
     - 0.000 V
   * - ss_cold
     - 2.131 V
     - 1.876 V
     - 2.214 V
     - 1.740 V
     - 0.001 V
   * - ss_hot
     - 2.028 V
     - 1.787 V
     - 2.288 V
     - 1.801 V
     - 0.000 V
   * - ff_hot
     - 2.051 V
     - 1.817 V
     - 2.299 V
     - 1.837 V
     - 0.000 V
   * - sf, 27 C
     - 1.961 V
     - 1.727 V
     - 2.117 V
     - 1.660 V
     - 0.000 V
   * - fs, 27 C
     - 2.162 V
     - 1.910 V
     - 2.334 V
     - 1.854 V
     - 0.001 V
   * - ss, -40 C, low passives
     - 2.206 V
     - 1.953 V
     - 2.325 V
     - 1.846 V
     - 0.001 V
   * - ff, 85 C, high passives
     - 1.909 V
     - 1.680 V
     - 2.097 V
     - 1.654 V
     - 0.000 V

In the startup bench at sf, ``ready`` now rises at 92.8 us on a 2.056 V rail, and at fs at 131.9 us on 2.267 V (Crossings outside CI, Findings).

The spread itself remains. With only the kit's MOS devices and poly resistor, a gate voltage is the only level at hand, and the kit moves the NMOS threshold by 45 mV at sf and fs against 20 mV at ss and ff. No density of the detector NMOS, and no sum with a PMOS gate voltage, brought the spread below about 12% in scratch operating-point runs, so a lowest level of 2.05 V puts the highest near 2.29 V (fs). That is about 0.1 V below the passive rail that the weak drive reaches at 200 us at fs (2.36 V, in a scratch startup run with ``ready`` held low), so a slower passive phase at fs, or a weaker drive, is what the startup row would feel first.
