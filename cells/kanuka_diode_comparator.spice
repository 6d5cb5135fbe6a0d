.subckt kanuka_diode_comparator inp inn vdd vss ibias out

* bias mirror
* the bias block sinks 5.3 to 7.1 uA from ibias
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtailref nbias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode bias
* low w/l puts the gate a fold headroom below the cascode vsg
xmcasref cbias cbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmcassink cbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* asleep, the cascodes are off and the fold sources sit at zero drain-source voltage with their
* gates undisturbed
xmcasoff cbias awake vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake on the input
* a schmitt trigger, so asleep stays within 0.2 V of a rail until it snaps and no level of sense holds
* the stages after it partly on; at tt it wakes at 0.374 of the rail and sleeps at 0.273, and the
* controller's worst state there is 245.0 uA, on the step of sense where it snaps
* long pmos keep the awake comparator's stack current small and the pull-up weak against the feedback
xmwakep1 wake_upper inp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwakep2 asleep inp wake_upper vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwakepfeed vss asleep wake_upper vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/1 against the 0.42/4 feedback sets the wake level; the upper device is 1/1 for a fast wake
xmwaken1 wake_lower inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwaken2 asleep inp wake_lower vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwakenfeed vdd asleep wake_lower vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmawakep awake asleep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmawaken awake asleep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* 45 uA each at tt; matching area, and narrow enough that x keeps voff near 45 mV at ss_cold
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=3 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xmin2 fold2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=3 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* iss 15 times the reference, 90 uA at tt
xmtail tailswitch nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=45 l=2 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xmtailon tail awake tailswitch vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fold sources
* 14.75 times the reference, so that the latch's 2 ib - iss sets Voff near 48 mV at ss_cold and
* under 100 mV at ff_hot
xmfold1 fold1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=118 l=3 nf=10 ad=34.22 as=34.22 pd=241.8 ps=241.8
xmfold2 fold2 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=118 l=3 nf=10 ad=34.22 as=34.22 pd=241.8 ps=241.8

* cascodes
* fold2 feeds side a, so side a rises with inp - inn
xmcas1 latchb cbias fold1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcas2 latcha cbias fold2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* latch
* minimum units with kA = 3, Moff = 2/3, Mon = 3; X = (2 ib - iss)/gm, voff = 0.2 X, von = 0.5 X
* the units are this small because the charge of the turn-off node sets the delay at a slow input
xmloada1 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloada2 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloada3 latcha latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloadb1 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloadb2 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloadb3 latchb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-on side
* 9 units hold side b high until ia exceeds 3 ib
xmona1 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona2 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona3 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona4 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona5 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona6 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona7 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona8 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmona9 latcha latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off side
* 2 units let side a fall once ib exceeds 2/3 ia, which is above zero input
xmoffb1 latchb latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffb2 latchb latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shifter
* the latch high level is only a vgs, so each keeper's current is held to a mirror of the reference
* through a pmos on ibias; the pull-down then beats a current that tracks the latch's own and not the
* rail, and no keeper conducts at rest
xmshiftna shifta latcha vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshiftnb shiftb latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshiftpa shifta shiftb keepa vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmshiftpb shiftb shifta keepb vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak on side a, which only restores shifta after a turn-off, so the turn-on's pull-down is fast
xmlimita keepa ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* side b raises shiftb at each turn-on; 8/1 keeps that rise as at 2.5 V before, and the turn-off's fight
* no longer grows with the rail
xmlimitb keepb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* asleep reads as off
* so a comparator that wakes never starts a pulse while its latch settles
xmshiftreset shiftb asleep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* shiftb falls first at turn-off, so the output follows it; the second stage drives the lock-out and the
* driver's release of the pull-down
xmbufn1 outb shiftb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufp1 outb shiftb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufn2 out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbufp2 out outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
