* Numira output buffer
.subckt numira_outbuf vdd vss in out

* Every stage is an inverter. The P/N ratios alternate about 3 (2.6 in stage 2, 2.8 in stage 3)
* to cancel the rise and fall skew of the chain, and 3.2 in stage 4 gives equal edges on the spine.

* stage 1
* 1.8/0.6: about 3 fF on the divider output, ratio 3 from simulation
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 0.6: see xp1
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* stage 2
* 3.9/1.5: fanout 2.6 from stage 1, ratio 2.6 from simulation
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
* 1.5: see xp2
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 3, two fingers of 8.5/3.0
* 17/6 in all: fanout 4.2 from stage 2, ratio 2.8 from simulation
xp3_0 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
xn3_0 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3_1 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
xn3_1 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 4, six fingers of 12.8/4.0
* 76.8/24 in all: fanout 4.4 from stage 3, spine edges near 165 ps at tt, ratio 3.2 for equal edges
xp4_0 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_0 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_1 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_1 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_2 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_2 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_3 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_3 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_5 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
xn4_5 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
* 5 um of met1 at 0.1 fF/um
cwstage1 stage1 vss 0.5f
* 10 um of met1 at 0.1 fF/um
cwstage2 stage2 vss 1f
* 25 um of met1 along the six stage 4 fingers at 0.1 fF/um
cwstage3 stage3 vss 2.5f

.ends
