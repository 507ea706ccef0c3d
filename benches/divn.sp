Numira programmable divider at the ring's top frequency

* supply and bias
vsup vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable nbias_cp nbias_ring pbias_ring vmid numira_bias

* run the ring at band 0 and the top of the control range
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})
vctrl vctrl 0 1.25
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
* bias filters bypassed, as whenever the chip starts the ring
xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 clkvco numira_vco

* divide by 2 and load with the output buffer and spine
xdiv2 vdd 0 clkvco clkdiv clkdivb numira_div2
xoutbuf vdd 0 clkdiv clkout numira_outbuf
cspine clkout 0 1p

* release the divider once the ring has settled
* Sources drive inverter pairs, so rstb and m arrive with gate-driven edges.
vrstbsrc rstbsrc 0 pwl(0 0 6n 0 6.1n {vdd})
vm0src m0src 0 0
vm1src m1src 0 {vdd}
vm2src m2src 0 {vdd}
vm3src m3src 0 0
xpr1 rstbmid rstbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 rstbmid rstbsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr2 rstb rstbmid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 rstb rstbmid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp01 m0mid m0src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn01 m0mid m0src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp02 m0 m0mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn02 m0 m0mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp11 m1mid m1src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn11 m1mid m1src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp12 m1 m1mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn12 m1 m1mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp21 m2mid m2src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn21 m2mid m2src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp22 m2 m2mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn22 m2 m2mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp31 m3mid m3src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn31 m3mid m3src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp32 m3 m3mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn32 m3 m3mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divide by M into the PFD input pins and route
xdivn vdd 0 clkdiv rstb m0 m1 m2 m3 fb numira_divn
cpfd fb 0 15f

.csparam vsupply={vdd}
.option method=trap
.save v(clkvco) v(clkdiv) v(fb) v(rstb) v(m0) v(m1) v(m2) v(m3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
let half = vsupply/2

* measure the ring period
* Preset both crossings, because a failed meas leaves its vector as it was.
setplot const
let tfirst = -1
let tlast = -1
tran 10p 16n 0 10p
meas tran tfirst when v(clkvco)=$&half rise=1 td=5n > /dev/null
meas tran tlast when v(clkvco)=$&half rise=11 td=5n > /dev/null
if tfirst lt 0 or tlast le tfirst
  echo "error: the ring does not run"
  quit 1
end
let tdiv = (tlast - tfirst)/5
set period = "$&tdiv"
let ringfreq = 10/(tlast - tfirst)/1e6
echo "ring at $&ringfreq MHz"
setplot const
destroy all

* run each ratio for at least 5 output edges after release
foreach ratio 6 7 8 9 10 11 12
  let code = $ratio
  alter vm0src dc = vsupply*(floor(code/1) % 2)
  alter vm1src dc = vsupply*(floor(code/2) % 2)
  alter vm2src dc = vsupply*(floor(code/4) % 2)
  alter vm3src dc = vsupply*(floor(code/8) % 2)
  let stop = 6.1n + (5*code + 3)*$period
  echo "ratio $ratio, running to $&stop s"
  tran 10p $&stop 0 10p
  wrdata divn_{$ratio}.dat v(clkvco) v(clkdiv) v(fb) v(rstb) v(m0) v(m1) v(m2) v(m3)
  setplot const
  destroy all
end
.endc

.end
