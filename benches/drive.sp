rail at a drive and its output point, 10 mA
.include cells/kanuka_rectifier.spice
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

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

.csparam stop={stop}

.control
save v(vout)
tran 0.5n $&stop 0 1n
let settle_from = stop - 10u
let early_from = stop - 20u
meas tran rail_v avg v(vout) from=settle_from to=stop
meas tran early_v avg v(vout) from=early_from to=settle_from
let drift_mv = (rail_v - early_v) * 1000
print rail_v drift_mv
.endc
.end
