* Numira bias
.subckt numira_bias vdd vss enable nbias_cp nbias_ring vmid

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
xmirror_ring1 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring2 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring3 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring4 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring5 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring6 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring7 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring8 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring9 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring10 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring11 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring12 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring13 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring14 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring15 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring16 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring17 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring18 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring19 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring20 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring21 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring22 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring23 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring24 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring25 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring26 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring27 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring28 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring29 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring30 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring31 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ring32 nbias_ring mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid1 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid2 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid3 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid4 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid5 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid6 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid7 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_mid8 vmid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output diodes
* 4/1: the unit device the pump mirrors
xdiode_cp nbias_cp nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The ring diode is 32 units of 12/6 at 10 uA each, the unit that the ring mirrors, at the
* same density. Its own noise set the ring's, so it runs at 320 uA, and the long unit has
* low gm/I (thermal noise) and large area (flicker noise).
xdiode_ring1 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring2 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring3 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring4 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring5 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring6 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring7 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring8 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring9 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring10 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring11 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring12 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring13 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring14 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring15 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring16 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring17 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring18 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring19 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring20 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring21 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring22 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring23 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring24 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring25 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring26 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring27 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring28 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring29 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring30 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring31 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_ring32 nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Mid-range voltage
* vmid is the core Vgs scaled by the ratio of the two resistor strings, so it holds over the corners.
* Eight strings of 8 x 0.69/26.75 (13.1 kohm each, 105 kohm a string), one mirror unit each,
* give 1.02 V at 9.75 uA a string. In parallel they cut the noise power of vmid eight times
* and leave about 13 kohm output resistance. Identical units keep the ratio to the core string.
xrmid1_1 vmid mid1_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_2 mid1_1 mid1_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_3 mid1_2 mid1_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_4 mid1_3 mid1_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_5 mid1_4 mid1_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_6 mid1_5 mid1_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_7 mid1_6 mid1_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid1_8 mid1_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_1 vmid mid2_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_2 mid2_1 mid2_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_3 mid2_2 mid2_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_4 mid2_3 mid2_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_5 mid2_4 mid2_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_6 mid2_5 mid2_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_7 mid2_6 mid2_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2_8 mid2_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_1 vmid mid3_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_2 mid3_1 mid3_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_3 mid3_2 mid3_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_4 mid3_3 mid3_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_5 mid3_4 mid3_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_6 mid3_5 mid3_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_7 mid3_6 mid3_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid3_8 mid3_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_1 vmid mid4_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_2 mid4_1 mid4_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_3 mid4_2 mid4_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_4 mid4_3 mid4_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_5 mid4_4 mid4_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_6 mid4_5 mid4_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_7 mid4_6 mid4_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid4_8 mid4_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_1 vmid mid5_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_2 mid5_1 mid5_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_3 mid5_2 mid5_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_4 mid5_3 mid5_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_5 mid5_4 mid5_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_6 mid5_5 mid5_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_7 mid5_6 mid5_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid5_8 mid5_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_1 vmid mid6_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_2 mid6_1 mid6_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_3 mid6_2 mid6_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_4 mid6_3 mid6_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_5 mid6_4 mid6_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_6 mid6_5 mid6_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_7 mid6_6 mid6_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid6_8 mid6_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_1 vmid mid7_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_2 mid7_1 mid7_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_3 mid7_2 mid7_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_4 mid7_3 mid7_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_5 mid7_4 mid7_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_6 mid7_5 mid7_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_7 mid7_6 mid7_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid7_8 mid7_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_1 vmid mid8_1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_2 mid8_1 mid8_2 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_3 mid8_2 mid8_3 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_4 mid8_3 mid8_4 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_5 mid8_4 mid8_5 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_6 mid8_5 mid8_6 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_7 mid8_6 mid8_7 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid8_8 mid8_7 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75

* Start-up
* While the core is off, startup sits high and xkick draws the mirror down. Once the
* core runs, xsense (a copy of xvgs) sinks far more than the pull-up and releases it.
* 2 x 0.42/8: 0.7 uA pull-up, only on while enable is high
xpullup1 pullup disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullup2 startup disable pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/2 lvt: sinks up to about 12 uA from the core voltage
xsense startup reference vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/8: a weak kick keeps the overshoot at enable near 20 %
xkick mirror startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, holds startup low while disabled
xstartup_off startup disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Disable switches
* minimum sizes: they hold static nodes against leakage only
xmirror_off mirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_off drive disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp_off nbias_cp disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring_off nbias_ring disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
* 480 um of met1 along 44 pfet gates at 0.1 fF/um
cwmirror mirror vss 48f
* 50 um of met1 from the resistor array
cwreference reference vss 5f
* 20 um of met1
cwdrive drive vss 2f
* 30 um of met1 from the resistor array to the port
cwmid vmid vss 3f
* 20 um of met1 each to the block edge
cwcp nbias_cp vss 2f
cwring nbias_ring vss 2f
.ends
