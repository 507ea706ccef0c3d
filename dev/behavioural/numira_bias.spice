* Numira bias, behavioural
.subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid
bcp vdd nbias_cp i = {10u}*(v(enable) > 0.9)
mcp nbias_cp nbias_cp vss vss behav_n w=4u l=1u
bring vdd nbias_ring i = {40u}*(v(enable) > 0.9)
mring nbias_ring nbias_ring vss vss behav_n w=16u l=1u
bpring pbias_ring vss i = {40u}*(v(enable) > 0.9)
mpring pbias_ring pbias_ring vdd vdd behav_p w=55u l=1u
bvmid vmid vss v = 1.02*(v(enable) > 0.9)
.model behav_n nmos level=1 vto=0.5 kp=270u
.model behav_p pmos level=1 vto=-0.5 kp=90u
.ends numira_bias
