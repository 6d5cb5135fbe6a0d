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

* ac nodes through 1 ohm: both low, then each in turn stepped between the rails and taken above
* the rail by 0.4 V, past Von; its pmos then carries about 0.17 A with the drop still above Voff
* the steps are finest around 0.42 of the rail, where the comparator wakes at tt and the inverters on
* sense draw their crowbar current
.param settle=5u hold=1.5u step=3u levels=17
.param t_mid1=30u t_high1={t_mid1 + levels*step} t_low1={t_high1 + 10u} t_mid2={t_low1 + 10u}
.param t_high2={t_mid2 + levels*step} t_end={t_high2 + 10u}
.param above={vdd + 0.4}
vac1 ac1in 0 pwl(0 0 {t_mid1} 0
+ {t_mid1 + 0*step + 0.1u} {0.30*vdd} {t_mid1 + 1*step} {0.30*vdd}
+ {t_mid1 + 1*step + 0.1u} {0.35*vdd} {t_mid1 + 2*step} {0.35*vdd}
+ {t_mid1 + 2*step + 0.1u} {0.375*vdd} {t_mid1 + 3*step} {0.375*vdd}
+ {t_mid1 + 3*step + 0.1u} {0.3875*vdd} {t_mid1 + 4*step} {0.3875*vdd}
+ {t_mid1 + 4*step + 0.1u} {0.40*vdd} {t_mid1 + 5*step} {0.40*vdd}
+ {t_mid1 + 5*step + 0.1u} {0.4125*vdd} {t_mid1 + 6*step} {0.4125*vdd}
+ {t_mid1 + 6*step + 0.1u} {0.425*vdd} {t_mid1 + 7*step} {0.425*vdd}
+ {t_mid1 + 7*step + 0.1u} {0.4375*vdd} {t_mid1 + 8*step} {0.4375*vdd}
+ {t_mid1 + 8*step + 0.1u} {0.45*vdd} {t_mid1 + 9*step} {0.45*vdd}
+ {t_mid1 + 9*step + 0.1u} {0.4625*vdd} {t_mid1 + 10*step} {0.4625*vdd}
+ {t_mid1 + 10*step + 0.1u} {0.475*vdd} {t_mid1 + 11*step} {0.475*vdd}
+ {t_mid1 + 11*step + 0.1u} {0.50*vdd} {t_mid1 + 12*step} {0.50*vdd}
+ {t_mid1 + 12*step + 0.1u} {0.55*vdd} {t_mid1 + 13*step} {0.55*vdd}
+ {t_mid1 + 13*step + 0.1u} {0.60*vdd} {t_mid1 + 14*step} {0.60*vdd}
+ {t_mid1 + 14*step + 0.1u} {0.65*vdd} {t_mid1 + 15*step} {0.65*vdd}
+ {t_mid1 + 15*step + 0.1u} {0.70*vdd} {t_mid1 + 16*step} {0.70*vdd}
+ {t_mid1 + 16*step + 0.1u} {0.80*vdd} {t_mid1 + 17*step} {0.80*vdd}
+ {t_high1 + 1u} {above} {t_low1} {above} {t_low1 + 1u} 0 {t_end} 0)
rac1 ac1in ac1 1
vac2 ac2in 0 pwl(0 0 {t_mid2} 0
+ {t_mid2 + 0*step + 0.1u} {0.30*vdd} {t_mid2 + 1*step} {0.30*vdd}
+ {t_mid2 + 1*step + 0.1u} {0.35*vdd} {t_mid2 + 2*step} {0.35*vdd}
+ {t_mid2 + 2*step + 0.1u} {0.375*vdd} {t_mid2 + 3*step} {0.375*vdd}
+ {t_mid2 + 3*step + 0.1u} {0.3875*vdd} {t_mid2 + 4*step} {0.3875*vdd}
+ {t_mid2 + 4*step + 0.1u} {0.40*vdd} {t_mid2 + 5*step} {0.40*vdd}
+ {t_mid2 + 5*step + 0.1u} {0.4125*vdd} {t_mid2 + 6*step} {0.4125*vdd}
+ {t_mid2 + 6*step + 0.1u} {0.425*vdd} {t_mid2 + 7*step} {0.425*vdd}
+ {t_mid2 + 7*step + 0.1u} {0.4375*vdd} {t_mid2 + 8*step} {0.4375*vdd}
+ {t_mid2 + 8*step + 0.1u} {0.45*vdd} {t_mid2 + 9*step} {0.45*vdd}
+ {t_mid2 + 9*step + 0.1u} {0.4625*vdd} {t_mid2 + 10*step} {0.4625*vdd}
+ {t_mid2 + 10*step + 0.1u} {0.475*vdd} {t_mid2 + 11*step} {0.475*vdd}
+ {t_mid2 + 11*step + 0.1u} {0.50*vdd} {t_mid2 + 12*step} {0.50*vdd}
+ {t_mid2 + 12*step + 0.1u} {0.55*vdd} {t_mid2 + 13*step} {0.55*vdd}
+ {t_mid2 + 13*step + 0.1u} {0.60*vdd} {t_mid2 + 14*step} {0.60*vdd}
+ {t_mid2 + 14*step + 0.1u} {0.65*vdd} {t_mid2 + 15*step} {0.65*vdd}
+ {t_mid2 + 15*step + 0.1u} {0.70*vdd} {t_mid2 + 16*step} {0.70*vdd}
+ {t_mid2 + 16*step + 0.1u} {0.80*vdd} {t_mid2 + 17*step} {0.80*vdd}
+ {t_high2 + 1u} {above} {t_end} {above})
rac2 ac2in ac2 1

vreference reference 0 {vref}
rreference reference vref 10k

.csparam settle={settle} hold={hold} step={step} levels={levels} t_mid1={t_mid1} t_high1={t_high1} t_low1={t_low1} t_mid2={t_mid2} t_high2={t_high2} t_end={t_end}

.control
save v(vout) v(ac1) v(ac2) v(gate1) v(gate2) v(ready) i(vcontroller)
* every state is static, so the step may grow to 10 ns between the edges, whose own truncation error
* keeps the lock-out's feedback; every current agrees with 1 ns steps to six digits at tt
tran 1n $&t_end 0 10n

* each state averaged over its last settle seconds, each step between the rails over its last hold
let from = t_mid1 - settle
meas tran low_a avg i(vcontroller) from=from to=t_mid1
let from = t_low1 - settle
meas tran high1_a avg i(vcontroller) from=from to=t_low1
let from = t_end - settle
meas tran high2_a avg i(vcontroller) from=from to=t_end

* a failed measure keeps its old value, so each step starts from a value no step can give
let mid1_a = 0
let mid2_a = 0
let k = 0
while k lt levels
  let level_to = t_mid1 + (k + 1)*step
  let level_from = level_to - hold
  let level_a = -1
  meas tran level_a avg i(vcontroller) from=level_from to=level_to
  if level_a lt 0
    echo Error: no current on the step from $&level_from s
    quit 1
  end
  let mid1_a = max(mid1_a, level_a)
  let level_ua = level_a*1e6
  echo ac1 step $&k: $&level_ua uA
  let level_to = t_mid2 + (k + 1)*step
  let level_from = level_to - hold
  let level_a = -1
  meas tran level_a avg i(vcontroller) from=level_from to=level_to
  if level_a lt 0
    echo Error: no current on the step from $&level_from s
    quit 1
  end
  let mid2_a = max(mid2_a, level_a)
  let level_ua = level_a*1e6
  echo ac2 step $&k: $&level_ua uA
  let k = k + 1
end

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
