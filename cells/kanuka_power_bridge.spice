.subckt kanuka_power_bridge ac1 ac2 vout vss gate1 gate2 short_gate

* high-side active diodes
* 5 x 1 mm / 0.5 um: 2.17 ohm at ss_hot and 2.5 V, 7.8 to 8.1 pF of gate (sizing/ron.csv,
* sizing/mp_gate.csv; review R10); the kit bins on total width up to 1 mm, so each 5 mm device
* is five instances of ten 100 um fingers
* drain junction is left to the bench's vertical pnp, whose emitter is this diffusion (ad, pd 0)
xmp1a ac1 gate1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp1b ac1 gate1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp1c ac1 gate1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp1d ac1 gate1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp1e ac1 gate1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp2a ac2 gate2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp2b ac2 gate2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp2c ac2 gate2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp2d ac2 gate2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064
xmp2e ac2 gate2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=0 pd=0 as=320 ps=1064

* low-side cross-coupled pair
* 2 x 1 mm / 0.5 um: 1.1 ohm at tt and 3.3 V, 1.72 ohm at ss_hot and 2.5 V (sizing/ron.csv),
* about 0.8 of the pmos drop; its gate swings with the tank, so it costs the controller nothing
xmn1a ac1 ac2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064
xmn1b ac1 ac2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064
xmn2a ac2 ac1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064
xmn2b ac2 ac1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064

* shorting switches
* 1 mm / 0.5 um: 2.2 to 3.5 ohm (sizing/ron.csv), so the shorted pickup holds the ac nodes near vss
xms1 ac1 short_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064
xms2 ac2 short_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 pd=1012 as=320 ps=1064

.ends
