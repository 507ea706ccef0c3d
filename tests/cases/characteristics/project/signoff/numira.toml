include = "signoff/numira.limits.toml"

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
name = "model"
command = "python3 benches/loop.py model"
cell = ["numira_bias", "numira_pfd", "numira_cp", "numira_filter", "numira_vco"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py loop"
cell = ["numira_bias", "numira_pfd", "numira_cp", "numira_filter", "numira_vco"]

[[bench]]
name = "flow"
command = "python3 benches/flow.py"
no_corners = "the flow times its own library corners"

[[bench]]
name = "pfdcp"
deck = "benches/pfdcp.sp"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
corners = ["tt_025C_1v80"]
reason = "the flow times its own slow and fast library corners"
unit = "ns"
about = "Worst setup slack of the routed logic, slow corner"

[[spec]]
name = "osc_high_cold"
figure = "vco.fmax_mhz"
min = 1200
unit = "MHz"
corners = ["ss_125C_1v71"]
at = {temp = -40}
reason = "slow process at -40 C puts the highest band lowest"
about = "Oscillator: highest frequency of the highest band at slow process and -40 C (transistors)"

[[spec]]
name = "dead_zone"
figure = "pfdcp.dead_zone_pct"
max = 10
samples = 3
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "%"
about = "PFD and pump dead zone, each sample (transistors)"

[[spec]]
name = "static_phase_nominal"
figure = "pfdcp.offset_ps"
min = -60
max = 60
unit = "ps"
about = "Static phase error before mismatch (transistors)"
