.subckt kanuka_output_stage pull_up pull_down vdd vss gate

* output devices
* both off while ready is low, so the gate floats onto the passive path
* the pmos lifts the 5 mm power gate at turn-off; the nmos is 100 um so the turn-on keeps its time
* behind the break-before-make
xmoutn gate pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xmoutp gate pull_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4

.ends
