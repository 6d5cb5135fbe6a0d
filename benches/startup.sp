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
* a step limit of 4 ns gave the same t90 as 1 ns at tt and a settled rail 1.8 mV lower, in three
* quarters of the time; 8 ns moved t90 by 0.5 us and the rail by 8 mV
* bypassing devices whose terminals have not moved took 12% off at tt, with t90 within 0.01 us and
* the settled rail within 0.1 mV
option bypass=1
tran 1n 360u 0 4n

* waveforms for the plots
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(xdut.ready)

* ready, then about five rail time constants (45 us at tt) to the end of the run
* ready only rises above a 2 V rail, so its 1 V crossing is unambiguous
meas tran ready_s when v(xdut.ready)=1 rise=1
meas tran ready_rail find v(vout) when v(xdut.ready)=1 rise=1
meas tran rail_50us find v(vout) at=50u
meas tran rail_100us find v(vout) at=100u
meas tran substrate_a avg i(vsubstrate) from=5u to=ready_s

* settled over the last 10 us, and no value while the rail still drifts
* 2 mV in 10 us leaves about 10 mV to go, which moves t90 by under 2 us
meas tran earlier_v avg v(vout) from=340u to=350u
meas tran settled_v avg v(vout) from=350u to=360u
let drift_mv = 1000*(settled_v - earlier_v)
if abs(drift_mv) gt 2
  echo Error: the rail still drifts over the last 20 us
  print drift_mv
  quit 1
end
let after_ready_us = (360u - ready_s)*1e6

let ninety = 0.9 * settled_v
meas tran t90_s when v(vout)=ninety rise=1
let t90_us = t90_s * 1e6
let t_ready_us = ready_s * 1e6
let substrate_ma = substrate_a * 1e3
print t90_us t_ready_us ready_rail settled_v drift_mv after_ready_us substrate_ma rail_50us rail_100us
.endc
.end
