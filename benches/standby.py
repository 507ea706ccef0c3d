#!/usr/bin/env python3
# Numira standby bench
import argparse
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import budget, fit  # noqa: E402
from numira import batch, measure  # noqa: E402
from numira import search as search_rule  # noqa: E402
from numira.shared_ngspice import SharedNgspice, SharedNgspiceError  # noqa: E402

T_REF = loop.T_REF
REF_FIRST = T_REF
RESET_RELEASE = 5.25 * T_REF
START_TIMEOUT = 1e-6
LOCK_HOLD = T_REF
AFTER_RELOCK = T_REF
LOCK_TIMEOUT = 8e-6
RELOCK_TIMEOUT = 8e-6
PIN_EDGE = 100e-12
PIN_DELAY = 50e-12
LOGIC_DELAY = 300e-12
# Run at N = 12, where the ring runs at 600 MHz
# The fine ceiling keeps the loop bench's 50 points a ring cycle, which at 600 MHz is twice the
# loop bench's step and took about 30 % less CPU than N = 24. The model bench covers relock at
# N = 12 and 24, and --n 24 runs this bench as the loop bench does.
N = 12
STEP_RUNNING = loop.STEP_MAX * loop.N / N
ACQUIRE_CEILING = 3
ACQUIRE_UNTIL = "close"
ACQUIRE_TIME = 0.6e-6
STEP_STOPPED = T_REF / 4
RUN_LEVEL = 0.1
DROOP_SETTLE = 200e-9
TRTOL = 7
CSV_ROWS = 4000
PROGRESS_EVERY = 1e-6

LOGIC_TOP = "numira_standby_wrap"
LOGIC_INPUTS = ["ref", "fb", "up_sense", "dn_sense", "rst_n", "standby"]
LOGIC_OUTPUTS = ["enable", "run", "cp_enable", "preset", "rstb", "band0", "band1", "band2", "band3",
                 "m0", "m1", "m2", "m3", "lock"]
SAVED = ["vctrl", "standby", "lock", "run", "cp_enable", "preset", "rstb", "enable", "m0", "m1", "m2", "m3",
         "band0", "band1", "band2", "band3", "rst_n", "ref", "fb", "done", "xpll.xcp.replica"]

# Ring bias lines, each as it leaves the bias and behind its filter in the ring
LINES = {"pbias": ("xpll.pbias_ring", "xpll.xvco.pfilt"), "nbias": ("xpll.nbias_ring", "xpll.xvco.nfilt"),
         "vmid": ("xpll.vmid", "xpll.xvco.mfilt")}
SAVED += [node for pair in LINES.values() for node in pair]


class BenchError(Exception):
    pass


def running_step(n):
    """The loop bench's fine step, scaled to the ring frequency at N = n."""
    return loop.STEP_MAX * loop.N / n


def search_outcomes(params, n):
    """Every (band, kept count) that the logic's band search can end on with vctrl at vmid."""
    return sorted(search_rule.outcomes(lambda code: loop.count(params, code, n)))


def searched_band(params, n):
    """The band that the search keeps at N = n, and its lock point, or an error where it would fail."""
    outcomes = search_outcomes(params, n)
    for band, read in outcomes:
        print(f"band search at N = {n} on the fitted counts can keep band {band} on a count of {read}", flush=True)
    try:
        reach_low, reach_high = search_rule.reach_window()
    except search_rule.SearchError as error:
        raise BenchError(str(error)) from error
    failing = [(band, read) for band, read in outcomes if not reach_low <= read <= reach_high]
    if failing:
        band, read = failing[0]
        raise BenchError(f"the search can end on band {band} with a count of {read}, which raises cal_fail")

    # Take the band whose lock point lies nearest vmid where the counts allow two
    choices = []
    for band in sorted({band for band, _ in outcomes}):
        point = budget.lock_point(params, band, n * loop.F_REF)
        if point is None:
            raise BenchError(f"band {band} does not reach {n * loop.F_REF / 1e6:.0f} MHz within the control range")
        choices.append((abs(point[0] - params["vmid"]), band, point[0]))
    _, band, vlock = min(choices)
    return band, vlock


def preset_cycles(params):
    """Preset step in reference cycles: twice the fitted preset settle, and no shorter than the loop bench's settle."""
    return math.ceil(max(loop.SETTLE_MIN, 2 * params["preset_settle"]) / T_REF - 1e-9)


def compile_logic(env, code, preset_length, n):
    """Compile the control RTL and the bench's wrapper, with N, the band, preset step and lock window fixed at build."""
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("numira_*.sv"))
    if not rtl:
        raise BenchError("no control logic in rtl/")
    image = env["dir"] / f"{LOGIC_TOP}.vvp"
    loop.run_tool(["iverilog", "-g2012", "-o", str(image), "-s", LOGIC_TOP, f"-P{LOGIC_TOP}.BAND={code}",
                   f"-P{LOGIC_TOP}.N={n}", f"-P{LOGIC_TOP}.PRESET_CYCLES={preset_length}",
                   f"-DSKY130_WINDOW_NS={env['window_ns']:.4f}"]
                  + rtl + ["tb/sky130_delay_cells.sv", f"benches/{LOGIC_TOP}.sv"], env["dir"] / "logic_build.log")
    return image


def standby_deck(env, image, stop, vstart, solver):
    vdd = env["vdd"]
    inputs = " ".join(f"{name}_pin" for name in LOGIC_INPUTS)
    outputs = " ".join(f"{name}_pin" for name in LOGIC_OUTPUTS)
    return "\n".join([
        "* Numira standby on transistors with the logic in d_cosim",
        *loop.loop_supplies(env, REF_FIRST),
        f"vreset rst_n 0 PWL(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + PIN_EDGE:.6e} {vdd})",
        "* standby pin and end of run, both set by the bench as the run goes",
        "vstandby standby 0 dc 0 external",
        "vdone done 0 dc 0 external",
        "* control logic in Icarus through d_cosim",
        f"apins_in [{' '.join(LOGIC_INPUTS)}] [{inputs}] numira_pin_in",
        f"alogic [{inputs}] [{outputs}] numira_logic",
        f"apins_out [{outputs}] [{' '.join(LOGIC_OUTPUTS)}] numira_pin_out",
        f".model numira_pin_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={PIN_DELAY} "
        f"fall_delay={PIN_DELAY})",
        f".model numira_pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={PIN_EDGE} "
        f"t_fall={PIN_EDGE})",
        f".model numira_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image.name}\"] delay={LOGIC_DELAY}",
        *loop.loop_instance(),
        "* filter at the preset's target, where a whole preset step would leave it",
        f".ic v(vctrl)={vstart:.5f} v(xpll.xfilter.nzero)={vstart:.5f}",
        # KLU gives the figures of Sparse 1.3 to the printed digits here, in about 13 % less time
        ".option method=trap" + (" klu" if solver == "klu" else ""),
        f".tran 20p {stop:.6e} 0 {STEP_STOPPED:.4g}",
        ".save " + " ".join(f"v({name})" for name in SAVED),
        ".end",
        "",
    ])


def ramp(time):
    return min(max(time / PIN_EDGE, 0.0), 1.0)


class Schedule:
    """Standby pin, step limit and end of the run, decided from the logic's lock flag."""

    def __init__(self, vdd, hold, ceiling, acquire=1, acquire_until=ACQUIRE_UNTIL, step=STEP_RUNNING):
        self.vdd = vdd
        self.step = step
        self.hold = hold
        self.ceiling = ceiling
        self.acquire = acquire
        self.acquire_until = acquire_until
        self.closed = None
        self.spice = None
        self.phase = "start"
        self.running = False
        self.locked = False
        self.locked_since = None
        self.standby_rise = math.inf
        self.standby_fall = math.inf
        self.relocked = None
        self.tail_end = math.inf
        self.done_at = math.inf
        self.failure = None
        self.started = False
        self.points = 0
        self.report_at = PROGRESS_EVERY
        self.cpu_start = loop.own_cpu()

    def next_falling_edge(self, time):
        cycles = math.ceil((time - REF_FIRST - T_REF / 2) / T_REF)
        return REF_FIRST + T_REF / 2 + cycles * T_REF

    def finish(self, time, failure=None):
        self.done_at = time
        self.failure = failure
        print(f"run ends at {time * 1e6:.3f} us" + (f": {failure}" if failure else ""), flush=True)

    def watch(self, time, point):
        self.running = point["run"] > RUN_LEVEL
        self.started = self.started or point["enable"] > self.vdd / 2
        if self.closed is None and point["cp_enable"] > self.vdd / 2:
            self.closed = time
        locked = point["lock"] > self.vdd / 2
        rising = locked and not self.locked
        self.points += 1
        if time >= self.report_at:
            self.report_at += PROGRESS_EVERY
            print(f"at {time * 1e6:.1f} us: {self.points} time points, {loop.own_cpu() - self.cpu_start:.0f} s of CPU, "
                  f"phase {self.phase}", flush=True)
        self.locked = locked
        if rising:
            self.locked_since = time
        if self.done_at < math.inf:
            return

        if self.phase == "start":
            if not self.started and time > RESET_RELEASE + START_TIMEOUT:
                self.finish(time, "the logic did not enable the bias, see the log for d_cosim's messages")
            elif locked and time - self.locked_since >= LOCK_HOLD:
                self.standby_rise = self.next_falling_edge(time + 1e-9)
                self.standby_fall = self.standby_rise + self.hold
                for edge in (self.standby_rise, self.standby_fall):
                    self.spice.breakpoint(edge)
                    self.spice.breakpoint(edge + PIN_EDGE)
                self.phase = "standby"
                print(f"lock held since {self.locked_since * 1e6:.3f} us, standby pin from "
                      f"{self.standby_rise * 1e6:.3f} to {self.standby_fall * 1e6:.3f} us", flush=True)
            elif time > RESET_RELEASE + LOCK_TIMEOUT:
                self.finish(time, f"no lock within {LOCK_TIMEOUT * 1e6:.0f} us of reset release")
        elif self.phase == "standby":
            if time > self.standby_fall + PIN_EDGE:
                self.phase = "relock"
                print(f"standby pin released at {time * 1e6:.3f} us", flush=True)
        elif self.phase == "relock":
            if rising:
                self.relocked = time
                self.tail_end = time + AFTER_RELOCK
                self.phase = "tail"
                print(f"lock again at {time * 1e6:.3f} us", flush=True)
            elif time > self.standby_fall + RELOCK_TIMEOUT:
                self.finish(time, f"no relock within {RELOCK_TIMEOUT * 1e6:.0f} us of standby exit")
        elif self.phase == "tail" and time >= self.tail_end:
            self.finish(time)

    def acquiring(self, time):
        if self.phase != "start":
            return False
        if self.acquire_until == "lock":
            return self.locked_since is None
        return self.closed is None or time < self.closed + ACQUIRE_TIME

    def step_limit(self, time):
        if self.ceiling == "always":
            return self.step
        if not self.running:
            return None
        if self.acquiring(time):
            return self.step * self.acquire
        return self.step

    def external(self, name, time):
        if "standby" in name:
            return self.vdd * (ramp(time - self.standby_rise) - ramp(time - self.standby_fall))
        if "done" in name:
            return 1.0 if time > self.done_at else 0.0
        raise BenchError(f"no value for the external source {name}")


def run_transistors(env, image, hold, ceiling, vstart, trtol, acquire, acquire_until, solver, step):
    """Run the deck in ngspice's shared library and return the saved vectors and the CPU time."""
    vdd = env["vdd"]
    stop = RESET_RELEASE + LOCK_TIMEOUT + LOCK_HOLD + hold + RELOCK_TIMEOUT + 1e-6
    deck = env["dir"] / "standby.sp"
    deck.write_text(standby_deck(env, image, stop, vstart, solver))

    # Hold the loop bench's step ceiling only while the ring runs
    # A .tran ceiling would hold for the whole run and spend over a million points on the 20 us
    # of standby. The shared library's synchronisation callback lowers each next step instead,
    # from the run pin at the last accepted point.
    # Raise the ceiling before the first lock
    # Nothing is measured from the ring's start until the loop has acquired, so the ceiling is
    # raised by the acquire factor until ACQUIRE_TIME after the first loop close. At N = 24 the
    # loop then settled at the fine ceiling for about 0.8 us, which left vctrl at standby entry
    # within 0.1 mV of a run at the fine ceiling throughout. Keeping the raised ceiling until the
    # first rise of lock (--acquire-until lock) left vctrl 2.2 mV higher when the pump was
    # tristated and moved the droop figure, so it is not the default.
    schedule = Schedule(vdd, hold, ceiling, acquire, acquire_until, step)
    spice = SharedNgspice(env["dir"] / "standby.log", watched=["run", "lock", "enable", "cp_enable"],
                          watch=schedule.watch,
                          step_limit=schedule.step_limit, external=schedule.external)
    schedule.spice = spice
    spice.command("set num_threads=1")

    # Keep the truncation tolerance of the loop bench
    # ngspice lowers trtol from 7 to 1 for the whole circuit once it holds a code model, and the
    # run then takes more and shorter steps than the loop bench does at the same ceiling.
    spice.command(f"set xtrtol={trtol:g}")

    # Run from the run folder, because ngspice folds the d_cosim model's strings to lower case
    # and so the logic image is named without its folder.
    home = Path.cwd()
    os.chdir(env["dir"])
    try:
        spice.command(f"source {deck}")
        spice.command("stop when v(done) > 0.5")
        schedule.cpu_start = loop.own_cpu()
        wall = clock.monotonic()
        print(f"running the transistor loop with the logic in d_cosim, at most {stop * 1e6:.1f} us", flush=True)
        spice.command("run")
        cpu_s = loop.own_cpu() - schedule.cpu_start
        spice.command("rusage all")
    finally:
        os.chdir(home)
    wall_s = clock.monotonic() - wall
    spice.check()

    time = spice.vector("time")
    data = {name: spice.vector(name) for name in SAVED}
    spice.close()
    print(f"transistor run: {cpu_s:.0f} s of CPU, {wall_s:.0f} s of wall time, {len(time)} time points, "
          f"to {time[-1] * 1e6:.3f} us", flush=True)
    if schedule.failure:
        raise BenchError(schedule.failure)
    if schedule.done_at == math.inf:
        raise BenchError(f"the run reached {time[-1] * 1e6:.2f} us without an end set by the bench")
    return time, data, cpu_s


def first_after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise BenchError(f"no {what} after {time * 1e6:.3f} us")
    return float(later[0])


def pin_code(time, data, when, vdd, pin):
    return sum(int(np.interp(when, time, data[f"{pin}{bit}"]) > vdd / 2) << bit for bit in range(4))


def band_code(time, data, when, vdd):
    return pin_code(time, data, when, vdd, "band")


def standby_figures(time, data, vdd):
    """Lock, relock, band and droop figures from the saved waveforms."""
    def edges(name, rising):
        return measure.crossings(time, data[name], vdd / 2, rising=rising)

    reset = first_after(edges("rst_n", True), 0.0, "reset release")
    closed_first = first_after(edges("cp_enable", True), reset, "first pump closing")
    entered = first_after(edges("standby", True), 0.0, "standby pin rise")
    released = first_after(edges("standby", False), entered, "standby pin release")
    first_lock = first_after(edges("lock", True), reset, "lock")
    relock = first_after(edges("lock", True), released, "relock")
    if first_lock > entered:
        raise BenchError("the standby pin rose before the first lock")

    # Check that the pump's replica loop holds its balance before the loop first closes
    before = closed_first - 1e-9
    offset = float(np.interp(before, time, data["xpll.xcp.replica"]) - np.interp(before, time, data["vctrl"]))
    print(f"pump closes at {closed_first * 1e6:.3f} us, replica {offset * 1e3:+.1f} mV from vctrl 1 ns before",
          flush=True)
    if abs(offset) > loop.REPLICA_LIMIT:
        raise BenchError(f"the pump's replica node is {offset * 1e3:+.1f} mV from vctrl before the loop closes")

    # Read M at the pll's pins as the loop first closes
    divider_m = pin_code(time, data, before, vdd, "m")

    # Read the band at the pll's pins before entry and at the end, and count every change
    band_before = band_code(time, data, entered - 1e-9, vdd)
    band_after = band_code(time, data, time[-1], vdd)
    changes = 0
    for bit in range(4):
        for rising in (True, False):
            changes += int(np.count_nonzero(edges(f"band{bit}", rising) > entered))

    # Measure vctrl from the pump's tristate to its closing
    opened = first_after(edges("cp_enable", False), entered, "pump tristate")
    closed = first_after(edges("cp_enable", True), released, "pump closing")
    parked = float(np.interp(opened + DROOP_SETTLE, time, data["vctrl"]))
    resumed = float(np.interp(closed - 1e-9, time, data["vctrl"]))
    print(f"pump tristated at {opened * 1e6:.3f} us, vctrl {parked:.5f} V; closed at {closed * 1e6:.3f} us, "
          f"vctrl {resumed:.5f} V ({(resumed - parked) * 1e3:+.3f} mV)", flush=True)
    print(f"vctrl {np.interp(first_lock, time, data['vctrl']):.4f} V at first lock, "
          f"{np.interp(relock, time, data['vctrl']):.4f} V at relock", flush=True)

    # Add up the time with the ring running
    running = data["run"] > vdd / 2
    ring_running = float(np.sum(np.diff(time)[running[:-1]]))

    return {
        "lock_us": (first_lock - reset) * 1e6,
        "relock_us": (relock - released) * 1e6,
        "divider_m": divider_m,
        "band_before": band_before,
        "band_after": band_after,
        "band_changes": changes,
        "vctrl_droop_mv": abs(resumed - parked) * 1e3,
        "ring_running_us": ring_running * 1e6,
    }


def cycle_mean(time, values, end):
    """Mean of a waveform over the reference cycle that ends at end."""
    grid = np.linspace(end - T_REF, end, 401)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / T_REF)


def line_report(time, data, vdd):
    """Print the ring's bias lines and vctrl where the filters open and close."""
    def edges(rising):
        return measure.crossings(time, data["cp_enable"], vdd / 2, rising=rising)

    closed_first = first_after(edges(True), 0.0, "first pump closing")
    opened = first_after(edges(False), closed_first, "pump tristate")
    closed = first_after(edges(True), opened, "pump closing")
    instants = [("first close, bypassed", closed_first), ("standby entry, filtered", opened),
                ("restart close, bypassed", closed), ("end of run, filtered", time[-1])]
    for label, when in instants:
        before = when - 1e-9
        parts = []
        for name, (line, filtered) in LINES.items():
            bias = float(np.interp(before, time, data[line]))
            held = float(np.interp(before, time, data[filtered]))
            parts.append(f"{name} {held:.5f} V ({(held - bias) * 1e3:+.3f} mV)")
        vctrl = cycle_mean(time, data["vctrl"], before)
        print(f"lines at {label} ({before * 1e6:.3f} us): {', '.join(parts)}, vctrl {vctrl:.5f} V over a cycle",
              flush=True)
    shift = cycle_mean(time, data["vctrl"], time[-1]) - cycle_mean(time, data["vctrl"], opened - 1e-9)
    print(f"vctrl at the end less vctrl at standby entry: {shift * 1e3:+.3f} mV, cycle means", flush=True)


def write_lines(path, time, data):
    """Write vctrl and the filtered lines as reference-cycle means, in microvolt steps."""
    ends = np.arange(time[0] + T_REF, time[-1], T_REF)
    names = ["vctrl"] + [node for pair in LINES.values() for node in pair]
    with open(path, "w") as table:
        table.write("time_s," + ",".join(name.replace("xpll.", "") for name in names) + "\n")
        for end in ends:
            table.write(f"{end:.6e}," + ",".join(f"{cycle_mean(time, data[name], end):.6f}" for name in names)
                        + "\n")


def write_csv(path, time, data, vdd):
    grid = np.linspace(time[0], time[-1], CSV_ROWS)
    vctrl = np.interp(grid, time, data["vctrl"])
    bits = {name: (np.interp(grid, time, data[name]) > vdd / 2).astype(int)
            for name in ("standby", "lock", "run", "cp_enable")}
    with open(path, "w") as table:
        table.write("time_s,vctrl_v,standby,lock,run,cp_enable\n")
        for row in range(CSV_ROWS):
            table.write(f"{grid[row]:.6e},{vctrl[row]:.5f},{bits['standby'][row]},{bits['lock'][row]},"
                        f"{bits['run'][row]},{bits['cp_enable'][row]}\n")


def model_relock(env, hold, n):
    image = loop.compile_model(env, "numira_model_tb")
    figures, failures = loop.run_model(env, image, f"relock_{n}", [
        "+case=relock", f"+n={n}", f"+standby_us={hold * 1e6:g}"])
    loop.report(f"standby and relock at N = {n}", figures, failures)
    if failures or "relock_us" not in figures:
        raise BenchError("the model's relock case failed")
    return figures["relock_us"]


def main():
    parser = argparse.ArgumentParser(description="Numira standby bench on transistors")
    parser.add_argument("--standby-us", type=float, default=loop.STANDBY_US, help="time the standby pin is held")
    parser.add_argument("--ceiling", choices=["running", "always"], default="running",
                        help="hold the step ceiling while the ring runs, or through the whole run as .tran's "
                             "tmax would")
    parser.add_argument("--trtol", type=float, default=TRTOL,
                        help="ngspice's truncation tolerance with the logic's code models in the circuit")
    parser.add_argument("--acquire-ceiling", type=float, default=ACQUIRE_CEILING,
                        help="factor on the step ceiling from the ring's start until the acquisition ends")
    parser.add_argument("--acquire-until", choices=["lock", "close"], default=ACQUIRE_UNTIL,
                        help="end the acquisition at the first rise of lock, or ACQUIRE_TIME after the first "
                             "loop close")
    parser.add_argument("--solver", choices=["klu", "sparse"], default="klu",
                        help="ngspice's direct linear solver")
    parser.add_argument("--n", type=int, default=N, help="feedback division, even, 12 to 24")
    args = parser.parse_args()
    hold = args.standby_us * 1e-6
    n = args.n
    try:
        if n % 2 or not min(loop.N_VALUES) <= n <= max(loop.N_VALUES):
            raise BenchError(f"N = {n} is not an even division from 12 to 24")

        env = batch.environment(BenchError)
        env["dir"].mkdir(parents=True, exist_ok=True)
        print(f"standby bench at {env['corner']}", flush=True)
        vdd = env["vdd"]

        # Fit the blocks, choose the band and run the model's relock
        loop.lock_window(env)
        params = loop.fitted(env)
        env["params_file"] = env["dir"] / "fit" / "numira_params.txt"
        code, vlock = searched_band(params, n)
        print(f"band override {code}, whose lock point at N = {n} is {vlock:.4f} V", flush=True)
        model_relock_us = model_relock(env, hold, n)

        # Start the filter at vmid and shorten the preset step
        # A whole preset step would only drive the filter to vmid, so the run starts there and the
        # logic's preset step is cut to twice the fitted settle. It must not be cut further, because
        # the preset follower's own start kicks vctrl by several hundred millivolts, even from vmid.
        vstart = params["vmid"]
        cycles = preset_cycles(params)
        image = compile_logic(env, code, cycles, n)
        print(f"filter at {vstart:.4f} V (vmid), preset step of {cycles} cycles", flush=True)

        # Run the transistor loop
        acquisition = ("until the first lock" if args.acquire_until == "lock"
                       else f"until {ACQUIRE_TIME * 1e6:g} us after the first close")
        step = running_step(n)
        print(f"{args.standby_us:g} us of standby, step ceiling {args.ceiling} at {step * 1e12:.1f} ps, "
              f"trtol {args.trtol:g}, {args.acquire_ceiling:g} times the ceiling {acquisition}, "
              f"{args.solver} solver", flush=True)
        time, data, cpu_s = run_transistors(env, image, hold, args.ceiling, vstart, args.trtol,
                                            args.acquire_ceiling, args.acquire_until, args.solver, step)
        write_csv(env["dir"] / "standby.csv", time, data, vdd)
        write_lines(env["dir"] / "standby_lines.csv", time, data)
        figures = standby_figures(time, data, vdd)
        line_report(time, data, vdd)
        if figures["divider_m"] != n // 2:
            raise BenchError(f"M = {figures['divider_m']} at the pins when the loop first closed, N = {n} was written")
        if figures["band_before"] != code:
            raise BenchError(f"band {figures['band_before']} at the pins before standby, {code} was written")
    except (BenchError, loop.BenchError, fit.FitError, budget.BudgetError, measure.MeasurementError,
            SharedNgspiceError, OSError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        return 1

    figures["model_relock_us"] = model_relock_us
    figures["ngspice_cpu_s"] = cpu_s
    figures["time_points"] = len(time)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
