.subckt kanuka_active_diode sense other vout vdd vss ibias ready hold gate

* comparator on the kelvin lines
xcomparator sense vout vdd vss ibias decision kanuka_diode_comparator

* lock-out and driver
xdriver decision sense other vdd vss ready hold gate pull_up pull_down kanuka_gate_driver

* output stage
* its gate nets are nets of this cell, so the extraction keeps their names
xoutput pull_up pull_down vdd vss gate kanuka_output_stage

* cold start
xguard sense other vdd vss ready gate kanuka_reverse_guard

.ends
