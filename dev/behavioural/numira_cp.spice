* Numira charge pump, behavioural
.subckt numira_cp vdd vss enable up upb dn dnb nbias_cp preset vmid out
bpump vss out i = {60u}*(0.5+0.5*tanh(20*(v(enable)-0.9)))*(tanh(20*(v(up)-0.9)) - tanh(20*(v(dn)-0.9)))/2
.ends numira_cp
