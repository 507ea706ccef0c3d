kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_125C_1v71"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_n40C_1v89"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "static_phase"
figure = "pfdcp.offset_ps"
min = -60
max = 60
samples = 3
statistic = "3sigma"
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "ps"
about = "Static phase error before trim, on the extracted layout of the PFD and the pump"
