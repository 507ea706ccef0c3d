#!/usr/bin/env python3
# Numira loop and model benches
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import budget, fit  # noqa: E402
from numira import batch, cores, measure, window  # noqa: E402
from numira.shared_ngspice import SharedNgspice, SharedNgspiceError  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_VALUES = range(12, 25, 2)
VCTRL_LOW, VCTRL_HIGH = 0.80, 1.25

# Transistor loop
M = 12
N = 2 * M
F_TARGET = N * F_REF
STEP_MAX = 1 / F_TARGET / 50
STEP_STOPPED = T_REF / 4
CEILING_LEAD = T_REF
RUN_TAIL = 1e-9
LOCK_CYCLES = 16
AFTER_STEP = 1.2e-6
SETTLE_MIN = 300e-9
RING_LEAD = 300e-9
EDGE_MIDDLE = 50e-12
REPLICA_LIMIT = 20e-3
PRESET_HOLD = 1e-3

# Model runs
STANDBY_US = 20.0
DRIFT_START_US = 30.0
DRIFT_US = 20.0
SEARCH_MARGIN = 0.005
STEP_MATCH_PS = 1.0
STEP_MATCH_RUNS = 10
MODEL_SOURCES = ["model/numira_analog.sv", "model/numira_pfd_model.sv", "model/numira_pump_model.sv",
                 "model/numira_filter_model.sv", "model/numira_ring_model.sv",
                 "model/numira_divider_model.sv", "model/numira_pll_model.sv"]


class BenchError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return text


def fitted(env):
    """Fit the block models at the bench's corner."""
    start = child_cpu()
    params = fit.fit(env, env["dir"] / "fit")
    print(fit.describe(params), flush=True)
    print(f"fit: {child_cpu() - start:.0f} s of CPU", flush=True)
    return params


# Band choice as the search makes it

def count(params, band, n, scale=1.0):
    """Exact feedback count over 64 reference cycles with vctrl at vmid."""
    vctrl, freq = budget.tuning_curve(params, band)
    return 64 * scale * float(np.interp(params["vmid"], vctrl, freq)) / (n * F_REF)


def needed_vctrl(params, band, target):
    """vctrl at which band runs at target on its piecewise-linear curve, extended at the ends."""
    vctrl, freq = budget.tuning_curve(params, band)
    if target <= freq[0]:
        return vctrl[0] - (freq[0] - target) * (vctrl[1] - vctrl[0]) / (freq[1] - freq[0])
    if target >= freq[-1]:
        return vctrl[-1] + (target - freq[-1]) * (vctrl[-1] - vctrl[-2]) / (freq[-1] - freq[-2])
    return float(np.interp(target, freq, vctrl))


# Model runs in Icarus

def compile_model(env, top):
    if top == "numira_step_tb":
        sources = MODEL_SOURCES[:-1] + ["benches/numira_step_tb.sv"]
    else:
        rtl = sorted(str(path) for path in (ROOT / "rtl").glob("numira_*.sv"))
        if not rtl:
            raise BenchError("no control logic in rtl/")
        sources = rtl + ["tb/sky130_delay_cells.sv"] + MODEL_SOURCES + ["benches/numira_model_tb.sv"]
    image = env["dir"] / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), "-s", top] + sources, env["dir"] / f"{top}_build.log")
    return image


def run_model(env, image, name, plusargs):
    """Run one case and return its printed figures, assertion count and failures."""
    log = env["dir"] / f"model_{name}.log"
    text = run_tool(["vvp", "-n", str(image), f"+numira_params={env['params_file']}",
                     f"+window_ns={env['window_ns']:.4f}"] + plusargs, log)
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+) = (-?[0-9.eE+-]+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    failures = [line.strip() for line in text.splitlines()
                if "ASSERTION FAILED" in line or line.strip().startswith("FAIL")]
    if "case_end" not in figures:
        raise BenchError(f"model case {name} did not finish, see {log}")
    return figures, failures


def report(name, figures, failures):
    shown = ", ".join(f"{key} {value:g}" for key, value in figures.items() if key != "case_end")
    verdict = "pass" if not failures else f"{len(failures)} failures"
    print(f"model {name}: {shown}: {verdict}", flush=True)
    for line in failures:
        print(f"  {line}", flush=True)


def drift_extreme(env):
    """The opposite extreme of temperature and supply from the corner's own."""
    temp = -40.0 if env["temp"] > 40 else 125.0
    vdd = 1.71 if env["vdd"] >= 1.8 else 1.89
    return temp, vdd


def drifted_params(env, params):
    """Tuning curves at the opposite extreme, scaled from four bands measured at vmid there."""
    temp, vdd = drift_extreme(env)
    bands = (0, 4, 12, 14)
    ratios = fit.ring_drift(env, params, bands, temp, vdd, env["dir"] / "drift")
    scale = np.interp(range(fit.BAND_COUNT), bands, ratios)
    drifted = dict(params)
    for band in range(fit.BAND_COUNT):
        for level in range(len(fit.RING_LEVELS)):
            drifted[f"ring_freq_{band}_{level}"] = params[f"ring_freq_{band}_{level}"] * scale[band]
    path = env["dir"] / "numira_params_drift.txt"
    fit.write_params(path, drifted)
    print(f"drift to {temp:.0f} C and {vdd:.2f} V: ring speed x{min(ratios):.4f} to x{max(ratios):.4f} "
          f"over bands {bands}", flush=True)
    return drifted, path


def search_cases(env, image, params, cold_results):
    """Band search cases at this corner, returning the number that failed."""
    failed = 0

    # Target just below a band's mid-range frequency at N = 20
    n = 20
    target = n * F_REF
    band = min(range(fit.BAND_COUNT), key=lambda code: abs(count(params, code, n) - 64))
    mid = count(params, band, n) * n * F_REF / 64
    scale = target * (1 + SEARCH_MARGIN) / mid
    figures, failures = run_model(env, image, "search_mid", [
        "+case=cold", f"+n={n}", f"+ring_scale={scale:.6f}"])
    report(f"search at N = {n}, band {band} scaled x{scale:.4f} to sit {SEARCH_MARGIN * 100:.1f} % above "
           f"the target at vmid", figures, failures)
    failed += bool(failures)

    # Search at the corner, then drift to the opposite extreme
    # The cold runs already searched at the corner, so the N whose kept band is left with the
    # least reach after the drift is the one run.
    drifted, drift_file = drifted_params(env, params)
    margins = []
    for n, (figures, failures) in cold_results.items():
        if "band" in figures:
            code = int(figures["band"])
            need = needed_vctrl(drifted, code, n * F_REF)
            margins.append((min(need - VCTRL_LOW, VCTRL_HIGH - need), n, code, need))
    if not margins:
        raise BenchError("no cold run locked, so no band to hold through the drift")
    margin, n, code, need = min(margins)
    print(f"drift case: N = {n} kept band {code}, which needs {need:.4f} V after the drift "
          f"({margin * 1e3:+.0f} mV inside the control range)", flush=True)
    figures, failures = run_model(env, image, "search_drift", [
        "+case=drift", f"+n={n}", f"+numira_drift={drift_file}", f"+drift_start_us={DRIFT_START_US}",
        f"+drift_us={DRIFT_US}"])
    report(f"search at N = {n} held through the drift", figures, failures)
    failed += bool(failures)

    # Cold start from 0 V at N = 14 is the cold-lock run at that N
    cold_failures = cold_results[14][1] or "cold_lock_us" not in cold_results[14][0]
    print(f"model cold start from 0 V at N = 14: {'pass' if not cold_failures else 'fail'}", flush=True)
    failed += bool(cold_failures)
    return failed


def jitter(env, params, rows):
    """Jitter estimate from the noise budget, or None when it cannot run."""
    try:
        from model import noise
    except ImportError as error:
        print(f"jitter: the noise budget cannot run ({error})", file=sys.stderr, flush=True)
        return None
    loop = dict(noise.ring_point(rows))
    loop["reset_width_s"] = params["pfd_reset"]
    try:
        result = noise.jitter_estimate(env, loop, env["dir"] / "noise", sweep=rows)
    except (noise.NoiseError, measure.MeasurementError) as error:
        print(f"jitter: the noise budget failed ({error})", file=sys.stderr, flush=True)
        return None
    return result["jitter_ps"]


def lock_window(env):
    """The lock window that the routed flow measured at this corner."""
    try:
        env["window_ns"], corner = window.for_process(os.environ.get("SIGNOFF_PROCESS", ""))
    except window.WindowError as error:
        raise BenchError(str(error))
    print(f"lock window {env['window_ns']:.4f} ns, the {corner} corner of {window.WINDOW_FILE}",
          flush=True)


def model_mode(env):
    lock_window(env)
    params = fitted(env)
    env["params_file"] = env["dir"] / "fit" / "numira_params.txt"

    # Loop dynamics
    rows = budget.sweep(params)
    print(" N band  vlock V   Kvco MHz/V  Icp uA   bw MHz  PM deg", flush=True)
    for row in rows:
        print(f"{row['n']:2d} {row['band']:4d}  {row['vlock']:7.4f}  {row['kvco_hz_per_v'] / 1e6:10.1f}"
              f"  {row['icp_a'] * 1e6:6.2f}  {row['bw_hz'] / 1e6:7.3f}  {row['pm_deg']:6.1f}", flush=True)
    figures = {name: value for name, value in budget.summary(rows).items()}

    # Cold lock at every N, then relock
    start = child_cpu()
    image = compile_model(env, "numira_model_tb")
    cases = [(f"cold_{n}", ["+case=cold", f"+n={n}"]) for n in N_VALUES]
    cases += [(f"relock_{n}", ["+case=relock", f"+n={n}", f"+standby_us={STANDBY_US}"])
              for n in (min(N_VALUES), max(N_VALUES))]
    results = cores.run_on_idle_cores(lambda case: run_model(env, image, *case), cases)
    outcomes = dict(zip((name for name, _ in cases), results))

    cold = {}
    for n in N_VALUES:
        found, failures = outcomes[f"cold_{n}"]
        report(f"cold start at N = {n}", found, failures)
        cold[n] = (found, failures)
    broken = [n for n, (found, failures) in cold.items() if "cold_lock_us" not in found or failures]
    if not broken:
        figures["cold_lock_us"] = max(found["cold_lock_us"] for found, _ in cold.values())
    relock = []
    for n in (min(N_VALUES), max(N_VALUES)):
        found, failures = outcomes[f"relock_{n}"]
        report(f"standby and relock at N = {n}", found, failures)
        relock.append(found.get("relock_us") if not failures else None)
    if None not in relock:
        figures["relock_us"] = max(relock)

    figures["search_failures"] = search_cases(env, image, params, cold)
    print(f"model runs: {child_cpu() - start:.0f} s of CPU", flush=True)

    # Jitter estimate
    start = child_cpu()
    value = jitter(env, params, rows)
    if value is not None:
        figures["jitter_ps"] = value
        print(f"jitter: {child_cpu() - start:.0f} s of CPU, an estimate", flush=True)

    for name, figure in figures.items():
        print(f"{name} = {figure:.3f}" if isinstance(figure, float) else f"{name} = {figure}")
    missing = [name for name in ("cold_lock_us", "relock_us", "jitter_ps") if name not in figures]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")


# Transistor loop

def loop_supplies(env, first):
    """The cells, the supplies and the reference through its driver, first edge at first."""
    vdd = env["vdd"]
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuits' / 'numira_pll.spice'}",
        fit.REF_DRIVER,
        f"vsupply vdd 0 {vdd}",
        f"vdriver vdriver 0 {vdd}",
        f"vrefsrc refsrc 0 PULSE(0 {vdd} {first:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})",
        "xrefdrv vdriver 0 refsrc ref numira_refdriver",
    ]


def loop_instance():
    """The loop top with the lock detector's and the spine's loads."""
    return [
        "xpll vdd 0 enable cp_enable preset run rstb band0 band1 band2 band3 m0 m1 m2 m3 ref fb vctrl clkout "
        "up_sense dn_sense numira_pll",
        "* three lock detector pins (6 fF) and 100 um of route (10 fF) on each sense line",
        "cwup_sense up_sense 0 16f",
        "cwdn_sense dn_sense 0 16f",
        "* 1 pF of cluster spine",
        "cspine clkout 0 1p",
    ]


LOOP_VECTORS = ["v(ref)", "v(fb)", "v(clkout)", "v(vctrl)", "i(vsupply)", "v(xpll.xcp.replica)"]


def loop_deck(env, code, vlock, timing):
    vdd = env["vdd"]
    first, release, enable, stop = timing
    run_at = ring_start(timing)
    params = env["params"]
    guide = " ".join(f"v(xpll.{line})={params[f'bias_{line}']:.5f}" for line in fit.BIAS_LINES)
    return "\n".join([
        "* Numira loop on transistors",
        *loop_supplies(env, first),
        f"venable enable 0 {vdd}",
        f"vrun run 0 PWL(0 0 {run_at:.6e} 0 {run_at + 100e-12:.6e} {vdd})",
        f"vrstb rstb 0 PWL(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})",
        f"vcpen cp_enable 0 PWL(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})",
        "vpreset preset 0 0",
        *[f"vb{bit} band{bit} 0 {level}" for bit, level in enumerate(fit.bit_levels(code, vdd))],
        *[f"vm{bit} m{bit} 0 {level}" for bit, level in enumerate(fit.bit_levels(M, vdd))],
        *loop_instance(),
        f".ic v(vctrl)={vlock:.5f} v(xpll.xfilter.nzero)={vlock:.5f}",
        "* Guide the operating point to the fitted bias lines. Without it gmin and source stepping",
        "* failed at ff, and the transient op that ngspice falls back on dropped the .ic on vctrl.",
        f".nodeset {guide} v(xpll.vmid)={params['vmid']:.5f}",
        ".option method=trap",
        "* coarse step ceiling, which the run lowers outside the stopped ring's wait",
        f".tran 20p {stop + RUN_TAIL:.6e} 0 {STEP_STOPPED:.4g}",
        ".save " + " ".join(LOOP_VECTORS),
        ".end",
        "",
    ])


def startup_commands():
    """Lines of signoff's ngspice start-up file, which the batch program reads and the library does not."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"SPICE_USERINIT_DIR names {folder}, which holds no .spiceinit")
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def run_loop(deck, log, data_file, vectors, coarse, stop):
    """Run the loop deck in ngspice's library, with the fine step ceiling outside the span coarse."""
    # Round the ceiling as the .tran line did, so the fine steps fall where they did there
    ceiling = float(f"{STEP_MAX:.4g}")
    try:
        spice = SharedNgspice(log, step_limit=lambda time: None if coarse[0] <= time < coarse[1] else ceiling)
    except SharedNgspiceError as error:
        raise BenchError(str(error)) from None
    try:
        for line in startup_commands():
            spice.command(line)
        spice.command("set num_threads=1")
        spice.command(f"source {deck}")

        # Land on the ceiling's changes and stop exactly at the end
        # With a step hook ngspice 45 cannot take the last step to the .tran stop, so the deck
        # runs RUN_TAIL longer and the run ends on a stop condition, which sets a breakpoint.
        for time in coarse:
            spice.breakpoint(time)
        spice.command("delete all")
        spice.command(f"stop when time >= {stop:.6e}")
        spice.command("run")
        spice.command("delete all")
        spice.check()

        spice.command("set wr_singlescale")
        spice.command("set wr_vecnames")
        spice.command("set numdgt=15")
        spice.command(f"wrdata {data_file} {' '.join(vectors)}")
        spice.check()
    except SharedNgspiceError as error:
        raise BenchError(f"the loop run failed: {error}, see {log}") from None
    finally:
        spice.close()


def mid_band(params):
    """Band whose lock point at N = 24 lies nearest vmid, and that lock point's vctrl."""
    choices = []
    for code in range(fit.BAND_COUNT):
        point = budget.lock_point(params, code, F_TARGET)
        if point is not None:
            choices.append((abs(point[0] - params["vmid"]), code, point[0]))
    if not choices:
        raise BenchError(f"no band reaches {F_TARGET / 1e6:.0f} MHz within {VCTRL_LOW} to {VCTRL_HIGH} V")
    _, code, vlock = min(choices)
    return code, vlock


def loop_timing(params):
    """Reference start, divider release, pump enable and stop of the transistor run.

    The pump closes only after the bias has settled twice over and the ring has run at the
    preset vctrl for RING_LEAD, so the phase step starts from a quiet loop. The divider's
    first edge comes M divided edges after release, so a release 3 ns after a reference edge
    puts the first feedback edge 1.6 to 3.3 ns behind the next one.
    """
    settle = max(SETTLE_MIN, 2 * params["bias_settle"])
    cycles = math.ceil(settle / T_REF)
    first = T_REF
    release = first + (cycles - 1) * T_REF + 3e-9
    enable = first + (cycles - 1) * T_REF + T_REF / 2
    return first, release, enable, enable + AFTER_STEP


def ring_start(timing):
    """Start of the ring, RING_LEAD before the pump closes.

    The stopped ring is parked while its filters are bypassed, so it recovers within about
    50 ns of a start, and the running ring takes most of the run's CPU.
    """
    return timing[2] - RING_LEAD


def judged_record(ref_edges, timing, stop):
    """Record whose first judged edge is the first reference edge after the pump closes.

    A record that starts at the closing skips a reference edge less than half a period after
    it. The model's moved edges can fall there, and its errors would then start one pulse
    ahead of the transistors'.
    """
    closed = timing[2] + EDGE_MIDDLE
    after = ref_edges[ref_edges > closed]
    if after.size == 0:
        raise BenchError(f"no reference edge after the pump closes at {closed * 1e9:.2f} ns")
    return after[0] - T_REF / 2 - 1e-12, stop


def step_plusargs(code, vctrl, timing, ref_edge, run_at):
    first, release, enable, stop = timing
    return ["+case=step", f"+band={code}", f"+m={M}", f"+vctrl_start={vctrl:.6f}",
            f"+ref_first_ns={ref_edge * 1e9:.6f}", f"+run_ns={run_at * 1e9:.6f}",
            f"+release_ns={(release + EDGE_MIDDLE) * 1e9:.6f}", f"+enable_ns={(enable + EDGE_MIDDLE) * 1e9:.6f}",
            f"+stop_ns={stop * 1e9:.6f}"]


def model_step(env, image, code, vctrl, timing, ref_edge, transistor):
    """Model phase errors from the transistor run's start, matched on the first error.

    The model's ring does not start in the transistors' phase, so its first error differs.
    Each further run moves the reference edges by the difference, and both runs are judged
    from the first reference edge after the pump closes. The first pulse speeds the ring up
    while it lasts, so the error follows the move to 75 to 97 % and several runs are needed.
    """
    for attempt in range(STEP_MATCH_RUNS):
        log = env["dir"] / f"step_{attempt}.log"
        text = run_tool(["vvp", "-n", str(image), f"+numira_params={env['params_file']}"]
                        + step_plusargs(code, vctrl, timing, ref_edge, ring_start(timing)), log)
        refs = np.array([float(line.split()[1]) * 1e-9 for line in text.splitlines() if line.startswith("ref ")])
        fbs = np.array([float(line.split()[1]) * 1e-9 for line in text.splitlines() if line.startswith("fb ")])
        record = judged_record(refs, timing, timing[3])
        times, errors = measure.phase_errors(refs, fbs, T_REF, record=record)
        if times.size == 0:
            raise BenchError(f"the model step run gave no phase errors, see {log}")
        miss = errors[0] - transistor[0]
        print(f"model step {attempt}: first error {errors[0] * 1e12:.0f} ps against "
              f"{transistor[0] * 1e12:.0f} ps", flush=True)
        if abs(miss) < STEP_MATCH_PS * 1e-12:
            return errors
        # Keep the first edge at a positive time, on the same grid
        ref_edge = (ref_edge + miss) % T_REF
    raise BenchError("the model's first phase error could not be matched to the transistors'")


def loop_mode(env):
    vdd = env["vdd"]
    params = fitted(env)
    env["params"] = params
    env["params_file"] = env["dir"] / "fit" / "numira_params.txt"

    code, vlock = mid_band(params)
    timing = loop_timing(params)
    print(f"loop: N = {N}, band {code}, preset vctrl {vlock:.4f} V, ring starts at "
          f"{ring_start(timing) * 1e9:.0f} ns, pump closes at {timing[2] * 1e9:.0f} ns", flush=True)

    # Transistor run
    # Lift the fine ceiling from the first reference edge until shortly before the ring starts
    # The ring is stopped and the logic static over that span, which is three quarters of the run
    # at ss. Note that the divide-by-2 starts from its balanced operating point and falls either
    # way on rounding noise within 2 ns, so the first steps must match the fine run's to keep
    # its state, and with it the phase step.
    coarse = (timing[0], ring_start(timing) - CEILING_LEAD)
    print(f"running the transistor loop to {timing[3] * 1e6:.2f} us, step ceiling {STEP_MAX * 1e12:.2f} ps "
          f"except from {coarse[0] * 1e9:.0f} to {coarse[1] * 1e9:.0f} ns", flush=True)
    deck = env["dir"] / "loop.sp"
    deck.write_text(loop_deck(env, code, vlock, timing))
    start = own_cpu()
    run_loop(deck, env["dir"] / "loop.log", env["dir"] / "loop.dat", LOOP_VECTORS, coarse, timing[3])
    time, data = measure.read_wrdata(env["dir"] / "loop.dat", LOOP_VECTORS)
    waited = int(np.sum((time > coarse[0]) & (time < coarse[1])))
    print(f"loop run: {own_cpu() - start:.0f} s of CPU, {len(time)} time points, {waited} of them "
          "under the coarse ceiling", flush=True)
    if time[-1] < timing[3] - STEP_MAX:
        raise BenchError(f"the loop run ended at {time[-1] * 1e9:.1f} ns, before {timing[3] * 1e9:.1f} ns")

    # Check that the run started from the preset vctrl
    start_offset = float(data["v(vctrl)"][0]) - vlock
    if abs(start_offset) > PRESET_HOLD:
        raise BenchError(f"the run started with vctrl {start_offset * 1e3:+.1f} mV from the preset "
                         f"{vlock:.4f} V, so its operating point lost the .ic, see {env['dir'] / 'loop.log'}")

    # Check that the pump's replica loop holds its balance before the loop closes
    # The run starts from the operating point, which can also be an unstable balance.
    before = timing[2] - 1e-9
    offset = float(np.interp(before, time, data["v(xpll.xcp.replica)"]) - np.interp(before, time, data["v(vctrl)"]))
    print(f"replica {offset * 1e3:+.1f} mV from vctrl before the loop closes", flush=True)
    if abs(offset) > REPLICA_LIMIT:
        raise BenchError(f"the pump's replica node is {offset * 1e3:+.1f} mV from vctrl before the loop closes")

    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2, rising=True)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2, rising=True)
    out_edges = measure.crossings(time, data["v(clkout)"], vdd / 2, rising=True)
    record = judged_record(ref_edges, timing, time[-1])
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges, T_REF, record=record)
    with open(env["dir"] / "phase_error.csv", "w") as table:
        table.write("time_s,phase_error_s\n")
        for when, error in zip(ref_times, errors):
            table.write(f"{when:.6e},{error:.6e}\n")
    print(f"initial phase error {errors[0] * 1e12:.0f} ps at {ref_times[0] * 1e9:.1f} ns", flush=True)
    if abs(errors[0]) < 1e-9:
        raise BenchError(f"initial phase error {errors[0] * 1e12:.0f} ps is under 1 ns")
    vctrl_step = float(np.interp(timing[2], time, data["v(vctrl)"]))

    lock = measure.lock_error(ref_edges, fb_edges, T_REF, cycles=LOCK_CYCLES, record=record)
    window_start = ref_times[-LOCK_CYCLES - 1]
    window_stop = ref_times[-1]
    spur = measure.reference_spur_dbc(out_edges, F_REF, window_start, window_stop)
    power = measure.average_power_mw(time, data["i(vsupply)"], vdd, window_start, window_stop, sign=-1)
    settled = [v for t, v in zip(time, data["v(vctrl)"]) if window_start <= t <= window_stop]
    print(f"vctrl {vctrl_step:.4f} V at the step, {min(settled):.4f} to {max(settled):.4f} V over the last "
          f"{LOCK_CYCLES} cycles", flush=True)

    # Model from the same start
    image = compile_model(env, "numira_step_tb")
    model_errors = model_step(env, image, code, vctrl_step, timing, ref_edges[0] % T_REF, errors)
    count = min(len(errors), len(model_errors))
    if count < 0.9 * len(errors):
        raise BenchError(f"the model run judged {len(model_errors)} reference edges, the transistors {len(errors)}")
    matched = list(zip(ref_times[:count], errors[:count], model_errors[:count]))
    with open(env["dir"] / "step_compare.csv", "w") as table:
        table.write("time_s,transistor_s,model_s\n")
        for when, transistor, model in matched:
            table.write(f"{when:.6e},{transistor:.6e},{model:.6e}\n")
    worst = max(abs(transistor - model) for _, transistor, model in matched)
    mismatch = 100 * worst / abs(errors[0])

    print(f"lock_error_ps = {lock * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"step_mismatch_pct = {mismatch:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Numira model and transistor loop benches")
    parser.add_argument("mode", choices=["model", "loop"])
    args = parser.parse_args()
    try:
        env = batch.environment(BenchError)
        env["dir"].mkdir(parents=True, exist_ok=True)
        print(f"{args.mode} bench at {env['corner']}", flush=True)
        if args.mode == "model":
            model_mode(env)
        else:
            loop_mode(env)
    except (BenchError, fit.FitError, budget.BudgetError, measure.MeasurementError, OSError) as error:
        print(f"{args.mode} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
