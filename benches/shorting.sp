shorting comparator trip and release
xbias vdd 0 ib1 ib2 ib3 ready kanuka_bias

* comparator loads on the spare reference pins
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vmeasure vdd comparator_vdd 0
xdut comparator_vdd 0 vref_in ib3 ready hold short_gate kanuka_shorting_comparator

* reference
vreference reference 0 {vref}
rreference reference vref_in 10k

* gate drivers on ready and hold
cready ready 0 40f
chold hold 0 40f

* shorting switches on a pickup held at 1 V
vpickup pickup 0 1
rpickup1 pickup drain1 100
rpickup2 pickup drain2 100
xms1 drain1 short_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8
xms2 drain2 short_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8

* rail up to vdd, then 0.15 V/us to 4.0 V and back
.param trise={15e-6 + (4.0 - vdd)/0.15e6}
.param vlow={min(vdd, 3.4)}
vsupply supply 0 pwl(0 0 4u {vdd} 15u {vdd} {trise} 4.0 {trise + 1e-6} 4.0 {trise + 1e-6 + (4.0 - vlow)/0.15e6} {vlow} 50u {vlow})
rsupply supply vdd 10
cdecouple vdd 0 100p

.control
set num_threads=1
save v(vdd) v(hold) v(short_gate) i(vmeasure)
tran 2n 40u 0 5n

meas tran iq avg i(vmeasure) from=10u to=14u
let halfrail = 0.5*v(vdd)
let gate10 = 0.1*v(vdd)
let gate90 = 0.9*v(vdd)
meas tran t_hold_rise when v(hold)=halfrail rise=1 from=15u
meas tran trip_v find v(vdd) at=t_hold_rise
meas tran t_gate10 when v(short_gate)=gate10 rise=1 from=15u
meas tran t_gate90 when v(short_gate)=gate90 rise=1 from=15u
meas tran t_gate_fall when v(short_gate)=halfrail fall=1 from=t_gate90
meas tran release_v find v(vdd) at=t_gate_fall
meas tran t_hold_fall when v(hold)=halfrail fall=1 from=t_gate90

let iq_ua = iq*1e6
let lag_ns = (t_gate10 - t_hold_rise)*1e9
let edge_ns = (t_gate90 - t_gate10)*1e9
let hold_after_ns = (t_hold_fall - t_gate_fall)*1e9
print trip_v release_v lag_ns edge_ns iq_ua hold_after_ns
.endc
.end
