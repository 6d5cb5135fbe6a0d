active diode turn-off ahead of the current reversal

.include tests/cases/turnoff_slope.spice

* rail as the output's 220 nF and 10 mA, fed through 10 ohm, so that it rises with the pmos current
* as in the circuit; a stiff rail falls with the current instead and moves the turn-off
* it sits 26 mV below vdd until the pulse, whose charge brings it to vdd at the turn-off
.include tests/cases/pickup.spice
vsupply supply 0 pwl(0 0 2u {1.04*(vdd - 0.026)})
rsupply supply rail 10
xload rail 0 output_load point={vdd} current=10m

* bias block, spare outputs loaded like a comparator input
xbias rail 0 ibias ibias2 ibias3 ready kanuka_bias
xload2 ibias2 ibias2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ibias3 ibias3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rhold hold 0 10k

* core, its power pmos (five 1 mm instances, as in the bridge) and the bridge's low side of both nodes
xdut sense other rail rail 0 ibias ready hold gate kanuka_active_diode
xpowera sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerb sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerc sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowerd sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xpowere sense gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlowa sense other 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlowb sense other 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlow_othera other sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xlow_otherb other sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58

* tank capacitor across the two nodes, as c2 is across ac1 and ac2, so that its discharge into the
* pmos at the end of conduction includes the other node's rise through its low side
ctank sense other 5.39n

* other held at the rail until the start, which arms the core with sense at 0, then released
vother otherin 0 pwl(0 0 2u {vdd})
vrelease release 0 pwl(0 0 {tstart} 0 {tstart+10n} {vdd})
xrelease other release otherin otherin sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=208 ps=208

* pickup current from other into sense
* 60 mA swings the tank from -vdd past the rail, conducts for about 100 ns, and falls through zero
* at the coil slope
.param tstart=14u trise=200n ipeak=60m thold={2*vdd*5.39n/ipeak}
.param t1={tstart+trise} t2={t1+thold} tzero={t2+ipeak/turnoff_slope} t3={tzero+200n}
icoil other coil pwl(0 0 {tstart} 0 {t1} {ipeak} {t2} {ipeak} {t3} {-200n*turnoff_slope})
rcoil coil other 20k
vcoil coil sense 0

.csparam vhalf={vdd/2} tready={tstart} tend={t3} slope={turnoff_slope} nominal={vdd/4.7u}

.control
if abs(slope/nominal - 1) gt 0.25
  echo Error: turnoff_slope lies more than 25% from vdd/4.7 uH
  quit 1
end

save v(rail) v(sense) v(gate) v(ready) i(vcoil)
* the step may grow to 5 ns while the core waits for the stimulus, and the tighter truncation
* tolerance holds the edges where 0.5 ns steps put them: within 0.06 ns over nine samples at ss_cold
option trtol=0.5
tran 0.5n $&tend 0 5n uic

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
