.subckt kanuka_shorting_comparator vdd vss vref ibias ready hold short_gate

* rail divider
* 24 of 75 units below the tap put 1.2 V there at 3.75 V; units of 13.7 kohm, 3.2 uA at 3.3 V
xr_upper1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper10 upper9 upper10 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper11 upper10 upper11 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper12 upper11 upper12 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper13 upper12 upper13 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper14 upper13 upper14 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper15 upper14 upper15 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper16 upper15 upper16 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper17 upper16 upper17 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper18 upper17 upper18 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper19 upper18 upper19 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper20 upper19 upper20 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper21 upper20 upper21 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper22 upper21 upper22 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper23 upper22 upper23 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper24 upper23 upper24 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper25 upper24 upper25 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper26 upper25 upper26 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper27 upper26 upper27 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper28 upper27 upper28 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper29 upper28 upper29 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper30 upper29 upper30 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper31 upper30 upper31 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper32 upper31 upper32 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper33 upper32 upper33 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper34 upper33 upper34 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper35 upper34 upper35 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper36 upper35 upper36 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper37 upper36 upper37 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper38 upper37 upper38 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper39 upper38 upper39 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper40 upper39 upper40 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper41 upper40 upper41 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper42 upper41 upper42 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper43 upper42 upper43 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper44 upper43 upper44 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper45 upper44 upper45 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper46 upper45 upper46 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper47 upper46 upper47 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper48 upper47 upper48 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper49 upper48 upper49 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper50 upper49 upper50 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_upper51 upper50 tap vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower1 tap lower1 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower8 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower9 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower10 lower9 lower10 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower11 lower10 lower11 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower12 lower11 lower12 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower13 lower12 lower13 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower14 lower13 lower14 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower15 lower14 lower15 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower16 lower15 lower16 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower17 lower16 lower17 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower18 lower17 lower18 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower19 lower18 lower19 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower20 lower19 lower20 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower21 lower20 lower21 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower22 lower21 lower22 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower23 lower22 lower23 vss sky130_fd_pr__res_high_po w=0.69 l=28
xr_lower24 lower23 foot vss sky130_fd_pr__res_high_po w=0.69 l=28

* hysteresis
* one more unit below the tap while shorting, 25 of 76, so the release is at 3.65 V
xr_hysteresis foot vss vss sky130_fd_pr__res_high_po w=0.69 l=28
xmn_hysteresis foot on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias from the reference pin
* units of 3/2 at 1.25 uA, four in the diode for the 5 uA reference
xmp_bias1 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_bias2 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_bias3 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_bias4 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_tail1 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_tail2 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_stage2 trip_b ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* 10/2 in weak inversion at 1.25 uA, 2.7 mV threshold sigma, 8 mV on the rail
xmp_tap mirror tap tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_ref first vref tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn_mirror mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_first first mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* same current density as the mirror, and small, because its miller capacitance slows the first stage
xmn_stage2 trip_b first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready gating
xmp_trip trip trip_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_trip trip trip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_on_nand1 on_b trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_on_nand2 on_b ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_on_nand1 on_b trip on_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_on_nand2 on_stack ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate sense, low threshold so that hold stays up until the switches are off
xmp_sense gate_low short_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sense gate_low short_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold
xmp_hold_nand1 hold_raw on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_hold_nand2 hold_raw gate_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_hold_nand1 hold_raw on_b hold_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_hold_nand2 hold_stack gate_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_hold_b hold_b hold_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_hold_b hold_b hold_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hold hold hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_hold hold hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay from hold to the switch drive
* the narrow long nmos on the 8/8 gate capacitor keeps hold 66 to 107 ns ahead of the switch gate over the corners
xmp_delay delay_b hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_delay delay_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_delay_cap vss delay_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive enable
xmp_drive_nor1 drive_mid on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_drive_nor2 drive delay_b drive_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_drive_nor1 drive on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_drive_nor2 drive delay_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_drive_b drive_b drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_drive_b drive_b drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch driver
* the 2/1.5 pmos sets a 87 to 124 ns rise on the two switch gates; the nmos releases them fast
xmp_driver short_gate drive_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_driver short_gate drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
cw_tap tap vss 3f
cw_tail tail vss 2f
cw_mirror mirror vss 2f
cw_first first vss 2f
cw_trip_b trip_b vss 2f
cw_on_b on_b vss 2f
cw_delay_b delay_b vss 2f
cw_drive_b drive_b vss 3f
cw_hold_raw hold_raw vss 2f
.ends

