#!/usr/bin/env python3
# Numira jitter estimate
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget, fit  # noqa: E402
from numira import batch  # noqa: E402
from numira.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_LOW, OFFSET_HIGH = 10e3, 25e6
OFFSET_POINTS = 400

# Kicks are triangles of 2 fC, about 1 % of the charge a ring node swings, so the phase
# answers linearly. They are spread over three nets in one transient, three cycles apart.
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 5e-12
KICKS = {"stage": 18, "top": 9, "bottom": 5}
KICK_SPACING = 3
SETTLE_CYCLES = 6
STEPS_PER_CYCLE = 100
KICK_SEED = 20

# Current steps into ringtop and then ringbot after the kicks give the sensitivity to slow noise directly
STEP_CURRENT = 5e-6
STEP_SETTLE_CYCLES = 4
STEP_CYCLES = 8

BIAS_POINTS = 12
HOLD_OHMS = 1.0
NOISE_SWEEP = "dec 5 1e3 1e10"
PUMP_BAND = (1e6, 10e6)

# Device split of the source deck
NOISE_TOTAL = "onoise_spectrum"
SPLIT_TOLERANCE = 1e-6
SOURCE_GROUP = "ring source and bias"
FILTER_GROUP = "bias filter resistors"
SPLIT_BAND = (0.3e6, 2e6)

# numira_vco names each filter resistor after the line it filters (xrpbias, xrnbias, xrvmid)
FILTER_RESISTOR = re.compile(r"^xr(pbias|nbias|vmid)", re.I)

# Internal nets of numira_vco that the benches reach
RING_NODES = ("n1", "n2", "n3")
RING_TOP = "ringtop"
RING_BOTTOM = "ringbot"

ESTIMATE_NOTE = ("estimate from simulated sensitivities and device noise: ring impulse sensitivity from "
                 "charge kicks, device noise from .noise at bias points, reference taken as noiseless")
LEFT_OUT = "reference, PFD, dividers, output buffer, supply and substrate noise"


class NoiseError(Exception):
    pass


def subckt_ports(netlist_text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist_text, re.M | re.I)
    if not found:
        raise NoiseError(f"subcircuit {name} is not in the netlist")
    return found.group(1).split()


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{cell} has ports {missing} that the noise benches do not drive")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def check_inner_nets(netlist_text):
    words = set(vco_body(netlist_text).split())
    missing = [net for net in (*RING_NODES, RING_TOP, RING_BOTTOM) if net not in words]
    if missing:
        raise NoiseError(f"numira_vco has no nets {missing}; the kick and hold points must follow the ring")


def vco_body(netlist_text):
    body = re.search(r"^\.subckt\s+numira_vco\b.*?^\.ends", netlist_text, re.M | re.I | re.S)
    if not body:
        raise NoiseError("numira_vco has no body in the netlist")
    return body.group(0)


def filter_resistors(netlist_text):
    """Instance paths of the bias filters' resistors inside numira_vco, as ngspice names them."""
    names = []
    for line in vco_body(netlist_text).splitlines():
        words = line.split()
        if not words or not FILTER_RESISTOR.match(words[0]):
            continue
        if not any(word.lower().startswith("sky130_fd_pr__res_") for word in words[1:]):
            raise NoiseError(f"numira_vco instance {words[0]} is named as a filter resistor but is no kit resistor")
        names.append(f"xvco.{words[0].lower()}")
    if not names and "filter_enable" in subckt_ports(netlist_text, "numira_vco"):
        raise NoiseError(f"numira_vco has filter_enable but no filter resistor named {FILTER_RESISTOR.pattern}")
    return names


def bit_levels(value, vdd):
    return [vdd if value >> bit & 1 else 0.0 for bit in range(4)]


def ring_deck(env, band, vctrl, run_level, filters=True):
    """Ring with its bias and the divide-by-2 as load, as in the loop, its bias filters in or bypassed."""
    vdd = env["vdd"]
    text = Path(env["netlist"]).read_text()
    check_inner_nets(text)
    nets = {"vdd": "vdd", "vss": "0", "run": "run", "filter_enable": "vdd" if filters else "0", "vctrl": "vctrl",
            "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring", "vmid": "vmid", "out": "clkvco",
            **{f"band{bit}": f"band{bit}" for bit in range(4)}}
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vsupply vdd 0 {vdd}",
        f"venable enable 0 {vdd}",
        run_level,
        f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
        *[f"vb{bit} band{bit} 0 {level}" for bit, level in enumerate(bit_levels(band, vdd))],
        instance("xbias", "numira_bias", subckt_ports(text, "numira_bias"),
                 {"vdd": "vdd", "vss": "0", "enable": "enable", "nbias_cp": "nbias_cp",
                  "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring", "vmid": "vmid"}),
        instance("xvco", "numira_vco", subckt_ports(text, "numira_vco"), nets),
        instance("xdiv2", "numira_div2", subckt_ports(text, "numira_div2"),
                 {"vdd": "vdd", "vss": "0", "clk": "clkvco", "out": "clkdiv", "outb": "clkdivb"}),
        "* the divide-by-N clock input",
        "cdivn clkdiv 0 10f",
    ]
    return lines


def control(lines):
    return [".option method=trap", ".control", "set num_threads=1", "set norefvalue", "set wr_singlescale",
            "set wr_vecnames", "set numdgt=15", *lines, ".endc", ".end", ""]


# Ring transient with kicks

def kick_schedule(period):
    rng = np.random.default_rng(KICK_SEED)
    order = [name for name, count in KICKS.items() for _ in range(count)]
    rng.shuffle(order)
    slots = {name: rng.permutation(count) for name, count in KICKS.items()}
    used = {name: 0 for name in KICKS}
    schedule = []
    for index, name in enumerate(order):
        slot = slots[name][used[name]]
        used[name] += 1
        phase = (slot + rng.uniform()) / KICKS[name]
        schedule.append((name, (SETTLE_CYCLES + KICK_SPACING * index + phase) * period))
    return schedule


def kick_source(name, node, times, step_at=None):
    points = ["0 0"]
    peak = KICK_CHARGE / KICK_HALF_WIDTH
    for t in times:
        points += [f"{t - KICK_HALF_WIDTH:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_HALF_WIDTH:.6e} 0"]
    if step_at is not None:
        points += [f"{step_at:.6e} 0", f"{step_at + 2 * KICK_HALF_WIDTH:.6e} {STEP_CURRENT:.6e}"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def ring_transient(env, band, vctrl, period, out_dir):
    vdd = env["vdd"]
    schedule = kick_schedule(period)
    step_cycles = STEP_SETTLE_CYCLES + STEP_CYCLES + 1
    steps = {"top": (SETTLE_CYCLES + KICK_SPACING * len(schedule) + 2) * period}
    steps["bottom"] = steps["top"] + step_cycles * period
    stop = steps["bottom"] + step_cycles * period
    targets = {"stage": f"xvco.{RING_NODES[0]}", "top": f"xvco.{RING_TOP}", "bottom": f"xvco.{RING_BOTTOM}"}
    sources = [kick_source(f"ikick_{name}", node, [t for kind, t in schedule if kind == name], steps.get(name))
               for name, node in targets.items()]
    step = period / STEPS_PER_CYCLE
    probes = [f"v(xvco.{net})" for net in (*RING_NODES, RING_TOP, RING_BOTTOM)] + ["v(clkvco)"]
    # Start the ring on its bypassed bias lines, as a restart does, so the kicks see the lines at
    # their DC values instead of the slow recovery of a start with the filters in
    lines = ["* Numira ring impulse sensitivity",
             *ring_deck(env, band, vctrl, f"vrun run 0 pwl(0 0 0.2n {vdd})", filters=False), *sources]
    lines += control([f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata kicks.dat {' '.join(probes)}"])
    deck = out_dir / "kicks.sp"
    deck.write_text("\n".join(lines))
    print(f"noise: ring transient, {len(schedule)} kicks and two current steps over {stop * 1e9:.0f} ns", flush=True)
    _, cpu = batch.run_ngspice(deck, out_dir / "kicks.log", NoiseError)
    t, waves = read_wrdata(out_dir / "kicks.dat", probes)
    return {"schedule": schedule, "steps": steps, "t": t, "waves": waves, "cpu": cpu}


def sensitivities(env, run, period):
    """Kick sensitivities, free-running period and slow sensitivities of the ring.

    A kick's sensitivity is its phase step per charge in rad/C, against its phase after a rising n1
    edge. The slow sensitivities of ringtop and ringbot are in rad/s per A.
    """
    half = env["vdd"] / 2
    t, waves, schedule, steps = run["t"], run["waves"], run["schedule"], run["steps"]
    stage = crossings(t, waves[f"v(xvco.{RING_NODES[0]})"], half)
    out = crossings(t, waves["v(clkvco)"], half)
    kicks = np.array([time for _, time in schedule])
    if out.size < SETTLE_CYCLES + KICK_SPACING * len(schedule) + 2 * STEP_CYCLES:
        raise NoiseError(f"ring gave {out.size} edges, too few for {len(schedule)} kicks and the steps")

    # Fit the free-running period on the cycles that no kick touches
    starts, lengths = [], []
    for first, second in zip(out[:-1], out[1:]):
        nearby = kicks[(kicks > first - 1.2 * period) & (kicks < second)]
        if 4 * period < first and second < steps["top"] and nearby.size == 0:
            starts.append(first)
            lengths.append(second - first)
    if len(starts) < len(schedule) // 2:
        raise NoiseError(f"only {len(starts)} quiet ring cycles to fit the period")
    fit = np.polyfit(np.array(starts) * 1e6, lengths, 2)
    free = np.polyval(fit, starts[-1] * 1e6)

    # Read each kick's phase step two edges later
    result = {name: [] for name in KICKS}
    for name, time in schedule:
        after = np.searchsorted(out, time)
        before = after - 1
        if before < 1 or after + 1 >= out.size:
            raise NoiseError(f"kick at {time * 1e9:.2f} ns has no edges around it")
        elapsed = out[after + 1] - out[before]
        local = np.polyval(fit, (out[before] + elapsed / 2) * 1e6)
        shift = -2 * math.pi * (elapsed - 2 * local) / local
        reference = stage[np.searchsorted(stage, time) - 1]
        phase = ((time - reference) / period) % 1.0
        result[name].append((phase, shift / KICK_CHARGE))

    # Compare the period after each current step with the one before it
    def settled_period(start):
        first = start + STEP_SETTLE_CYCLES * period
        edges = out[(out > first) & (out < first + (STEP_CYCLES + 1) * period)]
        if edges.size < STEP_CYCLES:
            raise NoiseError(f"too few ring edges after the current step at {start * 1e9:.1f} ns")
        return (edges[-1] - edges[0]) / (edges.size - 1)

    with_top = settled_period(steps["top"])
    with_both = settled_period(steps["bottom"])
    slow = {"top": 2 * math.pi * (1 / with_top - 1 / np.polyval(fit, steps["top"] * 1e6)) / STEP_CURRENT,
            "bottom": 2 * math.pi * (1 / with_both - 1 / with_top) / STEP_CURRENT}
    return {name: np.array(sorted(values)) for name, values in result.items()}, free, slow


def bias_points(env, t, waves, period):
    """Net voltages at BIAS_POINTS phases of one settled cycle, and whether n1 rises there."""
    half = env["vdd"] / 2
    node = waves[f"v(xvco.{RING_NODES[0]})"]
    edges = crossings(t, node, half)
    edges = edges[edges > 3 * period]
    if edges.size < 2:
        raise NoiseError("ring did not settle before the kicks")
    start = edges[0]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    times = start + phases * period
    points = []
    for phase, when in zip(phases, times):
        values = {net: float(np.interp(when, t, waves[f"v(xvco.{net})"]))
                  for net in (*RING_NODES, RING_TOP, RING_BOTTOM)}
        slope = np.interp(when + period / 100, t, node) - np.interp(when - period / 100, t, node)
        points.append({"phase": float(phase), "volts": values, "rising": bool(slope > 0)})
    cycle = (t >= start) & (t <= start + period)
    means = {net: float(np.mean(waves[f"v(xvco.{net})"][cycle])) for net in (RING_TOP, RING_BOTTOM)}
    return points, means


# Device noise at bias points

def hold(net, volts, index):
    return [f"rhold{index} xvco.{net} hold{index} {HOLD_OHMS} noisy=0",
            f"vhold{index} hold{index} 0 {volts:.6f}"]


def read_spectrum(path):
    frequency, columns = read_wrdata(path, ["onoise_spectrum"])
    return frequency, columns["onoise_spectrum"] ** 2 / HOLD_OHMS ** 2


def stage_noise(env, band, vctrl, points, out_dir):
    """Short-circuit noise current into n1, every ring net held at a bias point of the cycle."""
    nets = (*RING_NODES, RING_TOP, RING_BOTTOM)
    lines = ["* Numira ring stage noise at bias points",
             *ring_deck(env, band, vctrl, f"vrun run 0 {env['vdd']}")]
    for index, net in enumerate(nets):
        lines += hold(net, points[0]["volts"][net], index)
    body = []
    for number, point in enumerate(points):
        for index, net in enumerate(nets):
            body.append(f"alter vhold{index} dc = {point['volts'][net]:.6f}")
        body += [f"noise v(xvco.{RING_NODES[0]},hold0) vctrl {NOISE_SWEEP}", "setplot previous",
                 f"wrdata stage{number}.dat onoise_spectrum", "destroy all"]
    deck = out_dir / "stage_noise.sp"
    deck.write_text("\n".join(lines + [".option sparse"] + control(body)))
    print(f"noise: ring stage noise at {len(points)} bias points", flush=True)
    _, cpu = batch.run_ngspice(deck, out_dir / "stage_noise.log", NoiseError)
    spectra = []
    for number in range(len(points)):
        frequency, density = read_spectrum(out_dir / f"stage{number}.dat")
        spectra.append(density)
    return frequency, np.array(spectra), cpu


def device_of(vector):
    """Instance path of the device that a per-device noise vector of ngspice belongs to."""
    parts = vector.lower()[len("onoise") + 1:].split(".")

    # Kit devices are subcircuits, so the last name is the model's own element inside the instance
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]


def read_devices(path):
    """Noise current of every device through the hold, from a wrdata file of a whole noise plot.

    Returns the frequency, the total in A^2/Hz and a dict of device spectra. Each device's
    generators are left out, since its own vector is their sum, and the devices must add up to
    the total. Note that the kit's nfet writes NaN for the drain noise of an off band switch at
    ff and -40 C, which ngspice leaves out of the device's sum, so the generators are not read.
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    header = lines[0].split() if lines else []
    vectors = [name for name in header if name.lower().startswith(("onoise.", "onoise_"))
               and name.lower() != NOISE_TOTAL]
    if not vectors:
        raise NoiseError(f"{path}: no per-device noise vectors")
    present = set(vectors)
    own = [name for name in vectors
           if not any(head != name and head in present for head in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]))]

    # Keep the scale, the total and the devices' own vectors in a file of their own
    wanted = [NOISE_TOTAL, *own]
    repeated = [name for name in wanted if header.count(name) > 1]
    if repeated:
        raise MeasurementError(f"{path}: column '{repeated[0]}' appears {header.count(repeated[0])} times")
    keep = [0, *(header.index(name) for name in wanted)]
    rows = [" ".join(header[index] for index in keep)]
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(f"{path}: line {number}: {len(tokens)} values, the header names {len(header)}")
        rows.append(" ".join(tokens[index] for index in keep))
    with tempfile.TemporaryDirectory() as folder:
        own_path = Path(folder) / path.name
        own_path.write_text("\n".join(rows) + "\n", encoding="ascii")
        frequency, columns = read_wrdata(own_path, wanted)

    # Sum each device's own vectors
    devices = {}
    for name in own:
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + columns[name] ** 2 / HOLD_OHMS ** 2
    total = columns[NOISE_TOTAL] ** 2 / HOLD_OHMS ** 2

    # Check that the split is exact
    if np.any(total <= 0):
        raise NoiseError(f"{path}: the total noise is not positive at every frequency")
    error = float(np.max(np.abs(sum(devices.values()) / total - 1)))
    if error > SPLIT_TOLERANCE:
        raise NoiseError(f"{path}: the devices add up to the total only within {error:.2e}")
    return frequency, total, devices


def source_noise(env, band, vctrl, means, out_dir):
    """Noise current of the ring's source and sink by device, ring stopped, both nets held at their cycle means.

    Each device gives its spectra into ringtop and ringbot and their cross spectrum, which the
    run across both holds gives as (top + bottom - both) / 2.
    """
    lines = ["* Numira ring source and sink noise", *ring_deck(env, band, vctrl, "vrun run 0 0")]
    lines += hold(RING_TOP, means[RING_TOP], 0) + hold(RING_BOTTOM, means[RING_BOTTOM], 1)
    outputs = {"top": f"v(xvco.{RING_TOP},hold0)", "bottom": f"v(xvco.{RING_BOTTOM},hold1)",
               "both": f"v(xvco.{RING_TOP},xvco.{RING_BOTTOM})"}
    body = []
    for name, output in outputs.items():
        body += [f"noise {output} vctrl {NOISE_SWEEP} 1", "setplot previous", f"wrdata source_{name}.dat all",
                 "destroy all"]
    deck = out_dir / "source_noise.sp"
    deck.write_text("\n".join(lines + [".option sparse"] + control(body)))
    print("noise: ring source and sink noise by device", flush=True)
    _, cpu = batch.run_ngspice(deck, out_dir / "source_noise.log", NoiseError)

    # Pair the three runs device by device
    runs = {}
    for name in outputs:
        frequency, _, runs[name] = read_devices(out_dir / f"source_{name}.dat")
        if name == "top":
            first = frequency
        elif not np.allclose(frequency, first):
            raise NoiseError(f"the source runs differ in frequency ({name})")
    if not set(runs["top"]) == set(runs["bottom"]) == set(runs["both"]):
        raise NoiseError("the source runs name different devices")
    devices = {device: {"top": runs["top"][device], "bottom": runs["bottom"][device],
                        "cross": (runs["top"][device] + runs["bottom"][device] - runs["both"][device]) / 2}
               for device in runs["top"]}
    return first, devices, cpu


def source_groups(devices, filters):
    """Source and sink spectra summed into the estimate's lines, the filter resistors on a line of their own."""
    missing = [name for name in filters if name not in devices]
    if missing:
        raise NoiseError(f"filter resistors {missing} give no noise in the source deck")
    groups = {}
    for device, spectra in devices.items():
        group = groups.setdefault(FILTER_GROUP if device in filters else SOURCE_GROUP,
                                  {key: 0.0 for key in spectra})
        for key, value in spectra.items():
            group[key] = group[key] + value
    return {name: groups[name] for name in (SOURCE_GROUP, FILTER_GROUP) if name in groups}


# Pump noise and reset width

def pump_lines(env, levels, vctrl):
    text = Path(env["netlist"]).read_text()
    nets = {"vdd": "vdd", "vss": "0", "enable": "enable", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
            "nbias_cp": "nbias_cp", "preset": "preset", "vmid": "vmid", "out": "vctrl"}
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vsupply vdd 0 {env['vdd']}",
        f"venable enable 0 dc {env['vdd']} ac 1",
        "vpreset preset 0 0",
        *levels,
        instance("xbias", "numira_bias", subckt_ports(text, "numira_bias"),
                 {"vdd": "vdd", "vss": "0", "enable": "enable", "nbias_cp": "nbias_cp",
                  "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring", "vmid": "vmid"}),
        instance("xcp", "numira_cp", subckt_ports(text, "numira_cp"), nets),
        f"rhold vctrl hold {HOLD_OHMS} noisy=0",
        f"vhold hold 0 {vctrl:.5f}",
    ]


def reset_width(env, vctrl, out_dir):
    """On-time of up and dn when ref and fb edges arrive together, read on the second pair."""
    vdd = env["vdd"]
    text = Path(env["netlist"]).read_text()
    nets = {"vdd": "vdd", "vss": "0", "enable": "enable", "ref": "ref", "fb": "fb", "up": "up", "upb": "upb",
            "dn": "dn", "dnb": "dnb", "up_sense": "up_sense", "dn_sense": "dn_sense"}
    lines = ["* Numira reset width", fit.REF_DRIVER, *pump_lines(env, [], vctrl),
             f"vsource source 0 pulse(0 {vdd} 0.3n 100p 100p 0.9n 2n)",
             "xref vdd 0 source ref numira_refdriver",
             "xfb vdd 0 source fb numira_refdriver",
             instance("xpfd", "numira_pfd", subckt_ports(text, "numira_pfd"), nets),
             "* logic input pins and route on the sense outputs",
             "csenseup up_sense 0 5f",
             "csensedn dn_sense 0 5f"]
    lines += control(["tran 2p 3n 0 2p", "wrdata reset.dat v(up) v(dn)"])
    deck = out_dir / "reset.sp"
    deck.write_text("\n".join(lines))
    print("noise: reset width", flush=True)
    _, cpu = batch.run_ngspice(deck, out_dir / "reset.log", NoiseError)
    t, waves = read_wrdata(out_dir / "reset.dat", ["v(up)", "v(dn)"])
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = crossings(t, waves[name], vdd / 2)
        falls = crossings(t, waves[name], vdd / 2, rising=False)
        rises = rises[rises > 2e-9]
        falls = falls[falls > rises[0]] if rises.size else falls[:0]
        if rises.size == 0 or falls.size == 0:
            raise NoiseError(f"no {name} pulse on the edge pair, see reset.log")
        widths.append(falls[0] - rises[0])
    return float(np.mean(widths)), cpu


def pump_noise(env, vctrl, out_dir):
    """Output noise current of the pump with up and dn both on, out held at vctrl."""
    vdd = env["vdd"]
    levels = [f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    lines = ["* Numira pump noise", *pump_lines(env, levels, vctrl), ".option sparse"]
    lines += control([f"noise v(vctrl,hold) venable {NOISE_SWEEP}", "setplot previous",
                      "wrdata pump.dat onoise_spectrum"])
    deck = out_dir / "pump_noise.sp"
    deck.write_text("\n".join(lines))
    print("noise: pump noise", flush=True)
    _, cpu = batch.run_ngspice(deck, out_dir / "pump_noise.log", NoiseError)
    frequency, density = read_spectrum(out_dir / "pump.dat")
    return frequency, density, cpu


# Phase noise of the ring

def interpolate_log(frequency, density, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def periodic_interp(phases, samples, at):
    order = np.argsort(phases)
    phases, samples = phases[order], samples[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(at, wrapped, np.tile(samples, 3))


def source_band(ring, spectra, offsets):
    """Frequency noise from the slow noise of a group of source and sink devices, rad^2/s^2 a hertz."""
    frequency = ring["frequency"]
    slow_top, slow_bottom = ring["slow"]["top"], ring["slow"]["bottom"]
    band = (slow_top ** 2 * interpolate_log(frequency, spectra["top"], offsets)
            + slow_bottom ** 2 * interpolate_log(frequency, spectra["bottom"], offsets)
            + 2 * slow_top * slow_bottom * np.interp(np.log(offsets), np.log(frequency), spectra["cross"]))
    return np.maximum(band, 0)


def source_term(ring, spectra, offsets):
    """Frequency noise of a group of source and sink devices, in rad^2/s^2 a hertz.

    The source and sink currents are nearly stationary. Their slow noise converts through the
    sensitivities that the current steps measured, and their white noise near the harmonics
    through the spread of the kick sensitivities.
    """
    frequency, f0 = ring["frequency"], ring["f0"]
    top, bottom = ring["h"]["top"][:, 1], ring["h"]["bottom"][:, 1]
    white = (np.var(top) * interpolate_log(frequency, spectra["top"], f0)
             + np.var(bottom) * interpolate_log(frequency, spectra["bottom"], f0))
    return source_band(ring, spectra, offsets) + white


def ring_terms(ring, offsets):
    """Frequency noise of the free-running ring by source, in rad^2/s^2 a hertz, at each offset.

    The stage noise is split into the pull-up and pull-down halves of the cycle, each taken as
    one source, because a device conducts in one half only. The three stages add alike. The
    source and sink give one line for each of their groups.
    """
    frequency = ring["frequency"]
    f0 = ring["f0"]

    # Stages
    phases = np.array([point["phase"] for point in ring["points"]])
    rising = np.array([point["rising"] for point in ring["points"]])
    stage_h = periodic_interp(ring["h"]["stage"][:, 0], ring["h"]["stage"][:, 1], phases)
    spectra = ring["stage"]
    amplitude = np.sqrt(np.array([interpolate_log(frequency, spectrum, offsets) for spectrum in spectra]))
    band = (np.mean((stage_h * rising)[:, None] * amplitude, axis=0) ** 2
            + np.mean((stage_h * ~rising)[:, None] * amplitude, axis=0) ** 2)
    at_f0 = np.array([interpolate_log(frequency, spectrum, f0) for spectrum in spectra])
    coherent = (np.mean(stage_h * rising * np.sqrt(at_f0)) ** 2
                + np.mean(stage_h * ~rising * np.sqrt(at_f0)) ** 2)
    white = max(np.mean(stage_h ** 2 * at_f0) - coherent, 0)
    terms = {"ring stages": len(RING_NODES) * (band + white)}

    # Source and sink groups
    for name, group in ring["source"].items():
        terms[name] = source_term(ring, group, offsets)
    return terms


def simulate_ring(env, band, vctrl, f_ring, out_dir):
    filters = filter_resistors(Path(env["netlist"]).read_text())
    run = ring_transient(env, band, vctrl, 1 / f_ring, out_dir)
    h, period, slow = sensitivities(env, run, 1 / f_ring)
    points, means = bias_points(env, run["t"], run["waves"], 1 / f_ring)
    frequency, stage, cpu_stage = stage_noise(env, band, vctrl, points, out_dir)
    source_frequency, devices, cpu_source = source_noise(env, band, vctrl, means, out_dir)
    if not np.allclose(frequency, source_frequency):
        raise NoiseError("the stage and source sweeps differ in frequency")
    return {"band": band, "vctrl": vctrl, "f0": 1 / period, "h": h, "slow": slow, "points": points,
            "frequency": frequency, "stage": stage, "source": source_groups(devices, filters), "devices": devices,
            "filters": filters, "cpu": run["cpu"] + cpu_stage + cpu_source}


# Loop

def pump_wideband(pump):
    # Read the level over 1 to 10 MHz, where the loop passes it, because the pump's output rolls off by 1 GHz
    band = np.logspace(math.log10(PUMP_BAND[0]), math.log10(PUMP_BAND[1]), 21)
    return float(np.mean(interpolate_log(pump["frequency"], pump["density"], band)))


def loop_phase_noise(ring, pump, loop, temp, offsets, scale=1.0):
    """Phase noise of the ring inside the loop by source, in rad^2 a hertz.

    scale multiplies the ring's own frequency noise, for a ring frequency other than the simulated one.
    """
    omega = 2 * math.pi * offsets
    high_pass = np.abs(budget.ring_transfer(offsets, loop)) ** 2
    current_to_phase = np.abs(budget.pump_transfer(offsets, loop)) ** 2
    result = {name: scale * term / omega ** 2 * high_pass for name, term in ring_terms(ring, offsets).items()}

    # Pump with up and dn both on for the reset width of each reference cycle. Noise slower than
    # the reference passes as the mean of the window, wideband noise folds in as its duty.
    duty = pump["width"] * loop["fref_hz"]
    on = interpolate_log(pump["frequency"], pump["density"], offsets)
    result["charge pump"] = (duty ** 2 * on + duty * (1 - duty) * pump_wideband(pump)) * current_to_phase

    # R1 thermal noise
    kelvin = temp + 273.15
    result["R1"] = 4 * BOLTZMANN * kelvin * loop["r1_ohm"] * np.abs(budget.resistor_transfer(offsets, loop)) ** 2
    return result


def integrate(offsets, density):
    return float(np.trapezoid(density, offsets))


def jitter_from(phase_noise, offsets, f_ring):
    total = sum(phase_noise.values())
    rms = math.sqrt(integrate(offsets, total)) / (2 * math.pi * f_ring)
    split = {name: math.sqrt(integrate(offsets, value)) / (2 * math.pi * f_ring) for name, value in phase_noise.items()}
    return rms, split


def worst_case(ring, pump, loops, temp, offsets):
    """(rms jitter, loop, phase noise, split) of the loop with the most jitter.

    The ring's frequency noise is scaled by the square of each loop's ring frequency.
    """
    cases = []
    for loop in loops:
        target = loop["n"] * loop["fref_hz"]
        phase_noise = loop_phase_noise(ring, pump, loop, temp, offsets, scale=(target / ring["f0"]) ** 2)
        rms, split = jitter_from(phase_noise, offsets, target)
        cases.append((rms, loop, phase_noise, split))
    return max(cases, key=lambda case: case[0])


def ring_point(loops):
    """The loop at which to simulate the ring: the lowest control voltage.

    The ring's frequency noise over its squared frequency is highest at the lowest control
    current, so scaling from there to the other loops overstates them rather than understates.
    """
    if not loops:
        raise NoiseError("no loop to simulate the ring at")
    return min(loops, key=lambda loop: (control_voltage(loop), -loop["n"]))


def device_split(ring, loop, offsets):
    """Every source and sink device's share of the estimate, largest jitter first.

    Each row gives the device's noise current into ringtop that moves the ring as much, over
    0.3 to 2 MHz, in A rms, and its jitter in loop, in s rms. The rows add in power to the
    source lines of the estimate.
    """
    target = loop["n"] * loop["fref_hz"]
    scale = (target / ring["f0"]) ** 2
    high_pass = np.abs(budget.ring_transfer(offsets, loop)) ** 2 / (2 * math.pi * offsets) ** 2
    band = np.logspace(math.log10(SPLIT_BAND[0]), math.log10(SPLIT_BAND[1]), 41)
    if ring["slow"]["top"] == 0:
        raise NoiseError("the ring does not answer a current step into ringtop")
    rows = []
    for device, spectra in ring["devices"].items():
        current = math.sqrt(integrate(band, source_band(ring, spectra, band))) / abs(ring["slow"]["top"])
        phase = scale * source_term(ring, spectra, offsets) * high_pass
        rows.append({"device": device, "group": FILTER_GROUP if device in ring["filters"] else SOURCE_GROUP,
                     "current_a": current, "jitter_s": math.sqrt(integrate(offsets, phase)) / (2 * math.pi * target)})
    return sorted(rows, key=lambda row: -row["jitter_s"])


def offsets_grid():
    return np.logspace(math.log10(OFFSET_LOW), math.log10(OFFSET_HIGH), OFFSET_POINTS)


def control_voltage(loop):
    for key in ("vctrl", "vlock"):
        if key in loop:
            return float(loop[key])
    raise NoiseError("loop gives no control voltage (vctrl or vlock)")


def jitter_estimate(env, loop, out_dir, sweep=None):
    """Integrated jitter of the output clock, 10 kHz to 25 MHz, in ps, with the phase noise by source.

    The ring is simulated at the band and control voltage of loop. Every loop in sweep (other N and
    bands) reuses that ring with its frequency noise scaled by the square of the ring frequency, and
    the worst jitter over loop and sweep is returned.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    band, vctrl = int(loop["band"]), control_voltage(loop)
    f_ring = loop["n"] * loop["fref_hz"]
    print(f"noise: ring in band {band} at vctrl {vctrl:.4f} V, N = {loop['n']}, {f_ring / 1e6:.0f} MHz", flush=True)

    # Simulate the ring and the pump
    ring = simulate_ring(env, band, vctrl, f_ring, out_dir)
    print(f"noise: ring runs at {ring['f0'] / 1e6:.1f} MHz in the kick transient", flush=True)
    if abs(ring["f0"] / f_ring - 1) > 0.05:
        raise NoiseError(f"ring runs at {ring['f0'] / 1e6:.1f} MHz, more than 5 % from {f_ring / 1e6:.0f} MHz")
    if "reset_width_s" in loop:
        width, cpu_reset = float(loop["reset_width_s"]), 0.0
    else:
        width, cpu_reset = reset_width(env, vctrl, out_dir)
    frequency, density, cpu_pump = pump_noise(env, vctrl, out_dir)
    pump = {"width": width, "frequency": frequency, "density": density}
    cpu = ring["cpu"] + cpu_reset + cpu_pump

    # Combine through the loop at every point
    offsets = offsets_grid()
    rms, worst, phase_noise, split = worst_case(ring, pump, [loop, *(sweep or [])], env["temp"], offsets)
    simulated = worst_case(ring, pump, [loop], env["temp"], offsets)[0]

    result = {
        "jitter_ps": rms * 1e12,
        "by_source_ps": {name: value * 1e12 for name, value in split.items()},
        "n": int(worst["n"]),
        "band": int(worst["band"]),
        "simulated_jitter_ps": simulated * 1e12,
        "simulated_at": (int(loop["n"]), band, vctrl),
        "offsets_hz": offsets,
        "phase_noise": phase_noise,
        "f_out_hz": worst["n"] * worst["fref_hz"] / 2,
        "reset_width_s": width,
        "ring_f0_hz": ring["f0"],
        "mean_sensitivity": {name: float(values[:, 1].mean()) for name, values in ring["h"].items()},
        "slow_sensitivity": ring["slow"],
        "pump_wideband_a2_hz": pump_wideband(pump),
        "devices": device_split(ring, worst, offsets),
        "cpu_s": cpu,
        "note": ESTIMATE_NOTE,
    }
    write_report(result, out_dir)
    return result


def write_report(result, out_dir):
    """Phase noise of the output clock by source as a table, and the figures with their note."""
    offsets = result["offsets_hz"]
    names = list(result["phase_noise"])
    total = sum(result["phase_noise"].values())

    # Output clock is the ring divided by 2, so its phase is half the ring's
    def dbc(density):
        return 10 * np.log10(np.maximum(density / 4 / 2, 1e-300))

    header = ["offset_hz", "total_dbc_hz"] + [name.replace(" ", "_") + "_dbc_hz" for name in names]
    rows = [" ".join(header)]
    for index, offset in enumerate(offsets):
        values = [dbc(total[index])] + [dbc(result["phase_noise"][name][index]) for name in names]
        rows.append(f"{offset:.6e} " + " ".join(f"{value:.3f}" for value in values))
    (out_dir / "phase_noise.txt").write_text("\n".join(rows) + "\n")

    lines = [f"Integrated jitter, {OFFSET_LOW / 1e3:.0f} kHz to {OFFSET_HIGH / 1e6:.0f} MHz, output clock at "
             f"{result['f_out_hz'] / 1e6:.0f} MHz (N = {result['n']}, band {result['band']}): "
             f"{result['jitter_ps']:.2f} ps rms", f"This is an {result['note']}.",
             f"Left out: {LEFT_OUT}."]
    lines += [f"  {name}: {value:.2f} ps" for name, value in result["by_source_ps"].items()]
    n, band, vctrl = result["simulated_at"]
    lines += [f"Ring simulated at N = {n}, band {band}, vctrl {vctrl:.4f} V, where the estimate is "
              f"{result['simulated_jitter_ps']:.2f} ps. Other points scale its frequency noise by the square "
              f"of the ring frequency."]
    lines += [f"Pump wideband level {math.sqrt(result['pump_wideband_a2_hz']) * 1e12:.2f} pA/rtHz over "
              f"{PUMP_BAND[0] / 1e6:.0f} to {PUMP_BAND[1] / 1e6:.0f} MHz"]
    lines += [f"Reset width {result['reset_width_s'] * 1e12:.0f} ps, ring at {result['ring_f0_hz'] / 1e6:.1f} MHz "
              f"in the simulation, CPU {result['cpu_s']:.1f} s"]
    (out_dir / "noise_report.txt").write_text("\n".join(lines) + "\n")
    write_devices(result["devices"], out_dir / "source_devices.txt")
    for line in lines:
        print(f"noise: {line}", flush=True)


def write_devices(rows, path):
    table = ["device group current_na jitter_ps"]
    table += [f"{row['device']} {row['group'].replace(' ', '_')} {row['current_a'] * 1e9:.6g} {row['jitter_s'] * 1e12:.6g}"
              for row in rows]
    Path(path).write_text("\n".join(table) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Numira jitter estimate at the corner that signoff gives")
    parser.add_argument("params", help="numira_params.txt from model/fit.py")
    parser.add_argument("--n", type=int, help="divide ratio to simulate (default: the lowest control voltage)")
    parser.add_argument("--band", type=int, help="band to simulate with --n")
    parser.add_argument("--out", help="output folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        env = batch.environment(NoiseError)
        params = budget.read_params(args.params)
        rows = budget.sweep(params)
        if "pfd_reset" in params:
            rows = [{**row, "reset_width_s": params["pfd_reset"]} for row in rows]
        if args.n is not None:
            chosen = [row for row in rows if row["n"] == args.n and (args.band is None or row["band"] == args.band)]
            if not chosen:
                where = f" in band {args.band}" if args.band is not None else ""
                raise NoiseError(f"no band reaches N = {args.n}{where}")
            loop = chosen[0]
        else:
            loop = ring_point(rows)
        result = jitter_estimate(env, loop, Path(args.out) if args.out else env["dir"], sweep=rows)
    except (NoiseError, budget.BudgetError, MeasurementError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
