active diode turn-off ahead of the current reversal

.include tests/cases/turnoff_slope.spice

* rail, with its decoupling
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply rail 0.5
cdecouple rail 0 10n

* bias block, spare outputs loaded like a comparator input
xbias rail 0 ibias ibias2 ibias3 ready kanuka_bias
xload2 ibias2 ibias2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ibias3 ibias3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rhold hold 0 10k

* core, its power pmos (five 1 mm instances, as in the bridge) and the low-side nmos of the same node
xdut sense other rail rail 0 ibias ready hold gate kanuka_active_diode
xpowera sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerb sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerc sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerd sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowere sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlowa sense other 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlowb sense other 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
ctank sense 0 5.39n

* pickup current
* the low side holds sense at 0 to arm the core, then 60 mA charges the tank past the rail,
* turns the pmos on, and falls through zero at the coil slope
.param tstart=12u trise=200n ipeak=60m thold=300n
.param t1={tstart+trise} t2={t1+thold} tzero={t2+ipeak/turnoff_slope} t3={tzero+200n}
icoil 0 coil pwl(0 0 {tstart} 0 {t1} {ipeak} {t2} {ipeak} {t3} {-200n*turnoff_slope})
rcoil coil 0 20k
vcoil coil sense 0
vother otherin 0 pwl(0 0 2u {vdd} {tstart} {vdd} {tstart+20n} 0)
rother otherin other 10

.csparam vhalf={vdd/2} tready={tstart} tend={t3} slope={turnoff_slope} nominal={vdd/4.7u}

.control
if abs(slope/nominal - 1) gt 0.25
  echo Error: turnoff_slope lies more than 25% from vdd/4.7 uH
  quit 1
end

save v(rail) v(sense) v(gate) v(ready) i(vcoil)
tran 0.5n $&tend uic

meas tran readyv find v(ready) at=tready
if readyv lt vhalf
  echo Error: ready is low when the stimulus starts
  quit 1
end

meas tran gateon when v(gate)=vhalf fall=1 td=tready
meas tran gateoff when v(gate)=vhalf rise=1 td=gateon
meas tran reversal when i(vcoil)=0 fall=1 td=tready
let margin_ns = 1e9*(reversal - gateoff)
let early = margin_ns gt 0
print early margin_ns
.endc

.end
