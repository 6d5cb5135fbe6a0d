Crossings outside CI
====================

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, on the schematic. The bias block and the shorting comparator were run by their own benches at sf, fs, ff at 85 C and 2.5 V, and ss with low passives: both worked, with start-up in 1.24 to 1.72 us, trips at 3.760 to 3.766 V and releases at 3.620 to 3.627 V. The core and the whole circuit were run from the decks of a CI run of ``signoff run signoff/adsr.toml``, with the kit's process files and passive corner swapped in by hand; the ff corner at 2.5 V is already in the locked rows, since the delay row runs at both output points.

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay (Von, Voff, delay)
     - quiescent
     - startup (t90, ready, rail at ready)
   * - sf, 27 C, 2.5 V
     - 157.6 mV, 67.0 mV, 15.23 ns
     - 194.8 uA
     - 81.5 us, 68.0 us, 1.80 V
   * - fs, 27 C, 2.5 V
     - 142.5 mV, 59.4 mV, 16.65 ns
     - 198.8 uA
     - 94.0 us, 99.2 us, 2.15 V
   * - ss, -40 C, 2.5 V, low passives
     - 112.9 mV, 45.2 mV, 15.68 ns
     - 190.9 uA
     - 91.0 us, 101.1 us, 2.20 V
   * - ff, 85 C, 2.5 V, low passives
     - 215.8 mV, 103.1 mV, 13.67 ns
     - 303.4 uA
     - (the locked ff_hot run)

Every core turned on and off with both trip points above zero, and every start-up brought up ``ready``. Two results depart from the plan. At sf, ``ready`` rose on a 1.80 V rail, below its planned 2.0 V, because the ready detector of ``bias`` follows the NMOS threshold. At ff and 85 C the controller draws 303 uA at 2.5 V, against 250 uA that the specification sets only at typical and 3.3 V. The delay misses 15 ns at sf, fs and ss with low passives, as it does at the locked corners at 2.5 V. The efficiency bench was not run at the crossings, because it needs a drive searched for each one.
