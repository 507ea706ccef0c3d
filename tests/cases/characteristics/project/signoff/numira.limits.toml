kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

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
name = "osc_low"
figure = "vco.fmin_mhz"
max = 600
unit = "MHz"
about = "Oscillator: lowest frequency of the lowest band (transistors)"

[[spec]]
name = "loop_bw_low"
figure = "model.bw_min_mhz"
min = 1.2
unit = "MHz"
about = "Loop bandwidth, least over every N and band (model)"

[[spec]]
name = "static_phase"
figure = "pfdcp.offset_ps"
min = -60
max = 60
samples = 3
statistic = "3sigma"
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "ps"
about = "Static phase error before trim, |mean| + 3 sigma over mismatch (transistors)"

[[spec]]
name = "static_phase_stretch"
figure = "pfdcp.offset_ps"
min = -30
max = 30
samples = 3
statistic = "3sigma"
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "ps"
stretch = true
about = "Static phase error before trim, stretch goal (transistors)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
corners = ["tt_025C_1v80"]
reason = "the specification states power at the typical corner only"
unit = "mW"
about = "Supply power of the whole transistor loop (transistors)"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 4
at = { temp = 125 }
unit = "us"
about = "Relock after standby at 125 C (model)"
