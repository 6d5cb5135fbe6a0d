Power device as one 5 mm instance
=================================

In its first version, the run ron_ss_hot of the sizing tables placed MP as one ``pfet_g5v0d10v5`` instance of w=5000, l=0.5, nf=50, and ngspice stopped with "could not find a valid modelname". The kit bins the 5 V devices on the instance's total width, and its widest bin ends at 1.01 mm, so the finger count does not help. Each power device is now built of 1 mm instances of ten 100 um fingers (five for MP, two for MN, one for MS), as in the power bridge.
