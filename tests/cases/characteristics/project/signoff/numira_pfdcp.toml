include = "signoff/numira_pfdcp.limits.toml"

[library]
cells = ["numira_pfd", "numira_cp"]
layout = "build/layout/{cell}.gds"
schematic = "circuits/{cell}.spice"
parasitics = "c"

[spice]
include = ["circuits/numira_bias.spice", "circuits/numira_filter.spice"]

[[bench]]
name = "pfdcp"
deck = "benches/pfdcp.sp"
