* Numira charge pump
.subckt numira_cp vdd vss enable up upb dn dnb nbias_cp preset vmid out

* control inverters
* 1/0.15 and 0.5/0.15: static levels, minimum size
xenable_inv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_inv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreset_inv_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreset_inv_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up source
* The enable switch sits on the supply side, so it costs only 30 mV of the
* 0.46 V left above out = 1.25 V at 1.71 V. Its length of 0.35 keeps its
* off leakage at 125 C below a picoampere.
* 16/0.35: 30 mV at 60 uA, low leakage
xup_enable up_supply enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6 x 16/2, each two fingers of 8/2 on a shared drain: four times the area of 8/1, which cuts
* the main sources' share of the offset spread from 5.2 to 3.0 ps sigma a side at ss (drawn),
* with the drain junction of one 8 um finger as before. The current stays flat from out = 0.7
* to 1.35 V at ss and at ss, -40 C, 1.71 V.
xup_source0 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xup_source1 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xup_source2 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xup_source3 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xup_source4 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xup_source5 up_common pgate up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* down sink
* 6 x 9.25/4: the current of six 4/1 bias units (57.4 uA at tt), within -7 to +8 % of what
* 5.5/2 gave over the corners and crossings, with 3.4 times the area of 5.5/2. Their mismatch
* against the replica's sinks gave 4.0 ps sigma of offset a side at ss at 5.5/2, now 2.3 ps.
xdown_sink0 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xdown_sink1 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xdown_sink2 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xdown_sink3 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xdown_sink4 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xdown_sink5 down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
* 4/0.35: 0.1 V at 60 uA where the sink has 0.6 V to spare, low leakage
xdown_enable down_common enable down_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
* Each switch runs in triode on the side short of headroom and as a cascode
* on the other (up near out = 0.8 V, down near 1.25 V), so a single device
* type covers the whole control range. Up and down to the dump node are
* exact copies of the switches to out.
* 4/0.35 lvt: on with out at 0.8 V at the slow and cold crossing (lvt pfet minimum length)
xup_out out upb up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dump dump up up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3/0.15 lvt: 0.9 V of gate drive as a cascode at out = 1.25 V. Their threshold mismatch sets most
* of the offset spread at that end, and 3 rather than 2 um cut it there from 14.0 to 12.0 ps sigma
* at ss for 0.2 % more dead zone at ff, once the up switches make before they break.
xdown_out out dn down_common vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdown_dump dump dnb down_common vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica up source
* same sizes as the up source
xreplica_up_enable replica_up_supply enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreplica_up_source0 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_up_source1 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_up_source2 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_up_source3 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_up_source4 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_up_source5 replica_up_common pgate replica_up_supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* replica down sink
* same sizes as the down sink
xreplica_down_sink0 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_sink1 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_sink2 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_sink3 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_sink4 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_sink5 replica_down_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=4 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xreplica_down_enable replica_down_common enable replica_down_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica switches
* copies of the switches to out, held on while enabled
xreplica_up_switch replica enable_b replica_up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_down_switch replica enable replica_down_common vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica amplifier input pair
* The amplifier raises pgate when the replica node is above out, which lowers
* both up currents until the replica node equals out.
* 2 x 4/1: two bias units, 20 uA tail. The amplifier slews the replica node at its output
* current over the 2 pF, and with one unit (5 uA out) the loop took 0.33 us at ss to settle from
* enable and over 0.5 us in one mismatch sample, against the larger up sources. With two it
* settles within 2 mV in 0.19 us at ss. A 20 mV step on out then overshoots by at most 17 %
* (ff, 1.25 V) and 10 % at tt. Halving the capacitor instead was as fast, but the pulses then
* moved pgate and the spread grew (doc/attempts/static_phase.rst).
xamp_tail0 amp_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_tail1 amp_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: a few millivolts at 10 uA
xamp_tail_enable amp_tail enable amp_tail_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 lvt: leaves 0.16 V for the tail at 0.8 V input at the slow and cold crossing
xamp_in_replica amp_left replica amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_in_out amp_right out amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica amplifier mirrors
* The output is folded through two mirrors because pgate sits near 0.4 to
* 0.6 V, below the source of the input pair at out = 1.25 V.
* 8/1 lvt: 10 uA, drains 20 to 30 mV lower than at 5 uA, still 0.55 V above the pair sources
* at 1.25 V input at ss, -40 C, 1.71 V
xamp_load_left amp_left amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_load_right amp_right amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_source pgate amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_fold_p amp_fold amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/1: 10 uA, saturated with pgate down to 0.2 V (twice the width for twice the current)
xamp_fold_diode amp_fold amp_fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_sink pgate amp_fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica amplifier compensation
* The replica source is a second gain stage, so a Miller capacitor from pgate
* to the replica node splits the poles.
* 30 x 33: 2 pF. It also holds pgate against the pulses that reach it through the up sources'
* drain overlap; at 1 pF the spread at ss grew from 11.6 to 15.6 ps sigma at 1.25 V.
xamp_comp pgate replica sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* dump buffer
* A unity-gain follower holds the dump node at out. At rest the up and down
* currents both flow through the dump node and cancel there, so the follower
* only supplies the difference and the capacitor takes single pulses.
* 2 x 4/1: two bias units, 20 uA, sinks or sources 20 uA
xbuffer_tail0 buffer_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_tail1 buffer_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: a few millivolts at 20 uA
xbuffer_tail_enable buffer_tail enable buffer_tail_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 lvt: same input range as the amplifier
xbuffer_in_out buffer_left out buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_in_dump dump dump buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16/2 lvt, two fingers of 8/2: 10 uA with 0.46 V across at dump = 1.25 V and 1.71 V. The
* follower's offset moves the dump node off out, and the switches' common nodes then share
* charge at every change. Four times the area of 8/1 halves the loads' part of that offset and
* their systematic part (dump - out +3.7 and -1.8 mV at tt at the two ends, was +6.6 and -2.7).
xbuffer_load_left buffer_left buffer_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbuffer_load_dump dump buffer_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 30 x 33: 2 pF, a 60 fC pulse moves the dump node by 30 mV
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* preset follower input pair
* The follower copies vmid onto out without drawing from it, because vmid is a 43 kohm
* node that the ring references and the filter would pull it down at cold start.
* 2 x 4/1: two bias units, 20 uA tail
xfollower_tail0 follower_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_tail1 follower_tail_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: a few millivolts at 20 uA, cuts the tail while preset is low
xfollower_tail_enable follower_tail preset follower_tail_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 lvt: same pair as the replica amplifier
xfollower_in_mid follower_gate vmid follower_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_in_out follower_mirror out follower_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset follower mirror
* 8/1 lvt: 10 uA, the amplifier's load device
xfollower_load_mirror follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_load_gate follower_gate follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset follower output stage
* 4 x 8/1 lvt: 40 uA at the mirror's gate voltage, several hundred microamps with the gate pulled down
xfollower_source0 follower_drive follower_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_source1 follower_drive follower_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_source2 follower_drive follower_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_source3 follower_drive follower_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 x 4/1: 40 uA, balances the sources for low offset
xfollower_sink0 follower_sink_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_sink1 follower_sink_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_sink2 follower_sink_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_sink3 follower_sink_drain nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: a few millivolts at 40 uA
xfollower_sink_enable follower_drive preset follower_sink_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 22 x 22: 1 pF, 15 to 25 MHz crossover against the 2 pF of C2 behind the switch
xfollower_comp follower_gate follower_drive sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* preset follower switch
* Feedback is taken from out, past the switch, so its resistance drops out.
* 16/0.35 lvt: about 600 ohm, a pole near 130 MHz with C2 (lvt pfet minimum length)
xfollower_switch out preset_b follower_drive vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* preset follower off state
* With preset low the drive node is pulled to ground, not left to float up through the
* output sources, so the switch sees its gate 0.5 V or more above out and stays off.
* minimum sizes: they hold static nodes
xfollower_gate_off follower_gate preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_mirror_off follower_mirror preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_drive_off follower_drive preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends numira_cp
