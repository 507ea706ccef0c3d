kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "ss_n40C_1v71"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_125C_1v71"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[library]
cells = ["numira_bias", "numira_pfd", "numira_cp", "numira_filter", "numira_vco"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "numira_pfd"
layout = "build/layout/numira_pfd.gds"
parasitics = "c"

[[cell]]
name = "numira_cp"
layout = "build/layout/numira_cp.gds"
parasitics = "c"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "pfdcp"
deck = "benches/pfdcp.sp"

[[spec]]
name = "static_phase_cold"
figure = "pfdcp.offset_ps"
min = -60
max = 60
samples = 3
statistic = "3sigma"
corners = ["ss_n40C_1v71"]
reason = "the offset before mismatch is largest at the slow, cold crossing"
unit = "ps"

[[spec]]
name = "osc_low"
figure = "vco.fmin_mhz"
max = 600
unit = "MHz"

[[spec]]
name = "osc_high"
figure = "vco.fmax_mhz"
min = 1200
unit = "MHz"

[[spec]]
name = "dead_zone"
figure = "pfdcp.dead_zone_pct"
max = 10
samples = 3
unit = "%"
about = "Dead zone | worst sample"
