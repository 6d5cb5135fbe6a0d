Hold released before the shorting switches
==========================================

The shorting comparator testbench at tt printed ``hold_after_ns = -1.24``, so ``hold`` fell while ``short_gate`` was still above half the rail. The inverter that senses ``short_gate`` had a strong pmos and a weak nmos, which put its threshold near the rail instead of near ground. Swapping the skew (nmos 4/0.5, pmos 0.42/8) makes ``hold`` fall 5 to 8 ns after ``short_gate`` passes half the rail at the four locked corners.
