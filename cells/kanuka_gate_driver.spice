.subckt kanuka_gate_driver in sense other vdd vss ready hold gate

* re-arm detector
* about 0.42 of the rail at tt; long devices keep its crowbar current small near that level
xmsensen sensel sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensep sensel sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on latch
* onb = not(in and (arm or on)), so a turn-on holds itself after arm clears
xmonn1 onb in onx vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonn2 onx arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonn3 onx on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonp1 onb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmonp2 onb arm ony vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmonp3 ony on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmoninvn on onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoninvp on onb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* arm latch
* armb = not(sensel or (arm and onlate)): set while sense is low, cleared by a turn-on
* onlate lags on, so arm clears only once the on latch holds itself
xmlaten onlate on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlatep onlate on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarmn1 armb sensel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarmn2 armb arm armx vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarmn3 armx onlate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarmp1 army sensel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarmp2 armb arm army vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarmp3 armb onlate army vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmarminvn arm armb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarminvp arm armb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enables
xmreadyn readyb ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmreadyp readyb ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en = ready and not hold
xmenn1 en hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn2 en readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp1 enx hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenp2 en readyb enx vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down chain
xmndrvn nd0 on ndx vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndrvn2 ndx en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndrvp nd0 on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndrvp2 nd0 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd1n nd1 nd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1p nd1 nd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnd2n nd2 nd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd2p nd2 nd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd3n ng nd2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd3p ng nd2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* pull-up chain
* pd0 = not(ready and (onb or hold)); the pmos pulls the gate up on turn-off and on hold
xmpdrvn1 pd0 ready pdx vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdrvn2 pdx onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdrvn3 pdx hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdrvp1 pd0 ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdrvp2 pd0 onb pdy vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdrvp3 pdy hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd1n pd1 pd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd1p pd1 pd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmpd2n pg pd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xmpd2p pg pd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32

* output stage
* both off while ready is low, so the gate floats onto the passive path
xmoutn gate ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmoutp gate pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=87 pd=617.4 ps=617.4

* passive gate path
* gate follows other while ready is low, so the bridge is gate-cross-coupled at cold start
xmpassn gate readyb other vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpassp gate ready other vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
