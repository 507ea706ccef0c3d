* Numira TSPC divide-by-2
.subckt numira_div2 vdd vss clk out outb

* Two TSPC toggles run side by side, so state_a and state_b are complements. In each, a falling state
* passes one stage after clk and a rising state passes two. The latch below ties the two together, so
* every edge of state_a and state_b is the average of one fast and one slow transition.

* chain a, input latch
* 1.0 stack: samples state_a within half a 1.3 GHz clock at ss
xps1a stack_a state_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: clock side of the stack, same as above
xpc1a sample_a clk stack_a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5: single device, half the stack width
xns1a sample_a state_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* chain a, precharge and evaluate
* 1.0: precharges eval_a well inside the low phase
xpc2a eval_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0 stack: discharges eval_a in about 40 ps at tt
xns2a eval_a sample_a foot_a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: clock side of the evaluate stack
xnc2a foot_a clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chain a, output stage
* 3.0: the slow rising edge, sized with the pull-down below so both edges of state_a match
xps3a state_a eval_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.0 stack: the fast falling edge, held back to meet the rising one
xnc3a state_a clk tail_a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: lower device of the same stack
xns3a tail_a eval_a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chain b, input latch
* 1.0 stack: as xps1a
xps1b stack_b state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: as xpc1a
xpc1b sample_b clk stack_b vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5: as xns1a
xns1b sample_b state_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* chain b, precharge and evaluate
* 1.0: as xpc2a
xpc2b eval_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: as xns2a
xns2b eval_b sample_b foot_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: as xnc2a
xnc2b foot_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chain b, output stage
* 3.0: as xps3a
xps3b state_b eval_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.0: as xnc3a
xnc3b state_b clk tail_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.0: as xns3a
xns3b tail_b eval_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* merge latch
* The output stages must overwrite this latch, and it must be strong enough to pull the slow side
* along with the fast one. 2.0/1.0 left state_a within 1 ps of symmetric at tt.
* 2.0: pulls state_a up as state_b falls
xpla state_a state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.0: pulls state_a down as state_b rises
xnla state_a state_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.0: as xpla
xplb state_b state_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.0: as xnla
xnlb state_b state_a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
* 2.8/1.0: drives 14 fF (buffer, divider clock, wire) with rise and fall within 1 ps
xpout out state_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* 1.0: see xpout
xnout out state_a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8: equal to xpout, so state_b is loaded as state_a is
xpoutb outb state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* 1.0: equal to xnout
xnoutb outb state_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outb dummy loads
* Load outb as out is loaded, so both drivers and both latch sides see the same delay.
* 1.8: gate of the first output buffer stage
xpdbuf vdd outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 0.6: gate of the first output buffer stage
xndbuf vss outb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 6.0: with xnddiv, about 10 fF for the divide-by-M clock input and its wire
xpddiv vdd outb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3.0: see xpddiv
xnddiv vss outb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
* 10 um of met1 to eight clock gates at 0.1 fF/um
cwclk clk vss 1f
* 5 um of met1 each way across the latch at 0.1 fF/um
cwstatea state_a vss 0.5f
cwstateb state_b vss 0.5f
* 10 um of met1 to the cell edge at 0.1 fF/um
cwout out vss 1f
cwoutb outb vss 1f

.ends
