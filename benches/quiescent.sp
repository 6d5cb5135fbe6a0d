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

* ac nodes: both low, then each in turn stepped up between the rails, taken 0.4 V above the rail, past
* Von, where its pmos carries about 0.17 A with the drop still above Voff, and stepped down again
* the coarse pass steps 0.0125 of the rail from 0.2 to 0.8 of it; the fine pass then steps 0.0001 of the
* rail across the coarse step where the current jumps up and the one where it drops, upward and downward
.param start=30u dwell=0.5u average=0.1u step=0.0125 count=49 above=10u rest=5u
.param rising_first1=0.2 falling_first1=0.8 rising_first2=0.2 falling_first2=0.8
.param rising_span={count*dwell} node_span={2*count*dwell + above + rest}
.param above_level={1 + 0.4/vdd}
.func ac_level(e, rising_first, falling_first) = e < 0 ? 0
+ : e < rising_span ? rising_first + step*floor(e/dwell)
+ : e < rising_span + above ? above_level
+ : e < 2*rising_span + above ? falling_first - step*floor((e - rising_span - above)/dwell)
+ : 0
bac1 ac1step 0 v = {vdd}*ac_level(time - start, rising_first1, falling_first1)
bac2 ac2step 0 v = {vdd}*ac_level(time - start - node_span, rising_first2, falling_first2)

* edges of 5 ns, then 1 ohm of source
rsmooth1 ac1step ac1smooth 1k
csmooth1 ac1smooth 0 5p
eac1 ac1in 0 ac1smooth 0 1
rac1 ac1in ac1 1
rsmooth2 ac2step ac2smooth 1k
csmooth2 ac2smooth 0 5p
eac2 ac2in 0 ac2smooth 0 1
rac2 ac2in ac2 1

vreference reference 0 {vref}
rreference reference vref 10k

.csparam start={start} dwell={dwell} average={average} step={step} count={count} above={above}
.csparam rising_span={rising_span} node_span={node_span} lowest={rising_first1} highest={falling_first1}

.control
save v(vout) v(ac1) v(ac2) v(gate1) v(gate2) v(ready) i(vcontroller)

* coarse pass
* every state is static, so the step may grow to 10 ns between the edges, whose own truncation error
* keeps the lock-out's feedback
let t_end = start + 2*node_span
tran 1n $&t_end 0 10n

let from = start - 5u
meas tran low_a avg i(vcontroller) from=from to=start
let worst_a = low_a
set worst_state = "both ac nodes low"

* each pmos must conduct above the rail, and the state counts over its last 5 us
let node = 0
while node lt 2
  let above_to = start + node*node_span + rising_span + above
  let above_from = above_to - 5u
  meas tran above_a avg i(vcontroller) from=above_from to=above_to
  let probe = above_to - 0.1u
  if node eq 0
    meas tran gate_high find v(gate1) at=probe
  else
    meas tran gate_high find v(gate2) at=probe
  end
  meas tran rail_high find v(vout) at=probe
  let node_number = node + 1
  if gate_high ge 0.5*rail_high
    echo Error: the pmos of ac$&node_number does not conduct above the rail
    quit 1
  end
  if above_a gt worst_a
    let worst_a = above_a
    set worst_state = "ac$&node_number above the rail"
  end
  let node = node + 1
end

* passes in the order ac1 up, ac1 down, ac2 up, ac2 down; each step counts over its last average
* the first level of each fine window is the coarse level before the largest change of current
let window = vector(4)*0
let pass = 0
while pass lt 4
  let node = floor(pass/2)
  let falling = pass - 2*node
  let node_number = node + 1
  set direction = "up"
  if falling
    set direction = "down"
  end
  let first_to = start + node*node_span + falling*(rising_span + above)
  let change_best = -1
  let previous_a = 0
  let k = 0
  while k lt count
    let level_to = first_to + (k + 1)*dwell
    let level_from = level_to - average
    let level_a = -1
    meas tran level_a avg i(vcontroller) from=level_from to=level_to
    if level_a lt 0
      echo Error: no current on the step from $&level_from s
      quit 1
    end
    let level = lowest + step*k
    let change = level_a - previous_a
    if falling
      let level = highest - step*k
      let change = previous_a - level_a
    end
    if level_a gt worst_a
      let worst_a = level_a
      set worst_state = "ac$&node_number stepped $direction, coarse step at $&level of the rail"
    end
    if k gt 0
      if change gt change_best
        let change_best = change
        let window[pass] = level - step
        if falling
          let window[pass] = level + step
        end
      end
    end
    let previous_a = level_a
    let k = k + 1
  end
  let change_ua = change_best*1e6
  let first = window[pass]
  echo ac$&node_number stepped $direction: largest change $&change_ua uA, fine window from $&first of the rail
  let pass = pass + 1
end
set coarse_worst = "$&worst_a"
set low = "$&low_a"
let first = window[0]
set rising1 = "$&first"
let first = window[1]
set falling1 = "$&first"
let first = window[2]
set rising2 = "$&first"
let first = window[3]
set falling2 = "$&first"

* fine pass
alterparam start=15u
alterparam step=0.0001
alterparam count=126
alterparam above=2u
alterparam rising_first1=$rising1
alterparam falling_first1=$falling1
alterparam rising_first2=$rising2
alterparam falling_first2=$falling2
reset
save v(vout) v(ac1) v(ac2) v(gate1) v(gate2) v(ready) i(vcontroller)
let t_end = start + 2*node_span
tran 1n $&t_end 0 10n

let worst_a = $coarse_worst
let pass = 0
while pass lt 4
  let node = floor(pass/2)
  let falling = pass - 2*node
  let node_number = node + 1
  set direction = "up"
  if falling
    set direction = "down"
  end
  let first_to = start + node*node_span + falling*(rising_span + above)
  let first = $rising1
  if pass eq 1
    let first = $falling1
  end
  if pass eq 2
    let first = $rising2
  end
  if pass eq 3
    let first = $falling2
  end
  let k = 0
  while k lt count
    let level_to = first_to + (k + 1)*dwell
    let level_from = level_to - average
    let level_a = -1
    meas tran level_a avg i(vcontroller) from=level_from to=level_to
    if level_a lt 0
      echo Error: no current on the fine step from $&level_from s
      quit 1
    end
    if level_a gt worst_a
      let worst_a = level_a
      let level = first + step*k
      if falling
        let level = first - step*k
      end
      set worst_state = "ac$&node_number stepped $direction, fine step at $&level of the rail"
    end
    let k = k + 1
  end
  let pass = pass + 1
end

echo worst state: $worst_state
let low_ua = $low*1e6
let iq_ua = worst_a*1e6
print low_ua iq_ua
.endc
.end
