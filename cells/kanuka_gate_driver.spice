.subckt kanuka_gate_driver in sense other vdd vss ready hold gate pull_up pull_down

* re-arm detector
* about 0.42 of the rail at tt; long devices keep its crowbar current small near that level
xmsensen sensel sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensep sensel sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on latch
* onb = not(in and (arm or on)), so a turn-on holds itself after arm clears
* wide, since onb drives the drive request and the on inverter
xmonn1 onb in onx vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmonn2 onx arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmonn3 onx on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmonp1 onb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmonp2 onb arm ony vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmonp3 ony on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* en = ready and not hold, and its inverse
xmenn1 en hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn2 en readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp1 enx hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenp2 en readyb enx vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenbn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenbp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive request
* request = on and en; enb is static in operation, so its pmos is wide and only adds resistance
xmreqn1 request onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmreqn2 request enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreqp2 requestx enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmreqp1 request onb requestx vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* pull-down gate
* pull_down = in and request and pull_up: the nmos is driven only once the pmos gate is high, and a
* falling in releases it two stages after the decision, ahead of the pull-up
xmdownlockn downb pull_up downx vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmdowninn downx in downy vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmdownreqn downy request vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* the release at turn-off
xmdowninp downb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdownreqp downb request vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdownlockp downb pull_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the nmos releases the output nmos, so it is the strong side
xmdownn pull_down downb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xmdownp pull_down downb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.5 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32

* pull-up gate
* pull_up = request or pull_down or not ready: the pmos is driven only once the nmos gate is low, and
* ready low holds it off with the output nmos
xmupreqn upb request vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmuplockn upb pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupreadyn upb readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* readyb is static in operation, so its pmos is wide and only adds resistance to the stack
xmupreadyp upx readyb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32
xmupreqp upy request upx vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmuplockp upb pull_down upy vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* the nmos drives the output pmos at turn-off, the pmos releases it at turn-on
xmupn pull_up upb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.5 nf=4 ad=12.18 as=12.18 pd=86.32 ps=86.32
xmupp pull_up upb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 nf=4 ad=11.02 as=11.02 pd=78.32 ps=78.32

* passive gate path
* gate follows other while ready is low, so the bridge is gate-cross-coupled at cold start
xmpassn gate readyb other vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpassp gate ready other vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
