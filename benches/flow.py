#!/usr/bin/env python3
# Numira logic flow bench
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from numira import window  # noqa: E402

WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "sky130hd" / "numira_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "numira_ctrl" / "base"
CORNERS = ("slow", "fast", "typical")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
WINDOW_TOLERANCE_PS = 3.0


class BenchError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a timing log, each name exactly once."""
    if not path.is_file():
        raise BenchError(f"no timing log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            if " = " in line and re.match(r"^\w+ = ", line.strip()):
                raise BenchError(f"unreadable figure line '{line.strip()}' in {path}")
            continue
        name, value = found.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice in {path}")
        figures[name] = float(value)
    return figures


def need(figures, name, corner):
    if name not in figures:
        raise BenchError(f"the {corner} timing printed no {name}")
    return figures[name]


def route_violations():
    """Violations in the detailed router's report, checked against its last count."""
    report = REPORTS / "5_route_drc.rpt"
    log = LOGS / "5_2_route.log"
    if not report.is_file():
        raise BenchError(f"the detailed router wrote no report {report}")
    if not log.is_file():
        raise BenchError(f"no detailed routing log {log}")
    listed = sum(1 for line in report.read_text(errors="replace").splitlines()
                 if line.startswith("violation type"))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise BenchError(f"the detailed router printed no violation count in {log}")
    if int(counts[-1]) != listed:
        raise BenchError(f"the router's last count ({counts[-1]}) differs from the {listed} "
                         f"violations in {report}")
    return listed


def flow_time():
    path = WORK / "flow_time.txt"
    try:
        wall, user, system = (float(field) for field in path.read_text().split())
    except (OSError, ValueError):
        raise BenchError(f"no readable flow time in {path}")
    return wall, user + system


def compare_windows(fresh_path):
    """Largest change of the fresh window against the committed one, in ps."""
    try:
        fresh = window.read(fresh_path)
        committed = window.read(window.WINDOW_FILE)
    except window.WindowError as error:
        raise BenchError(str(error))
    if set(fresh) != set(committed):
        raise BenchError(f"{window.WINDOW_FILE} lists corners {sorted(committed)}, the flow "
                         f"{sorted(fresh)}")
    change = 0.0
    for corner, values in fresh.items():
        for side, value in values.items():
            before = committed[corner][side]
            print(f"window {corner} {side}: {value:.4f} ns, committed {before:.4f} ns", flush=True)
            change = max(change, abs(value - before) * 1e3)
    return change


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", WORK))
    work.mkdir(parents=True, exist_ok=True)
    fresh_window = work / "lock_window.txt"

    try:
        print("running flow/run.sh", flush=True)
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(fresh_window)], cwd=ROOT)
        if result.returncode != 0:
            raise BenchError(f"flow/run.sh failed (exit {result.returncode})")

        timing = {corner: read_figures(WORK / "timing" / f"{corner}.log") for corner in CORNERS}
        for corner in CORNERS:
            for name in ("setup_slack_ns", "hold_slack_ns", "cells", "area_um2", "derate_pct",
                         "window_up_long_ns", "window_up_short_ns", "window_dn_long_ns",
                         "window_dn_short_ns"):
                need(timing[corner], name, corner)
        if len({(timing[corner]["cells"], timing[corner]["area_um2"]) for corner in CORNERS}) != 1:
            raise BenchError("the corners' sessions read different cell counts or areas")

        violations = route_violations()
        wall, cpu = flow_time()
        change = compare_windows(fresh_window)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    slow, fast = timing["slow"], timing["fast"]
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"derate_pct = {min(timing[corner]['derate_pct'] for corner in CORNERS):.2f}")
    print(f"route_violations = {violations}")
    print(f"cells = {int(slow['cells'])}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    print(f"window_up_slow_ns = {slow['window_up_long_ns']:.4f}")
    print(f"window_dn_slow_ns = {slow['window_dn_long_ns']:.4f}")
    print(f"window_up_fast_ns = {fast['window_up_short_ns']:.4f}")
    print(f"window_dn_fast_ns = {fast['window_dn_short_ns']:.4f}")
    print(f"window_slow_ns = {max(slow['window_up_long_ns'], slow['window_dn_long_ns']):.4f}")
    print(f"window_fast_ns = {min(fast['window_up_short_ns'], fast['window_dn_short_ns']):.4f}")
    print(f"window_change_ps = {change:.1f}")

    if change > WINDOW_TOLERANCE_PS:
        print(f"error: the routed window moved {change:.1f} ps from {window.WINDOW_FILE}, more than "
              f"{WINDOW_TOLERANCE_PS:.0f} ps; run make flow and commit the file", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
