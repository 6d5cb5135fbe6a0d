Crossings outside CI
====================

The crossings are the corners that the specification's ranges allow beyond the four locked ones. They are run outside CI by ``make crossings``, with the core (``kanuka_active_diode``) simulated from its extracted layout, capacitance only, and the other blocks from their schematics, as in every locked row. None of their figures is judged by a locked row.

Configuration
-------------

The crossings have a configuration of their own, ``crossings/crossings.toml``, of kind models with the same benches as ``signoff/adsr.toml`` and the corners below. ``signoff validate`` accepts a configuration that includes no limits file, and ``signoff sim`` runs its benches at its own corners. signoff writes the kit's process section and its res and cap files for each corner itself, so the corner includes that the sizing scripts write for their tables are not needed. The configuration holds no rows, so ``signoff run`` has nothing to judge there. Its core carries the same ``layout`` key as in ``signoff/adsr.toml``, and ``make crossings`` draws the GDS first (``make layout``), so that signoff extracts the core and matches it in netgen before each run.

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
- a drive search for the efficiency bench at 2.5 and 3.6 V, with the search of the locked drives, which rewrites the crossings' drive file under ``tests/cases`` with the tries of each search;
- the efficiency bench at 2.5 and 3.6 V with those drives, through a script that takes the drive from the crossings' file in place of the locked one;
- the core's delay bench at 2.5 and 3.6 V, at the drop slopes that the efficiency runs of the same crossing printed, which it writes to the crossings' slope file under ``tests/cases``.

Each step runs ``JOBS`` simulations at a time, one ngspice thread each, and the eight drive searches run side by side as in ``make drives``. The runs go to ``build/crossings`` (``CROSSING_RUNS`` names another folder), and the table below is written there as ``table.rst``. A bench that fails leaves its reason in the table, and the target ends with an error once every step has run. With ``JOBS=4`` the target took 53 minutes, of which the block benches took 32 (the four startup runs side by side), the drive search and the efficiency runs 16 and the delay runs 4; two other simulations shared the machine for part of that run.

Not run at the crossings: the overvoltage and drive benches, the turn-off yield and the shorting trip over mismatch samples, and the model.

Results
-------

The table comes from ``make crossings JOBS=4`` on this circuit, with the core extracted from its layout. The drives are those that this run's search found, and the delay runs at the drop slopes of this run's efficiency runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - sf_27
     - fs_27
     - ss_low_cold
     - ff_high_hot
   * - bias
     - start-up 1.80 us, ready rises 2.116 V, ready falls 1.660 V, overshoot 2.6 %, undershoot 0.0 %, crossings 1
     - start-up 2.07 us, ready rises 2.334 V, ready falls 1.854 V, overshoot 2.6 %, undershoot 0.0 %, crossings 1
     - start-up 2.42 us, ready rises 2.325 V, ready falls 1.846 V, overshoot 2.6 %, undershoot 0.0 %, crossings 1
     - start-up 2.87 us, ready rises 2.096 V, ready falls 1.654 V, overshoot 2.2 %, undershoot 0.0 %, crossings 1
   * - shorting
     - trip 3.764 V, release 3.620 V
     - trip 3.765 V, release 3.622 V
     - trip 3.760 V, release 3.627 V
     - trip 3.765 V, release 3.618 V
   * - quiescent
     - controller current 226.5 uA
     - controller current 232.6 uA
     - controller current 279.3 uA
     - controller current 217.2 uA
   * - delay at 2.5 V
     - Von 122.5 mV, Voff 77.4 mV, delay 11.30 ns
     - Von 119.8 mV, Voff 67.8 mV, delay 11.59 ns
     - Von 111.0 mV, Voff 60.4 mV, delay 10.18 ns
     - Von 126.2 mV, Voff 80.4 mV, delay 12.72 ns
   * - delay at 3.6 V
     - Von 109.9 mV, Voff 78.6 mV, delay 11.21 ns
     - Von 109.3 mV, Voff 67.8 mV, delay 10.85 ns
     - Von 100.8 mV, Voff 57.4 mV, delay 9.60 ns
     - Von 118.5 mV, Voff 75.1 mV, delay 12.88 ns
   * - startup
     - t90 119.0 us, ready 96.3 us, rail at ready 2.051 V
     - t90 127.5 us, ready 146.9 us, rail at ready 2.264 V
     - t90 114.0 us, ready 129.7 us, rail at ready 2.263 V
     - t90 121.5 us, ready 97.3 us, rail at ready 2.040 V
   * - efficiency at 2.5 V
     - drive 0.7403 V, efficiency 90.6 %, reverse charge 5e-09 %, pulses 1
     - drive 0.7403 V, efficiency 90.7 %, reverse charge 3.4e-07 %, pulses 1
     - drive 0.7416 V, efficiency 91.2 %, reverse charge 8.2e-13 %, pulses 1
     - drive 0.7392 V, efficiency 90.4 %, reverse charge 2.2e-05 %, pulses 1
   * - efficiency at 3.6 V
     - drive 0.8033 V, efficiency 92.5 %, reverse charge 7.8e-09 %, pulses 1
     - drive 0.8026 V, efficiency 92.6 %, reverse charge 5.3e-07 %, pulses 1
     - drive 0.8038 V, efficiency 92.9 %, reverse charge 1.3e-12 %, pulses 1
     - drive 0.8001 V, efficiency 92.6 %, reverse charge 3.3e-05 %, pulses 1

The efficiency run at each crossing also prints the current left in the PMOS at turn-off and the turn-off margin, the time from the turn-off to the coil current's zero. These come from the same run, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Point
     - Rail
     - Current at turn-off
     - Turn-off margin
   * - sf_27, 2.5 V
     - 2.496 V
     - 13.2 mA
     - 42.9 ns
   * - fs_27, 2.5 V
     - 2.496 V
     - 18.9 mA
     - 42.7 ns
   * - ss_low_cold, 2.5 V
     - 2.497 V
     - 9.6 mA
     - 42.9 ns
   * - ff_high_hot, 2.5 V
     - 2.496 V
     - 20.8 mA
     - 42.6 ns
   * - sf_27, 3.6 V
     - 3.595 V
     - 33.4 mA
     - 49.0 ns
   * - fs_27, 3.6 V
     - 3.595 V
     - 35.9 mA
     - 45.5 ns
   * - ss_low_cold, 3.6 V
     - 3.596 V
     - 30.1 mA
     - 45.5 ns
   * - ff_high_hot, 3.6 V
     - 3.595 V
     - 33.4 mA
     - 39.7 ns

Findings
--------

At every crossing the bias loop started within 2.9 us with one crossing of its settled current and at most 2.6% overshoot, shorting tripped at 3.760 to 3.765 V and released at 3.618 to 3.627 V, the rail rose from zero to 90% of its settled value within 128 us, and every efficiency run held its point with one pulse a half cycle, at 90.4 to 92.9%, with a reverse charge of at most 3.3e-5% and the PMOS off at least 39.7 ns ahead of the coil current's zero. Both trip points of the core stayed above zero at both output points (Voff 57.4 to 80.4 mV). One figure missed a limit of the specification at a crossing with the former core; it and each departure from the locked corners are below.

- **Delay at ff with high passives and 3.6 V.** With the former level shifter the delay bench gave 15.47 ns here, above the 15 ns of the specification's delay row, all of it in the turn-off (turn-on 6.48 ns), and 13.95 ns at 2.5 V. The comparator took 14 ns of the turn-off, because fast NMOS lower the reference's follower stack while high passives raise its resistor, so the bias bench gives 4.93 uA at this crossing against 5.26 to 7.15 uA over the locked corners, and the shifter's keeper fought the pull-down with the whole rail. The keepers are now limited to a mirror of the reference (failure note Level shifter fight at the high rail). The delay and quiescent rows of the table above come from the present circuit, with the Schmitt-trigger wake stage (failure note Quiescent current in the comparator's wake band), extracted: ``signoff sim crossings/crossings.toml delay --corner sf_27,fs_27,ss_low_cold,ff_high_hot --at vdd=2.5,3.6`` at this table's drop slopes, and ``signoff sim crossings/crossings.toml quiescent`` at the same corners. The delay runs gave at most 0.30 pC of crowbar charge in an edge. The rest of this table was not rerun.
- **Quiescent at ss with low passives.** The controller draws 279.3 uA at ss_low_cold and 2.5 V with an ac node above the rail and its PMOS on, and 276.8 uA at most with it between the rails, 1.28 times the reference current of tt for the same reason as above. The specification states its 250 uA at tt and 3.3 V only, so the figure is not judged, but a user who sizes the supply from 250 uA should take it.
- **Later start-up.** At fs_27 ``ready`` rises at 146.9 us and at ss_low_cold at 129.7 us, after the rail has passed 90% of its settled value (127.5 and 114.0 us), because the bias bench puts the ready level at 2.33 V at both crossings, against 2.10 to 2.12 V at ff_high_hot and sf_27. The passive phase carries the rail to 90% at every crossing, well within the 200 us of the specification.
- **Ready at sf.** ``ready`` rises at 96.3 us on a 2.051 V rail at sf_27, close to the 2.116 V that the bias bench gives there (the first cut raised it on a 1.80 V rail), and it held low after the supply step at every crossing.
- **Quiescent stepping.** Each PMOS conducts with its ac node 0.4 V above the rail at every crossing. The worst state is a fine step of ac2 going up across its wake at sf_27, fs_27 and ff_high_hot, and the conducting state at ss_low_cold.
