Cold start stalled on the cross-coupled gates
=============================================

With each power PMOS gate simply following the opposite ac node while ``ready`` is low, a run from zero at tt with a 0.75 V drive and 250 ohm settled the rail at 1.47 V, below the 2.0 V ``ready`` level, because after each peak the gate stays low while its own drain falls below the rail and the channel returns charge to the pickup. With the transmission gate of ``gate_driver`` alone the rail stalled at 0.35 V, since that gate does not conduct below a transistor threshold of rail.
``reverse_guard`` now adds two things to each core: an NMOS, turned on by ``sense`` itself and bounded by 10 kohm, that lets the gate follow ``other`` down from a rail of zero, and a common-gate PMOS comparison of ``sense`` with the rail that pulls the gate up while ``sense`` is below the rail. Both are idle once ``ready`` is high. The same run then passed 2.0 V at 78 us and reached 2.40 V at 200 us with the passive path alone, and the whole circuit brought up ``ready`` at 83 us.
