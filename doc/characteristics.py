#!/usr/bin/env python3
# Numira characteristics tables

import argparse
import csv
import difflib
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "doc/characteristics.py"
BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
RUN_WORDS = "run of commit"
UNCHECKED = "unknown (generated with --no-commit-check)"
TABLE_FILE = "characteristics.rst"
BLOCK_FILE = "README-block.md"
CROSSINGS_CONFIG = "dev/crossings.toml"
STAMP_FILE = "run.txt"
REFERENCE_MHZ = 50
SIGNIFICANT = 4
VERDICTS = ("PASS", "OPEN", "FAIL")

# Command benches, by their command line
MODEL_COMMAND = "python3 benches/loop.py model"
COMMAND_SOURCES = {
    MODEL_COMMAND: "model",
    "python3 benches/logic.py": "RTL on the model",
    "python3 benches/flow.py": "routed logic",
}
TRANSISTOR_COMMANDS = {
    "python3 benches/loop.py loop",
    "python3 benches/standby.py",
    "python3 benches/drift.py",
}
BLOCK_NAMES = {
    "numira_bias": "bias",
    "numira_pfd": "PFD",
    "numira_cp": "pump",
    "numira_filter": "filter",
    "numira_vco": "ring",
    "numira_div2": "divide-by-2",
    "numira_divn": "divider",
    "numira_outbuf": "output buffer",
}

# Figures of each bench at the crossings
CROSSING_BLOCKS = {
    "vco": ("Ring oscillator", [
        ("fmin_mhz", "lowest frequency of the lowest band", "MHz"),
        ("fmax_mhz", "highest frequency of the highest band", "MHz"),
        ("overlap_pct", "least overlap of adjacent bands", "%"),
    ]),
    "drift": ("Band reach after drift", [
        ("reach_min_pct", "least band reach left", "%"),
    ]),
    "pfdcp": ("PFD and pump", [
        ("offset_ps", "static phase error, worse end of 0.80 to 1.25 V", "ps"),
        ("reset_ps", "PFD reset width, longer end", "ps"),
        ("dead_zone_pct", "dead zone, larger end", "%"),
    ]),
    "preset": ("Preset", [
        ("settle_ns", "vctrl settle from an empty filter", "ns"),
        ("zero_settle_ns", "filter zero node settle from empty", "ns"),
        ("preset_error_mv", "vctrl less vmid at the end", "mV"),
        ("leak_low_na", "idle pump leakage at 0.80 V", "nA"),
        ("leak_high_na", "idle pump leakage at 1.25 V", "nA"),
    ]),
    "duty": ("Output duty cycle", [
        ("duty_pct", "duty cycle at the spine", "%"),
        ("div2_duty_pct", "duty cycle after the divide-by-2", "%"),
    ]),
    "divn": ("Programmable divider", [
        ("errors", "divided periods in error, M = 6 to 12", "count"),
        ("ring_mhz", "ring frequency that clocks it", "MHz"),
    ]),
}

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
TABLE_CELL = re.compile(r"(?<!\\)\|")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CMD_LINE = re.compile(r"cd (.+?) && ")


class Refused(Exception):
    pass


def say(text):
    print(f"characteristics: {text}", flush=True)


def shown_path(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


# Numbers

def number(text, where):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise Refused(f"{where}: '{text.strip()}' is not a number")
    if not value.is_finite():
        raise Refused(f"{where}: '{text.strip()}' is not a finite number")
    return value


def shown(value):
    """Every figure keeps the digits that the run printed, cut to four significant digits
    (half up), and a whole number printed with a bare ".0" loses it. Kvco/f, the one figure
    computed here, is given to three significant digits."""
    if value.is_zero():
        return "0"
    if value.as_tuple().exponent == -1 and value == value.to_integral_value():
        value = value.quantize(Decimal(1))
    quantum = value.adjusted() - SIGNIFICANT + 1
    if value.as_tuple().exponent < quantum:
        value = value.quantize(Decimal(1).scaleb(quantum), rounding=ROUND_HALF_UP)
    text = format(value, "f")
    return "0" if Decimal(text).is_zero() else text


def limit_number(value):
    return format(Decimal(str(value)), "f")


def unit_suffix(unit):
    return "" if unit in ("", "count") else f" {unit}"


def limit_text(row):
    unit = unit_suffix(row.get("unit", ""))
    if "min" in row and "max" in row:
        return f"{limit_number(row['min'])} to {limit_number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {limit_number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {limit_number(row['min'])}{unit}"
    return "none"


def judged(row, values):
    """The figure that a limit judges among several values: the worse end, or both ends."""
    low, high = min(values), max(values)
    if len(values) == 1:
        return shown(low)
    if "max" in row and "min" not in row:
        return shown(high)
    if "min" in row and "max" not in row:
        return shown(low)
    return f"{shown(low)} to {shown(high)}"


# Configurations

def read_toml(root, name, read):
    path = root / name
    try:
        text = path.read_text()
    except OSError as error:
        raise Refused(f"can't read {name}: {error.strerror}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"can't read {name}: {error}")
    read.append(name)
    included = data.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        data = merged(read_toml(root, other, read), data)
    return data


def merged(base, own):
    result = dict(base)
    for key, value in own.items():
        if isinstance(value, list) and isinstance(result.get(key), list):
            result[key] = result[key] + value
        elif isinstance(value, dict) and isinstance(result.get(key), dict):
            result[key] = merged(result[key], value)
        else:
            result[key] = value
    return result


def load_config(root, name, read):
    data = read_toml(root, name, read)
    config = {
        "file": name,
        "name": data.get("name", Path(name).stem),
        "corners": [corner["name"] for corner in data.get("corner", [])],
        "corner_table": data.get("corner", []),
        "rows": data.get("spec", []),
        "benches": {bench["name"]: bench for bench in data.get("bench", [])},
        "library": data.get("library", {}),
        "cells": data.get("cell", []),
        "spice": data.get("spice", {}),
    }
    if not config["corners"]:
        raise Refused(f"{name} has no [[corner]]")
    for row in config["rows"]:
        row.setdefault("corners", config["corners"])
    return config


def signoff_configs(root, read):
    names = sorted(path.relative_to(root).as_posix() for path in (root / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not names:
        raise Refused(f"there is no configuration in {root / 'signoff'}")
    return [load_config(root, name, read) for name in names]


# Sources

def extracted_cells(config):
    cells = set(config["library"].get("cells", []))
    if config["library"].get("layout"):
        return cells
    return {cell["name"] for cell in config["cells"] if cell.get("layout")}


def deck_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    return {line.split()[1] for line in deck_lines(path) if line.lower().startswith(".subckt") and len(line.split()) > 1}


def deck_blocks(root, config, bench, read):
    """The project blocks that a deck instantiates: library cells and included schematics."""
    deck = bench["deck"]
    try:
        lines = deck_lines(root / deck)
    except OSError as error:
        raise Refused(f"can't read {deck} of bench {bench['name']}: {error.strerror}")
    read.append(deck)
    own = subcircuits(root / deck)
    included = set()
    for name in config["spice"].get("include", []):
        try:
            included |= subcircuits(root / name)
        except OSError as error:
            raise Refused(f"can't read {name}, which {config['file']} includes: {error.strerror}")
        read.append(name)
    library = set(config["library"].get("cells", []))
    blocks = set()
    for line in lines:
        if not line[:1].lower() == "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if not words:
            raise Refused(f"{deck}: can't read the instance line '{line}'")
        model = words[-1]
        if model.startswith("sky130_") or model in own:
            continue
        if model not in library and model not in included:
            raise Refused(f"bench {bench['name']} of {config['file']} instantiates {model}, which is neither "
                          "a library cell nor an included schematic, so its source can't be named")
        blocks.add(model)
    return blocks


def source_label(blocks, extracted):
    order = list(BLOCK_NAMES)
    drawn = sorted(blocks & extracted, key=lambda cell: (order.index(cell) if cell in order else len(order), cell))
    if not drawn:
        return "schematic"
    if len(drawn) == len(blocks):
        return "extracted layout"
    return f"schematic, {listed([BLOCK_NAMES.get(cell, cell) for cell in drawn])} extracted"


def bench_source(root, config, name, read):
    bench = config["benches"].get(name)
    if bench is None:
        raise Refused(f"{config['file']} has no [[bench]] named {name}")
    if "deck" in bench:
        return source_label(deck_blocks(root, config, bench, read), extracted_cells(config))
    command = bench.get("command", "")
    if command in COMMAND_SOURCES:
        return COMMAND_SOURCES[command]
    if command in TRANSISTOR_COMMANDS:
        cells = bench.get("cell", [])
        return source_label(set([cells] if isinstance(cells, str) else cells), extracted_cells(config))
    raise Refused(f"bench {name} of {config['file']} runs '{command}', which this script can't classify "
                  "as model, transistors or routed logic")


# Git

# Keep git from refreshing the index, so that reading a run's tree never writes to it
GIT_ENV = {**os.environ, "GIT_OPTIONAL_LOCKS": "0"}


# Read the clone even when another user owns it, as in a CI container, because git refuses such
# a repository by default and the tables only read it.
def git(folder, *words):
    result = subprocess.run(["git", "-c", "safe.directory=*", "-C", str(folder), *words], capture_output=True,
                            env=GIT_ENV)
    if result.returncode != 0:
        raise Refused(f"git {' '.join(words)} failed in {folder}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def commit_of(folder):
    return git(folder, "rev-parse", "--short", "HEAD").decode().strip()


def check_unchanged(root, names):
    changed = git(root, "status", "--porcelain", "--", *sorted(set(names))).decode().splitlines()
    if changed:
        raise Refused(f"{', '.join(line[3:] for line in changed)} differ from HEAD in {root}, "
                      "so the tables would not match the committed configuration")


def check_commit(root, run, reports, read):
    """The run's commit, after checking that it made the run and that this tree is at it."""
    try:
        repository = Path(git(run, "rev-parse", "--show-toplevel").decode().strip()).resolve()
    except Refused:
        raise Refused(f"{run} is in no git repository, so no commit can be named for the run")
    commit = commit_of(repository)
    here = commit_of(root)
    if git(repository, "rev-parse", "HEAD") != git(root, "rev-parse", "HEAD"):
        raise Refused(f"the run in {run} belongs to commit {commit}, but this tree is at {here}, "
                      "so the tables would not describe the committed design")
    check_unchanged(root, read)
    say(f"checking the run's records of where it ran against {repository}")
    check_location(run, repository)
    for name, report in reports:
        inputs = report.get("inputs")
        if not isinstance(inputs, dict):
            raise Refused(f"report.json of {name} lists no inputs, so the commit can't be checked")
        tracked = set(git(repository, "ls-files", "-z", "--", *inputs).decode().split("\0")) - {""}
        say(f"checking {len(tracked)} tracked inputs of {name} against {commit}")
        for path in sorted(tracked):
            try:
                blob = git(repository, "cat-file", "blob", f"HEAD:{path}")
            except Refused:
                raise Refused(f"input {path} of {name} is not committed at {commit}")
            if hashlib.sha256(blob).hexdigest() != inputs[path]:
                raise Refused(f"input {path} of {name} differs from the file at {commit}, "
                              "so the run was not made from that commit")
    return commit


def check_location(run, repository):
    """signoff records each run's working folder, so a run moved from another tree is found."""
    found = 0
    for record in sorted(Path(run).glob("*/spec/*/*/*.cmd")):
        found += 1
        match = CMD_LINE.match(record.read_text(errors="replace"))
        if not match:
            raise Refused(f"can't read where {shown_path(record)} ran")
        folder = Path(match.group(1)).resolve()
        if folder not in (record.parent.resolve(), repository):
            raise Refused(f"{shown_path(record)} ran in {match.group(1)}, so the run was made in another tree "
                          f"and git in {repository} can't name its commit")
    if not found:
        raise Refused(f"{run} holds no bench log records (spec/BENCH/CORNER/*.cmd)")


# Sign-off run

def read_report(run, config):
    folder = Path(run) / config["name"]
    if not folder.is_dir():
        raise Refused(f"{run} has no folder {config['name']} for {config['file']}")
    path = folder / "report.json"
    say(f"reading {shown_path(path)}")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise Refused(f"can't read {path}: {error}")
    verdict = report.get("verdict")
    if not verdict:
        raise Refused(f"{path} has no verdict, so the run did not finish")
    if verdict not in VERDICTS:
        raise Refused(f"{path} has the verdict {verdict}, so the run is incomplete")
    if report.get("not_run"):
        raise Refused(f"{path} lists checks that were not run: {', '.join(map(str, report['not_run']))}")
    if "spec" not in report.get("checks", {}):
        raise Refused(f"{path} has no spec check")
    return report


def read_values(run, config):
    path = Path(run) / config["name"] / "spec" / "values.csv"
    say(f"reading {shown_path(path)}")
    try:
        with open(path, newline="") as source:
            records = list(csv.DictReader(source))
    except OSError as error:
        raise Refused(f"can't read {path}: {error.strerror}")
    values = {}
    for line, record in enumerate(records, start=2):
        if None in record or any(record.get(key) is None for key in ("row", "where", "value")):
            raise Refused(f"{path} line {line}: can't read the record")
        place = f"{path} line {line}"
        values.setdefault(record["row"], []).append((record["where"], number(record["value"], place), place))
    return values


def parse_where(where, place):
    match = re.fullmatch(r"([^\s,]+)(?:, 3sigma of (\d+) samples| sample (\d+)|((?: \w+=\S+)+))?", where)
    if not match:
        raise Refused(f"{place}: can't read where '{where}'")
    corner, sigma, sample, at = match.groups()
    condition = {}
    for pair in (at or "").split():
        key, text = pair.split("=", 1)
        condition[key] = number(text, place)
    return corner, sigma, sample, condition


def at_text(at):
    words = []
    for key, value in at.items():
        text = limit_number(value)
        words.append(f"{text} C" if key == "temp" else f"{text} V" if key == "vdd" else f"{key} = {text}")
    return "at " + " and ".join(words)


def row_figures(config, row, values):
    """Each corner's figure of a row, and what that figure is."""
    name, label = row["name"], f"row {row['name']} of {config['file']}"
    if name not in values:
        raise Refused(f"values.csv of {config['name']} has no figure for {label}")
    samples, statistic, at = row.get("samples", 0), row.get("statistic"), row.get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise Refused(f"{label} sweeps its at values, which this script does not tabulate")
    if samples and statistic not in (None, "3sigma"):
        raise Refused(f"{label} uses the statistic {statistic}, which this script does not tabulate")
    wanted = {key: Decimal(str(value)) for key, value in at.items()}
    found = {}
    for where, value, place in values[name]:
        corner, sigma, sample, condition = parse_where(where, place)
        if corner not in row["corners"]:
            raise Refused(f"{place}: {label} has a figure at {corner}, which is not one of its corners")
        if samples and statistic and sigma != str(samples):
            raise Refused(f"{place}: {label} expects '3sigma of {samples} samples', not '{where}'")
        if samples and not statistic and sample is None:
            raise Refused(f"{place}: {label} expects one figure a sample, not '{where}'")
        if not samples and (sigma or sample):
            raise Refused(f"{place}: {label} has no samples, but reads '{where}'")
        if condition != wanted:
            raise Refused(f"{place}: {label} runs {at_text(at) if at else 'at the corner'}, not at '{where}'")
        found.setdefault(corner, []).append((sample, value))
    figures = {}
    for corner in row["corners"]:
        entries = found.get(corner, [])
        if not entries:
            raise Refused(f"values.csv of {config['name']} has no figure for {label} at {corner}")
        if samples and statistic:
            if len(entries) != 2:
                raise Refused(f"values.csv of {config['name']} has {len(entries)} bounds for {label} at {corner}, not 2")
        elif samples:
            numbers = sorted(int(sample) for sample, _ in entries)
            if numbers != list(range(1, samples + 1)):
                raise Refused(f"values.csv of {config['name']} has {len(numbers)} of {samples} samples "
                              f"for {label} at {corner}")
        elif len(entries) != 1:
            raise Refused(f"values.csv of {config['name']} has {len(entries)} figures for {label} at {corner}")
        figures[corner] = judged(row, [value for _, value in entries])
    if samples and statistic:
        kind = f"mean ± 3 sigma of {samples} samples"
    elif samples:
        kind = f"worst of {samples} samples"
    elif at:
        kind = at_text(at)
    else:
        kind = "at the corner"
    return figures, kind


def row_status(config, row, report):
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        pattern = re.compile(rf"stretch row {re.escape(row['name'])}, (met|missed)( on the schematic)?: ")
        matches = [pattern.match(note) for note in spec.get("notes", [])]
        words = [match.group(1) for match in matches if match]
        if len(words) != 1:
            raise Refused(f"report.json of {config['name']} gives no status for the stretch row {row['name']}")
        return f"{words[0]} (stretch)"
    items = [item for item in spec.get("items", []) if item.get("name") == row["name"]]
    if len(items) != 1:
        raise Refused(f"report.json of {config['name']} gives no status for row {row['name']}")
    status = {"pass": "met", "fail": "missed"}.get(items[0].get("status"))
    if status is None:
        raise Refused(f"report.json of {config['name']} gives row {row['name']} the status {items[0].get('status')}")
    return f"{status}, pending" if "pending" in items[0] else status


def read_fit(run, config):
    """The model bench's fitted block parameters at each corner."""
    benches = [name for name, bench in config["benches"].items() if bench.get("command") == MODEL_COMMAND]
    if len(benches) != 1:
        raise Refused(f"{config['file']} has no single model bench ('{MODEL_COMMAND}')")
    fits = {}
    for corner in config["corners"]:
        path = Path(run) / config["name"] / "spec" / benches[0] / corner / "command.log"
        say(f"reading {shown_path(path)}")
        try:
            text = path.read_text(errors="replace")
        except OSError:
            raise Refused(f"the run has no model bench log {path}")
        fits[corner] = parse_fit(text, path)
    return fits


FIT_LINES = [
    ("vmid", re.compile(r"vmid (\S+) V, R1 (\S+) kohm, C1 (\S+) pF, C2 (\S+) pF"), ("vmid", "r1", "c1", "c2")),
    ("PFD reset", re.compile(r"PFD reset (\S+) ps, divider delay (\S+) ps, first feedback edge (\S+) divided edges after M"),
     ("reset", "divider_delay", "first_edge")),
    ("bias settle", re.compile(r"bias settle (\S+) us, preset settle (\S+) us to (\S+) V \((\S+) uS\)"),
     ("bias_settle", "preset_settle", "preset_final", "preset_conductance")),
    ("pump at", re.compile(r"pump at (\S+) V: up (\S+) uA, down (\S+) uA, idle (\S+) pA, off (\S+) pA"),
     ("vctrl", "up", "down", "idle", "off")),
    ("band", re.compile(r"band\s+(\d+):\s+(\S+)\s+(\S+)\s+(\S+) MHz"), ("band", "low", "middle", "high")),
]
PUMP_LEVELS = ("0.80", "1.00", "1.25")
KVCO_HEADER = "N band  vlock V   Kvco MHz/V  Icp uA   bw MHz  PM deg"
KVCO_LINE = re.compile(r"\s*(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*")


def parse_fit(text, path):
    fit = {"pump": {}, "band": {}, "kvco": []}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line, place = lines[index], f"{path} line {index + 1}"
        index += 1
        if line.strip() == KVCO_HEADER:
            if fit["kvco"]:
                raise Refused(f"{place}: a second N and band table")
            while index < len(lines) and KVCO_LINE.fullmatch(lines[index]):
                words = KVCO_LINE.fullmatch(lines[index]).groups()
                fit["kvco"].append((int(words[0]), number(words[3], f"{path} line {index + 1}")))
                index += 1
            if not fit["kvco"]:
                raise Refused(f"{place}: the N and band table has no rows")
            continue
        for prefix, pattern, keys in FIT_LINES:
            if not line.startswith(prefix + " ") and not (prefix == "band" and re.match(r"band\s+\d+:", line)):
                continue
            match = pattern.fullmatch(line)
            if not match:
                raise Refused(f"{place}: can't parse '{line}'")
            found = dict(zip(keys, match.groups()))
            if prefix == "band":
                band = int(found["band"])
                if band in fit["band"]:
                    raise Refused(f"{place}: band {band} again")
                fit["band"][band] = tuple(number(found[key], place) for key in ("low", "middle", "high"))
            elif prefix == "pump at":
                if found["vctrl"] in fit["pump"]:
                    raise Refused(f"{place}: the pump at {found['vctrl']} V again")
                fit["pump"][found["vctrl"]] = (number(found["up"], place), number(found["down"], place))
            else:
                for key in keys:
                    if key in fit:
                        raise Refused(f"{place}: '{prefix}' again")
                    fit[key] = number(found[key], place)
    for prefix, _, keys in FIT_LINES[:3]:
        if keys[0] not in fit:
            raise Refused(f"{path} has no '{prefix}' line")
    missing = [level for level in PUMP_LEVELS if level not in fit["pump"]]
    if missing:
        raise Refused(f"{path} has no pump line at {', '.join(missing)} V")
    if not fit["band"] or sorted(fit["band"]) != list(range(len(fit["band"]))):
        raise Refused(f"{path} has no complete list of bands from band 0")
    if not fit["kvco"]:
        raise Refused(f"{path} has no N and band table")
    return fit


# Tables

def rst_text(text):
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for position, cell in enumerate(cells):
            lines.append(f"   {'* -' if position == 0 else '  -'}{' ' + cell if cell else ''}")
    return lines + [""]


def markdown_table(header, rows):
    escape = lambda cell: cell.replace("|", "\\|")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in cells) + " |" for cells in rows]
    return lines


def corner_labels(corner_table):
    processes = [corner.get("process", corner["name"]) for corner in corner_table]
    if len(set(processes)) == len(processes):
        return processes
    return [corner["name"] for corner in corner_table]


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def characteristics(root, run, check):
    read = []
    configs = signoff_configs(root, read)
    first = configs[0]
    for config in configs[1:]:
        if config["corners"] != first["corners"]:
            raise Refused(f"{config['file']} has other corners than {first['file']}")
    reports = [(config["name"], read_report(run, config)) for config in configs]
    values = [read_values(run, config) for config in configs]
    models = [config for config in configs if any(bench.get("command") == MODEL_COMMAND
                                                  for bench in config["benches"].values())]
    if len(models) != 1:
        raise Refused("exactly one configuration must hold the model bench")
    fits = read_fit(run, models[0])

    say("reading the rows of " + ", ".join(config["file"] for config in configs))
    rows = []
    for config, (_, report), found in zip(configs, reports, values):
        sources = {}
        for row in config["rows"]:
            bench = row.get("figure", "").split(".")[0]
            if bench not in sources:
                sources[bench] = bench_source(root, config, bench, read)
                folder = Path(run) / config["name"] / "spec" / bench
                if not any(folder.glob("*/*.log")):
                    raise Refused(f"the run has no log of bench {bench} in {folder}")
            figures, kind = row_figures(config, row, found)
            rows.append({"config": config, "row": row, "figures": figures, "kind": kind,
                         "status": row_status(config, row, report), "source": sources[bench], "bench": bench})

    if check:
        commit = check_commit(root, run, reports, read)
    else:
        say("leaving out the commit checks (--no-commit-check)")
        commit = UNCHECKED
    verdicts = listed([f"{report['verdict']} ({name})" for name, report in reports])
    labels = corner_labels(first["corner_table"])
    names = listed([config["name"] for config in configs])
    corners = listed([f"{corner} ({label})" for corner, label in zip(first["corners"], labels)])
    return table_text(rows, fits, models[0], first, labels, commit, names, verdicts, corners), \
        block_text(rows, first, labels, commit, verdicts, corners)


def table_text(rows, fits, model, first, labels, commit, names, verdicts, corners):
    lines = [
        f".. Generated by {SCRIPT} from the sign-off {RUN_WORDS} {commit}",
        f"   (configurations {names}). Do not edit it by hand: run make characteristics",
        "   with RUN naming the run's folder to write it again.",
        "",
        f"These figures come from the sign-off {RUN_WORDS} {commit}.",
        f"Its verdicts were {verdicts}. Corners are {corners}.",
        "A row with its own corners has figures there only, a row with an at entry runs each corner at",
        "the temperature or supply that it names, and a sampled row gives the figure that it judges",
        "(mean ± 3 sigma over its samples, or its worst sample). The status is signoff's, less the words",
        "\"on the schematic\" that it adds to every row whose bench holds a cell with no layout. The source",
        "names the netlists that the bench simulates: the extracted layout, the schematic with the blocks",
        "named as extracted where they are, the loop model fitted to the blocks at the corner, the RTL",
        "around that model, or the routed logic. Figures keep the digits that the run printed, cut to four",
        "significant digits.",
        "",
    ]
    header = ["Row", "Configuration", "Description", "Limit", *labels, "Conditions", "Status", "Source", "Bench"]
    body = []
    for entry in rows:
        row = entry["row"]
        body.append([rst_text(row["name"]), entry["config"]["name"], rst_text(row.get("about", "")), limit_text(row),
                     *[entry["figures"].get(corner, "") for corner in first["corners"]],
                     entry["kind"], entry["status"], entry["source"], entry["bench"]])
    lines += list_table("Specification rows", [14, 9, 30, 10, *[8] * len(labels), 12, 8, 12, 6], header, body)

    lines += [
        f"The model bench fits the block models at each corner to simulations of the blocks ({model['name']}",
        "configuration), and its log gives the parameters below. The band frequencies are the ring's at",
        f"vctrl = 0.80 and 1.25 V, and Kvco/f is the ring's gain over its frequency, N × {REFERENCE_MHZ} MHz, at each",
        "N and band that the loop budget lists.",
        "",
    ]
    corner_list = first["corners"]
    parameters = [
        ("vmid", "V", lambda fit: shown(fit["vmid"])),
        ("R1", "kohm", lambda fit: shown(fit["r1"])),
        ("C1", "pF", lambda fit: shown(fit["c1"])),
        ("C2", "pF", lambda fit: shown(fit["c2"])),
    ]
    for level in PUMP_LEVELS:
        parameters.append((f"pump current up / down at {level} V", "uA",
                           lambda fit, level=level: " / ".join(map(shown, fit["pump"][level]))))
    parameters += [
        ("PFD reset", "ps", lambda fit: shown(fit["reset"])),
        ("bias settle", "us", lambda fit: shown(fit["bias_settle"])),
        ("preset settle", "us", lambda fit: shown(fit["preset_settle"])),
    ]
    bands = sorted(fits[corner_list[0]]["band"])
    for corner in corner_list:
        if sorted(fits[corner]["band"]) != bands:
            raise Refused(f"the model bench lists other bands at {corner} than at {corner_list[0]}")
    for band in bands:
        parameters.append((f"band {band}", "MHz", lambda fit, band=band: f"{shown(fit['band'][band][0])} to "
                                                                          f"{shown(fit['band'][band][2])}"))
    parameters.append(("Kvco/f", "/V", kvco_range))
    body = [[name, unit, *[value(fits[corner]) for corner in corner_list]] for name, unit, value in parameters]
    lines += list_table("Fitted block parameters", [30, 8, *[16] * len(labels)], ["Parameter", "Unit", *labels], body)
    return "\n".join(lines).rstrip("\n") + "\n"


def kvco_range(fit):
    ratios = [kvco / (n * REFERENCE_MHZ) for n, kvco in fit["kvco"]]
    three = lambda value: format(value.quantize(Decimal(1).scaleb(value.adjusted() - 2), rounding=ROUND_HALF_UP), "f")
    return f"{three(min(ratios))} to {three(max(ratios))}"


def block_text(rows, first, labels, commit, verdicts, corners):
    body = []
    for entry in rows:
        row, config = entry["row"], entry["config"]
        notes = [config["name"]] if config is not rows[0]["config"] else []
        if entry["kind"] != "at the corner":
            notes.append(entry["kind"])
        name = row["name"] + (f" ({', '.join(notes)})" if notes else "")
        body.append([name, limit_text(row), *[entry["figures"].get(corner, "") for corner in first["corners"]],
                     entry["source"], entry["status"]])
    lines = markdown_table(["Row", "Limit", *labels, "Source", "Status"], body)
    lines += ["", f"Generated by `{SCRIPT}` from the sign-off {RUN_WORDS} {commit}, with the verdicts {verdicts}, "
                  f"at {corners}."]
    return "\n".join(lines) + "\n"


# Output

def write_all(files):
    """Write every file or none: each goes to a temporary name first."""
    temporary = []
    try:
        for path, text in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            spare = path.with_name(f".{path.name}.new")
            spare.write_text(text)
            temporary.append((spare, path))
        for spare, path in temporary:
            os.replace(spare, path)
            say(f"wrote {shown_path(path)}")
    finally:
        for spare, _ in temporary:
            if spare.exists():
                spare.unlink()


def split_readme(text, path):
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise Refused(f"{path} needs exactly one line '{BEGIN}' followed by one line '{END}'")
    return "".join(lines[:begins[0] + 1]), "".join(lines[begins[0] + 1:ends[0]]), "".join(lines[ends[0]:])


def run_signoff(arguments):
    root = Path(arguments.root).resolve()
    run = Path(arguments.run)
    if not run.is_absolute():
        run = (Path.cwd() / run)
    if not run.is_dir():
        raise Refused(f"there is no run folder {run}")
    readme = root / "README.md"
    if not arguments.out:
        try:
            before, _, after = split_readme(readme.read_text(), readme)
        except OSError as error:
            raise Refused(f"can't read {readme}: {error.strerror}")
    table, block = characteristics(root, run, not arguments.no_commit_check)
    if arguments.out:
        out = Path(arguments.out)
        write_all([(out / TABLE_FILE, table), (out / BLOCK_FILE, block)])
    else:
        write_all([(root / "doc" / TABLE_FILE, table), (readme, before + block + after)])


def run_diff(arguments):
    root, out = Path(arguments.root).resolve(), Path(arguments.folder)
    readme, table = root / "README.md", root / "doc" / TABLE_FILE
    try:
        pairs = [
            (table, table.read_text() if table.exists() else "", out / TABLE_FILE, (out / TABLE_FILE).read_text()),
            (readme, split_readme(readme.read_text(), readme)[1], out / BLOCK_FILE, (out / BLOCK_FILE).read_text()),
        ]
    except OSError as error:
        raise Refused(f"can't read {error.filename}: {error.strerror}")
    say(f"comparing the committed tables with those regenerated in {out}, leaving out the lines "
        f"that name the run's commit ('{RUN_WORDS}')")
    kept = lambda text: [line for line in text.splitlines(keepends=True) if RUN_WORDS not in line]
    differences = 0
    for committed_path, committed, built_path, built in pairs:
        lines = list(difflib.unified_diff(kept(committed), kept(built), str(committed_path.relative_to(root)),
                                          str(built_path)))
        differences += bool(lines)
        sys.stdout.writelines(lines)
    say("no difference" if not differences else f"{differences} of 2 files differ (printed, not a failure)")


# Crossings

def read_stamp(folder):
    path = Path(folder) / STAMP_FILE
    try:
        text = path.read_text()
    except OSError:
        raise Refused(f"{path} is missing, so the crossings run did not finish under make crossings")
    stamp = {}
    for number_, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (.+)", line)
        if not match:
            raise Refused(f"{path} line {number_}: can't read '{line}'")
        stamp[match.group(1)] = match.group(2)
    if not re.fullmatch(r"[0-9a-f]{7,40}", stamp.get("commit", "")) or "command" not in stamp:
        raise Refused(f"{path} names no commit and command")
    return stamp


def log_figures(paths, where, wanted):
    figures = {}
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except OSError:
            raise Refused(f"the crossings run has no log {path}")
        for index, line in enumerate(text.splitlines(), start=1):
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                continue
            name, value = match.group(1), match.group(2)
            if name not in wanted:
                continue
            parsed = number(value, f"{path} line {index}")
            if name in figures and figures[name] != parsed:
                raise Refused(f"{path} line {index}: {name} is printed twice with different values ({where})")
            figures[name] = parsed
    return figures


def limit_rows(rows, bench, name, judged_by):
    return [row for row in rows if row.get("figure") == f"{bench}.{name}" and not row.get("stretch") and judged_by(row)]


def limits_text(rows, verdicts):
    return "; ".join(f"{limit_text(row)} ({row['name']}): {verdicts[row['name']]['status']}" for row in rows) or "none"


def crossing_verdicts(folder, bench, rows):
    """signoff's verdict on each row of a bench, from the table that signoff sim writes beside its runs."""
    path = folder / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise Refused(f"the crossings run has no table {path} of bench {bench}")
    if not lines or [cell.strip() for cell in TABLE_CELL.split(lines[0])[1:-1]] != TABLE_HEADER:
        raise Refused(f"{path} does not open with signoff's row table")
    found = {}
    for index, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace("\\|", "|") for cell in TABLE_CELL.split(line)[1:-1]]
        if len(cells) != len(TABLE_HEADER):
            raise Refused(f"{path} line {index}: can't read '{line}'")
        status = re.sub(r" on the schematic$", "", cells[7])
        if status not in ("met", "missed"):
            raise Refused(f"{path} line {index}: can't read the status '{cells[7]}'")
        found[cells[0]] = {"status": status, "worst": f"{cells[2]}{unit_suffix(cells[3])} at {cells[4]}"}
    verdicts = {}
    for row in rows:
        key = row.get("about", row["name"])
        if key not in found:
            raise Refused(f"{path} gives no verdict on row {row['name']}")
        verdicts[row["name"]] = found[key]
    return verdicts


def crossings(root, folder):
    read = []
    config = load_config(root, CROSSINGS_CONFIG, read)
    stamp = read_stamp(folder)
    say(f"reading the crossings run of {stamp['commit']} in {shown_path(folder)}")
    corners = config["corners"]
    sections, misses = [], []
    for bench, settings in config["benches"].items():
        if bench not in CROSSING_BLOCKS:
            raise Refused(f"{CROSSINGS_CONFIG} has bench {bench}, whose figures this script does not list")
        title, figures = CROSSING_BLOCKS[bench]
        base = Path(folder) / bench / "spec" / bench
        if not base.is_dir():
            raise Refused(f"the crossings run has no folder {base} for bench {bench}")
        say(f"reading {shown_path(base)}")

        # Read the runs that signoff sim makes: the nominal run for rows without samples, and
        # only the samples when every row of the bench has them
        logs = ["command.log"] if "command" in settings else ["run.log"] + (["post.log"] if "post" in settings else [])
        own = [row for row in config["rows"] if row.get("figure", "").startswith(bench + ".")]
        samples = max((row.get("samples", 0) for row in own), default=0)
        nominal = not own or any(not row.get("samples") for row in own)
        runs = [*(corners if nominal else []),
                *[f"{corner}_sample_{sample}" for corner in corners for sample in range(1, samples + 1)]]
        present = sorted(path.name for path in base.iterdir() if path.is_dir())
        if present != sorted(runs):
            lacking = [run for run in runs if run not in present]
            raise Refused(f"{base} lacks the runs {', '.join(lacking[:4])}{' and more' if len(lacking) > 4 else ''}"
                          if lacking else f"{base} holds runs other than those that {CROSSINGS_CONFIG} asks for")
        wanted = {name for name, _, _ in figures}
        figures_at = {run: log_figures([base / run / log for log in logs], run, wanted) for run in runs}
        statistics = read_statistics(Path(folder) / bench, own, corners) if samples else {}
        verdicts = crossing_verdicts(Path(folder) / bench, bench, own)
        misses += [f"row {row['name']} ({bench}): {verdicts[row['name']]['worst']}" for row in own
                   if verdicts[row["name"]]["status"] == "missed"]

        body = []
        for name, description, unit in figures:
            for run in runs:
                if name not in figures_at[run]:
                    raise Refused(f"the {bench} log of {run} prints no {name}")
            label = f"{description} ({unit})"

            # Nominal run against the rows that judge one run
            if nominal:
                single = limit_rows(own, bench, name, lambda row: not row.get("samples"))
                cells = [shown(figures_at[corner][name]) for corner in corners]
                body.append([label + (", without mismatch" if samples else ""), *cells, limits_text(single, verdicts)])
            if not samples:
                continue

            # Mean and sigma over the samples
            for row in [row for row in own if row["figure"] == f"{bench}.{name}" and row.get("statistic")]:
                cells = [judged(row, list(statistics[row["name"]][corner])) for corner in corners]
                body.append([f"{label}, mean ± 3 sigma of {row['samples']} samples", *cells,
                             limits_text([row], verdicts)])

            # Worst sample against the rows that judge every sample, or the spread where none does
            worst = limit_rows(own, bench, name, lambda row: row.get("samples") and not row.get("statistic"))
            cells = []
            for corner in corners:
                found = [figures_at[f"{corner}_sample_{sample}"][name] for sample in range(1, samples + 1)]
                cells.append(judged(worst[0], found) if worst else f"{shown(min(found))} to {shown(max(found))}")
            body.append([f"{label}, {'worst' if worst else 'least to greatest'} of {samples} samples", *cells,
                         limits_text(worst, verdicts)])
        sections.append((bench, title, bench_source(root, config, bench, read), body))
    return crossings_text(config, stamp, sections, misses)


def read_statistics(folder, rows, corners):
    path = folder / "spec" / "values.csv"
    values = read_values(folder.parent, {"name": folder.name, "file": CROSSINGS_CONFIG})
    statistics = {}
    for row in rows:
        if not row.get("statistic"):
            continue
        found = {}
        for where, value, place in values.get(row["name"], []):
            found.setdefault(parse_where(where, place)[0], []).append(value)
        for corner in corners:
            if len(found.get(corner, [])) != 2:
                raise Refused(f"{path} has no mean ± 3 sigma of row {row['name']} at {corner}")
        statistics[row["name"]] = {corner: (min(found[corner]), max(found[corner])) for corner in corners}
    return statistics


def crossings_text(config, stamp, sections, misses):
    corners = config["corners"]
    lines = [
        f".. Generated by {SCRIPT} from the crossings {RUN_WORDS} {stamp['commit']}.",
        "   Do not edit it by hand: make crossings runs the benches again and writes it.",
        "",
        "Crossings",
        "=========",
        "",
        "The three sign-off corners pair slow process with heat and low supply, and fast process with",
        "cold and high supply. The specification's ranges also allow the crossings below, which",
        f"``{CROSSINGS_CONFIG}`` holds. ``make crossings`` runs every block's bench at each of them, outside CI,",
        "and writes this page from that run.",
        "",
    ]
    header = ["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"]
    body = [[corner["name"], corner.get("process", ""), limit_number(corner.get("vdd", "")),
             limit_number(corner.get("temp", "")), corner.get("res", "")] for corner in config["corner_table"]]
    lines += list_table("Crossings", [26, 12, 12, 14, 20], header, body)
    lines += [
        f"These figures come from the crossings {RUN_WORDS} {stamp['commit']}.",
        f"Each bench ran as ``{stamp['command']}``, with BENCH the bench's name.",
        "Runs are without mismatch unless a line names its samples. The limit column names the rows of",
        f"``{CROSSINGS_CONFIG}`` that judge each figure at every crossing, with the specification's limits",
        "(static_phase_cold for the static phase over mismatch), and the verdict that signoff gave each",
        "of them in that run. Figures keep the digits that the run printed, cut to four significant digits.",
        "",
    ]
    if misses:
        lines += ["These rows were missed at the crossings in that run (worst figure and where):", ""]
        lines += [f"* {miss}" for miss in misses] + [""]
    else:
        lines += ["Every row was met at every crossing in that run.", ""]
    for bench, title, source, body in sections:
        heading = f"{title} ({bench})"
        lines += [heading, "-" * len(heading), "", f"The {bench} bench simulates the {source}.", ""]
        lines += list_table(title, [30, *[12] * len(corners), 18], ["Figure", *corners, "Limit"], body)
    return "\n".join(lines).rstrip("\n") + "\n"


def run_crossings(arguments):
    root = Path(arguments.root).resolve()
    text = crossings(root, Path(arguments.folder))
    write_all([(root / "doc" / "crossings.rst", text)])


def main():
    parser = argparse.ArgumentParser(description="Write the characteristics tables from a sign-off run, "
                                                 "or the crossings page from a crossings run")
    parser.add_argument("--root", default=str(ROOT), help="the project's root (default: this script's)")
    commands = parser.add_subparsers(dest="command", required=True)
    signoff = commands.add_parser("signoff", help="doc/characteristics.rst and the README's table from a sign-off run")
    signoff.add_argument("run", nargs="?", default="build/signoff", help="the run folder (default build/signoff)")
    signoff.add_argument("--out", help="write the table and the README block into this folder instead")
    signoff.add_argument("--no-commit-check", action="store_true",
                         help="for trying the script on a run of another commit: skip the commit checks and "
                              "name no commit (never in CI)")
    diff = commands.add_parser("diff", help="print the difference of regenerated tables from the committed ones")
    diff.add_argument("folder", help="the folder that 'signoff --out' wrote")
    crossing = commands.add_parser("crossings", help="doc/crossings.rst from a make crossings run")
    crossing.add_argument("folder", nargs="?", default="build/crossings", help="the run folder (default build/crossings)")
    arguments = parser.parse_args()
    try:
        {"signoff": run_signoff, "diff": run_diff, "crossings": run_crossings}[arguments.command](arguments)
    except Refused as error:
        print(f"characteristics: refused: {error}", file=sys.stderr)
        if arguments.command != "diff":
            print("characteristics: nothing was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
