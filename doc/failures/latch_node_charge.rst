Slow turn-off from heavy latch units
====================================

The first comparator had latch units of 1/2 um, sized for about 1.5 mV rms of Voff, and took 23 ns from the Voff crossing to its output at tt and 3.3 V when the input fell at 0.9 mV/ns, in a run of the comparator alone with the delay bench's stimulus and an ideal 5 uA reference.
At so slow an input the turn-off node has to integrate the growing imbalance current before the latch regenerates, so the delay goes as the square root of the node charge over gm times the input slope, and the twelve 2 um2 gates on that node (diode loads and the Mon side) held about 90 fF.
Units of 0.5/1 um, 4 um cascodes and 2 um level-shifter pull-downs brought the same run to 13.4 ns at the cost of 3.7 mV rms of Voff over 16 mismatch samples at ss_cold, and with 40 uA fold sources and the bias block the whole core still misses 15 ns at 2.5 V (delay bench: 15.95 ns at tt, 18.8 ns at ss_cold).
