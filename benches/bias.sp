bias start-up, recovery from a rail dip and ready levels on a slow ramp
xbias vdd 0 ib1 ib2 ib3 ready kanuka_bias

* consumers
vsense1 vdd sense1 0
xload1 ib1 ib1 sense1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib3, a plain mirror of the loop, held at 1 V, so that its current is the loop's alone, without the
* displacement current that a load's junctions draw while the rail moves
vpin3 ib3 0 1.0
cready ready 0 50f

* rail from zero, a dip to 1.5 V, then down to 1 V and up again at 50 mV/us, and last a step from
* 1 V to 1.9 V, above where the loop starts and below where ready rises
* the slow ramp is as fast as the rail of the whole circuit near 2 V, so ready reads its levels there
.param slow=0.05e6 tdown={50u + (vdd - 1)/slow} tup={tdown + 5u + (vdd - 1)/slow} tramp={tup + 5u}
.param tstep={tramp + 7u} tend={tstep + 10u}
vsupply supply 0 pwl(0 0 1u 0 5u {vdd} 25u {vdd} 27u 1.5 32u 1.5 34u {vdd} 50u {vdd} {tdown} 1 {tdown + 5u} 1 {tup} {vdd}
+ {tramp} {vdd} {tramp + 2u} 1 {tstep} 1 {tstep + 50n} 1.9 {tend} 1.9)
rsupply supply vdd 100
cdecouple vdd 0 100p

.csparam tdown={tdown} tramp={tramp} tstep={tstep} tend={tend}

.control
set num_threads=1
save v(vdd) v(ready) i(vsense1) i(vpin3)
tran 5n $&tend 0 10n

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
meas tran t_rail_dip when v(vdd)=2.0 rise=1 from=27u
meas tran t_ready_dip when v(ready)=halfrail rise=last from=t_ready_fall to=50u
let outside_dip = time * (abs(iref/iref_dip_settled - 1) gt 0.1) * (time gt t_ready_fall) * (time lt 50u)
let t_settle_dip = vecmax(outside_dip)
let start_dip = max(t_ready_dip, t_settle_dip) - t_rail_dip

* ringing of the reference current after each start
* a crossing is a swing from below 1% under the settled value to above 1% over it, or back, and
* undershoot counts only once the current has passed its settled value; the band keeps the
* solver's noise on a settled current from counting
let iloop = -i(vpin3)
meas tran iloop_settled avg iloop from=20u to=25u
meas tran iloop_dip_settled avg iloop from=45u to=50u
let deviation_first = iloop/iloop_settled - 1
let deviation_dip = iloop/iloop_dip_settled - 1
let window_first = (time ge t_rail_first) * (time lt 25u)
let window_dip = (time ge t_rail_dip) * (time lt 50u)
let peak_first = 0
let peak_dip = 0
let trough_first = 0
let trough_dip = 0
let reached_first = 0
let passed_first = 0
let reached_dip = 0
let passed_dip = 0
let side_first = -1
let side_dip = -1
let crossings_first = 0
let crossings_dip = 0
let points = length(time)
let index = 0
while index lt points
  if window_first[index] gt 0
    let value = deviation_first[index]
    if value gt 0.01
      if side_first lt 0
        let crossings_first = crossings_first + 1
      end
      let side_first = 1
    end
    if value lt -0.01
      if side_first gt 0
        let crossings_first = crossings_first + 1
      end
      let side_first = -1
    end
    if value gt -0.001
      let reached_first = 1
    end
    if value gt 0
      let passed_first = 1
    end
    if value gt peak_first
      let peak_first = value
    end
    if passed_first gt 0
      if value lt trough_first
        let trough_first = value
      end
    end
  end
  if window_dip[index] gt 0
    let value = deviation_dip[index]
    if value gt 0.01
      if side_dip lt 0
        let crossings_dip = crossings_dip + 1
      end
      let side_dip = 1
    end
    if value lt -0.01
      if side_dip gt 0
        let crossings_dip = crossings_dip + 1
      end
      let side_dip = -1
    end
    if value gt -0.001
      let reached_dip = 1
    end
    if value gt 0
      let passed_dip = 1
    end
    if value gt peak_dip
      let peak_dip = value
    end
    if passed_dip gt 0
      if value lt trough_dip
        let trough_dip = value
      end
    end
  end
  let index = index + 1
end
if reached_first eq 0
  echo Error: the reference current never reaches its settled value after the first start
  quit 1
end
if reached_dip eq 0
  echo Error: the reference current never reaches its settled value after the dip
  quit 1
end

* ready levels on the slow ramp
meas tran t_ready_off when v(ready)=halfrail fall=1 from=50u
meas tran ready_fall_v find v(vdd) at=t_ready_off
meas tran t_ready_on when v(ready)=halfrail rise=1 from=tdown to=tramp
meas tran ready_rise_v find v(vdd) at=t_ready_on

* ready on the step, where the loop starts at once; a glitch here is a race of the two detectors
meas tran step_ready_v max v(ready) from=tstep to=tend
meas tran t_low_rail when v(vdd)=1.2 rise=1
meas tran low_rail_ready_v max v(ready) from=0 to=t_low_rail

* rail at ready on the fast edges, where a race with the loop's start would show
meas tran first_ready_v find v(vdd) at=t_ready_first
meas tran dip_ready_v find v(vdd) at=t_ready_dip

let start_first_us = start_first*1e6
let start_dip_us = start_dip*1e6
let start_us = max(start_first_us, start_dip_us)
let iref_ua = iref_settled*1e6
let overshoot_first_pct = 100*peak_first
let undershoot_first_pct = 100*abs(trough_first)
let overshoot_dip_pct = 100*peak_dip
let undershoot_dip_pct = 100*abs(trough_dip)
let overshoot_pct = max(overshoot_first_pct, overshoot_dip_pct)
let undershoot_pct = max(undershoot_first_pct, undershoot_dip_pct)
let crossings = max(crossings_first, crossings_dip)
print start_first_us start_dip_us start_us iref_ua
print overshoot_first_pct undershoot_first_pct crossings_first overshoot_dip_pct undershoot_dip_pct crossings_dip
print overshoot_pct undershoot_pct crossings ready_rise_v ready_fall_v first_ready_v dip_ready_v step_ready_v
.endc
.end
