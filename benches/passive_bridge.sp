passive diode bridge at the weak drive, 10 mA load at 2.5 V
.include tests/cases/pickup.spice
.include tests/cases/drives.spice

* pickup ramped from zero over 2 us, probed ahead of the bridge
xpickup pick1 ac2 pickup amplitude={weak_drive} ramp=2u
vprobe pick1 ac1 0
xload vout 0 output_load point=2.5

* n+ to p-well diodes of 5000 um2, each 20 stripes of 5 um x 50 um
* rs_int=0 as in the kit's own esd diode: its default of about 2e-13 ohm at this area stalls the time step, so
* the series resistance of the well and contacts is left out
* the low pair sits in the grounded substrate; its injection into the substrate during conduction can
* reach neighbouring n-wells, which a guard ring must collect and which is not modelled here
xlow1 0 ac1 sky130_fd_pr__diode_pw2nd_05v5 area=5000 perim=2200 rs_int=0
xlow2 0 ac2 sky130_fd_pr__diode_pw2nd_05v5 area=5000 perim=2200 rs_int=0

* the high pair sits in isolated p-wells on a deep n-well tied to vout, so that no forward junction
* has the substrate as a collector; the deep n-well's area is an estimate
* the p-well to deep n-well junction lies across each diode in the same direction and is left out, because the
* kit's pw2dn model has a fixed series resistance of about 1e-13 ohm that stalls the time step too
xhigh1 ac1 vout sky130_fd_pr__diode_pw2nd_05v5 area=5000 perim=2200 rs_int=0
xhigh2 ac2 vout sky130_fd_pr__diode_pw2nd_05v5 area=5000 perim=2200 rs_int=0
xdeep 0 vout sky130_fd_pr__model__parasitic__diode_ps2dn area=22000 perim=600

.control
save v(ac1) v(ac2) v(vout) i(vprobe)
* only the last 200 us are kept; at tt the rail is within 0.4 mV of its 800 us value by 400 us
tran 0.5n 600u 400u 1n
set wr_singlescale
set wr_vecnames
wrdata passive_bridge.txt v(ac1) v(ac2) v(vout) i(vprobe)
.endc
.end
