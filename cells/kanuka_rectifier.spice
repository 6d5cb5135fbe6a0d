.subckt kanuka_rectifier ac1 ac2 vout vss vref

* power stage
xbridge ac1 ac2 vout vss gate1 gate2 short_gate kanuka_power_bridge

* active diodes, kelvin lines to their own pmos
xdiode1 ac1 ac2 vout vout vss ibias1 ready hold gate1 kanuka_active_diode
xdiode2 ac2 ac1 vout vout vss ibias2 ready hold gate2 kanuka_active_diode

* controller
xbias vout vss ibias1 ibias2 ibias3 ready kanuka_bias
xshort vout vss vref ibias3 ready hold short_gate kanuka_shorting_comparator

.ends
