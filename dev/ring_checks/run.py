#!/usr/bin/env python3
# Ring bias checks, every run
import argparse
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "dev/ring_checks/ring_checks.toml"
ALL = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
RUNS = [
    ("vctrl_gain", ALL),
    ("supply_pushing", ALL),
    ("bypass_step", ALL),
    ("cold_start", ["ss_125C_1v71", "ff_n40C_1v89"]),
    ("locked_step", ALL),
]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|-?inf)$")


def figures_of(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_one(bench, corner, out):
    """One bench at one corner through signoff sim, returning its figures and CPU time."""
    folder = out / f"{bench}-{corner}"
    log = out / f"{bench}-{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    print(f"start {bench} at {corner}: {' '.join(command)}", flush=True)
    wall = clock.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    wall = clock.monotonic() - wall
    bench_log = folder / "spec" / bench / corner / "command.log"
    found = figures_of(bench_log) if bench_log.is_file() else {}
    failed = process.returncode != 0 or not found
    verdict = "failed" if failed else "done"
    print(f"{verdict} {bench} at {corner}: {cpu:.0f} s of CPU, {wall:.0f} s of wall time, see {log}", flush=True)
    return bench, corner, found, cpu, failed


def main():
    parser = argparse.ArgumentParser(description="Run the ring bias checks through signoff sim")
    parser.add_argument("--only", help="benches to run, with commas between them")
    parser.add_argument("--corner", help="corners to run, with commas between them")
    parser.add_argument("-j", type=int, default=1, help="runs side by side (one core each)")
    parser.add_argument("--out", default="build/ring_checks")
    args = parser.parse_args()

    only = set(args.only.split(",")) if args.only else None
    corners = set(args.corner.split(",")) if args.corner else None
    known = {bench for bench, _ in RUNS}
    if only and only - known:
        print(f"unknown benches: {', '.join(sorted(only - known))}", file=sys.stderr)
        return 2
    jobs = [(bench, corner) for bench, listed in RUNS for corner in listed
            if (not only or bench in only) and (not corners or corner in corners)]
    if not jobs:
        print("no run matches", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits"], capture_output=True, text=True).stdout.strip()
    print(f"ring checks on commit {commit}{' with changed circuits' if dirty else ''}, {len(jobs)} runs", flush=True)

    # Run the jobs, at most j side by side
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        results = list(pool.map(lambda job: run_one(*job, out), jobs))

    # Print every figure under its bench and corner
    failures = 0
    for bench, corner, found, cpu, failed in results:
        for name, value in found.items():
            print(f"{bench}.{corner}.{name} = {value:.6g}")
        print(f"{bench}.{corner}.run_cpu_s = {cpu:.0f}")
        failures += failed
    if failures:
        print(f"{failures} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
