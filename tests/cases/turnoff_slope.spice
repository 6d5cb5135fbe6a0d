* coil current slope at the end of conduction, in A/s
* the plan's estimate vdd/L2 at 2.5 V; the ss_cold 2.5 V efficiency run replaces it once it lands
.param turnoff_slope=0.532e6
