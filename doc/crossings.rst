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
- the core's delay bench at 2.5 V, at the drop slopes that the efficiency run of the same crossing printed, which it writes to the crossings' slope file under ``tests/cases``.

Each step runs ``JOBS`` simulations at a time, one ngspice thread each, and the eight drive searches run side by side as in ``make drives``. The runs go to ``build/crossings`` (``CROSSING_RUNS`` names another folder), and the table below is written there as ``table.rst``. A bench that fails leaves its reason in the table, and the target ends with an error once every step has run. With ``JOBS=3`` the simulations take 71 minutes, of which the four startup runs take 47 (three side by side, then the last alone), the drive search 13, the efficiency runs 8 and the delay runs 3.

Not run at the crossings: the overvoltage and drive benches, the turn-off yield and the shorting trip over mismatch samples, the delay at 3.6 V (see Findings) and the model.

Results
-------

The table comes from ``make crossings JOBS=3``, with the core extracted from its layout, on the circuit as it stood during that run, whose bias block carried high-rail shunts on the comparator references (failure note Current left at turn-off at ff_hot and 3.6 V). The first finding below took the shunts out again; they carry under 1 nA at 2.5 V, so they bear only on the 3.6 V figures. The inverters on ``sense`` of the comparator and the gate driver and the quiescent bench have also changed since (failure note Quiescent current in the comparator's wake band), and the crossings have not been run on the final circuit. The drives are those that this run's search found, and the delay runs at the drop slopes of this run's efficiency runs at 2.5 V. Every simulation of the run completed, but its table step stopped on the printout of two benches (see Findings), so the table was written by that step again, over the logs of the same run, once the script read them.

.. list-table::
   :header-rows: 1

   * - Bench
     - sf_27
     - fs_27
     - ss_low_cold
     - ff_high_hot
   * - bias
     - start-up 1.30 us, ready rises 2.117 V, ready falls 1.660 V, overshoot 3.6 %, undershoot 0.0 %, crossings 1
     - start-up 1.60 us, ready rises 2.334 V, ready falls 1.854 V, overshoot 4.3 %, undershoot 0.0 %, crossings 1
     - start-up 1.95 us, ready rises 2.325 V, ready falls 1.846 V, overshoot 4.2 %, undershoot 0.0 %, crossings 1
     - start-up 1.01 us, ready rises 2.097 V, ready falls 1.654 V, overshoot 3.6 %, undershoot 0.0 %, crossings 1
   * - shorting
     - trip 3.764 V, release 3.620 V
     - trip 3.765 V, release 3.622 V
     - trip 3.760 V, release 3.627 V
     - trip 3.765 V, release 3.618 V
   * - quiescent
     - controller current 213.5 uA
     - controller current 229.6 uA
     - controller current 244.5 uA
     - controller current 196.8 uA
   * - delay
     - Von 113.4 mV, Voff 71.4 mV, delay 13.43 ns
     - Von 117.1 mV, Voff 66.3 mV, delay 13.14 ns
     - Von 95.5 mV, Voff 51.6 mV, delay 12.39 ns
     - Von 129.5 mV, Voff 82.6 mV, delay 14.35 ns
   * - startup
     - t90 118.0 us, ready 95.5 us, rail at ready 2.052 V
     - t90 127.5 us, ready 141.6 us, rail at ready 2.281 V
     - t90 116.0 us, ready 123.6 us, rail at ready 2.268 V
     - t90 119.5 us, ready 96.2 us, rail at ready 2.045 V
   * - efficiency at 2.5 V
     - drive 0.7367 V, efficiency 91.2 %, reverse charge 5e-09 %, pulses 1
     - drive 0.7372 V, efficiency 91.2 %, reverse charge 3.4e-07 %, pulses 1
     - drive 0.7357 V, efficiency 92.1 %, reverse charge 8.3e-13 %, pulses 1
     - drive 0.7393 V, efficiency 90.0 %, reverse charge 2.2e-05 %, pulses 1
   * - efficiency at 3.6 V
     - drive 0.8041 V, efficiency 92.3 %, reverse charge 7.7e-09 %, pulses 1
     - drive 0.8009 V, efficiency 92.7 %, reverse charge 5.3e-07 %, pulses 1
     - drive 0.8033 V, efficiency 93.0 %, reverse charge 1.3e-12 %, pulses 1
     - drive 0.7899 V, efficiency 91.6 %, reverse charge 3.4e-05 %, pulses 1

The efficiency run at each crossing also prints the current left in the PMOS at turn-off and the turn-off margin, the time from the turn-off to the coil current's zero. These come from the same run, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Point
     - Rail
     - Current at turn-off
     - Turn-off margin
   * - sf_27, 2.5 V
     - 2.496 V
     - 12.1 mA
     - 38.8 ns
   * - fs_27, 2.5 V
     - 2.496 V
     - 18.7 mA
     - 42.1 ns
   * - ss_low_cold, 2.5 V
     - 2.497 V
     - 7.5 mA
     - 32.7 ns
   * - ff_high_hot, 2.5 V
     - 2.495 V
     - 24.5 mA
     - 52.0 ns
   * - sf_27, 3.6 V
     - 3.594 V
     - 39.8 mA
     - 60.0 ns
   * - fs_27, 3.6 V
     - 3.595 V
     - 39.6 mA
     - 51.3 ns
   * - ss_low_cold, 3.6 V
     - 3.596 V
     - 33.7 mA
     - 52.6 ns
   * - ff_high_hot, 3.6 V
     - 3.576 V
     - 8.6 mA
     - -5.6 ns

Findings
--------

At every crossing the bias loop started within 2 us with one crossing of its settled current, shorting tripped at 3.760 to 3.765 V and released at 3.618 to 3.627 V, the rail rose from zero to 90% of its settled value within 128 us, and every efficiency run held its point with one pulse a half cycle, at 90.0 to 93.0%, with a reverse charge of at most 3.4e-5%. The core turned on and off at 2.5 V with both trip points above zero and a delay of 12.39 to 14.35 ns. One row of the specification failed at a crossing, through a change that has since been taken out. The findings below give it and each departure from the plan.

- **Delay at ff with high passives and 3.6 V.** The target runs the delay at 2.5 V only. Scratch runs of the same bench at 3.6 V on the extracted core (``signoff sim crossings/crossings.toml delay --corner CROSSING --at vdd=3.6``, at this run's drop slopes) give 22.58 ns at ff_high_hot, above the 15 ns of the specification's delay row, with a turn-on of 20.29 ns and Voff of 72.0 mV. The other crossings stay below it at 3.6 V (13.39 ns at sf_27, 12.88 ns at fs_27 and 10.96 ns at ss_low_cold). The cause is the bias block's high-rail shunts, which take current off the comparator reference. In a scratch run of the bias block alone at ff_high_hot, into a diode-connected PMOS load as in the delay bench, the reference is 4.78 uA at 2.5 V and 2.79 uA at 3.6 V, against 4.86 uA at 3.6 V with the shunts taken out. The delay deck of the same point with the shunts taken out gives 14.49 ns (turn-on 7.94 ns, Voff 89.6 mV). This was a fault of the circuit, not of the bench, and the shunts were taken out of the design.
- **Late turn-off at ff with high passives and 3.6 V.** In this run's efficiency bench at that point each PMOS turns off 5.6 ns after the coil current's zero, with 8.6 mA still in the PMOS and a drop of 32 mV after the turn-off. The PMOS current itself crosses zero 11.8 ns after the turn-off, read from the same run's waveforms, so the reverse charge stays at 3.4e-5%, but the turn-off keeps little time in hand. Scratch runs of the same deck place the cause in the same shunts, now taken out. At this run's drive the deck with the shunts taken out turns the PMOS off 52.0 ns ahead of the coil current's zero with 41.7 mA left, and at a higher drive of 0.8023 V the deck with the shunts still turns it off 9.3 ns late with 8.1 mA.
- **Rail at ff with high passives and 3.6 V.** The drive search stopped at its third try, 0.7899 V, on a drift of -0.025 mV a cycle, and the efficiency run then settled the rail at 3.576 V, 0.7% below its point and inside the bench's 2% window. The other seven points settled within 6 mV of theirs.
- **Later start-up.** This still happens. At fs_27 ``ready`` rises at 141.6 us and at ss_low_cold at 123.6 us, after the rail has passed 90% of its settled value (127.5 and 116.0 us), because the bias bench puts the ready level at 2.33 V at both crossings, against 2.10 to 2.12 V at ff_high_hot and sf_27. The passive phase carries the rail to 90% at every crossing, well within the 200 us of the specification.
- **Ready at sf.** This no longer happens. ``ready`` rises at 95.5 us on a 2.052 V rail at sf_27, close to the 2.117 V that the bias bench gives there, and it held low after the supply step at every crossing.
- **Quiescent.** The former stop (``the pmos of ac1 does not conduct above the rail``) no longer happens. Each PMOS conducts with its ac node 0.4 V above the rail at every crossing. The bench stepped each ac node from 0.40 to 0.80 of the rail in this run, with the former inverters on ``sense``, and the worst state at every crossing is one of those steps, where the comparator wakes. The controller then draws 196.8 to 244.5 uA at 2.5 V, most at ss_low_cold. The specification states its 250 uA at tt and 3.3 V only, so these figures are not judged.
- **Table step.** The target's table script could not read two printouts of signoff sim, which lists at most 30 figures a run and gives a figure printed more than once in a run as a range. The bias bench now prints 31 figures and the quiescent bench prints its stepped current as a range. The script now takes the figures beyond the 30th from the run's own log and shows a range as such, and its tests cover both. The simulations were not affected.
