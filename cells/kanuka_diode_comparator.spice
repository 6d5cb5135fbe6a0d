.subckt kanuka_diode_comparator inp inn vdd vss ibias out

* bias mirror
* the bias block sinks 5 uA from ibias
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtailref nbias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode bias
* low w/l puts the gate a fold headroom below the cascode vsg
xmcasref cbias cbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmcassink cbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* 15 uA each, gm/id about 12 at ss_cold; sigma(vth) 0.79 mV a device, 1.12 mV for the pair
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=3 nf=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmin2 fold2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=3 nf=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* iss 30 uA
xmtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* fold sources
* ib 40 uA each; sigma(vth) 0.87 mV at gm/id 6, 1.4 mV at the input for the two
xmfold1 fold1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=3 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmfold2 fold2 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=3 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* cascodes
* fold2 feeds side a, so side a rises with inp - inn
xmcas1 latchb cbias fold1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcas2 latcha cbias fold2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* units of 0.5/1 with kA = 3, Moff = 2/3, Mon = 3; X = (2 ib - iss)/gm = 50 uA/gm, voff = 0.2 X, von = 0.5 X
* unit sigma(vth) 11.6 mV; at gm/id 4 the 2 against 3 unit ratio moves voff by 3.6 mV rms,
* 4.0 mV rms with the input pair and fold sources
* the units are this small because the latch node charge sets the turn-off delay at a slow input
xmloada1 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmloada2 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmloada3 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmloadb1 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmloadb2 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmloadb3 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* turn-on side
* 9 units hold side b high until ia exceeds 3 ib
xmona1 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona2 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona3 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona4 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona5 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona6 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona7 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona8 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmona9 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* turn-off side
* 2 units let side a fall once ib exceeds 2/3 ia, which is above zero input
xmoffb1 latchb latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffb2 latchb latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* level shifter
* the latch high level is only a vgs, so the pmos are long
xmshiftna shifta latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshiftnb shiftb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshiftpa shifta shiftb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmshiftpb shiftb shifta vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* shiftb falls first at turn-off, so the output follows it
xmbufn1 outb shiftb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufp1 outb shiftb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufn2 out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufp2 out outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cwtail tail vss 5f
cwfold1 fold1 vss 5f
cwfold2 fold2 vss 5f
cwlatcha latcha vss 3f
cwlatchb latchb vss 3f
cwshifta shifta vss 2f
cwshiftb shiftb vss 2f
cwoutb outb vss 2f

.ends
