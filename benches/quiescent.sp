controller current in the static states of operation

* the rectifier's blocks, with the controller's supply split from the bridge's source
* so that the current of a conducting pmos does not hide the controller's
xbridge ac1 ac2 vout 0 gate1 gate2 short_gate kanuka_power_bridge
xdiode1 ac1 ac2 vout controller 0 ibias1 ready hold gate1 kanuka_active_diode
xdiode2 ac2 ac1 vout controller 0 ibias2 ready hold gate2 kanuka_active_diode
xbias controller 0 ibias1 ibias2 ibias3 ready kanuka_bias
xshort controller 0 vref ibias3 ready hold short_gate kanuka_shorting_comparator
vcontroller vout controller 0

* rail with a 1 us edge, stiff enough to hold vdd while a pmos conducts
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vout 10m

* ac nodes through 1 ohm: both low, then each in turn between the rails and above the rail
* by 0.4 V, past Von; its pmos then carries about 0.17 A with the drop still above Voff
.param settle=5u t_mid1=30u t_high1=40u t_low1=50u t_mid2=60u t_high2=70u t_end=80u
.param above={vdd + 0.4}
vac1 ac1in 0 pwl(0 0 {t_mid1} 0 {t_mid1 + 1u} {vdd/2} {t_high1} {vdd/2} {t_high1 + 1u} {above}
+ {t_low1} {above} {t_low1 + 1u} 0 {t_end} 0)
rac1 ac1in ac1 1
vac2 ac2in 0 pwl(0 0 {t_mid2} 0 {t_mid2 + 1u} {vdd/2} {t_high2} {vdd/2} {t_high2 + 1u} {above}
+ {t_end} {above})
rac2 ac2in ac2 1

vreference reference 0 {vref}
rreference reference vref 10k

.csparam settle={settle} t_mid1={t_mid1} t_high1={t_high1} t_low1={t_low1} t_mid2={t_mid2} t_high2={t_high2} t_end={t_end}

.control
save v(vout) v(ac1) v(ac2) v(gate1) v(gate2) v(ready) i(vcontroller)
* the lock-out's own feedback is a few hundred ps, so the step is the whole circuit's 1 ns
tran 1n $&t_end 0 1n

* each state averaged over its last settle seconds
let from = t_mid1 - settle
meas tran low_a avg i(vcontroller) from=from to=t_mid1
let from = t_high1 - settle
meas tran mid1_a avg i(vcontroller) from=from to=t_high1
let from = t_low1 - settle
meas tran high1_a avg i(vcontroller) from=from to=t_low1
let from = t_high2 - settle
meas tran mid2_a avg i(vcontroller) from=from to=t_high2
let from = t_end - settle
meas tran high2_a avg i(vcontroller) from=from to=t_end

* a state above the rail counts only while its pmos conducts
let probe = t_low1 - 0.1u
meas tran gate1_high find v(gate1) at=probe
let probe = t_end - 0.1u
meas tran gate2_high find v(gate2) at=probe
meas tran rail_high find v(vout) at=probe
let gate1_on = gate1_high lt 0.5*rail_high
let gate2_on = gate2_high lt 0.5*rail_high
if gate1_on eq 0
  echo Error: the pmos of ac1 does not conduct above the rail
  quit 1
end
if gate2_on eq 0
  echo Error: the pmos of ac2 does not conduct above the rail
  quit 1
end

let low_ua = low_a*1e6
let mid1_ua = mid1_a*1e6
let high1_ua = high1_a*1e6
let mid2_ua = mid2_a*1e6
let high2_ua = high2_a*1e6
let iq_ua = max(max(max(low_ua, mid1_ua), max(high1_ua, mid2_ua)), high2_ua)
print low_ua mid1_ua high1_ua mid2_ua high2_ua iq_ua
.endc
.end
