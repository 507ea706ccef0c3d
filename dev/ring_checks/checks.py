#!/usr/bin/env python3
# Ring bias checks on transistors
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402
import loop  # noqa: E402
from model import fit, noise  # noqa: E402
from numira import batch, measure  # noqa: E402
from numira.shared_ngspice import SharedNgspice, SharedNgspiceError  # noqa: E402

T_REF = 1 / 50e6
EDGE = 100e-12
RING_NODES = ("n1", "n2", "n3")
FILTERED_PORTS = ("pbias_ring", "nbias_ring", "vmid")
BIAS_LINES = ("nbias_cp", "nbias_ring", "pbias_ring", "vmid")
SEARCH_BAND = 8
FIXED_VCTRL = 1.025

# Sequencer timing in reference cycles after the enable pin rises
BIAS_CYCLES = 100
PRESET_CYCLES = 50
SETTLE_CYCLES = 8
WINDOW_CYCLES = 64
ENABLE_AT = 2 * T_REF
RUN_AFTER = BIAS_CYCLES
BAND_AFTER = BIAS_CYCLES + PRESET_CYCLES + 1
COUNT_AFTER = BAND_AFTER + SETTLE_CYCLES - 0.5
COUNT_END_AFTER = COUNT_AFTER + WINDOW_CYCLES
# Five counts of 74 cycles each from the search's first edge, then FINISH, ALIGN and the pin register
SEARCH_STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 2
CLOSE_AFTER = BIAS_CYCLES + PRESET_CYCLES + 1 + 5 * SEARCH_STEP_CYCLES + 4

# Limits of the checks
CURRENT_TOLERANCE = 1e-3
NODE_TOLERANCE = 1e-3
STEP_LIMIT_PPM = 100
LOCK_LIMIT = 100e-12

# Bypass step and pushing transients
# The ring's bias lines take about a microsecond to recover from the ring's start, because the
# fixed units' gate charge changes as they enter saturation, so every window opens after that.
RING_STEP_POINTS = 50
SETTLE_RUN = 2e-6
OPEN_AT = SETTLE_RUN
WINDOW = 200e-9
GUARD = 5e-9
INJECTED = 5e-6
PUSH_STEP = 20e-3
PUSH_SETTLE = 1e-6
PUSH_WINDOW = 100e-9

# Supply step in the loop
SUPPLY_STEP = 90e-3
SUPPLY_EDGE = 10e-9
AC_SWEEP = "dec 10 1e3 1e8"
LOOP_BAND = 2.2e6


class CheckError(Exception):
    pass


def own_cpu():
    times = os.times()
    return times.user + times.system


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def settled_figure(name, settled, origin):
    if settled is None:
        print(f"{name}: not settled by the end of the run", flush=True)
    else:
        show(name, (settled - origin) * 1e6)


# Deck pieces

def driver(name, points, vdd):
    """A logic pin through the reference driver, from a PWL of (time, level) steps with 100 ps edges."""
    wave = ["0", "0" if points[0][0] > 0 else f"{points[0][1] * vdd:.4f}"]
    level = float(wave[1])
    for when, high in points:
        target = high * vdd
        if when > 0:
            wave += [f"{when:.6e}", f"{level:.4f}", f"{when + EDGE:.6e}", f"{target:.4f}"]
        level = target
    return [f"v{name}src {name}src 0 PWL({' '.join(wave)})",
            f"x{name}drv vdriver 0 {name}src {name} numira_refdriver"]


def band_nets(band, high="vdd"):
    return {f"band{bit}": high if band >> bit & 1 else "0" for bit in range(4)}


def ring_cells(cells, vco_nets, bias_supply="vdd"):
    """Bias, ring and the divide-by-2 as its load."""
    nets = {"vdd": "vdd", "vss": "0", "run": "run", "filter_enable": "filter_enable", "vctrl": "vctrl",
            "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring", "vmid": "vmid", "out": "clkvco"}
    nets.update(vco_nets)
    return [
        cells.instance("xbias", "numira_bias", {"vdd": bias_supply, "vss": "0", "enable": nets.pop("enable", "vdd"),
                       "nbias_cp": "nbias_cp", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid"}),
        cells.instance("xvco", "numira_vco", nets),
        cells.instance("xdiv2", "numira_div2", {"vdd": "vdd", "vss": "0", "clk": "clkvco", "out": "clkdiv",
                       "outb": "clkdivb"}),
        "* divn clock input and 100 um of route",
        "cwdiv clkdiv 0 12f",
    ]


def head(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}", fit.REF_DRIVER,
            f"vdriver vdriver 0 {env['vdd']}"]


def batch_control(lines):
    return [".option method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=15", *lines, ".endc", ".end", ""]


def run_batch(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines))
    text, cpu = batch.run_ngspice(deck, env["dir"] / f"{name}.log", CheckError)
    env["cpu"] += cpu
    print(f"{name}: {cpu:.0f} s of CPU", flush=True)
    return text


def vco_structure(env):
    """The vco's filtered gate nodes by port, and the probes of the ring's source current."""
    ports, devices = figures.subckt_devices(env["netlist"], "numira_vco")
    missing = [port for port in ("filter_enable", *FILTERED_PORTS) if port not in ports]
    if missing:
        raise CheckError(f"numira_vco has no ports {', '.join(missing)}")
    nodes = {port: figures.filtered_node(devices, port) for port in FILTERED_PORTS}
    sources = figures.source_devices(devices, "ringtop", RING_NODES)
    probes = [(figures.current_probe("xvco", name, model), sign) for name, model, sign in sources]
    print("filtered nodes: " + ", ".join(f"{port} -> xvco.{node}" for port, node in nodes.items()), flush=True)
    print(f"ring source current: {len(probes)} transistors into ringtop", flush=True)
    return nodes, probes


def bias_core_node(env):
    """Top of the core's resistor string, the one that ends on vss at the gate of xvgs.

    The bandgap for vmid adds strings of its own from vss to inner nodes, so the core is
    picked by the device that forces its voltage rather than by being the only string."""
    ports, devices = figures.subckt_devices(env["netlist"], "numira_bias")
    resistors = [nodes[:2] for _, nodes, model in devices if figures.RESISTOR_MODELS.match(model)]
    degree = {}
    for pair in resistors:
        for node in pair:
            degree[node] = degree.get(node, 0) + 1

    # Walk each string up from vss to its open end
    tops = []
    for pair in resistors:
        if "vss" not in pair:
            continue
        previous, node = "vss", pair[0] if pair[1] == "vss" else pair[1]
        while degree[node] == 2:
            following = [other for edge in resistors if node in edge for other in edge if other not in (node, previous)]
            if len(following) != 1:
                break
            previous, node = node, following[0]
        if node not in ports:
            tops.append(node)

    # Keep the string at the core device's gate
    gates = [nodes[1] for name, nodes, _ in devices if name == "xvgs" and len(nodes) >= 2]
    if len(gates) != 1:
        raise CheckError(f"numira_bias has {len(gates)} devices named xvgs, one core device expected")
    core = [top for top in tops if top == gates[0]]
    if len(core) != 1:
        raise CheckError(f"numira_bias has {len(core)} resistor strings from vss to the gate of xvgs "
                         f"(xbias.{gates[0]}); strings from vss to no port end at {', '.join(tops) or 'none'}")
    print(f"bias core: the string from xbias.{core[0]} to vss", flush=True)
    return core[0]


# Cold start

def cold_start(env):
    vdd = env["vdd"]
    cells = fit.Cells(env["netlist"])
    nodes, probes = vco_structure(env)
    core = bias_core_node(env)
    enable_at = ENABLE_AT
    run_at = enable_at + RUN_AFTER * T_REF
    band_at = enable_at + BAND_AFTER * T_REF
    count_at = enable_at + COUNT_AFTER * T_REF
    count_end = enable_at + COUNT_END_AFTER * T_REF
    close_at = enable_at + CLOSE_AFTER * T_REF
    stop = close_at + 2 * T_REF
    print(f"cold start: enable at {enable_at * 1e9:.0f} ns, run and preset {run_at * 1e6:.3f} us, band "
          f"{SEARCH_BAND} {band_at * 1e6:.3f} us, first count {count_at * 1e6:.3f} to {count_end * 1e6:.3f} us, "
          f"loop closes at {close_at * 1e6:.3f} us; the band stays {SEARCH_BAND} after the first count", flush=True)

    # DC values with the bypass closed and open
    filtered = [f"xvco.{node}" for node in nodes.values()]
    watched = [*filtered, *BIAS_LINES]
    fixed = {"enable": "vdd", "run": "vdd", "filter_enable": "filter_enable", **band_nets(SEARCH_BAND)}
    dc_lines = head(env, "Numira cold start DC values") + [
        f"vsupply vdd 0 {vdd}", "vfilter filter_enable 0 0",
        *ring_cells(cells, fixed),
        *pump_and_filter(cells, "vdd", "vdd"),
    ]
    echo = " ".join(f"$&v({name})" for name in watched)
    dc_lines += batch_control(["op", f"echo bypassed {echo}", f"alter vfilter dc = {vdd}", "op",
                               f"echo filtered {echo}"])
    text = run_batch(env, "cold_dc", dc_lines)
    try:
        bypassed = dict(zip(watched, fit.tagged_lines(text, "bypassed")[0]))
        with_filters = dict(zip(watched, fit.tagged_lines(text, "filtered")[0]))
    except (IndexError, fit.FitError):
        raise CheckError("the DC runs printed no node voltages, see cold_dc.log") from None

    # Transient from enable low
    probe_names = [name for name, _ in probes]
    saved = [*[f"v({name})" for name in watched], f"v(xbias.{core})", "v(vctrl)", "v(clkvco)", "i(vbiassupply)",
             *probe_names]
    lines = head(env, "Numira cold start from enable low") + [
        f"vsupply vdd 0 {vdd}",
        f"vbiassupply vddbias 0 {vdd}",
        f"vdone done 0 PWL(0 0 {stop:.6e} 0 {stop + EDGE:.6e} 1)",
        *driver("enable", [(enable_at, 1)], vdd),
        *driver("run", [(run_at, 1)], vdd),
        *driver("preset", [(run_at, 1)], vdd),
        *driver("band3", [(band_at, 1)], vdd),
        *ring_cells(cells, {"enable": "enable", "filter_enable": "0", "band0": "0", "band1": "0", "band2": "0",
                                "band3": "band3"},
                    bias_supply="vddbias"),
        *pump_and_filter(cells, "enable", "preset"),
        ".ic v(vctrl)=0 v(xfilter.nzero)=0",
        ".option method=trap",
        f".tran 1n {stop + 10e-9:.6e}",
        ".save v(done) " + " ".join(saved),
        ".end",
    ]
    deck = env["dir"] / "cold.sp"
    deck.write_text("\n".join(lines))
    time, data = shared_run(env, deck, saved, lambda t: loop.STEP_MAX if t >= run_at - 2e-9 else None)
    np.savez_compressed(env["dir"] / "cold.npz", time=time, **{name: wave for name, wave in data.items()})

    # Ring current over each ring period
    edges = measure.crossings(time, data["v(clkvco)"], vdd / 2)
    edges = edges[edges > run_at + 20e-9]
    current = sum(sign * data[name] for name, sign in probes)
    mids, means = figures.period_means(time, current, edges)
    final = float(np.mean(means[mids > stop - 40e-9]))
    window = (mids >= count_at) & (mids <= count_end)
    error = float(np.max(np.abs(means[window] / final - 1)))
    settled = figures.last_outside(mids, means, final, CURRENT_TOLERANCE * abs(final), run_at)
    show("ring_current_ua", final * 1e6)
    show("ring_current_error_pct", error * 100)
    settled_figure("ring_current_settled_us", settled, enable_at)
    show("first_count_us", (count_at - enable_at) * 1e6)

    # Filtered nodes against their DC values
    worst = 0.0
    for port, node in nodes.items():
        name = f"v(xvco.{node})"
        target = bypassed[f"xvco.{node}"]
        inside = (time >= count_at) & (time <= count_end)
        at_count = float(np.max(np.abs(data[name][inside] - target)))
        settled = figures.last_outside(time, data[name], target, NODE_TOLERANCE, enable_at)
        to_line = float(np.max(np.abs(data[name][inside] - data[f"v({port})"][inside])))
        at_close = figures.value_at(time, data[name], close_at - T_REF) - target
        worst = max(worst, abs(at_close))
        show(f"{port}_count_error_mv", at_count * 1e3)
        show(f"{port}_count_to_line_mv", to_line * 1e3)
        show(f"{port}_close_error_mv", at_close * 1e3)
        settled_figure(f"{port}_filtered_settled_us", settled, enable_at)
        show(f"{port}_filter_offset_mv", (with_filters[f"xvco.{node}"] - target) * 1e3)
    show("close_error_mv", worst * 1e3)
    show("loop_close_us", (close_at - enable_at) * 1e6)

    # Bias core and lines against their final values
    core_wave = data[f"v(xbias.{core})"]
    show("core_overshoot_pct", figures.overshoot_pct(time, core_wave, enable_at, core_wave[-1]))
    supply = -data["i(vbiassupply)"]
    show("bias_supply_overshoot_pct", figures.overshoot_pct(time, supply, enable_at, supply[-1]))
    for line in BIAS_LINES:
        wave = data[f"v({line})"]
        rising = line != "pbias_ring"
        peak = wave[time >= enable_at].max() if rising else wave[time >= enable_at].min()
        show(f"{line}_peak_mv", (peak - wave[-1]) * 1e3 * (1 if rising else -1))
        show(f"{line}_dc_mismatch_mv", (wave[-1] - bypassed[line]) * 1e3)
    # vmid is the mirror's copy into a resistor, so its peak reads the mirror current's overshoot
    vmid = data["v(vmid)"]
    show("mirror_overshoot_pct", figures.overshoot_pct(time, vmid, enable_at, vmid[-1]))
    write_columns(env["dir"] / "cold_ring_current.csv", ["time_s", "current_a"], [mids, means])


def pump_and_filter(cells, enable, preset):
    """The pump with the PFD held in reset, as before the loop closes, and the loop filter."""
    return [
        cells.instance("xcp", "numira_cp", {"vdd": "vdd", "vss": "0", "enable": enable, "up": "0", "upb": "vdd",
                       "dn": "0", "dnb": "vdd", "nbias_cp": "nbias_cp", "preset": preset, "vmid": "vmid",
                       "out": "vctrl"}),
        cells.instance("xfilter", "numira_filter", {"vctrl": "vctrl", "vss": "0"}),
    ]


def shared_run(env, deck, saved, step_limit):
    """Run a deck in the shared library up to its done source, with a step ceiling."""
    spice = SharedNgspice(env["dir"] / f"{deck.stem}.log", step_limit=step_limit)
    spice.command("set num_threads=1")
    home = Path.cwd()
    os.chdir(env["dir"])
    start = own_cpu()
    try:
        spice.command(f"source {deck}")
        spice.command("stop when v(done) > 0.5")
        spice.command("run")
    finally:
        os.chdir(home)
    cpu = own_cpu() - start
    env["cpu"] += cpu
    spice.check()
    time = spice.vector("time")
    data = {name: spice.vector(vector_name(name)) for name in saved}
    spice.close()
    print(f"{deck.stem}: {cpu:.0f} s of CPU, {len(time)} time points to {time[-1] * 1e6:.3f} us", flush=True)
    return time, data


def vector_name(saved):
    """The shared library's name of a saved expression."""
    if saved.startswith("v(") and saved.endswith(")"):
        return saved[2:-1]
    if saved.startswith("i(") and saved.endswith(")"):
        return saved[2:-1] + "#branch"
    return saved


def write_columns(path, names, columns):
    with open(path, "w") as table:
        table.write(",".join(names) + "\n")
        for row in zip(*columns):
            table.write(",".join(f"{value:.9e}" for value in row) + "\n")


# Free-running ring

def ring_frequency_guess(env, cells, band, vctrl):
    """Ring frequency from a short run, to set the step ceiling of the longer ones."""
    vdd = env["vdd"]
    lines = head(env, "Numira ring frequency") + [
        f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}",
        *driver("run", [(1e-9, 1)], vdd),
        *ring_cells(cells, {"filter_enable": "0", **band_nets(band)}),
    ]
    lines += batch_control(["tran 5p 40n 0 10p", "wrdata guess.dat v(clkvco)"])
    run_batch(env, "guess", lines)
    time, data = measure.read_wrdata(env["dir"] / "guess.dat", ["v(clkvco)"])
    return figures.frequency(measure.crossings(time, data["v(clkvco)"], vdd / 2), 15e-9, 40e-9, least=4)


def free_run(env, name, title, stop, lines, probes=("v(clkvco)",)):
    """A free-running ring transient at the step that its frequency needs, with the given probes."""
    cells = fit.Cells(env["netlist"])
    guess = ring_frequency_guess(env, cells, SEARCH_BAND, FIXED_VCTRL)
    step = 1 / guess / RING_STEP_POINTS
    deck = head(env, title) + lines(cells)
    deck += batch_control([f"tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.dat {' '.join(probes)}"])
    run_batch(env, name, deck)
    time, data = measure.read_wrdata(env["dir"] / f"{name}.dat", list(probes))
    edges = measure.crossings(time, data["v(clkvco)"], env["vdd"] / 2)
    return time, data, edges, guess


def cycle_means(env, time, data, start, stop, period):
    """Cycle means of ringtop and ringbot over one settled cycle inside start to stop."""
    keep = (time >= start) & (time <= stop)
    waves = {name: wave[keep] for name, wave in data.items()}
    _, means = noise.bias_points(env, time[keep] - time[keep][0], waves, period)
    return means


RING_PROBES = ("v(clkvco)", *[f"v(xvco.{net})" for net in (*noise.RING_NODES, noise.RING_TOP, noise.RING_BOTTOM)])


# Frequency step when the bypass opens

def bypass_step(env):
    vdd = env["vdd"]
    vco_structure(env)
    stop = OPEN_AT + GUARD + WINDOW + 5e-9
    print(f"bypass step: band {SEARCH_BAND}, vctrl {FIXED_VCTRL} V, filters in at {OPEN_AT * 1e6:.2f} us", flush=True)

    def lines(cells):
        return [f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {FIXED_VCTRL:.5f}",
                *driver("run", [(1e-9, 1)], vdd),
                *driver("filter_enable", [(OPEN_AT, 1)], vdd),
                *ring_cells(cells, band_nets(SEARCH_BAND))]

    _, _, edges, _ = free_run(env, "bypass", "Numira ring frequency step when the bypass opens", stop, lines)
    start = OPEN_AT - WINDOW
    before = figures.frequency(edges, start, OPEN_AT)
    after = figures.frequency(edges, OPEN_AT + GUARD, OPEN_AT + GUARD + WINDOW)
    at_open = figures.frequency_at(edges, start, OPEN_AT, OPEN_AT)
    after_open = figures.frequency_at(edges, OPEN_AT + GUARD, OPEN_AT + GUARD + WINDOW, OPEN_AT)
    show("frequency_before_mhz", before / 1e6)
    show("frequency_after_mhz", after / 1e6)
    show("bypass_step_ppm", figures.ppm(after_open, at_open))
    show("window_step_ppm", figures.ppm(after, before))
    show("drift_before_ppm", figures.ppm(at_open, figures.frequency_at(edges, start, OPEN_AT, start)))
    show("settle_from_run_us", (figures.frequency_settle(edges, OPEN_AT, STEP_LIMIT_PPM) - edges[0]) * 1e6)


# Supply pushing by AC and by a small step

def ac_currents(env, name, lines):
    """Held ringtop and ringbot currents from an AC sweep, as source and sink currents."""
    body = ["op", "echo held $&i(vhold0) $&i(vhold1)", f"ac {AC_SWEEP}", "let top_re = real(i(vhold0))",
            "let top_im = imag(i(vhold0))", "let bottom_re = -real(i(vhold1))", "let bottom_im = -imag(i(vhold1))",
            f"wrdata {name}.dat top_re top_im bottom_re bottom_im"]
    text = run_batch(env, name, lines + [".option sparse"] + batch_control(body))
    held = fit.tagged_lines(text, "held")
    if len(held) != 1 or len(held[0]) != 2:
        raise CheckError(f"the held currents were not printed, see {name}.log")
    show("source_current_ua", held[0][0] * 1e6)
    show("sink_current_ua", -held[0][1] * 1e6)
    frequency, data = measure.read_wrdata(env["dir"] / f"{name}.dat", ["top_re", "top_im", "bottom_re", "bottom_im"])
    return frequency, data["top_re"] + 1j * data["top_im"], data["bottom_re"] + 1j * data["bottom_im"]


def held_ring(env, cells, band, means, supply, vctrl_line):
    """The ring held at its balance, ringtop and ringbot at their cycle means, filters in.

    run stays high, because with run low the first stage's pull-up feeds ringtop from vdd
    through the stage's reversed pfet and would count as source current.
    """
    return head(env, "Numira held ring for AC") + [
        supply, vctrl_line,
        *ring_cells(cells, {"run": "vdd", "filter_enable": "vdd", **band_nets(band)}),
        *noise.hold(noise.RING_TOP, means[noise.RING_TOP], 0),
        *noise.hold(noise.RING_BOTTOM, means[noise.RING_BOTTOM], 1),
    ]


def at_frequency(frequency, values, at):
    return complex(np.interp(np.log(at), np.log(frequency), values.real),
                   np.interp(np.log(at), np.log(frequency), values.imag))


def supply_pushing(env):
    vdd = env["vdd"]
    vco_structure(env)
    band, vctrl = SEARCH_BAND, FIXED_VCTRL
    top_at = SETTLE_RUN
    bottom_at = top_at + 2 * PUSH_WINDOW
    push_at = bottom_at + 2 * PUSH_WINDOW
    stop = push_at + PUSH_SETTLE + PUSH_WINDOW
    print(f"supply pushing: band {band}, vctrl {vctrl} V, {INJECTED * 1e6:.0f} uA into ringtop at "
          f"{top_at * 1e6:.2f} us and into ringbot at {bottom_at * 1e6:.2f} us, vdd up {PUSH_STEP * 1e3:.0f} mV at "
          f"{push_at * 1e6:.2f} us", flush=True)

    # Settled ring, current steps into ringtop and ringbot, then a small supply step
    # The bypass stays closed, so the lines settle within the window. A filter passes DC, so
    # the settled change is the pushing with the filters in as well.
    def lines(cells):
        return [f"vsupply vdd 0 PWL(0 {vdd} {push_at:.4e} {vdd} {push_at + 1e-9:.4e} {vdd + PUSH_STEP})",
                f"vctrl vctrl 0 {vctrl:.5f}",
                f"iintop 0 xvco.{noise.RING_TOP} PWL(0 0 {top_at:.4e} 0 {top_at + 1e-9:.4e} {INJECTED})",
                f"iinbottom 0 xvco.{noise.RING_BOTTOM} PWL(0 0 {bottom_at:.4e} 0 {bottom_at + 1e-9:.4e} {INJECTED})",
                *driver("run", [(1e-9, 1)], vdd),
                *ring_cells(cells, {"filter_enable": "0", **band_nets(band)})]

    time, data, edges, guess = free_run(env, "push_step", "Numira ring supply pushing", stop, lines, RING_PROBES)

    def settled(at):
        return figures.frequency(edges, at - PUSH_WINDOW, at)

    base, with_top, with_both = settled(top_at), settled(bottom_at), settled(push_at)
    after = settled(stop)
    slow_top = 2 * math.pi * (with_top - base) / INJECTED
    slow_bottom = 2 * math.pi * (with_both - with_top) / INJECTED
    step_push = (after - with_both) / PUSH_STEP
    show("frequency_mhz", base / 1e6)
    show("drift_before_ppm", figures.ppm(base, figures.frequency(edges, top_at - 2 * PUSH_WINDOW, top_at - PUSH_WINDOW)))
    show("top_sensitivity_mhz_per_ua", slow_top / 2 / math.pi * 1e-12)
    show("bottom_sensitivity_mhz_per_ua", slow_bottom / 2 / math.pi * 1e-12)
    show("pushing_step_mhz_per_v", step_push / 1e6)
    show("pushing_step_pct_per_v", 100 * step_push / with_both)
    show("step_window_drift_ppm", figures.ppm(after, figures.frequency(edges, stop - 2 * PUSH_WINDOW, stop - PUSH_WINDOW)))

    # Source and sink currents from vdd at the settled cycle means
    means = cycle_means(env, time, data, top_at - PUSH_WINDOW, top_at, 1 / base)
    cells = fit.Cells(env["netlist"])
    lines = held_ring(env, cells, band, means, f"vsupply vdd 0 dc {vdd} ac 1", f"vctrl vctrl 0 {vctrl:.5f}")
    frequency, top, bottom = ac_currents(env, "push_ac", lines)
    pushing = figures.pushing_hz_per_volt(top, bottom, slow_top, slow_bottom)
    low = at_frequency(frequency, pushing, frequency[0]).real
    show("pushing_ac_mhz_per_v", low / 1e6)
    show("pushing_ac_pct_per_v", 100 * low / base)
    show("pushing_ac_1mhz_mhz_per_v", abs(at_frequency(frequency, pushing, 1e6)) / 1e6)
    show("source_from_vdd_ua_per_v", at_frequency(frequency, top, frequency[0]).real * 1e6)
    show("sink_from_vdd_ua_per_v", at_frequency(frequency, bottom, frequency[0]).real * 1e6)
    write_columns(env["dir"] / "push_ac.csv", ["frequency_hz", "pushing_re_hz_per_v", "pushing_im_hz_per_v"],
                  [frequency, pushing.real, pushing.imag])


# Supply step while locked

def closing(params, ring_settle_us):
    """Reference start, divider release and pump enable, as loop.loop_timing places them.

    loop.loop_timing waits twice the bias's settling from enable low, but the loop deck starts
    with the bias enabled at its operating point. Only the ring's own start must pass, so the
    pump closes after ring_settle_us instead.
    """
    cycles = math.ceil(max(loop.SETTLE_MIN, ring_settle_us * 1e-6) / T_REF)
    first = T_REF
    print(f"the bias settles in {params['bias_settle'] * 1e6:.2f} us from enable low, which the loop deck "
          f"does not replay; the pump closes {cycles} cycles after the first reference edge", flush=True)
    return first, first + (cycles - 1) * T_REF + 3e-9, first + (cycles - 1) * T_REF + T_REF / 2


def locked_step(env, settle_us, after_us, ring_settle_us):
    vdd = env["vdd"]
    vco_structure(env)
    params = loop.fitted(env)
    env["params"] = params
    code, vlock = loop.mid_band(params)
    first, release, enable = closing(params, ring_settle_us)
    step_at = enable + round(settle_us * 1e-6 / T_REF) * T_REF + T_REF / 4
    stop = step_at + after_us * 1e-6
    # Step toward the middle of the supply range, up from the typical corner
    target = vdd - SUPPLY_STEP if vdd > 1.85 else vdd + SUPPLY_STEP
    print(f"locked step: N = {loop.N}, band {code}, preset vctrl {vlock:.4f} V, pump closes at "
          f"{enable * 1e9:.0f} ns, vdd {vdd:.2f} to {target:.2f} V at {step_at * 1e6:.3f} us, stop at "
          f"{stop * 1e6:.3f} us", flush=True)
    text = loop.loop_deck(env, code, vlock, (first, release, enable, stop))
    supply = f"vsupply vdd 0 {vdd}"
    if text.count(supply + "\n") != 1:
        raise CheckError("the loop deck's supply line is not where the check expects it")
    text = text.replace(supply + "\n", f"vsupply vdd 0 PWL(0 {vdd} {step_at:.6e} {vdd} "
                                       f"{step_at + SUPPLY_EDGE:.6e} {target:.4f})\n")
    deck = env["dir"] / "loop.sp"
    deck.write_text(text)
    _, cpu = batch.run_ngspice(deck, env["dir"] / "loop.log", CheckError)
    env["cpu"] += cpu
    names = ["v(ref)", "v(fb)", "v(vctrl)"]
    time, data = measure.read_wrdata(env["dir"] / "loop.dat", names)
    print(f"loop run: {cpu:.0f} s of CPU, {len(time)} time points", flush=True)

    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges, T_REF, record=(enable, time[-1]))
    write_columns(env["dir"] / "phase_error.csv", ["time_s", "phase_error_s"], [times, errors])
    result = figures.step_response(times, errors, step_at, LOCK_LIMIT)
    show("vdd_after_v", target)
    show("initial_error_ps", errors[0] * 1e12)
    show("error_before_ps", result["baseline"] * 1e12)
    show("excursion_ps", result["excursion"] * 1e12)
    show("peak_error_ps", result["peak"] * 1e12)
    show("last_error_ps", result["last"] * 1e12)
    if result["recovery"] is None:
        print("phase error still over 100 ps at the end of the run", flush=True)
    else:
        show("recovery_ns", result["recovery"] * 1e9)
    show("lock_held", float(result["recovery"] is not None and result["last"] < LOCK_LIMIT))
    show("vctrl_shift_mv", (np.interp(stop, time, data["v(vctrl)"]) - np.interp(step_at, time, data["v(vctrl)"])) * 1e3)


# Control gain

def vctrl_gain(env):
    vdd = env["vdd"]
    vco_structure(env)
    band, vctrl = SEARCH_BAND, FIXED_VCTRL

    # Cycle means of ringtop and ringbot once the ring has settled
    # The bypass stays closed, because with the filters in the ring's start decays with the
    # filters' own time constant. The filters pass DC, so the means are those of the locked ring.
    def lines(cells):
        return [f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}",
                *driver("run", [(1e-9, 1)], vdd),
                *ring_cells(cells, {"filter_enable": "0", **band_nets(band)})]

    time, data, edges, _ = free_run(env, "means", "Numira ring cycle means", SETTLE_RUN, lines, RING_PROBES)
    frequency_settled = figures.frequency(edges, SETTLE_RUN - PUSH_WINDOW, SETTLE_RUN)
    show("frequency_mhz", frequency_settled / 1e6)
    means = cycle_means(env, time, data, SETTLE_RUN - PUSH_WINDOW, SETTLE_RUN, 1 / frequency_settled)

    # Source and sink currents from vctrl
    cells = fit.Cells(env["netlist"])
    lines = held_ring(env, cells, band, means, f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 dc {vctrl:.5f} ac 1")
    frequency, top, bottom = ac_currents(env, "vctrl_ac", lines)
    low = at_frequency(frequency, top, frequency[0])
    show("source_gm_ua_per_v", low.real * 1e6)
    show("sink_gm_ua_per_v", at_frequency(frequency, bottom, frequency[0]).real * 1e6)
    show("source_flatness_loop_band_db", figures.flatness_db(frequency, np.abs(top), frequency[0], LOOP_BAND))
    show("source_flatness_10x_db", figures.flatness_db(frequency, np.abs(top), frequency[0], 10 * LOOP_BAND))
    phase = np.angle(at_frequency(frequency, top, LOOP_BAND) / low, deg=True)
    show("source_phase_loop_band_deg", phase)
    write_columns(env["dir"] / "vctrl_ac.csv", ["frequency_hz", "source_re", "source_im", "sink_re", "sink_im"],
                  [frequency, top.real, top.imag, bottom.real, bottom.imag])


CHECKS = {"cold_start": cold_start, "bypass_step": bypass_step, "supply_pushing": supply_pushing,
          "locked_step": locked_step, "vctrl_gain": vctrl_gain}


def main():
    parser = argparse.ArgumentParser(description="Numira ring bias checks at signoff's corner")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--settle-us", type=float, default=1.0, help="locked_step: loop settling before the step")
    parser.add_argument("--after-us", type=float, default=0.8, help="locked_step: run after the step")
    parser.add_argument("--ring-settle-us", type=float, default=0.3,
                        help="locked_step: ring running at the preset vctrl before the pump closes")
    args = parser.parse_args()
    try:
        env = batch.environment(CheckError)
        env["dir"].mkdir(parents=True, exist_ok=True)
        env["cpu"] = 0.0
        print(f"{args.check} at {env['corner']}", flush=True)
        if args.check == "locked_step":
            locked_step(env, args.settle_us, args.after_us, args.ring_settle_us)
        else:
            CHECKS[args.check](env)
        show("cpu_s", env["cpu"])
    except (CheckError, fit.FitError, loop.BenchError, noise.NoiseError, measure.MeasurementError,
            SharedNgspiceError, OSError) as error:
        print(f"{args.check} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
