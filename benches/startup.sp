start-up from zero at the weak drive, 10 mA
.include cells/kanuka_rectifier.spice
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

* pickup ramped from zero over 2 us
xpickup pick1 ac2 pickup amplitude={weak_drive} ramp=2u
vprobe pick1 ac1 0
xdut ac1 ac2 vout 0 vref kanuka_rectifier
xpnp ac1 ac2 vout substrate drain_pnp
vsubstrate substrate 0 0
xload vout 0 output_load point=2.5

vreference reference 0 {vref}
rreference reference vref 10k

.control
save v(vout) v(xdut.ready) i(vsubstrate)
tran 1n 200u 0 1n

* ready, then five rail time constants
* ready only rises above a 2 V rail, so its 1 V crossing is unambiguous
meas tran ready_s when v(xdut.ready)=1 rise=1
meas tran ready_rail find v(vout) when v(xdut.ready)=1 rise=1
meas tran rail_50us find v(vout) at=50u
meas tran rail_100us find v(vout) at=100u
meas tran substrate_a avg i(vsubstrate) from=5u to=ready_s
let settle_from = ready_s + 35u
let settle_to = ready_s + 45u
meas tran settled_v avg v(vout) from=settle_from to=settle_to
let ninety = 0.9 * settled_v
meas tran t90_s when v(vout)=ninety rise=1
let t90_us = t90_s * 1e6
let t_ready_us = ready_s * 1e6
let substrate_ma = substrate_a * 1e3
print t90_us t_ready_us ready_rail settled_v substrate_ma rail_50us rail_100us
.endc
.end
