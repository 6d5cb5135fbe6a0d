Crossings outside CI
====================

The crossings are the corners that the specification's ranges allow beyond the four locked ones. They are run outside CI, on the schematic, by ``make crossings``; none of their figures is judged by a locked row.

Configuration
-------------

The crossings have a configuration of their own, ``crossings/crossings.toml``, of kind models with the same benches as ``signoff/adsr.toml`` and the corners below. ``signoff validate`` accepts a configuration that includes no limits file, and ``signoff sim`` runs its benches at its own corners; signoff writes the kit's process section and its res and cap files for each corner itself, so the corner includes that the sizing scripts write for their tables are not needed. The configuration holds no rows, so ``signoff run`` has nothing to judge there, and it has no layout key, so the core is simulated as a schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - temp
     - res, cap
   * - sf_27
     - sf
     - 2.5 V
     - 27 C
     - typical
   * - fs_27
     - fs
     - 2.5 V
     - 27 C
     - typical
   * - ss_low_cold
     - ss
     - 2.5 V
     - -40 C
     - low
   * - ff_high_hot
     - ff
     - 2.5 V
     - 85 C
     - high

``make crossings`` runs, at each crossing:

- the bias, shorting, quiescent and startup benches at the corner's 2.5 V;
- a drive search for the efficiency bench at 2.5 and 3.6 V, with the search of the locked drives; it rewrites the crossings' drive file under ``tests/cases``, with the tries of each search;
- the efficiency bench at 2.5 and 3.6 V with those drives, through a script that takes the drive from the crossings' file in place of the locked one;
- the core's delay bench at 2.5 V, at the drop slopes that the efficiency run of the same crossing printed, which it writes to the crossings' slope file under ``tests/cases``.

The runs go to ``build/crossings`` (``CROSSING_RUNS`` names another folder), two at a time (``JOBS``), and the table below is written there as ``table.rst``. A bench that fails leaves its reason in the table, and the target ends with an error once every step has run. The whole target takes about an hour on two cores, most of it in the four startup runs and the drive search.

Not run at the crossings: the overvoltage and drive benches, the turn-off yield and the shorting trip over mismatch samples, the delay at 3.6 V, the extracted core and the model.

Results
-------

The table is the first run of ``make crossings``, on the schematic of the circuit as it stood, with the ready detector's new levels but before its glitch filter (see Findings); every figure is the schematic's. The drives are those that this run's search found, and the delay runs at the drop slopes of this run's efficiency runs at 2.5 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - sf_27
     - fs_27
     - ss_low_cold
     - ff_high_hot
   * - bias
     - start-up 1.36 us, ready rises 2.054 V, ready falls 1.671 V, overshoot 4.1 %, undershoot 0.0 %, crossings 1
     - start-up 1.75 us, ready rises 2.285 V, ready falls 1.866 V, overshoot 2.8 %, undershoot 0.0 %, crossings 1
     - start-up 1.70 us, ready rises 2.272 V, ready falls 1.857 V, overshoot 3.9 %, undershoot 0.0 %, crossings 1
     - start-up 1.35 us, ready rises 2.042 V, ready falls 1.664 V, overshoot 2.5 %, undershoot 0.0 %, crossings 1
   * - shorting
     - trip 3.764 V, release 3.620 V
     - trip 3.764 V, release 3.622 V
     - trip 3.760 V, release 3.627 V
     - trip 3.766 V, release 3.618 V
   * - quiescent
     - failed: ngspice: Error: the pmos of ac1 does not conduct above the rail
     - failed: ngspice: Error: the pmos of ac1 does not conduct above the rail
     - controller current 194.2 uA
     - failed: ngspice: Error: the pmos of ac1 does not conduct above the rail
   * - delay
     - Von 111.9 mV, Voff 68.7 mV, delay 9.40 ns
     - Von 107.8 mV, Voff 60.4 mV, delay 9.57 ns
     - Von 89.8 mV, Voff 48.0 mV, delay 8.57 ns
     - Von 125.3 mV, Voff 78.9 mV, delay 10.36 ns
   * - startup
     - t90 115.5 us, ready 71.1 us, rail at ready 1.812 V
     - t90 129.5 us, ready 134.2 us, rail at ready 2.271 V
     - t90 117.0 us, ready 115.8 us, rail at ready 2.254 V
     - t90 121.5 us, ready 94.2 us, rail at ready 2.031 V
   * - efficiency at 2.5 V
     - drive 0.7378 V, efficiency 91.8 %, reverse charge 5e-09 %, pulses 1
     - drive 0.7375 V, efficiency 91.9 %, reverse charge 3.4e-07 %, pulses 1
     - drive 0.7342 V, efficiency 92.9 %, reverse charge 8.3e-13 %, pulses 1
     - drive 0.7401 V, efficiency 90.5 %, reverse charge 2.2e-05 %, pulses 1
   * - efficiency at 3.6 V
     - drive 0.8000 V, efficiency 93.3 %, reverse charge 7.8e-09 %, pulses 1
     - drive 0.7993 V, efficiency 93.5 %, reverse charge 5.3e-07 %, pulses 1
     - drive 0.7965 V, efficiency 94.0 %, reverse charge 1.4e-12 %, pulses 1
     - drive 0.8018 V, efficiency 92.4 %, reverse charge 3.3e-05 %, pulses 1

Later runs of the startup and bias benches alone, with the filter in place, are in Findings.

Findings
--------

Every core turned on and off with both trip points above zero and a delay of 8.6 to 10.4 ns, below the 15 ns of the locked delay row; every efficiency run held its point with one pulse a half cycle, at 90.5 to 94.0%, with a reverse charge of at most 3.3e-5%; shorting tripped at 3.760 to 3.766 V and released at 3.618 to 3.627 V. Three results depart from the plan.

- **Ready at sf.** In the first run ``ready`` rose at 71.1 us on a 1.812 V rail at sf, although the bias bench put its level at 2.05 V there: as the loop starts near 1.8 V, the current detector released before the rail detector tripped. The ready logic now filters that race (Ready rising below 2.0 V at sf). Startup runs of ``signoff sim`` with the filter, on the schematic, give the rows below.

  .. list-table::
     :header-rows: 1

     * - Corner
       - ready
       - rail at ready
       - t90
     * - sf_27
       - 92.8 us
       - 2.056 V
       - 117.5 us
     * - fs_27
       - 131.9 us
       - 2.267 V
       - 128.0 us
     * - ss_hot
       - 127.8 us
       - 2.212 V
       - 132.0 us
     * - ff_hot
       - 133.6 us
       - 2.253 V
       - 127.0 us

  The sf and fs rows are ``signoff sim`` of this configuration, on the schematic; the ss_hot and ff_hot rows are ``signoff sim`` of ``signoff/adsr.toml``, which now simulates the core from its extracted layout and the other blocks from their schematics. Startup with the filter has not been run at ss with low passives, at ff with high passives, at tt or at ss_cold; the bias bench with the filter holds ``ready`` low after the step at all eight corners.

- **Quiescent.** The quiescent bench stops at sf, fs, and ff with high passives, where active diode 1 does not conduct with its ac node 0.4 V above the rail (``the pmos of ac1 does not conduct above the rail``); at ss with low passives the controller draws 194.2 uA. The same deck with the earlier bias block stops the same way at sf, in a scratch run, so the cause lies outside the ready detector, in the bench or in the active diode.
- **Later start-up.** The higher ready levels delay the end of the passive phase: ``ready`` rises at 134.2 us at fs and 115.8 us at ss with low passives, against 99.2 and 101.1 us in the earlier run by hand with the earlier levels, and t90 stays below 130 us.


  The cause has since been found: the quiescent bench ran with a 20 ns maximum time step, which the lock-out's own feedback of a few hundred ps does not survive, so the turn-on was lost; the bench now runs at the whole circuit's 1 ns step, and at tt, 3.3 V it then passes with 224 uA (a scratch run of the same deck before the last change of the comparator reference).

The table above comes from one run of ``make crossings`` on the circuit as it stood during that run. The comparator's reference resistor (250, then 200, now 180 um), the level shifter's boost devices (added, then removed) and the quiescent bench's time step changed after it, and ``make crossings`` has not been run again on the circuit of this landing; it stands in the pending list.
