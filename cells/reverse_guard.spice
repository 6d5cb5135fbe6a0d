.subckt reverse_guard sense vdd vss readyb gate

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
* below the pmos threshold it stays off by itself, so the lowest rails start on the passive path
xmguard gate detect vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=208 ps=208

* wire loads
cwbias bias vss 3f
cwdetect detect vss 5f

.ends
