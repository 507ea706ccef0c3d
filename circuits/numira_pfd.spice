* Numira phase-frequency detector
.subckt numira_pfd vdd vss enable ref fb up upb dn dnb up_sense dn_sense

* up flop, armed node
xup_arm_reset_p up_arm_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a period, small to keep ref light
xup_arm_clk_p up_arm ref up_arm_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its series partner
xup_arm_reset_n up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast disarm, one step of the reset loop, doubled to shorten reset against the drawn wiring

* Hold the armed node with a weak latch. Without it the node floats low while ref stays high and leaks up by about 0.35 V/us at ss 125 C.
xup_sense_p up_arm_bar up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the armed node
xup_sense_n up_arm_bar up_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xup_keep_p up_arm up_arm_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, loses to the disarm device
xup_keep_n up_arm up_arm_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loses to the precharge stack; at l=1 it held the node near 0.7 V at ss, -40 C in half the mismatch samples

* up flop, trigger node
xup_trig_p up_trig up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ restores the node after reset and so sets most of the pulse; at 5 against the 8 um stacks the reset reads 372 ps at ss, -40 C, 1.71 V (367 ps before) and 210 ps at ff (doc/attempts/static_phase.rst)
xup_trig_clk_n up_trig ref up_trig_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the node to within a few mV before reset comes, so the reset-to-output delay hardly depends on how long ago the flop fired (dead zone); 8 rather than 4 took back the dead zone that the larger pump devices cost
xup_trig_arm_n up_trig_n up_arm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as its series partner

* up reset tap and complement output
xup_tap_p up_int up_trig vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives upb inverter and reset gate, sets upb to up skew
xup_tap_n up_int up_trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 with its pfet
xup_comp_p upb up_int vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ slow rise, so the out switch is still on while up turns the dump switch on; 2.1 sets the offset halfway between ss at 125 C and at -40 C
xup_comp_n upb up_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 33 ps fall

* up true output through pass gate
* The pass gate stands in for the tap inverter, so up and upb come from inverters with equal
* loads and equal falling edges. Their rising edges are slowed, because the up switches' sources
* sit near 1.0 V at out = 0.80 V, and edges that cross at mid-supply leave both switches off at
* every change. up_common then rises about 40 mV, and its charge reaches out as a tail that the
* bench reads as 5 to 10 % more up current (dead zone). Slow rises move both crossings low, so
* one switch is on before the other turns off.
xup_pass_p up_pass vss up_trig vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of the loaded tap inverter, sets up to upb skew
xup_pass_n up_pass vdd up_trig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half its partner, same delay ratio as the tap
xup_true_p up up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the dn side's: up rises late, so the out switch is on before the dump switch turns off
xup_true_n up up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the upb inverter

* up sense buffer
* The lock detector's pins and route hang on a buffer of its own, and upb carries an
* equal dummy, so the pump switch lines keep equal loads and up still mirrors upb.
xup_monitor_in_p up_monitor up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 fF on the switch line
xup_monitor_in_n up_monitor up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2:1 with its pfet
xup_monitor_out_p up_sense up_monitor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic pins and 100 um of route, about 20 fF
xup_monitor_out_n up_sense up_monitor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 with its pfet

* upb dummy load
xupb_dummy_in_p upb_dummy upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the up sense input
xupb_dummy_in_n upb_dummy upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the up sense input
xupb_dummy_out_p upb_dummy_out upb_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on the dummy input as on the sense input
xupb_dummy_out_n upb_dummy_out upb_dummy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* dn flop, armed node
xdn_arm_reset_p dn_arm_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half
xdn_arm_clk_p dn_arm fb dn_arm_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half
xdn_arm_reset_n dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of up half

* dn armed node hold
xdn_sense_p dn_arm_bar dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of up half
xdn_sense_n dn_arm_bar dn_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of up half
xdn_keep_p dn_arm dn_arm_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of up half
xdn_keep_n dn_arm dn_arm_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of up half

* dn flop, trigger node
xdn_trig_p dn_trig dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of up half
xdn_trig_clk_n dn_trig fb dn_trig_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of up half
xdn_trig_arm_n dn_trig_n dn_arm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of up half

* dn reset tap and complement output
* The down switches are nfets whose sources sit near 0.88 V, so each needs its gate above about
* 1.3 V to conduct. Edges that cross at mid-supply leave both switches off for a moment at every
* change, the sink pulls down_common about 0.15 V low, and the out switch then draws that charge
* back from out for the rest of the pulse. Slow falling edges on dn and dnb move their crossing
* up, so one switch is on before the other turns off, as the pfet up switches already do with
* crossings near mid-supply.
xdn_tap_p dn_int dn_trig vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of up half
xdn_tap_n dn_int dn_trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of up half
xdn_comp_p dnb dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of up half
xdn_comp_n dnb dn_int vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the up side's: dnb falls late, so the dump switch is still on while dn turns the out switch on

* dn true output through pass gate
xdn_pass_p dn_pass vss dn_trig vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half
xdn_pass_n dn_pass vdd dn_trig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of up half
xdn_true_p dn dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of up half
xdn_true_n dn dn_pass vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the up side's: dn falls late, so the out switch is still on while dnb turns the dump switch on

* dn sense buffer
xdn_monitor_in_p dn_monitor dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half
xdn_monitor_in_n dn_monitor dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of up half
xdn_monitor_out_p dn_sense dn_monitor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of up half
xdn_monitor_out_n dn_sense dn_monitor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half

* dnb dummy load
xdnb_dummy_in_p dnb_dummy dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half
xdnb_dummy_in_n dnb_dummy dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of up half
xdnb_dummy_out_p dnb_dummy_out dnb_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of up half
xdnb_dummy_out_n dnb_dummy_out dnb_dummy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of up half

* Detect both set. The pull-down is split into two stacks of opposite order so up_int and dn_int see the same load and delay.
xboth_p1 both_bar up_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rising edge ends reset, not timing critical
xboth_p2 both_bar dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xboth_n1a both_bar up_int both_a vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two stacks in parallel, falling edge starts reset
xboth_n2a both_a dn_int vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same
xboth_n1b both_bar dn_int both_b vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same
xboth_n2b both_b up_int vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same

* reset driver, forced by enable low
xreset_p1 reset both_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives four flop gates and about 10 fF of drawn wiring, its rise starts the pulse
xreset_p2 reset enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only forces reset, not timing critical
xreset_n1 reset both_bar reset_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, ends reset
xreset_n2 reset_n enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partner

.ends
