Finger widths and latch wiring in the redrawn core
==================================================

The first draw of the floorplan script split the mirror devices into narrower fingers than the schematic gives them: mnbias and mcassink into two fingers of 1.5 um, mbias and mtailref into two of 4 um, and the fold sources into eight fingers of 14.75 um. The 5 V models shift the threshold with the finger width, so the reference devices no longer matched the tail and the fold sources they set, and the balance 2 ib - iss that sets Voff moved. On the extracted core the delay bench at ss_cold and 3.6 V (``signoff sim signoff/active_diode.toml delay --corner ss_cold --at vdd=3.6``) gave Voff 24.9 mV against 47.9 mV for the former layout, and a turn-off delay of 31.0 ns. Each mirror device is now drawn with the schematic's finger width (w/nf: single fingers of 3 and 8 um, ten fingers of 11.8 um), which gave Voff 47.6 mV in the same run.

The delay was then 16.22 ns at ss_cold and 3.6 V and 13.16 ns at tt and 3.3 V (the same command with ``--corner tt --at vdd=3.3``), against 14.67 and 12.66 ns for the former layout. The latch units each had a met2 stub to a latcha or a latchb track in the channel, and these stubs alternated 0.42 um apart, so ``signoff extract signoff/active_diode.toml kanuka_active_diode`` gave latcha 12.35 fF and latchb 13.07 fF of wiring, 5.0 fF of it between the two nodes, against 7.75 and 10.23 fF before. The latch is now a strip whose latcha contacts meet on a met1 band over the diffusion and whose latchb contacts meet on a band under it, past the vss bar, each band rising once to the channel: 7.63 and 10.05 fF, and 14.99 ns at ss_cold and 3.6 V.

A copy of the delay deck that also measured each node's crossing after the input's showed the latch flipping 0.43 ns earlier than in the former layout (7.81 against 8.24 ns) but shiftb falling 0.48 ns later (12.93 against 12.45 ns). mshiftnb had been drawn as two fingers of 1 um, which pull down weaker than the schematic's single 2 um finger against the shifter's pull-up. With the shifter's pull-downs and the buffers drawn as single fingers, the delay bench gave 13.21 ns at ss_cold and 3.6 V and 11.74 ns at tt and 3.3 V, Voff 47.8 and 71.5 mV.
