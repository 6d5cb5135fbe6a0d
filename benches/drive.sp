rail at the weak and strong drives, 10 mA
.include cells/kanuka_rectifier.spice
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

.param point=2.5 amplitude=weak_drive

* pickup from its steady state, rail precharged to the point
xpickup pick1 ac2 pickup amplitude={amplitude} ramp=1n peak={point + 0.1} phase=1.570796327
vprobe pick1 ac1 0
xdut ac1 ac2 vout 0 vref kanuka_rectifier
xpnp ac1 ac2 vout 0 drain_pnp
xload vout 0 output_load point={point}

vreference reference 0 {vref}
rreference reference vref 10k

.ic v(vout)={point}

.control
save v(vout)

* weak drive, 250 ohm
tran 0.5n 40u 0 1n
meas tran weak_v avg v(vout) from=30u to=40u
meas tran weak_early avg v(vout) from=20u to=30u
let weak_drift_mv = (weak_v - weak_early) * 100
print weak_v weak_drift_mv

* strong drive, 360 ohm
alterparam point=3.6
alterparam amplitude=strong_drive
reset
tran 0.5n 40u 0 1n
meas tran strong_v avg v(vout) from=30u to=40u
meas tran strong_early avg v(vout) from=20u to=30u
let strong_drift_mv = (strong_v - strong_early) * 100
print strong_v strong_drift_mv
.endc
.end
