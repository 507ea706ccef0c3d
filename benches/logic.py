#!/usr/bin/env python3
# Numira logic bench
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import budget  # noqa: E402
from numira import search, window  # noqa: E402

CASE_TIMEOUT_S = 900

RTL = sorted(str(path) for path in (ROOT / "rtl").glob("numira_*.sv"))
CELL_MODELS = [str(ROOT / "tb" / "sky130_delay_cells.sv")]

# Each case with the plusargs that it needs. The no-band case runs the ring at 0.6 of its
# fitted speed, so the fastest band falls well short of 1200 MHz at N = 24. The window cases
# set the delay chain to the window that the routed flow measured at its slow and fast corners,
# and every other case takes the window of the bench's own corner.
CASES = [
    ("cold_n12", []),
    ("cold_n24", []),
    ("standby_relock", []),
    ("loss_of_lock", []),
    ("no_band", ["+ring_scale=0.6"]),
    ("reset_mid_search", []),
    ("registers", []),
    ("n_change_running", []),
    ("n_change_standby", []),
    ("standby_mid_search", []),
    ("n_change_restart", []),
    ("feedback_late", ["+pfd_offset_ps=-100"]),
    ("feedback_early", ["+pfd_offset_ps=100"]),
    ("feedback_alternate", ["+fb_alternate_ps=5"]),
    ("window_slow", ["+window_ns={slow}"]),
    ("window_fast", ["+window_ns={fast}"]),
    ("search_next_band", None),
    ("reach_high_inside", None),
    ("reach_high_outside", None),
    ("reach_low_inside", None),
    ("reach_low_outside", None),
]
NEXT_BAND_N = 20
NEXT_BAND_MARGIN = 0.01

# Ends of the cal_fail window, as N, kept band and exact count at vmid
# A count reads as either whole number next to it, so each count lies half a count from an end
# and both readings fall on one side. The counts are set here rather than read from the RTL,
# so that a moved end fails a case.
REACH_CASES = {
    "reach_high_inside": (12, 15, 70.5),
    "reach_high_outside": (12, 15, 72.5),
    "reach_low_inside": (24, 0, 58.5),
    "reach_low_outside": (24, 0, 56.5),
}


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, timeout=None):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{Path(command[0]).name} timed out, see {log}")
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return text


def fit_model(work):
    params = work / "numira_params.txt"
    print("fitting the model to block simulations", flush=True)
    run([sys.executable, "model/fit.py", "--out", str(work)], work / "fit.log")
    if not params.is_file() or not params.read_text().strip():
        raise BenchError(f"the fit wrote no parameters in {params}")
    return params


def compile_bench(work, top, sources, name):
    image = work / f"{name}.vvp"
    print(f"compiling {top}", flush=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources, work / f"{name}_build.log")
    return image


def run_reset_test(work):
    image = compile_bench(work, "numira_reset_tb", RTL + CELL_MODELS + ["tb/numira_reset_tb.sv"],
                          "reset_tb")
    print("running the reset test", flush=True)
    text = run(["vvp", "-n", str(image)], work / "reset_tb.log", CASE_TIMEOUT_S)
    found = re.search(r"^reset_unknown_bits = (\d+)$", text, re.M)
    if not found:
        raise BenchError("the reset test printed no count of unknown bits")
    return int(found.group(1))


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"unreadable parameter line '{line}' in {path}")
        params[fields[0]] = float(fields[1])
    return params


def next_band_plusargs(params):
    """Scale the ring so that one band's vmid frequency lies 1 % below the N = 20 target.

    The band above it is then about one band step fast, so the successive approximation ends
    there and only the comparison of c with c + 1 finds the right band.
    """
    try:
        levels = int(params["ring_levels"])
        vmid = params["vmid"]
        level = min(range(levels), key=lambda index: abs(params[f"ring_vctrl_{index}"] - vmid))
        speeds = [params[f"ring_freq_{code}_{level}"] for code in range(16)]
    except KeyError as missing:
        raise BenchError(f"the fit gave no parameter {missing}")
    target = NEXT_BAND_N * 50e6
    below = [code for code in range(1, 16) if speeds[code] <= target]
    if not below:
        raise BenchError("no band below the N = 20 target at vmid")
    code = below[0]
    scale = target * (1 - NEXT_BAND_MARGIN) / speeds[code]
    print(f"  search_next_band: band {code} runs {speeds[code] / 1e6:.1f} MHz at vmid, "
          f"scaled by {scale:.4f}", flush=True)
    return [f"+ring_scale={scale:.6f}", f"+expect_band={code}"]


def reach_plusargs(params, name):
    """Scale the ring so that the search keeps one band on an exact count at vmid."""
    n, band, exact = REACH_CASES[name]
    try:
        scale = exact / loop.count(params, band, n)
        outcomes = search.outcomes(lambda code: loop.count(params, code, n, scale))
    except (KeyError, budget.BudgetError) as error:
        raise BenchError(f"the fit gave no tuning curves for {name} ({error})")
    readings = {(band, read) for read in search.whole_counts(exact)}
    if outcomes != readings:
        raise BenchError(f"at N = {n} with the ring scaled by {scale:.4f} the search can end on "
                         f"{sorted(outcomes)}, not only band {band}")
    print(f"  {name}: band {band} counts {exact / scale:.3f} at vmid for N = {n}, scaled by "
          f"{scale:.4f} to {exact}", flush=True)
    return [f"+ring_scale={scale:.6f}", f"+n={n}", f"+expect_band={band}",
            f"+count_low={math.floor(exact)}", f"+count_high={math.ceil(exact)}"]


def computed_plusargs(name, params):
    if name in REACH_CASES:
        return reach_plusargs(params, name)
    return next_band_plusargs(params)


def lock_windows():
    """Measured windows for the window cases and for the bench's own corner."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise BenchError("SIGNOFF_PROCESS is not set")
    try:
        windows = window.read()
        own, corner = window.for_process(process)
    except window.WindowError as error:
        raise BenchError(str(error))
    slow = max(windows["slow"].values())
    fast = min(windows["fast"].values())
    print(f"lock window {own:.4f} ns ({corner}), {slow:.4f} ns slow and {fast:.4f} ns fast, "
          f"from {window.WINDOW_FILE}", flush=True)
    return own, {"slow": f"{slow:.4f}", "fast": f"{fast:.4f}"}


def run_case(image, params, work, name, plusargs):
    """Return the failures of one case, or None when it did not run to its end."""
    log = work / f"case_{name}.log"
    command = ["vvp", "-n", str(image), f"+case={name}", f"+numira_params={params}"] + plusargs
    try:
        text = run(command, log, CASE_TIMEOUT_S)
    except BenchError as error:
        print(f"  {name}: did not run ({error})", flush=True)
        return None
    summary = re.search(rf"^case {name} checks = (\d+) failures = (\d+)$", text, re.M)
    if not summary:
        print(f"  {name}: no summary line, see {log}", flush=True)
        return None
    checks, failed = int(summary.group(1)), int(summary.group(2))
    assertions = len(re.findall(r"ASSERTION FAILED", text))
    for line in text.splitlines():
        if "ASSERTION FAILED" in line or line.startswith("  ") and not line.startswith("  pass:"):
            print(f"  {name}: {line.strip()}", flush=True)
    verdict = "pass" if failed + assertions == 0 else "FAIL"
    print(f"  {name}: {verdict}, {checks} checks, {failed} failed, {assertions} assertions",
          flush=True)
    return failed + assertions


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work.mkdir(parents=True, exist_ok=True)

    try:
        own_window, corner_windows = lock_windows()
        params = fit_model(work)
        fit_cpu = cpu_seconds()
        print(f"fit took {fit_cpu:.1f} s of CPU", flush=True)
        unknown = run_reset_test(work)
        model_sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
        image = compile_bench(work, "numira_logic_tb",
                              RTL + CELL_MODELS + model_sources + ["tb/numira_logic_tb.sv"],
                              "logic_tb")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Run every case, counting a case that does not finish as a failure
    failures = 0
    completed = 0
    broken = []
    for name, plusargs in CASES:
        print(f"case {name}", flush=True)
        try:
            if plusargs is None:
                plusargs = computed_plusargs(name, read_params(params))
        except BenchError as error:
            print(f"  {name}: did not run ({error})", flush=True)
            failures += 1
            broken.append(name)
            continue
        plusargs = [argument.format(**corner_windows) for argument in plusargs]
        if not any(argument.startswith("+window_ns=") for argument in plusargs):
            plusargs.append(f"+window_ns={own_window:.4f}")
        print(f"  {name}: {' '.join(plusargs)}", flush=True)
        result = run_case(image, params, work, name, plusargs)
        if result is None:
            failures += 1
            broken.append(name)
        else:
            failures += result
            completed += 1

    print(f"bench took {cpu_seconds() - fit_cpu:.1f} s of CPU after the fit", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {completed}")
    print(f"reset_unknown_bits = {unknown}")
    if broken:
        print(f"error: cases that did not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
