* pickup of the test conditions: l2 4.7 uh, q 20 at 1 mhz (r2 1.48 ohm), c2 5.39 nf (1.00 mhz)
* the open-circuit drive leads the tank voltage by 90 degrees at resonance, so a run from the
* steady state starts at a zero crossing of v(c2) with the coil current c2*w*peak, which the
* source across l2 sets in the operating point and removes within 1 ns
.subckt pickup p1 p2 amplitude=0.8 ramp=2u peak=0 phase=0
bdrive n0 p2 v = {amplitude} * min(1, time / {ramp}) * sin(6.283185307e6 * time + {phase})
l2 n0 n1 4.7u
r2 n1 p1 1.48
c2 p1 p2 5.39n
iinit n1 n0 pwl(0 {5.39n * 6.283185307e6 * peak} 1n 0)
.ends

* vertical pnp of each power pmos drain: emitter at the drain, base on the n-well (vout),
* collector on the substrate; 125 units of 3.4 um x 3.4 um make the 1450 um2 of drain
* diffusion, whose junction the bridge leaves out so that it is counted once
.subckt drain_pnp ac1 ac2 vout vss
xq1 vss vout ac1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=125
xq2 vss vout ac2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=125
.ends

* output: 220 nf and the resistor for 10 ma at the output point
.subckt output_load vout vss point=3.3 current=10m
cout vout vss 220n
rload vout vss {point / current}
.ends
