# Ring check figures
import math
import re
from pathlib import Path

import numpy as np

from numira.measure import MeasurementError
from numira.measure import _as_edges as _times
from numira.measure import _as_vector as _vector

FET_MODELS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTOR_MODELS = re.compile(r"^sky130_fd_pr__res_\w+$")


def period_means(time, values, edges):
    """Mean of values over each period between successive edges, and each period's midpoint."""
    time = _times(time, "time")
    values = _vector(values, "values")
    edges = _times(edges, "edges")
    if time.size != values.size:
        raise MeasurementError(f"time and values differ in length ({time.size} and {values.size})")
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges, at least 2 are needed for a period")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("edges lie outside the waveform")

    # Integrate on the waveform's own points, with the edges inserted
    grid = np.union1d(time, edges)
    wave = np.interp(grid, time, values)
    running = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (wave[1:] + wave[:-1]) / 2)])
    charge = np.interp(edges, grid, running)
    return (edges[1:] + edges[:-1]) / 2, np.diff(charge) / np.diff(edges)


def frequency(edges, start, stop, least=8):
    """Mean frequency of the edges inside start to stop."""
    edges = _times(edges, "edges")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                               f"at least {least} are needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_at(edges, start, stop, at, least=16):
    """Frequency at time at from a quadratic fit of edge time against edge count inside start to stop."""
    edges = _times(edges, "edges")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                               f"at least {least} are needed")
    count = np.arange(inside.size, dtype=float)
    scale = inside[-1] - inside[0]
    curve = np.polyfit(count, (inside - inside[0]) / scale, 2)
    # Solve for the fractional count at the requested time, then take the slope there
    roots = np.roots(curve - np.array([0.0, 0.0, (at - inside[0]) / scale]))
    real = roots[np.isreal(roots)].real
    if real.size == 0:
        raise MeasurementError(f"the edge fit does not reach {at * 1e9:.1f} ns")
    index = real[np.argmin(np.abs(real - np.interp(at, inside, count)))]
    return 1 / (np.polyval(np.polyder(curve), index) * scale)


def frequency_settle(edges, until, limit_ppm, span=20e-9):
    """Time from which the frequency over span stays within limit_ppm of its value over 100 ns before until."""
    edges = _times(edges, "edges")
    final = frequency(edges, until - 100e-9, until)
    stamps = np.arange(edges[0] + span, until - span, span / 2)
    outside = [stamp for stamp in stamps
               if abs(ppm(frequency(edges, stamp - span / 2, stamp + span / 2, least=4), final)) > limit_ppm]
    return float(outside[-1]) if outside else float(edges[0])


def ppm(after, before):
    if not (before > 0 and after > 0):
        raise MeasurementError(f"frequencies {before:g} and {after:g} Hz must be positive")
    return (after / before - 1) * 1e6


# Settling

def value_at(time, values, at):
    time = _times(time, "time")
    values = _vector(values, "values")
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at * 1e9:.1f} ns lies outside the record")
    return float(np.interp(at, time, values))


def last_outside(time, values, target, tolerance, start):
    """Time after start from which values stay within tolerance of target, or None if they never do."""
    time = _times(time, "time")
    values = _vector(values, "values")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values - target) > tolerance))
    if outside.size == 0:
        return start
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1])


def overshoot_pct(time, values, start, final, rising=True):
    """Peak beyond the final value after start, in % of the final value (negative when none)."""
    time = _times(time, "time")
    values = _vector(values, "values")
    if final == 0 or not math.isfinite(final):
        raise MeasurementError(f"final value {final} cannot scale an overshoot")
    window = values[time >= start]
    if window.size == 0:
        raise MeasurementError(f"no samples after {start * 1e9:.1f} ns")
    peak = window.max() if rising else window.min()
    return 100 * (peak - final) / abs(final) * (1 if rising else -1)


# Supply pushing and control gain

def pushing_hz_per_volt(top, bottom, slow_top, slow_bottom):
    """Ring frequency change per volt from the held currents of ringtop and ringbot.

    top is the current that the source drives out of ringtop into its hold, per volt of the
    stimulus, and bottom the current that ringbot's hold sends into the sink, each positive
    for more current. slow_top and slow_bottom are the ring's rad/s per ampere injected into
    ringtop and ringbot.
    """
    for name, value in (("slow_top", slow_top), ("slow_bottom", slow_bottom)):
        if not math.isfinite(value) or value == 0:
            raise MeasurementError(f"{name} {value} is not a usable sensitivity")
    # Injecting into ringbot lowers the sink's net pull, so a larger sink counts with minus sign
    return (slow_top * np.asarray(top) - slow_bottom * np.asarray(bottom)) / (2 * math.pi)


def flatness_db(frequency_hz, magnitude, reference_hz, up_to_hz):
    """Largest deviation of the magnitude from its value at reference_hz, up to up_to_hz, in dB."""
    frequency_hz = _times(frequency_hz, "frequency")
    magnitude = _vector(magnitude, "magnitude")
    if frequency_hz.size != magnitude.size:
        raise MeasurementError("frequency and magnitude differ in length")
    if np.any(magnitude <= 0):
        raise MeasurementError("a magnitude is not positive")
    if not frequency_hz[0] <= reference_hz < up_to_hz <= frequency_hz[-1]:
        raise MeasurementError(f"{reference_hz:g} to {up_to_hz:g} Hz is not inside the sweep")
    # Judge the sweep's own points and both ends of the band
    points = np.concatenate([[reference_hz], frequency_hz[(frequency_hz > reference_hz) & (frequency_hz < up_to_hz)],
                             [up_to_hz]])
    level = np.interp(np.log(points), np.log(frequency_hz), np.log(magnitude))
    deviation = 20 * (level - level[0]) / math.log(10)
    return float(deviation[np.argmax(np.abs(deviation))])


# Phase error after a supply step

def step_response(times, errors, step_at, limit, before_cycles=16, after_cycles=16):
    """Baseline, excursion and recovery of the phase error around a step.

    Returns the mean error over before_cycles before the step, the error furthest from that
    baseline after it, the largest |error| after it, the time after the step from which
    |error| stays under limit, and the largest |error| over the last after_cycles.
    """
    times = _times(times, "times")
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise MeasurementError("times and errors differ in length")
    before = errors[times < step_at]
    after_times = times[times >= step_at]
    after = errors[times >= step_at]
    if before.size < before_cycles:
        raise MeasurementError(f"{before.size} errors before the step, {before_cycles} needed")
    if after.size < after_cycles + 1:
        raise MeasurementError(f"{after.size} errors after the step, more than {after_cycles} needed")
    baseline = float(np.mean(before[-before_cycles:]))
    furthest = after[np.argmax(np.abs(after - baseline))]
    outside = np.flatnonzero(np.abs(after) >= limit)
    recovery = 0.0 if outside.size == 0 else None
    if outside.size and outside[-1] < after.size - 1:
        recovery = float(after_times[outside[-1] + 1] - step_at)
    return {
        "baseline": baseline,
        "excursion": float(furthest - baseline),
        "peak": float(np.max(np.abs(after))),
        "recovery": recovery,
        "last": float(np.max(np.abs(after[-after_cycles:]))),
    }


# Netlist structure

def subckt_devices(netlist, cell):
    """Ports and (name, nodes, model) of each instance in a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    ports = [word.lower() for word in found.group(1).split() if "=" not in word]
    devices = []
    for line in found.group(2).splitlines():
        words = [word.lower() for word in line.split("$")[0].split()]
        if not words or words[0].startswith("*") or "=" in words[0]:
            continue
        plain = [word for word in words if "=" not in word]
        if words[0][0] == "x" and len(plain) >= 3:
            devices.append((words[0], plain[1:-1], plain[-1]))
        elif words[0][0] in "cr" and len(plain) >= 3:
            devices.append((words[0], plain[1:3], words[0][0]))
    return ports, devices


def filtered_node(devices, port):
    """Far end of the resistor, or chain of resistors, that starts at port.

    Nodes in the middle of a chain touch nothing but resistors and wire capacitors.
    """
    resistors = [(name, nodes[:2]) for name, nodes, model in devices if RESISTOR_MODELS.match(model)]
    touching = {}
    for name, nodes, model in devices:
        if RESISTOR_MODELS.match(model) or model == "c":
            continue
        for node in nodes:
            touching.setdefault(node, set()).add(name)
    visited, frontier, ends = {port}, [port], set()
    while frontier:
        node = frontier.pop()
        for _, (first, second) in resistors:
            if node not in (first, second):
                continue
            other = second if node == first else first
            if other in visited or other in ("vdd", "vss"):
                continue
            visited.add(other)
            if touching.get(other):
                ends.add(other)
            else:
                frontier.append(other)
    if len(ends) != 1:
        raise MeasurementError(f"port {port} leads through resistors to {len(ends)} nodes "
                               f"({', '.join(sorted(ends)) or 'none'}), one filtered node expected")
    return ends.pop()


def source_devices(devices, node, ring_nodes):
    """Transistors that feed node, other than those whose gate is a ring node, with the sign of id.

    ngspice gives an nfet's id as the current into its drain and a pfet's as the current out
    of it, so the sign that turns id into current into node depends on the type and terminal.
    """
    found = []
    for name, nodes, model in devices:
        if not FET_MODELS.match(model) or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if gate in ring_nodes or gate == node:
            continue
        polarity = 1.0 if "pfet" in model else -1.0
        if drain == node:
            found.append((name, model, polarity))
        elif source == node:
            found.append((name, model, -polarity))
    if not found:
        raise MeasurementError(f"no transistor feeds {node}")
    return found


def current_probe(instance, name, model):
    """ngspice vector of a kit transistor's drain current inside an instance."""
    return f"@m.{instance}.{name}.m{model}[id]"
