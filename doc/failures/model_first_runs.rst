First runs of the model
=======================

Three faults stopped or skewed the first runs of the model bench (``signoff sim signoff/adsr.toml model``); each was in the model or its extraction, not in the circuit.

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - At ss_cold the model run stopped with a singular matrix at ac2 and a time step too small.
     - With every device of the model off at the cold corner, nothing held the pickup's common mode.
     - 1 nS from each ac node to vss (``leakage``).
   * - At ff_hot the junction sweep found no point for the low-side drains.
     - At 85 C the low-side junction passes its 10 uA below the sweep's former start.
     - The sweeps start at 50 mV.
   * - At tt the model drew about 4 uA more from the rail than its parameters.
     - The model's gate pull-up and pull-down switched on the same soft step of the on state and conducted together.
     - They switch on a sharper step of the on state than the state settles to, so they never conduct together.

After these the model agrees with the transistors within 0.02 to 0.07 points at the four corners (README, Results).
