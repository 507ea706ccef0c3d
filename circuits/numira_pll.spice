* Numira loop top
.subckt numira_pll vdd vss enable cp_enable preset run rstb band0 band1 band2 band3 m0 m1 m2 m3 ref fb vctrl clkout up_sense dn_sense
xbias vdd vss enable nbias_cp nbias_ring pbias_ring vmid numira_bias
xpfd vdd vss cp_enable ref fb up upb dn dnb up_sense dn_sense numira_pfd
* The pump runs whenever the PLL is enabled, and cp_enable closes it only through the PFD,
* whose reset holds both currents in the dump branch. Enabling the pump itself on closing left
* the replica loop settling into the first pulses, about 2.5 times the pump current at ss.
xcp vdd vss enable up upb dn dnb nbias_cp preset vmid vctrl numira_cp
xfilter vctrl vss numira_filter
* The ring's bias filters go in with cp_enable, on the reference edge on which the pump closes,
* and are bypassed from standby entry until the restart has ended.
xvco vdd vss run cp_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 clkvco numira_vco
xdiv2 vdd vss clkvco clkdiv clkdivb numira_div2
xdivn vdd vss clkdiv rstb m0 m1 m2 m3 fb numira_divn
xoutbuf vdd vss clkdiv clkout numira_outbuf
.ends numira_pll
