Step limits and solver options on the whole circuit
===================================================

The startup, drive and overvoltage benches simulate the whole rectifier with the extracted core for 200 to 360 us, and take most of CI's time. Looser step limits and other solver options were tried on each to shorten them. None of those below was kept, because each moved a figure, or saved nothing. Every run is at tt, in a scratch copy of the run's deck from ``signoff sim signoff/adsr.toml BENCH --corner tt`` with one line changed, run by ngspice with signoff's start-up file; CPU times are ngspice's own, on a shared machine.

.. list-table::
   :header-rows: 1

   * - Bench and change
     - Figures
     - CPU
   * - startup as committed (4 ns step limit)
     - t90 118.54 us, ready 109.65 us, settled 2.4768 V, drift 0.36 mV
     - 915 s
   * - startup, 8 ns step limit
     - t90 118.03 us, ready 110.14 us, settled 2.4687 V
     - 820 s
   * - startup, trapezoidal integration
     - t90 118.52 us, settled 2.4757 V, drift -1.75 mV against the bench's 2 mV limit
     - 627 s
   * - overvoltage as committed (1 ns step limit)
     - peak 3.7670 V, fifth release at 159.25 us
     - 470 s
   * - overvoltage, 2 ns step limit
     - peak 3.7872 V, fifth release at 163.22 us
     - 298 s
   * - overvoltage, 4 ns step limit
     - peak 3.7852 V, fifth release at 168.27 us
     - 186 s
   * - overvoltage, bypass of unchanged devices
     - peak 3.7793 V, first peak 3.7793 V
     - 446 s
   * - drive, weak point as committed (1 ns step limit)
     - 2.47840 V, drift 0.37 mV
     - about 930 s (2199 s for both points)
   * - drive, weak point, 2 ns step limit
     - 2.47787 V, drift 0.40 mV
     - 963 s
   * - drive, weak point, bypass of unchanged devices
     - 2.47793 V, drift 0.40 mV
     - 907 s

Cause
-----

In active rectification the step is set by the switching edges, not by the limit: at tt a 10 us stretch of the startup run holds 1791 steps at the 4 ns limit and 3316 shorter ones around the edges. A longer limit takes fewer steps but more Newton iterations in each, and a 2 ns limit halved the drive run's steps (156,695 against 255,833) for the same CPU time. The overvoltage peak follows the phase of the tank at each release of shorting, so any change to the steps moves it by 10 to 20 mV, and the rail's first peak moved with the bypass alone. An 8 ns limit lost the accuracy of the energy carried in each conduction, and the settled rail fell by 8 mV.

What was kept
-------------

The startup bench bypasses unchanged devices (t90 118.53 us, settled 2.4769 V, 806 s at tt). The overvoltage run ends at the fifth release of shorting instead of at 200 us, which leaves its figures as they were. The drive bench is unchanged.
