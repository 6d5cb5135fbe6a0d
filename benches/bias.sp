bias start-up and recovery from a rail dip
xbias vdd 0 ib1 ib2 ib3 ready kanuka_bias

* consumers
vsense1 vdd sense1 0
xload1 ib1 ib1 sense1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cready ready 0 50f

* rail from zero, then a dip to 1.5 V
vsupply supply 0 pwl(0 0 1u 0 5u {vdd} 25u {vdd} 27u 1.5 32u 1.5 34u {vdd} 50u {vdd})
rsupply supply vdd 100
cdecouple vdd 0 100p

.control
set num_threads=1
save v(vdd) v(ready) i(vsense1)
tran 5n 50u 0 10n

let iref = i(vsense1)
meas tran iref_settled avg iref from=20u to=25u
meas tran iref_dip_settled avg iref from=45u to=50u
let halfrail = 0.5*v(vdd)

* first start
meas tran t_rail_first when v(vdd)=2.0 rise=1
meas tran t_ready_first when v(ready)=halfrail rise=last to=25u
let outside_first = time * (abs(iref/iref_settled - 1) gt 0.1) * (time lt 25u)
let t_settle_first = vecmax(outside_first)
let start_first = max(t_ready_first, t_settle_first) - t_rail_first

* restart after the dip
meas tran t_ready_fall when v(ready)=halfrail fall=1 from=25u
meas tran ready_fall_v find v(vdd) at=t_ready_fall
meas tran t_rail_dip when v(vdd)=2.0 rise=1 from=27u
meas tran t_ready_dip when v(ready)=halfrail rise=last from=t_ready_fall
let outside_dip = time * (abs(iref/iref_dip_settled - 1) gt 0.1) * (time gt t_ready_fall)
let t_settle_dip = vecmax(outside_dip)
let start_dip = max(t_ready_dip, t_settle_dip) - t_rail_dip

let start_first_us = start_first*1e6
let start_dip_us = start_dip*1e6
let start_us = max(start_first_us, start_dip_us)
let iref_ua = iref_settled*1e6
print start_first_us start_dip_us start_us ready_fall_v iref_ua
.endc
.end
