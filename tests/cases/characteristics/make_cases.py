# Numira characteristics test cases
"""This script generated the folders beside it. Run it again to rebuild them.

project/ is a small project tree with both configurations and the crossings configuration.
Each other folder is a run folder: good/ is a complete sign-off run, and every refused case
is that run with one thing taken away or broken. crossings_*/ are crossings runs.
The .cmd records name the project's root as @ROOT@, which the tests replace."""

import csv
import hashlib
import io
import json
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
CROSSINGS = ["ss_n40C_1v71", "ff_125C_1v71"]
SAMPLES = 3
CELLS = ["numira_bias", "numira_pfd", "numira_cp", "numira_filter", "numira_vco"]

CORNER_TABLE = """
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
"""

# Library of the main and crossings configurations, with the PFD and pump drawn
DRAWN_LIBRARY = f"""[library]
cells = {json.dumps(CELLS)}
schematic = "circuits/{{cell}}.spice"

[[cell]]
name = "numira_pfd"
layout = "build/layout/numira_pfd.gds"
parasitics = "c"

[[cell]]
name = "numira_cp"
layout = "build/layout/numira_cp.gds"
parasitics = "c"
"""

PROJECT = {
    "signoff/numira.limits.toml": f"""kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"
{CORNER_TABLE}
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
samples = {SAMPLES}
statistic = "3sigma"
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "ps"
about = "Static phase error before trim, |mean| + 3 sigma over mismatch (transistors)"

[[spec]]
name = "static_phase_stretch"
figure = "pfdcp.offset_ps"
min = -30
max = 30
samples = {SAMPLES}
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
at = {{ temp = 125 }}
unit = "us"
about = "Relock after standby at 125 C (model)"
""",
    "signoff/numira.toml": f"""include = "signoff/numira.limits.toml"

{DRAWN_LIBRARY}
[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "model"
command = "python3 benches/loop.py model"
cell = {json.dumps(CELLS)}

[[bench]]
name = "loop"
command = "python3 benches/loop.py loop"
cell = {json.dumps(CELLS)}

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
at = {{temp = -40}}
reason = "slow process at -40 C puts the highest band lowest"
about = "Oscillator: highest frequency of the highest band at slow process and -40 C (transistors)"

[[spec]]
name = "dead_zone"
figure = "pfdcp.dead_zone_pct"
max = 10
samples = {SAMPLES}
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
""",
    "signoff/numira_pfdcp.limits.toml": f"""kind = "analog"
kit = "sky130"
{CORNER_TABLE}
[[spec]]
name = "static_phase"
figure = "pfdcp.offset_ps"
min = -60
max = 60
samples = {SAMPLES}
statistic = "3sigma"
corners = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
unit = "ps"
about = "Static phase error before trim, on the extracted layout of the PFD and the pump"
""",
    "signoff/numira_pfdcp.toml": """include = "signoff/numira_pfdcp.limits.toml"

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
""",
    "dev/crossings.toml": f"""kind = "models"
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

{DRAWN_LIBRARY}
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
samples = {SAMPLES}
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
samples = {SAMPLES}
unit = "%"
about = "Dead zone | worst sample"
""",
    "benches/vco.sp": """* ring oscillator test deck
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out numira_vco
.end
""",
    "benches/pfdcp.sp": """* PFD and pump test deck
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
xref_p1 ref_mid refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpfd vdd 0 pfd_enable ref fb up upb dn dnb up_sense dn_sense numira_pfd
xcp vdd 0 enable up upb dn dnb nbias_cp preset vmid out numira_cp
xfilter vctrl 0 numira_filter
.end
""",
    "circuits/numira_bias.spice": ".subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid\n.ends\n",
    "circuits/numira_filter.spice": ".subckt numira_filter vctrl vss\n.ends\n",
    ".gitignore": "build/\n",
    "README.md": """# Test project

## Results

<!-- characteristics: begin -->
| Row | Limit |
|---|---|
| hand-copied | 1 |
<!-- characteristics: end -->

## Getting started

Nothing here changes.
""",
}

# Figures of the good run: one value a corner, or (low, high) bounds, or one value a sample
FIGURES = {
    "osc_low": {"tt_025C_1v80": "385.341", "ss_125C_1v71": "295.9", "ff_n40C_1v89": "539.762"},
    "loop_bw_low": {"tt_025C_1v80": "2.341", "ss_125C_1v71": "2.087", "ff_n40C_1v89": "2.472"},
    "static_phase": {"tt_025C_1v80": ("-27.290491572885827", "44.32613157288583"),
                     "ss_125C_1v71": ("-33.544000714181735", "50.112195380848405"),
                     "ff_n40C_1v89": ("-20.9871398558241", "37.757607855824105")},
    "power": {"tt_025C_1v80": "6.409"},
    "relock": {"tt_025C_1v80": "1.65", "ss_125C_1v71": "1.63", "ff_n40C_1v89": "1.63"},
    "flow_setup_slow": {"tt_025C_1v80": "2.1556"},
    "osc_high_cold": {"ss_125C_1v71": "1318.4"},
    "dead_zone": {"tt_025C_1v80": ["5.07952", "3.00945", "6.08391"],
                  "ss_125C_1v71": ["4.59491", "7.78253", "5.11637"],
                  "ff_n40C_1v89": ["7.11959", "8.46513", "2.88584"]},
    "static_phase_nominal": {"tt_025C_1v80": "10.3665", "ss_125C_1v71": "10.2967", "ff_n40C_1v89": "10.2973"},
}
WHERE = {"relock": " temp=125", "osc_high_cold": " temp=-40"}
NETLIST = {"flow_setup_slow": "configured"}

FIT = {
    "tt_025C_1v80": ("1.0210", "11.00", "24.07", "2.022", "271", "1.09", "0.20", "58.03", "58.23", "58.27",
                     [("1265.2", "1459.2", "1637.3"), ("1106.0", "1276.8", "1433.9"), ("977.2", "1128.6", "1268.4")],
                     [(12, "397.8"), (16, "547.9"), (24, "756.0")]),
    "ss_125C_1v71": ("1.0160", "13.18", "27.00", "2.267", "344", "1.34", "0.26", "47.83", "47.95", "47.97",
                     [("1028.3", "1180.5", "1304.1"), ("886.0", "1015.2", "1126.4"), ("776.6", "890.1", "989.4")],
                     [(12, "301.4"), (16, "412.0"), (24, "601.3")]),
    "ff_n40C_1v89": ("1.0170", "9.20", "21.30", "1.790", "209", "0.87", "0.14", "70.06", "70.41", "70.49",
                     [("1653.1", "1905.5", "2141.0"), ("1469.4", "1694.2", "1906.3"), ("1309.0", "1509.7", "1700.2")],
                     [(12, "410.9"), (16, "552.4"), (24, "830.6")]),
}


def fit_log(corner):
    vmid, r1, c1, c2, reset, bias, preset, pump_low, pump_mid, pump_high, bands, kvco = FIT[corner]
    lines = [
        f"model bench at {corner}",
        f"fit at {corner}: writing decks to @ROOT@/build/signoff/numira/spec/model/{corner}/fit",
        f"vmid {vmid} V, R1 {r1} kohm, C1 {c1} pF, C2 {c2} pF",
        f"PFD reset {reset} ps, divider delay 446 ps, first feedback edge +0 divided edges after M",
        f"bias settle {bias} us, preset settle {preset} us to 1.0209 V (9047.0 uS)",
    ]
    for level, current in (("0.80", pump_low), ("1.00", pump_mid), ("1.25", pump_high)):
        lines.append(f"pump at {level} V: up {current} uA, down {current} uA, idle 2.20 pA, off 6.43 pA")
    for band, (low, middle, high) in enumerate(bands):
        lines.append(f"band {band:2d}: {float(low):7.1f} {float(middle):7.1f} {float(high):7.1f} MHz")
    lines.append("fit: 110 s of CPU")
    lines.append(" N band  vlock V   Kvco MHz/V  Icp uA   bw MHz  PM deg")
    for index, (n, gain) in enumerate(kvco):
        lines.append(f"{n:2d} {index + 1:4d}  {0.9:7.4f}  {float(gain):10.1f}  {58.13:6.2f}  {3.009:7.3f}  {56.0:6.1f}")
    lines += ["bw_min_mhz = 2.341", "relock_us = 1.630"]
    return "\n".join(lines) + "\n"


def values_csv(names, netlist="schematic"):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    units = {"osc_low": "MHz", "loop_bw_low": "MHz", "static_phase": "ps", "static_phase_stretch": "ps",
             "power": "mW", "relock": "us", "flow_setup_slow": "ns", "osc_high_cold": "MHz", "dead_zone": "%",
             "static_phase_nominal": "ps"}
    for name in names:
        figures = FIGURES["static_phase" if name == "static_phase_stretch" else name]
        for corner, value in figures.items():
            if isinstance(value, tuple):
                for bound in value:
                    writer.writerow([name, f"{corner}, 3sigma of {SAMPLES} samples", bound, units[name], netlist])
            elif isinstance(value, list):
                for sample, figure in enumerate(value, start=1):
                    writer.writerow([name, f"{corner} sample {sample}", figure, units[name], netlist])
            else:
                writer.writerow([name, corner + WHERE.get(name, ""), value, units[name], NETLIST.get(name, netlist)])
    return out.getvalue()


def sha(name):
    return hashlib.sha256(PROJECT[name].encode()).hexdigest()


def report(rows, stretch, inputs):
    items = [{"name": name, "status": "pass", "text": "met"} for name in rows]
    notes = [f"stretch row {name}, {word}: 50.1122 ps (at least -30, at most 30)" for name, word in stretch]
    return json.dumps({
        "version": "1.6c", "verdict": "PASS", "release": False, "not_run": [],
        "checks": {"spec": {"status": "pass", "items": items, "notes": notes}},
        "inputs": {**{name: sha(name) for name in inputs}, "build/layout/numira_cp.gds": "0" * 64},
    }, indent=2) + "\n"


def deck_record(config, bench, corner):
    folder = f"@ROOT@/build/signoff/{config}/spec/{bench}/{corner}"
    return f"cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n"


def command_record(command):
    return f"cd @ROOT@ && bash -e -o pipefail -c '{command}'\n"


def good_run():
    """Every file of the good run, by path."""
    files = {}
    main_rows = ["osc_low", "loop_bw_low", "static_phase", "power", "relock", "flow_setup_slow", "osc_high_cold",
                 "dead_zone", "static_phase_nominal"]
    files["numira/report.json"] = report(main_rows, [("static_phase_stretch", "missed on the schematic")],
                                         ["benches/vco.sp", "benches/pfdcp.sp"])
    files["numira/spec/values.csv"] = values_csv(main_rows[:4] + ["static_phase_stretch"] + main_rows[4:])
    for corner in CORNERS:
        files[f"numira/spec/model/{corner}/command.log"] = fit_log(corner)
        files[f"numira/spec/model/{corner}/command.log.cmd"] = command_record("python3 benches/loop.py model")
        files[f"numira/spec/loop/{corner}/command.log"] = "power_mw = 6.409\n"
        files[f"numira/spec/loop/{corner}/command.log.cmd"] = command_record("python3 benches/loop.py loop")
        for config, bench in (("numira", "vco"), ("numira", "pfdcp"), ("numira_pfdcp", "pfdcp")):
            files[f"{config}/spec/{bench}/{corner}/run.log"] = "Note: Simulation executed from .control section\n"
            files[f"{config}/spec/{bench}/{corner}/run.log.cmd"] = deck_record(config, bench, corner)
    files["numira/spec/flow/tt_025C_1v80/command.log"] = "setup_slack_slow_ns = 2.1556\n"
    files["numira/spec/flow/tt_025C_1v80/command.log.cmd"] = command_record("python3 benches/flow.py")
    files["numira_pfdcp/report.json"] = report(["static_phase"], [("static_phase_stretch", "missed")],
                                               ["benches/pfdcp.sp", "circuits/numira_bias.spice"])
    files["numira_pfdcp/spec/values.csv"] = values_csv(["static_phase"], netlist="layout")
    return files


def without_corner(files, corner):
    changed = {path: text for path, text in files.items() if f"/{corner}/" not in path}
    changed["numira/spec/values.csv"] = "".join(line for line in files["numira/spec/values.csv"].splitlines(True)
                                                if corner not in line)
    return changed


def without_row(files, row):
    changed = dict(files)
    changed["numira/spec/values.csv"] = "".join(line for line in files["numira/spec/values.csv"].splitlines(True)
                                                if not line.startswith(row + ","))
    return changed


def crossing_log(corner, sample):
    offset = {"ss_n40C_1v71": -16.4, "ff_125C_1v71": 17.6}[corner] + (sample - 2) * 12.5
    zone = {"ss_n40C_1v71": 2.6, "ff_125C_1v71": 5.9}[corner] + sample * 0.7
    return "\n".join([
        "tref                =  1.330288e-09",
        f"offset_low_ps = {offset - 3.1:.5g}",
        f"offset_high_ps = {offset:.5g}",
        f"offset_ps = {offset:.5g}",
        f"reset_ps = {(367.2 if corner == 'ss_n40C_1v71' else 248.1) + sample:.5g}",
        f"dead_zone_pct = {zone:.5g}",
    ]) + "\n"


def crossings_run():
    files = {"run.txt": "commit = 1234abc\ncommand = signoff sim dev/crossings.toml BENCH -j 2 --corner "
                        + ",".join(CROSSINGS) + "\n"}
    vco = {"ss_n40C_1v71": ("279.39", "1318.4", "50.457"), "ff_125C_1v71": ("610.2", "2030.3", "49.615")}
    for corner in CROSSINGS:
        low, high, overlap = vco[corner]
        files[f"vco/spec/vco/{corner}/run.log"] = f"fmin_mhz = {low}\nfmax_mhz = {high}\noverlap_pct = {overlap}\n"
        for sample in range(1, SAMPLES + 1):
            files[f"pfdcp/spec/pfdcp/{corner}_sample_{sample}/run.log"] = crossing_log(corner, sample)
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    for corner, (low, high) in (("ss_n40C_1v71", ("-44.61", "11.81")), ("ff_125C_1v71", ("-9.87", "63.4"))):
        for bound in (low, high):
            writer.writerow(["static_phase_cold", f"{corner}, 3sigma of {SAMPLES} samples", bound, "ps", "schematic"])
    files["pfdcp/spec/values.csv"] = out.getvalue()
    files["vco/spec/table.md"] = row_table([
        ("osc_low", "at most 600", "610.2", "MHz", "ff_125C_1v71", "279.39", "610.2", "missed on the schematic"),
        ("osc_high", "at least 1200", "1318.4", "MHz", "ss_n40C_1v71", "1318.4", "2030.3", "met on the schematic"),
    ])
    files["pfdcp/spec/table.md"] = row_table([
        ("static_phase_cold", "at least -60, at most 60", "63.4", "ps", f"ff_125C_1v71, 3sigma of {SAMPLES} samples",
         "-44.61", "63.4", "missed on the schematic"),
        ("Dead zone \\| worst sample", "at most 10", "8", "%", f"ff_125C_1v71 sample {SAMPLES}", "3.3", "8",
         "met on the schematic"),
    ])
    return files


def row_table(rows):
    """The row table that signoff sim writes beside its runs."""
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in rows]) + "\n"


def write_tree(name, files):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    for path, text in sorted(files.items()):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(text)
    print(f"wrote {name}/ ({len(files)} files, {sum(len(text) for text in files.values())} bytes)")


def main():
    write_tree("project", PROJECT)
    files = good_run()
    write_tree("good", files)

    # Break one thing per run
    write_tree("no_configuration", {path: text for path, text in files.items() if not path.startswith("numira_pfdcp/")})
    write_tree("no_corner", without_corner(files, "ff_n40C_1v89"))
    write_tree("no_row", without_row(files, "loop_bw_low"))
    write_tree("garbled_fit", {**files, "numira/spec/model/ss_125C_1v71/command.log":
                               files["numira/spec/model/ss_125C_1v71/command.log"].replace(
                                   "C1 27.00 pF, C2 2.267 pF\n", "C1 27.0\n")})
    write_tree("no_verdict", {**files, "numira/report.json":
                              files["numira/report.json"].replace('  "verdict": "PASS",\n', "")})

    crossings = crossings_run()
    write_tree("crossings_good", crossings)
    write_tree("crossings_no_corner", {path: text for path, text in crossings.items()
                                       if not path.startswith("vco/spec/vco/ff_125C_1v71/")})
    write_tree("crossings_unfinished", {path: text for path, text in crossings.items() if path != "run.txt"})
    write_tree("crossings_no_verdict", {**crossings, "vco/spec/table.md":
                                        "".join(crossings["vco/spec/table.md"].splitlines(True)[:3])})


if __name__ == "__main__":
    main()
