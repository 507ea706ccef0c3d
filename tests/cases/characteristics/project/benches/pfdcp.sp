* PFD and pump test deck
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
xref_p1 ref_mid refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpfd vdd 0 pfd_enable ref fb up upb dn dnb up_sense dn_sense numira_pfd
xcp vdd 0 enable up upb dn dnb nbias_cp preset vmid out numira_cp
xfilter vctrl 0 numira_filter
.end
