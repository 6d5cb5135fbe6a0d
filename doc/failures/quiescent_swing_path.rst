Swing path drawing from the driver after ready
==============================================

The swing path of ``reverse_guard`` (an NMOS turned on by ``sense`` and a 10 kohm resistor from the power PMOS gate to ``other``) was not gated by ``ready``, although the note on the cold-start stall took it as idle once ``ready`` is high. Whenever its own ac node stood above an NMOS threshold while its PMOS was off, about the rail over 10 kohm flowed from the gate driver's pull-up into the opposite ac node. The quiescent bench held both ac nodes at vss, where the NMOS is off, so its row passed while operation drew more.

The fix keeps the path for cold start and closes it once ``ready`` is high. A second NMOS in series takes its gate from an enable node that a PMOS charges from ``sense`` while ``ready`` is low, and that an NMOS gated by ``ready`` discharges. An NMOS gated by the inverse of ``ready`` would not do, since that inverse is no higher than the rail and would leave the path open only above about one threshold of rail, while the path exists to start the bridge from a rail near zero.

The quiescent bench now builds the rectifier from its blocks with the controller's supply split from the bridge's source, and steps each ac node through the static states of operation: both low, one between the rails, and one 0.4 V above the rail with its PMOS conducting. Its figure is the worst state.

.. list-table:: The quiescent bench at tt, 3.3 V on the schematic (signoff sim), with the former and the mended reverse guard
   :header-rows: 1

   * - State
     - Before the fix
     - After the fix
   * - both ac nodes at vss
     - 210.3 uA
     - 210.3 uA
   * - one ac node at half the rail, its PMOS off
     - 388.1 uA
     - 226.3 uA
   * - one ac node above the rail, its PMOS on
     - 210.3 uA
     - 210.3 uA

The same bench, run again after the comparator and the bias block had changed, gave 57.0 uA with both ac nodes low, 88.9 uA with one between the rails and 224.3 uA with one conducting, so that the conducting state is now the worst; the share of each block in these figures was not measured.
