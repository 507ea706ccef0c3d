#!/usr/bin/env python3
# Numira loop bench
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from numira import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
M = 12
N = 2 * M
F_TARGET = N * F_REF
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.80, 1.025, 1.25
LOOP_STOP = 3e-6
STEP_MAX = 1 / F_TARGET / 50
LOCK_CYCLES = 16


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")


def run_ngspice(deck, log):
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck.name}, see {log}")
    return text


def bit_levels(value, vdd):
    """Logic levels of a 4-bit control word, LSB first."""
    return [vdd if value >> bit & 1 else 0.0 for bit in range(4)]


REF_DRIVER = """\
.subckt numira_refdriver vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends numira_refdriver
"""


def tuning_deck(env, points):
    """Ring with its bias and the divide-by-2 as load, one transient per (band, vctrl)."""
    vdd = env["vdd"]
    lines = [
        "* Numira ring tuning at the loop's corner",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vsupply vdd 0 {vdd}",
        f"ven enable 0 {vdd}",
        f"vrun run 0 PWL(0 0 1n 0 1.1n {vdd})",
        "vctrl vctrl 0 1.0",
        "vb0 band0 0 0", "vb1 band1 0 0", "vb2 band2 0 0", "vb3 band3 0 0",
        "xbias vdd 0 enable nbias_cp nbias_ring vmid numira_bias",
        "xvco vdd 0 run vctrl nbias_ring vmid band0 band1 band2 band3 clkvco numira_vco",
        "xdiv2 vdd 0 clkvco clkdiv clkdivb numira_div2",
        "cdivn clkdiv 0 10f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    for index, (code, vctrl) in enumerate(points):
        for bit, level in enumerate(bit_levels(code, vdd)):
            lines.append(f"alter vb{bit} dc = {level}")
        lines.append(f"alter vctrl dc = {vctrl}")
        lines.append("tran 5p 60n 0 10p")
        lines.append(f"meas tran tstart when v(clkvco)={vdd / 2} rise=4")
        lines.append(f"meas tran tstop when v(clkvco)={vdd / 2} rise=14")
        lines.append("let freq = 10 / (tstop - tstart)")
        lines.append(f'echo "tuning {index} $&freq"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_tuning(env, points, name):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(tuning_deck(env, points))
    text = run_ngspice(deck, env["dir"] / f"{name}.log")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "tuning":
            found[int(words[1])] = float(words[2])
    missing = [index for index in range(len(points)) if index not in found]
    if missing:
        raise BenchError(f"ring frequency not measured for {[points[i] for i in missing]}, see {name}.log")
    return [found[index] for index in range(len(points))]


def interpolate_vctrl(curve, target):
    """vctrl for target on a tuning curve given as [(vctrl, f)] rising with vctrl."""
    curve = sorted(curve)
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def choose_band(env):
    coarse = [(code, v) for code in range(16) for v in (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH)]
    freqs = measure_tuning(env, coarse, "tuning_bands")
    curves = {}
    for (code, vctrl), freq in zip(coarse, freqs):
        curves.setdefault(code, []).append((vctrl, freq))
    for code in range(16):
        low, mid, high = (f for _, f in sorted(curves[code]))
        print(f"band {code:2d}: {low / 1e6:7.1f} {mid / 1e6:7.1f} {high / 1e6:7.1f} MHz "
              f"at {VCTRL_LOW:.3f} {VCTRL_MID:.3f} {VCTRL_HIGH:.3f} V")
    choices = []
    for code, curve in curves.items():
        vctrl = interpolate_vctrl(curve, F_TARGET)
        if vctrl is not None:
            choices.append((abs(vctrl - VCTRL_MID), code, vctrl))
    if not choices:
        raise BenchError(f"no band reaches {F_TARGET / 1e6:.0f} MHz within {VCTRL_LOW} to {VCTRL_HIGH} V")
    _, code, estimate = min(choices)

    # Refine the lock voltage on the chosen band
    fine = [(code, round(estimate + offset, 4)) for offset in (-0.04, -0.015, 0.015, 0.04)]
    fine_freqs = measure_tuning(env, fine, "tuning_fine")
    curve = sorted(curves[code] + [(v, f) for (_, v), f in zip(fine, fine_freqs)])
    vlock = interpolate_vctrl(curve, F_TARGET)
    if vlock is None:
        raise BenchError(f"band {code} refinement lost {F_TARGET / 1e6:.0f} MHz")
    return code, vlock, curve


# The divider's first edge comes M clock edges after release, so a release 3 ns after a
# reference edge puts the first feedback edge 1.6 to 3.3 ns behind the next one.
REF_FIRST = T_REF
RELEASE = REF_FIRST + 3e-9
ENABLE_PUMP = REF_FIRST + T_REF / 2


def loop_deck(env, code, vlock):
    vdd = env["vdd"]
    bands = bit_levels(code, vdd)
    ratio = bit_levels(M, vdd)
    return "\n".join([
        "* Numira loop on transistors",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuits' / 'numira_pll.spice'}",
        REF_DRIVER,
        f"vsupply vdd 0 {vdd}",
        f"vdriver vdriver 0 {vdd}",
        f"vrefsrc refsrc 0 PULSE(0 {vdd} {REF_FIRST} 100p 100p {T_REF / 2 - 100e-12} {T_REF})",
        "xrefdrv vdriver 0 refsrc ref numira_refdriver",
        f"venable enable 0 {vdd}",
        f"vrun run 0 PWL(0 0 2n 0 2.1n {vdd})",
        f"vrstb rstb 0 PWL(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})",
        f"vcpen cp_enable 0 PWL(0 0 {ENABLE_PUMP} 0 {ENABLE_PUMP + 100e-12} {vdd})",
        "vpreset preset 0 0",
        *[f"vb{bit} band{bit} 0 {level}" for bit, level in enumerate(bands)],
        *[f"vm{bit} m{bit} 0 {level}" for bit, level in enumerate(ratio)],
        "xpll vdd 0 enable cp_enable preset run rstb band0 band1 band2 band3 m0 m1 m2 m3 ref fb vctrl clkout numira_pll",
        "* 1 pF of cluster spine",
        "cspine clkout 0 1p",
        f".ic v(vctrl)={vlock:.5f} v(xpll.xfilter.nzero)={vlock:.5f}",
        ".option method=trap",
        f".tran 20p {LOOP_STOP} 0 {STEP_MAX:.4g}",
        ".save v(ref) v(fb) v(clkout) v(vctrl) i(vsupply)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "run",
        "wrdata loop.dat v(ref) v(fb) v(clkout) v(vctrl) i(vsupply)",
        ".endc",
        ".end",
        "",
    ])


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    print(f"loop bench at {env['corner']}: N = {N}, target {F_TARGET / 1e6:.0f} MHz")

    print("measuring the ring's tuning curves")
    code, vlock, curve = choose_band(env)
    print(f"band {code} chosen, lock voltage {vlock:.4f} V")

    print(f"running the transistor loop for {LOOP_STOP * 1e6:.1f} us")
    deck = env["dir"] / "loop.sp"
    deck.write_text(loop_deck(env, code, vlock))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck, env["dir"] / "loop.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    names = ["v(ref)", "v(fb)", "v(clkout)", "v(vctrl)", "i(vsupply)"]
    time, data = measure.read_wrdata(env["dir"] / "loop.dat", names)
    print(f"loop run: {cpu:.0f} s of CPU, {len(time)} time points")

    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2, rising=True)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2, rising=True)
    out_edges = measure.crossings(time, data["v(clkout)"], vdd / 2, rising=True)
    # Judge reference edges from the pump's enable on
    record = (ENABLE_PUMP, time[-1])
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges, T_REF, record=record)
    with open(env["dir"] / "phase_error.csv", "w") as table:
        table.write("time_s,phase_error_s\n")
        for when, error in zip(ref_times, errors):
            table.write(f"{when:.6e},{error:.6e}\n")
    print(f"initial phase error {errors[0] * 1e12:.0f} ps at {ref_times[0] * 1e9:.1f} ns")
    if abs(errors[0]) < 1e-9:
        raise BenchError(f"initial phase error {errors[0] * 1e12:.0f} ps is under 1 ns")

    lock = measure.lock_error(ref_edges, fb_edges, T_REF, cycles=LOCK_CYCLES, record=record)
    window_start = ref_times[-LOCK_CYCLES - 1]
    window_stop = ref_times[-1]
    spur = measure.reference_spur_dbc(out_edges, F_REF, window_start, window_stop)
    power = measure.average_power_mw(time, data["i(vsupply)"], vdd, window_start, window_stop, sign=-1)
    settled = [v for t, v in zip(time, data["v(vctrl)"]) if window_start <= t <= window_stop]
    print(f"vctrl over the last {LOCK_CYCLES} cycles: {min(settled):.4f} to {max(settled):.4f} V")

    print(f"lock_error_ps = {lock * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
