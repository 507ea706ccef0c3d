* Ring bias case without the core device
.subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid
xrref1 reference ref1 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref2 ref1 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=0.69 l=26.75
xrmid2 mid1 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.75
.ends
