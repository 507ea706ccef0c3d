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
* 2 x 8/0.5 lvt: low Vgs keeps drive 0.33 V or more under vdd at 1.71 V, so xmirror_core stays saturated
xfollower1 mirror drive reference vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower2 mirror drive reference vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 x 0.69/26.3 (12.9 kohm each, 77.4 kohm): 0.755 V / 77.4 kohm = 9.75 uA, 10.0 uA at the outputs
xrref1 reference ref1 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref6 ref5 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.3

* PMOS mirror
* 8/2 lvt units, one per 10 uA branch: Vsg 0.8 V leaves room at 1.71 V, L = 2 for output resistance
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_core drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_cp nbias_cp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 32/2, 40 uA: enough to charge the ring's filter capacitors well inside the bias step
xmirror_ring nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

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
* vmid is the core Vgs scaled by the ratio of the two resistor strings, so it holds over the corners.
* 8 x 0.69/26.75 (13.1 kohm each, 105 kohm): 1.02 V at 9.75 uA, about 105 kohm output resistance
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4 mid3 mid4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5 mid4 mid5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6 mid5 mid6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7 mid6 mid7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8 mid7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75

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

* Wire estimates
* 110 um of met1 along five pfet gates at 0.1 fF/um
cwmirror mirror vss 11f
* 50 um of met1 from the resistor array
cwreference reference vss 5f
* 20 um of met1
cwdrive drive vss 2f
* 30 um of met1 from the resistor array to the port
cwmid vmid vss 3f
* 20 um of met1 each to the block edge
cwcp nbias_cp vss 2f
cwring nbias_ring vss 2f
cwpring pbias_ring vss 2f
.ends
