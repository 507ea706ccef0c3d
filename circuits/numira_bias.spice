* Numira bias
.subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid

* Disable inverter
* minimum logic sizes, it only drives static gates
xdisable_p disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisable_n disable enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Threshold-referenced core
* The core forces the Vgs of xvgs across the reference resistor, so I = Vgs/R.
* 1.7/2 lvt runs close to its zero-TC density at 10 uA, where Vgs (0.75 V) moves
* less than 1.5 % between the corners, so the current tracks 1/R of res_high_po.
xvgs drive reference vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=2 ad=0.493 as=0.493 pd=3.98 ps=3.98
* 2 x 32/0.5 lvt: the source sits at 0.83 V, so body effect raises Vgs. Wide units keep drive
* 0.2 V or more under vdd at ss, -40 C, 1.71 V with low R, so xmirror_core stays saturated.
xfollower1 mirror drive reference vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfollower2 mirror drive reference vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 6 x 0.69/26.3 (12.9 kohm each, 77.4 kohm): 0.755 V / 77.4 kohm = 9.75 uA, 10.0 uA at the outputs
xrref1 reference ref1 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref6 ref5 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.3

* PMOS mirror
* 16/2 lvt units, one per 10 uA branch, L = 2 for output resistance. With 8/2 the diode's Vsg
* (0.98 V at ss, -40 C, low R) left the followers no drain voltage at 1.71 V and the core's
* current fell 11 % from its value at 1.89 V.
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_core drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_cp nbias_cp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 64/2, 40 uA: enough to charge the ring's filter capacitors well inside the bias step
xmirror_ring nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Output diodes
* 4/1: the unit device the pump mirrors
xdiode_cp nbias_cp nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32/2 at 40 uA: the ring's tails mirror it five times, L = 2 for flicker noise
xdiode_ring nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Ring pbias line
* A copy of the nbias line's 40 uA into a long pfet diode, which the ring's fixed units mirror.
xpline pbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as the nbias diode
xdiode_pring pbias_ring pbias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.7 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ one twelfth of the ring's fixed unit, same density

* Mid-range voltage
* vmid comes from a current-mode bandgap of its own, so it holds near 1.02 V while the core's
* current follows the lvt threshold. Each branch carries Vbe/R1 + VT ln(24)/R2 and the output
* copies four branches into Rmid, so vmid rests on resistor ratios and one pnp pair.

* Bandgap mirror
* 8/4 lvt units at 6 uA, one model bin for every unit so the 4:1 copy holds at every corner
xbg_mirror_a bg_a bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_b bg_b bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_mid1 vmid bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_mid2 vmid bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_mid3 vmid bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_mid4 vmid bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_mirror_tail ota_bias bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the amplifier's tail current, so the bandgap needs nothing from the core

* pnp pair
* 1 : 24 units of the 0.68 um device: the larger ratio lowers the gain from the amplifier's and
* the mirror's noise to vmid by about 1.5 against 1 : 8
xbg_q1 vss vss bg_a sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_1 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_2 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_3 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_4 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_5 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_6 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_7 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_8 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_9 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_10 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_11 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_12 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_13 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_14 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_15 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_16 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_17 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_18 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_19 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_20 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_21 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_22 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_23 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_24 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68

* Bandgap resistors
* R2 (38 kohm) sets the PTAT part and R1 (4 x 51 kohm each side) the Vbe part. R1/R2 = 5.33
* with ln(24) gives near-zero temperature coefficient, and Rmid (2 x 21 kohm) sets the level.
xbg_r2 bg_b bg_e vss sky130_fd_pr__res_high_po w=0.69 l=80
xbg_r1a1 bg_a bg_a1 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1a2 bg_a1 bg_a2 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1a3 bg_a2 bg_a3 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1a4 bg_a3 vss vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b1 bg_b bg_b1 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b2 bg_b1 bg_b2 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b3 bg_b2 bg_b3 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b4 bg_b3 vss vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_rmid1 vmid bg_mid1 vss sky130_fd_pr__res_high_po w=0.69 l=44.2
xbg_rmid2 bg_mid1 vss vss sky130_fd_pr__res_high_po w=0.69 l=44.2 $ 42.6 kohm in all, so vmid settles with the pair's 3.4 pF in under 1 us

* Bandgap amplifier
* nfet input at the pnp emitters (0.57 to 0.87 V), pfet load of the mirror's own unit so its
* balanced output sits where the mirror gate needs it
xota_load_in ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota_load_out bg_gate ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota_in_b ota_mirror bg_b ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/2 lvt: low Vgs keeps the tail saturated at 125 C and 1.71 V, large area for flicker
xota_in_a bg_gate bg_a ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xota_bias ota_bias ota_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide so the tail needs under 0.1 V
xota_tail ota_tail ota_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Bandgap start-up
* The bandgap also rests with no current. While vmid is low, xbg_pullup holds bg_start high and
* xbg_kick draws the mirror gate down. vmid above about 0.7 V turns xbg_sense on and the kick off.
xbg_pullup bg_start disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA, only while enable is high
xbg_sense bg_start vmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_kick bg_gate bg_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the gate is not pulled past its final value and vmid does not overshoot at ff and -40 C
xbg_start_off bg_start disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds bg_start low while disabled

* Start-up
* While the core is off, the pull-up's current runs into xkick_diode and xkick mirrors three
* times it out of the mirror gate. The kick stays well under the core's 10 uA, so the mirror
* can't be driven past its final current. As the core comes up, xsense (a copy of xvgs) takes
* the pull-up's current and the kick fades out before the core reaches its final value.
* 2 x 0.42/8: 0.7 uA pull-up, only on while enable is high
xpullup1 pullup disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullup2 startup disable pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/2 lvt: sinks up to about 12 uA from the core voltage
xsense startup reference vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/8 diode and 1.26/8 kick: 2 to 3 uA while the core is off, nothing once it runs
xkick_diode startup startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick mirror startup vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=8 ad=0.3654 as=0.3654 pd=3.78 ps=3.78
* minimum size, holds startup low while disabled
xstartup_off startup disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Disable switches
* minimum sizes: they hold static nodes against leakage only
xmirror_off mirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_off drive disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp_off nbias_cp disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring_off nbias_ring disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpring_off pbias_ring enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbg_off bg_gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
* 150 um of met1 along four pfet gates at 0.1 fF/um
cwmirror mirror vss 15f
* 50 um of met1 from the resistor array
cwreference reference vss 5f
* 20 um of met1
cwdrive drive vss 2f
* 30 um of met1 from the resistor array to the port
cwmid vmid vss 3f
* 70 um of met1 along seven mirror gates and the amplifier
cwbg_gate bg_gate vss 7f
* 40 um of met1 each from the pnp array
cwbg_a bg_a vss 4f
cwbg_b bg_b vss 4f
* 20 um of met1 each to the block edge
cwcp nbias_cp vss 2f
cwring nbias_ring vss 2f
cwpring pbias_ring vss 2f
.ends
