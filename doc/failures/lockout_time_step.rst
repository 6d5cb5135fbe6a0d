Lost pulses at a 2 ns time step
===============================

A precharged efficiency run of the whole circuit at tt, 2.5 V, with a 2 ns maximum time step, lost the turn-on of one active diode in about one cycle of four: the arm latch of ``gate_driver`` flipped low in the same step in which the comparator output rose, before the on latch had set. With a 1 ns and a 0.5 ns maximum step every cycle had one pulse on each side, and three slow inverters in the arm latch's clear path did not change the 2 ns result. Every bench of the whole circuit now runs with a 1 ns maximum step, which costs about 2.8 s of CPU per simulated microsecond at tt.
