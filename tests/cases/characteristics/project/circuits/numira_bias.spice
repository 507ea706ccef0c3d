.subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid
.ends
