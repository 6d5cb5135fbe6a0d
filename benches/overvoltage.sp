rail peak at twice the strong drive, 1 mA
.include cells/kanuka_rectifier.spice
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

* pickup ramped from zero over 2 us
xpickup pick1 ac2 pickup amplitude={2 * strong_drive} ramp=2u
vprobe pick1 ac1 0
xdut ac1 ac2 vout 0 vref kanuka_rectifier
xpnp ac1 ac2 vout 0 drain_pnp
xload vout 0 output_load point=3.6 current=1m

vreference reference 0 {vref}
rreference reference vref 10k

.control
save v(vout) v(xdut.short_gate) v(xdut.hold)

* run to the fifth release of shorting, a fall of short_gate through 2 V; each stop holds until it is
* deleted, and a run that reaches 300 us without the fifth release gives no value below
* short_gate swings to a rail near 3.7 V, so its 2 V crossings are unambiguous
let limit = 300u
stop when v(xdut.short_gate) gt 2
tran 1n $&limit 0 1n
let releases = 0
while releases lt 5
  if time[length(time) - 1] ge limit
    break
  end
  delete all
  stop when v(xdut.short_gate) lt 2
  resume
  let releases = releases + 1
  if releases lt 5
    if time[length(time) - 1] ge limit
      break
    end
    delete all
    stop when v(xdut.short_gate) gt 2
    resume
  end
end

* waveforms for the plots
set wr_singlescale
set wr_vecnames
wrdata overvoltage.txt v(vout) v(xdut.short_gate) v(xdut.hold)

* peak over the whole run
meas tran short_on when v(xdut.short_gate)=2 rise=1
meas tran short_on2 when v(xdut.short_gate)=2 rise=2
meas tran short_off5 when v(xdut.short_gate)=2 fall=5
meas tran peak_v max v(vout)
meas tran first_peak_v max v(vout) from=0 to=short_on2
let short_on_us = short_on * 1e6
let short_off5_us = short_off5 * 1e6
print peak_v first_peak_v short_on_us short_off5_us
.endc
.end
