* coil current slope at the end of conduction, in A/s
* from the efficiency bench at ss_cold and 2.5 V on the schematic (slope_ma_ns = 0.594809,
* signoff run signoff/adsr.toml with the drives of tests/cases/drives.spice); vdd/L2 is 0.532e6
.param turnoff_slope=0.595e6
