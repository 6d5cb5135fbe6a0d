* coil current slope at the end of conduction, in A/s
* from the efficiency bench at ss_cold and 2.5 V with the core's schematic (slope_ma_ns = 0.591489,
* signoff sim signoff/adsr.toml efficiency --corner ss_cold --at vdd=2.5 --schematic, the first run
* of make drives); vdd/L2 is 0.532e6
.param turnoff_slope=0.591e6
