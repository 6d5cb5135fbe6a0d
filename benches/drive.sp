rail at the weak and strong drives, 10 mA
.include cells/kanuka_rectifier.spice
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

.param point=2.5 amplitude=weak_drive

* pickup from its steady state, rail precharged 0.2 V below the point so that the drive must bring
* it there; a run from the point itself shows only part of a drive's error
xpickup pick1 ac2 pickup amplitude={amplitude} ramp=1n peak={point + 0.1} phase=1.570796327
vprobe pick1 ac1 0
xdut ac1 ac2 vout 0 vref kanuka_rectifier
xpnp ac1 ac2 vout 0 drain_pnp
xload vout 0 output_load point={point}

vreference reference 0 {vref}
rreference reference vref 10k

.ic v(vout)={point - 0.2}

.csparam weak_stop=220u strong_stop=290u

.control
save v(vout)

* weak drive, 250 ohm, about five rail time constants of 45 us
tran 0.5n $&weak_stop 0 1n
let settle_from = weak_stop - 10u
let early_from = weak_stop - 20u
meas tran weak_v avg v(vout) from=settle_from to=weak_stop
meas tran weak_early avg v(vout) from=early_from to=settle_from
let weak_drift_mv = (weak_v - weak_early) * 1000
print weak_v weak_drift_mv
if abs(weak_drift_mv) gt 1
  echo Error: the rail at the weak drive still drifts over the last 20 us
  quit 1
end

* strong drive, 360 ohm, whose rail time constant is longer by about the load's ratio
alterparam point=3.6
alterparam amplitude=strong_drive
reset
tran 0.5n $&strong_stop 0 1n
let settle_from = strong_stop - 10u
let early_from = strong_stop - 20u
meas tran strong_v avg v(vout) from=settle_from to=strong_stop
meas tran strong_early avg v(vout) from=early_from to=settle_from
let strong_drift_mv = (strong_v - strong_early) * 1000
print strong_v strong_drift_mv
if abs(strong_drift_mv) gt 1
  echo Error: the rail at the strong drive still drifts over the last 20 us
  quit 1
end
.endc
.end
