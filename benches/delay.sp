active diode delay, input crossing to 50% of the power gate

* rail, with its decoupling
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply rail 0.5
cdecouple rail 0 10n

* bias block, spare outputs loaded like a comparator input
.include cells/kanuka_bias.spice
xbias rail 0 ibias ibias2 ibias3 ready kanuka_bias
xload2 ibias2 ibias2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ibias3 ibias3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rhold hold 0 10k

* core and its gate load
* the power pmos as in the bridge, with its drain on the rail: at both edges sense is within Von
* of the rail, so the gate charge is the same, and the channel does not clamp the ramp of sense
xdut sense other rail rail 0 ibias ready hold gate kanuka_active_diode
xpowera rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerb rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerc rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerd rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowere rail gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58

* pickup nodes
* slow ramp at 20 mV/us; then the tank's rise into the turn-on crossing and the drop's fall into the
* turn-off crossing, both at this corner's and point's slopes in the efficiency run (turnon_rise and
* turnoff_fall in V/s, which benches/delay.py sets); sense drops to 0 to re-arm
* the approach from 0 takes 40 ns, so the comparator wakes about 35 ns ahead of the turn-on crossing,
* as close as at twice the strong drive in start-up, where the wake came 34 ns ahead
.param tstart=20u slow=20e3 rise={turnon_rise} fall={turnoff_fall}
.param t1={tstart+0.3u} t2={t1+0.3/slow} t3={t2+0.3/slow} t4={t3+0.3u} t5={t4+1u}
.param t6={t5+40n} t7={t6+0.3/rise} t8={t7+200n} t9={t8+0.3/fall} t10={t9+0.3u}
vsense sensein 0 pwl(0 0 {tstart} 0 {t1} {vdd-0.05} {t2} {vdd+0.25} {t3} {vdd-0.05} {t4} 0
+ {t5} 0 {t6} {vdd-0.05} {t7} {vdd+0.25} {t8} {vdd+0.25} {t9} {vdd-0.05} {t10} 0)
rsense sensein sense 10
vother otherin 0 pwl(0 0 2u {vdd} {tstart} {vdd} {t1} 0 {t3} 0 {t4} {vdd}
+ {t5} {vdd} {t6} 0 {t9} 0 {t10} {vdd})
rother otherin other 10

.csparam vhalf={vdd/2} tready={tstart} tfast={t5} tmid={t8} tend={t10}

.control
save v(rail) v(sense) v(gate) v(ready) v(xdut.decision) v(xdut.pull_up) {crowbar_vectors}
* steps set by a tight truncation error rather than a fixed 0.5 ns, which read the delays 0.1 to
* 0.15 ns short; these agree with fixed 0.1 ns steps within 0.03 ns in a quarter of the time
option trtol=0.1 reltol=1e-5
tran 0.5n $&tend 0 5n uic
let vd = v(sense) - v(rail)

meas tran readyv find v(ready) at=tready
if readyv lt vhalf
  echo Error: ready is low when the stimulus starts
  quit 1
end

meas tran von find vd when v(gate)=vhalf fall=1 td=tready
meas tran voff find vd when v(gate)=vhalf rise=1 td=tready
let von_mv = 1000*von
let voff_mv = 1000*voff
print von_mv voff_mv

meas tran crosson when vd=von rise=1 td=tfast
meas tran gateon when v(gate)=vhalf fall=1 td=tfast
meas tran crossoff when vd=voff fall=1 td=tfast
meas tran gateoff when v(gate)=vhalf rise=1 td=tfast
let delay_on_ns = 1e9*(gateon - crosson)
let delay_off_ns = 1e9*(gateoff - crossoff)
let delay_ns = max(delay_on_ns, delay_off_ns)
print delay_on_ns delay_off_ns delay_ns

* stages of the turn-off delay: the comparator to its output, the lock-out and buffers to the
* output pmos's gate, and the output stage to 50% of the power gate
* decision and pull_up are nets of the core's top cell, so the extraction keeps their names
meas tran decisionoff when v(xdut.decision)=vhalf cross=1 td=crossoff
meas tran pulloff when v(xdut.pull_up)=vhalf cross=1 td=decisionoff
let comparator_ns = 1e9*(decisionoff - crossoff)
let buffer_ns = 1e9*(pulloff - decisionoff)
let driver_ns = 1e9*(gateoff - pulloff)
print comparator_ns buffer_ns driver_ns

* crowbar charge of each edge
{crowbar_measures}
.endc

.end
