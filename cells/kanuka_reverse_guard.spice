.subckt kanuka_reverse_guard sense other vdd vss ready gate

* ready inverted
xmreadyn readyb ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmreadyp readyb ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* swing path
* sense itself turns this on, so the gate follows other down even before the rail can bias anything;
* 10 kohm bounds the current while ready is low
xmswing swing sense swing_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrswing gate swing vss sky130_fd_pr__res_high_po w=0.35 l=10

* swing enable
* readyb is no higher than the rail, so it can't open an nmos near a zero rail; the enable is
* charged from sense itself through a pmos that ready shuts, and ready discharges it
xmswing_enable swing_low enable other vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenable_charge enable ready sense vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenable_clear enable ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference leg, only while ready is low
* 100 kohm: a few uA as the rail nears the 2 V ready level
xmreference bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreference bias leg vss sky130_fd_pr__res_high_po w=0.35 l=100
xmleg leg readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-gate comparison of sense with the rail
* half the reference's load, so detect rises only once sense is some tens of mV above the rail
xmsense detect bias sense vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload detect tail vss sky130_fd_pr__res_high_po w=0.35 l=50
xmtail tail readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle once ready
xmoffbias bias readyb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffdetect detect readyb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-up
* below the pmos threshold it stays off by itself, so the lowest rails start on the swing path
xmguard gate detect vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=208 ps=208

.ends
