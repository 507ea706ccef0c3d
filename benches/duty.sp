Numira output duty cycle at 600 MHz

* supply
vsup vdd 0 {vdd}

* drive a 1.2 GHz ring clock
* Two inverters copy the ring's output stage, so the divide-by-2 sees the ring's edges.
vsrc clksrc 0 pulse(0 {vdd} 0.2n 80p 80p 337p 833.3p)
xpdrv1 clkmid clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndrv1 clkmid clksrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdrv2 clkvco clkmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndrv2 clkvco clkmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divide, buffer and load the spine
xdiv2 vdd 0 clkvco clkdiv clkdivb numira_div2
xoutbuf vdd 0 clkdiv clkout numira_outbuf
cspine clkout 0 1p

* run the feedback divider at M = 12
vrstb rstb 0 pwl(0 0 1n 0 1.1n {vdd})
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 {vdd}
vm3 m3 0 {vdd}
xdivn vdd 0 clkdiv rstb m0 m1 m2 m3 fb numira_divn
* PFD input pins and route
cpfd fb 0 15f

.option method=trap
.tran 10p 14n 0 10p
.save v(clkdiv) v(clkout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata duty.dat v(clkdiv) v(clkout)
.endc

.end
