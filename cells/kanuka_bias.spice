.subckt kanuka_bias vdd vss ibias1 ibias2 ibias3 ready

* loop mirror
* 2.5 uA each at 1.3 V source-gate, long for matching and output resistance
xmp_left gate_n gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp_right gate_p gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* beta multiplier
* unit 8/8 at 2.5 uA, 1.0 V gate, four units against one, sized for 2.5% reference sigma
xmn_diode gate_n gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_wide1 gate_p gate_n source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_wide2 gate_p gate_n source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_wide3 gate_p gate_n source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_wide4 gate_p gate_n source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 78 kohm, sets 2.5 uA a unit at tt
xr_loop source vss vss sky130_fd_pr__res_high_po w=0.69 l=78

* comparator references
* followers on a stack at 1.63 gate-source voltages of its nmos put about 0.5 V across 122 um
* resistors, 5.3 to 7.1 uA over the corners; they keep 0.5 V to the comparator mirror at ss_cold and
* 2.5 V, so the reference holds within 2% down to 2.0 V
xmp_stack stack_top gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wide, in weak inversion like the followers, which sets the tracking over the corners
xmn_stack stack_top stack_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 0.45 uA at tt; a shorter pair takes more of the stack current, which starves xmn_stack at ss_cold
* and carries more of the loop's mismatch into the reference
xr_stack_upper stack_top stack_gate vss sky130_fd_pr__res_high_po w=0.35 l=1900
xr_stack_lower stack_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
* a pmos in accumulation, about 0.9 pF across the upper resistor to match the divider at ss_cold;
* without it the stack rings after start-up and the reference overshoots by 60%
xmp_stack_capacitor stack_gate stack_top stack_gate stack_gate sky130_fd_pr__pfet_g5v0d10v5 w=18 l=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* wide, in weak inversion, which keeps the loop's share of the reference mismatch small
xmn_follow1 ibias1 stack_top flat1 vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=2 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
* about 82 kohm, 0.5 um wide for matching
xr_flat1 flat1 vss vss sky130_fd_pr__res_high_po w=0.5 l=122
xmn_follow2 ibias2 stack_top flat2 vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=2 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xr_flat2 flat2 vss vss sky130_fd_pr__res_high_po w=0.5 l=122

* shorting comparator reference
* two units, 5 uA
xmn_out3a ibias3 gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_out3b ibias3 gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rail divider
* 250 kohm units, 1.2 uA at 3.6 V; the tap is 5/9 of the rail until ready and 2/3 after
xr_top1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_top2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_top3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_top4 top3 tap vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_bottom1 tap bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_bottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_bottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_bottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_bottom5 bottom4 hysteresis vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_hysteresis1 hysteresis hysteresis1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_hysteresis2 hysteresis1 hysteresis2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_hysteresis3 hysteresis2 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
xmn_hysteresis hysteresis ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* two 0.42/20 in series, 0.8 uA at 3.3 V
xmp_start_pull1 start_pull vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_start_pull2 start vss start_pull vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* one unit, sinks 2.5 uA once the loop runs
xmn_start_sense start gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_start gate_p start gate_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail detector
* quarter-unit copy of the mirror into an nmos at about three times the diode's current density,
* where its gate voltage spreads least over process, temperature and resistor corners
xmp_rail rail_low gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_rail rail_low tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=8 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* current detector
* 1.3 uA into 1.25 Mohm, 1.7 V at full current at tt and 1.1 V at ss_cold
xmp_level level gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_level1 level level1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_level2 level1 level2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_level3 level2 level3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_level4 level3 level4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xr_level5 level4 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
xmp_low_pull1 low_pull vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_low_pull2 current_low vss low_pull vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, so that its threshold sits well below the ss_cold level
xmn_current current_low level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ready logic
* weak nor pullups into a gate capacitor: ready rises only once both detectors have agreed for about
* a microsecond, so the current detector releasing before the rail detector trips as the loop starts
* does not reach it, and it falls at once; they also keep ready low while its inputs are undefined
xmp_nor1 nor_mid rail_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_nor2 ready_raw current_low nor_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a pmos with its well on vss, in accumulation over the whole swing, about 0.2 pF
xmp_filter vss ready_raw vss vss sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_nor1 ready_raw rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nor2 ready_raw current_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_inv1 ready_b ready_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_inv1 ready_b ready_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, tens of fF
xmp_inv2 ready ready_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_inv2 ready ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_gate_p gate_p vss 3f
cw_gate_n gate_n vss 3f
cw_source source vss 2f
cw_tap tap vss 2f
cw_start start vss 1f
cw_rail_low rail_low vss 1f
cw_level level vss 2f
cw_current_low current_low vss 1f
cw_ready_raw ready_raw vss 1f
cw_ready_b ready_b vss 1f
.ends
