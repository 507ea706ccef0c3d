#!/usr/bin/env python3
# Numira model fit
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from numira import batch, cores, measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
BAND_COUNT = 16
RING_LEVELS = (0.80, 1.025, 1.25)
PUMP_LEVELS = tuple(round(0.60 + 0.05 * step, 2) for step in range(17))
FILTER_FREQUENCIES = (1e3, 1e5, 1e6, 1e7, 1e9)
PRESET_TOLERANCE = 5e-3
PRESET_STEP = 10e-9
SETTLE_SHARE = 0.01

# Ring timing, per band
RING_START = 12e-9
RING_WINDOW = 4e-9
RING_WINDOW_PER_BAND = 0.45e-9
RING_STEP = 20e-12

# Pulse bench timing
PFD_STOP = 32e-9
PULSE_FIRST = 10e-9
DIVIDER_STOP = 27e-9
DIVIDER_RELEASE = 5e-9
DIVIDER_CLOCK_HZ = 1.2e9
DIVIDER_M = 6

# Start-up bench timing
STARTUP_STOP = 4e-6
BIAS_ENABLE = 10e-9
PRESET_ON = 10e-9
BIAS_LINES = ("nbias_cp", "nbias_ring", "pbias_ring")
STARTUP_NODES = ("v(vmid_start)", "v(nbias_cp_start)", "v(nbias_ring_start)", "v(pbias_ring_start)",
                 "v(xvco_start.pfilt)", "v(xvco_start.nfilt)", "v(xvco_start.mfilt)")


class FitError(Exception):
    pass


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


def subckt_ports(netlist):
    """Port lists of every subcircuit in a netlist, continuation lines joined."""
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


class Cells:
    """Instances of the corner's cells, wired by port name."""

    def __init__(self, netlist):
        self.ports = subckt_ports(netlist)

    def has_port(self, cell, port):
        return port in self.ports.get(cell, [])

    def instance(self, name, cell, nets):
        if cell not in self.ports:
            raise FitError(f"the netlist has no subcircuit {cell}")
        unwired = [port for port in self.ports[cell] if port not in nets]
        if unwired:
            raise FitError(f"{name}: ports {', '.join(unwired)} of {cell} are not wired")
        return " ".join([name] + [nets[port] for port in self.ports[cell]] + [cell])


def deck_head(env, title):
    return [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        REF_DRIVER,
        f"vsupply vdd 0 {env['vdd']}",
    ]


def write_deck(path, lines):
    path.write_text("\n".join(lines + [".end", ""]))
    return path


def tagged_lines(text, tag):
    """Words after a tag at the start of an echoed log line, as floats."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise FitError(f"unreadable line '{line.strip()}'") from None
    return rows


# Ring tuning

def ring_window(band):
    """Start and stop of the measure window of a band, from the start of its transient.

    The window grows with the band code so that it holds two periods of a ring a third slower
    than the slowest band at 0.80 V and the slow corner (about 290 MHz), so a slow ring is
    measured rather than lost.
    """
    return RING_START, RING_START + RING_WINDOW + RING_WINDOW_PER_BAND * band


def ring_deck(env, cells, path, vctrl, bands, temp=None):
    """Ring with its bias and the divide-by-2 as load, one transient a band at one vctrl.

    The ring's current settles over tens of nanoseconds after a step of vctrl, so vctrl is
    held. The bands are not switched inside a transient either, because a band switch
    stopped ngspice with "timestep too small" at ss and ff, with trap and with gear.
    """
    vdd = env["vdd"]
    lines = deck_head(env, "Numira ring tuning for the model fit")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f"ven enable 0 {vdd}",
        f"vrun run 0 PWL(0 0 1n 0 1.1n {vdd})",
        f"vctrl vctrl 0 {vctrl}",
        *[f"vb{bit} band{bit} 0 0" for bit in range(4)],
        cells.instance("xbias", "numira_bias", {"vdd": "vdd", "vss": "0", "enable": "enable",
                       "nbias_cp": "nbias_cp", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid"}),
        # Tune with the bias filters bypassed, as in the search. Each run starts the ring, and the
        # chip starts it only with the bypass closed, which keeps the filtered lines at their DC
        # values. Once the filters go in those values hold, so the curves serve lock as well.
        cells.instance("xvco", "numira_vco", {"vdd": "vdd", "vss": "0", "run": "run", "filter_enable": "0",
                       "vctrl": "vctrl", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid", "band0": "band0", "band1": "band1", "band2": "band2",
                       "band3": "band3", "out": "clkvco"}),
        cells.instance("xdiv2", "numira_div2", {"vdd": "vdd", "vss": "0", "clk": "clkvco",
                       "out": "clkdiv", "outb": "clkdivb"}),
        "* divn clock input and 100 um of route",
        "cwdiv clkdiv 0 12f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
    ]
    for band in bands:
        lines += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(bit_levels(band, vdd))]
        lines += [
            f"tran 5p {ring_window(band)[1]:.4e} 0 {RING_STEP:.3e}",
            f"wrdata {path.stem}_{band}.dat v(clkvco)",
            "destroy all",
        ]
    lines.append(".endc")
    return write_deck(path, lines)


def ring_speeds(path, vdd, bands):
    """Frequency of each band from the rising edges inside its window."""
    speeds = []
    for band in bands:
        data_file = path.parent / f"{path.stem}_{band}.dat"
        time, data = measure.read_wrdata(data_file, ["v(clkvco)"])
        edges = measure.crossings(time, data["v(clkvco)"], vdd / 2, rising=True)
        start, stop = ring_window(band)
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise FitError(f"ring band {band} gave {inside.size} edges in {(stop - start) * 1e9:.1f} ns "
                           f"of {data_file.name}")
        speeds.append((inside.size - 1) / (inside[-1] - inside[0]))
    return speeds


def ring_drift(env, params, bands, temp, vdd, out_dir):
    """Speed of some bands at another temperature and supply, as a ratio to the fitted curves.

    The ring runs at the middle control level of the fit, where the fitted curve has a
    measured point, so the ratio needs no interpolation.
    """
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    level = len(RING_LEVELS) // 2
    deck = ring_deck({**env, "vdd": vdd}, Cells(env["netlist"]), out_dir / "drift.sp", RING_LEVELS[level],
                     bands, temp=temp)
    batch.run_ngspice(deck, out_dir / "drift.log", FitError)
    speeds = ring_speeds(out_dir / "drift.sp", vdd, bands)
    return [speed / params[f"ring_freq_{band}_{level}"] for band, speed in zip(bands, speeds)]


# Bias, pump and filter at DC and AC

PUMP_STATES = {
    "up": {"enable": "vdd", "up": "vdd", "upb": "0", "dn": "0", "dnb": "vdd"},
    "dn": {"enable": "vdd", "up": "0", "upb": "vdd", "dn": "vdd", "dnb": "0"},
    "idle": {"enable": "vdd", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd"},
    "off": {"enable": "0", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd"},
}


def static_deck(env, cells, path):
    vdd = env["vdd"]
    lines = deck_head(env, "Numira bias, pump and filter for the model fit")
    lines += [
        f"ven enable 0 {vdd}",
        cells.instance("xbias", "numira_bias", {"vdd": "vdd", "vss": "0", "enable": "enable",
                       "nbias_cp": "nbias_cp", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid"}),
    ]
    for state, pins in PUMP_STATES.items():
        nets = {"vdd": "vdd", "vss": "0", "nbias_cp": "nbias_cp", "preset": "0", "vmid": "vmid",
                "out": f"out_{state}", **pins}
        lines.append(cells.instance(f"xcp_{state}", "numira_cp", nets))
        lines.append(f"vout_{state} out_{state} 0 1.0")
    lines += [
        cells.instance("xfilter", "numira_filter", {"vctrl": "fnode", "vss": "0"}),
        "vfilter fnode 0 dc 1.0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let vmid_dc = v(vmid)",
        'echo "vmid $&vmid_dc"',
    ]
    for vctrl in PUMP_LEVELS:
        lines += [f"alter vout_{state} dc = {vctrl}" for state in PUMP_STATES]
        lines += [
            "op",
            *[f"let i_{state} = i(vout_{state})" for state in PUMP_STATES],
            f'echo "pump {vctrl} $&i_up $&i_dn $&i_idle $&i_off"',
            "destroy all",
        ]
    for freq in FILTER_FREQUENCIES:
        lines += [
            f"ac lin 1 {freq:.6e} {freq:.6e}",
            "let yre = -real(i(vfilter))",
            "let yim = -imag(i(vfilter))",
            f'echo "filter {freq:.6e} $&yre $&yim"',
            "destroy all",
        ]
    lines.append(".endc")
    return write_deck(path, lines)


def fit_filter(points):
    """R1, C1 and C2 from admittance points Y = jwC2 + jwC1 / (1 + jwR1C1)."""
    omega = np.array([2 * math.pi * freq for freq, _, _ in points])
    admittance = np.array([complex(real, imag) for _, real, imag in points])
    low, high = 0, len(points) - 1

    # Start from the low-frequency total and the high-frequency branch
    c2 = admittance[high].imag / omega[high]
    c1 = admittance[low].imag / omega[low] - c2
    r1 = 1 / admittance[high].real

    # Refine each value against the end it dominates
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"filter admittance gives no series RC (R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g})")
    for _ in range(50):
        series = 1 / (admittance[high] - 1j * omega[high] * c2)
        r1 = series.real
        series_low = 1 / (admittance[low] - 1j * omega[low] * c2)
        c1 = -1 / (omega[low] * series_low.imag)
        branch = 1 / (r1 + 1 / (1j * omega[high] * c1))
        c2 = (admittance[high].imag - branch.imag) / omega[high]

    # Check the fit at every point
    model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
    error = np.max(np.abs(model - admittance) / np.abs(admittance))
    if not (r1 > 0 and c1 > 0 and c2 > 0) or error > 0.01:
        raise FitError(f"filter fit R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g} misses the AC points by "
                       f"{error * 100:.2f} %")
    return r1, c1, c2


# PFD reset width and divider delay

def transient_control(stop, step, data_file, vectors, method="trap"):
    return [
        f".option method={method}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran 2p {stop:.4e} 0 {step:.3e}",
        f"wrdata {data_file} {' '.join(vectors)}",
        ".endc",
    ]


def pfd_deck(env, cells, path):
    vdd = env["vdd"]
    lines = deck_head(env, "Numira PFD reset width for the model fit")
    lines += [
        f"ven enable 0 {vdd}",
        cells.instance("xbias", "numira_bias", {"vdd": "vdd", "vss": "0", "enable": "enable",
                       "nbias_cp": "nbias_cp", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid"}),
        f"vrefsrc refsrc 0 PULSE(0 {vdd} {PULSE_FIRST:.4e} 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})",
        "xrefdrv vdd 0 refsrc ref numira_refdriver",
        "xfbdrv vdd 0 refsrc fb numira_refdriver",
        cells.instance("xpfd", "numira_pfd", {"vdd": "vdd", "vss": "0", "enable": "enable", "ref": "ref",
                       "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                       "up_sense": "up_sense", "dn_sense": "dn_sense"}),
    ]
    if cells.has_port("numira_pfd", "up_sense"):
        lines += ["* three lock detector pins (6 fF) and 100 um of route (10 fF) on each sense line",
                  "cwup_sense up_sense 0 16f", "cwdn_sense dn_sense 0 16f"]
    lines += [
        cells.instance("xcp", "numira_cp", {"vdd": "vdd", "vss": "0", "enable": "enable", "up": "up",
                       "upb": "upb", "dn": "dn", "dnb": "dnb", "nbias_cp": "nbias_cp", "preset": "0",
                       "vmid": "vmid", "out": "cpout"}),
        "vcpout cpout 0 1.0",
    ]
    lines += transient_control(PFD_STOP, 10e-12, "pfd.dat", ["v(up)", "v(dn)"])
    return write_deck(path, lines)


def divider_deck(env, cells, path):
    vdd = env["vdd"]
    period = 1 / DIVIDER_CLOCK_HZ
    lines = deck_head(env, "Numira dividers for the model fit")
    lines += [
        f"vrstb rstb 0 PWL(0 0 {DIVIDER_RELEASE:.4e} 0 {DIVIDER_RELEASE + 100e-12:.4e} {vdd})",
        *[f"vm{bit} m{bit} 0 {level}" for bit, level in enumerate(bit_levels(DIVIDER_M, vdd))],
        f"vclk clksrc 0 PULSE(0 {vdd} 1n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        "xclkdrv vdd 0 clksrc clk numira_refdriver",
        cells.instance("xdiv2", "numira_div2", {"vdd": "vdd", "vss": "0", "clk": "clk", "out": "clkdiv",
                       "outb": "clkdivb"}),
        cells.instance("xdivn", "numira_divn", {"vdd": "vdd", "vss": "0", "clk": "clkdiv", "rstb": "rstb",
                       "m0": "m0", "m1": "m1", "m2": "m2", "m3": "m3", "out": "fbdiv"}),
        cells.instance("xoutbuf", "numira_outbuf", {"vdd": "vdd", "vss": "0", "in": "clkdiv",
                       "out": "clkout"}),
        "cspine clkout 0 1p",
        "* PFD input and 100 um of route",
        "cwfb fbdiv 0 12f",
    ]
    lines += transient_control(DIVIDER_STOP, 10e-12, "divider.dat",
                               ["v(clk)", "v(clkdiv)", "v(fbdiv)", "v(rstb)"])
    return write_deck(path, lines)


def pulse_widths(time, wave, level):
    rises = measure.crossings(time, wave, level, rising=True)
    falls = measure.crossings(time, wave, level, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def divider_timing(time, data, vdd):
    """Clock edge to feedback edge delay, and the feedback edge's place in divided clock periods.

    Returns the delay, the number of divided edges from release to the first
    feedback edge beyond M, and how many divided periods the feedback stays high.
    """
    level = vdd / 2
    clock = measure.crossings(time, data["v(clk)"], level, rising=True)
    divided = measure.crossings(time, data["v(clkdiv)"], level, rising=True)
    rises = measure.crossings(time, data["v(fbdiv)"], level, rising=True)
    falls = measure.crossings(time, data["v(fbdiv)"], level, rising=False)
    release = measure.crossings(time, data["v(rstb)"], level, rising=True)
    if rises.size < 2 or release.size != 1:
        raise FitError(f"divider: {rises.size} feedback edges and {release.size} releases")

    # Each feedback edge follows the last clock edge before it
    delays = []
    for edge in rises:
        before = clock[clock < edge]
        if before.size == 0:
            raise FitError(f"divider: feedback edge at {edge:.4e} s before any clock edge")
        delays.append(edge - before[-1])
    expected = 2 * DIVIDER_M / DIVIDER_CLOCK_HZ
    if abs(rises[1] - rises[0] - expected) > 0.02 * expected:
        raise FitError(f"divider: feedback period {(rises[1] - rises[0]) * 1e9:.3f} ns, "
                       f"expected {expected * 1e9:.3f} ns")
    if max(delays) - min(delays) > 10e-12:
        raise FitError(f"divider: delays {[round(d * 1e12) for d in delays]} ps differ")

    first_edges = int(np.sum((divided > release[0]) & (divided < rises[0])))
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise FitError("divider: feedback never falls")
    high = round((later[0] - rises[0]) * DIVIDER_CLOCK_HZ / 2)
    return float(np.mean(delays)), first_edges - DIVIDER_M, high


# Bias start-up and preset

def startup_deck(env, cells, path):
    vdd = env["vdd"]
    lines = deck_head(env, "Numira bias start-up and preset for the model fit")
    lines += [
        f"ven enable 0 {vdd}",
        f"venstart enable_start 0 PWL(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + 100e-12:.4e} {vdd})",
        f"vpreset preset 0 PWL(0 0 {PRESET_ON:.4e} 0 {PRESET_ON + 100e-12:.4e} {vdd})",
        cells.instance("xbias", "numira_bias", {"vdd": "vdd", "vss": "0", "enable": "enable",
                       "nbias_cp": "nbias_cp", "nbias_ring": "nbias_ring", "pbias_ring": "pbias_ring",
                       "vmid": "vmid"}),
        cells.instance("xbias_start", "numira_bias", {"vdd": "vdd", "vss": "0", "enable": "enable_start",
                       "nbias_cp": "nbias_cp_start", "nbias_ring": "nbias_ring_start",
                       "pbias_ring": "pbias_ring_start", "vmid": "vmid_start"}),
        "* loads of the bias outputs in the loop",
        "* In the bias step the ring is stopped and cp_enable is low, so its filters are bypassed.",
        cells.instance("xvco_start", "numira_vco", {"vdd": "vdd", "vss": "0", "run": "0", "filter_enable": "0",
                       "vctrl": "vmid_start", "nbias_ring": "nbias_ring_start",
                       "pbias_ring": "pbias_ring_start", "vmid": "vmid_start", "band0": "0", "band1": "0",
                       "band2": "0", "band3": "0", "out": "clkvco_start"}),
        cells.instance("xcp_start", "numira_cp", {"vdd": "vdd", "vss": "0", "enable": "enable_start", "up": "0",
                       "upb": "vdd", "dn": "0", "dnb": "vdd", "nbias_cp": "nbias_cp_start", "preset": "0",
                       "vmid": "vmid_start", "out": "out_start"}),
        cells.instance("xfilter_start", "numira_filter", {"vctrl": "out_start", "vss": "0"}),
        "* pump in preset, running with the PFD in reset, into the filter from 0 V",
        cells.instance("xcp", "numira_cp", {"vdd": "vdd", "vss": "0", "enable": "vdd", "up": "0",
                       "upb": "vdd", "dn": "0", "dnb": "vdd", "nbias_cp": "nbias_cp", "preset": "preset",
                       "vmid": "vmid", "out": "vctrl"}),
        cells.instance("xfilter", "numira_filter", {"vctrl": "vctrl", "vss": "0"}),
        ".ic v(vctrl)=0 v(xfilter.nzero)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran 1n {STARTUP_STOP:.4e} 0 10n",
        "wrdata startup.dat v(vctrl) v(vmid) " + " ".join(STARTUP_NODES),
        ".endc",
    ]
    return write_deck(path, lines)


def settle_time(time, wave, start, tolerance):
    """Time after start from which the wave stays within tolerance of its final value."""
    final = wave[-1]
    outside = np.flatnonzero(np.abs(wave - final) > tolerance)
    if outside.size == 0:
        return 0.0, final
    # The wave must stay inside for the last tenth of the record at least
    last = outside[-1]
    if last >= time.size - 2 or time[-1] - time[last + 1] < 0.1 * (time[-1] - start):
        raise FitError(f"not settled within {time[-1] * 1e6:.1f} us")
    return max(time[last + 1] - start, 0.0), final


def preset_update(v_zero, v_ctrl, conductance, target, step, r1, c1, c2):
    """Exact step of C2 at vctrl, R1 in series with C1, and a conductance to target.

    The same two-mode solution as the filter model in preset.
    """
    a = -(conductance + 1 / r1) / c2
    b = 1 / (r1 * c2)
    c = 1 / (r1 * c1)
    d = -1 / (r1 * c1)
    trace = a + d
    det = a * d - b * c
    fast = trace / 2 - math.sqrt(trace * trace / 4 - det)
    slow = det / fast
    e_fast, e_slow = math.exp(fast * step), math.exp(slow * step)
    x_ctrl, x_zero = v_ctrl - target, v_zero - target
    new_ctrl = target + ((e_slow * (a - fast) - e_fast * (a - slow)) * x_ctrl
                         + b * (e_slow - e_fast) * x_zero) / (slow - fast)
    new_zero = target + (c * (e_slow - e_fast) * x_ctrl
                         + (e_slow * (d - fast) - e_fast * (d - slow)) * x_zero) / (slow - fast)
    return new_zero, new_ctrl


def preset_settle(r1, c1, c2, conductance, target, horizon):
    """Last time on a 10 ns grid at which vctrl lies outside the preset tolerance, from 0 V."""
    v_zero, v_ctrl = 0.0, 0.0
    last_outside = 0.0
    for index in range(1, int(horizon / PRESET_STEP) + 1):
        v_zero, v_ctrl = preset_update(v_zero, v_ctrl, conductance, target, PRESET_STEP, r1, c1, c2)
        if abs(v_ctrl - target) > PRESET_TOLERANCE:
            last_outside = index * PRESET_STEP
    return last_outside + PRESET_STEP


def fit_preset_conductance(r1, c1, c2, target, settle):
    """Conductance whose settle from 0 V matches the measured one, by bisection on a log scale."""
    low, high = math.log(1e-7), math.log(1e-1)
    horizon = 3 * settle + 1e-6
    if preset_settle(r1, c1, c2, math.exp(high), target, horizon) > settle:
        return math.exp(high)
    for _ in range(30):
        middle = (low + high) / 2
        if preset_settle(r1, c1, c2, math.exp(middle), target, horizon) > settle:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# Whole fit

def fit(env, out_dir):
    """Run the block benches at env's corner and return the model parameters."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = Cells(env["netlist"])
    vdd = env["vdd"]
    print(f"fit at {env.get('corner', 'unknown')}: writing decks to {out_dir}", flush=True)

    bands = list(range(BAND_COUNT))
    decks = {f"ring{level}": ring_deck(env, cells, out_dir / f"fit_ring{level}.sp", vctrl, bands)
             for level, vctrl in enumerate(RING_LEVELS)}
    decks.update({
        "static": static_deck(env, cells, out_dir / "fit_static.sp"),
        "startup": startup_deck(env, cells, out_dir / "fit_startup.sp"),
        "pfd": pfd_deck(env, cells, out_dir / "fit_pfd.sp"),
        "divider": divider_deck(env, cells, out_dir / "fit_divider.sp"),
    })

    # Run the decks side by side on idle cores
    def run(name):
        text, _ = batch.run_ngspice(decks[name], out_dir / f"fit_{name}.log", FitError)
        print(f"fit: {name} bench done", flush=True)
        return text

    texts = dict(zip(decks, cores.run_on_idle_cores(run, list(decks))))

    params = {"vdd": vdd}

    # Bias and vmid
    vmid_rows = tagged_lines(texts["static"], "vmid")
    if len(vmid_rows) != 1 or len(vmid_rows[0]) != 1:
        raise FitError("vmid not printed by the static bench")
    params["vmid"] = vmid_rows[0][0]

    # Pump currents
    pump_rows = tagged_lines(texts["static"], "pump")
    if len(pump_rows) != len(PUMP_LEVELS) or any(len(row) != 5 for row in pump_rows):
        raise FitError(f"pump currents: {len(pump_rows)} rows of {len(PUMP_LEVELS)}")
    for index, (vctrl, up, down, idle, off) in enumerate(pump_rows):
        # i(vout) is the current that the pump sends into its output node
        params[f"pump_vctrl_{index}"] = vctrl
        params[f"pump_up_{index}"] = up
        params[f"pump_dn_{index}"] = -down
        params[f"pump_idle_{index}"] = idle
        params[f"pump_leak_{index}"] = off

    # Filter
    filter_rows = tagged_lines(texts["static"], "filter")
    if len(filter_rows) != len(FILTER_FREQUENCIES):
        raise FitError(f"filter admittance: {len(filter_rows)} points of {len(FILTER_FREQUENCIES)}")
    params["filter_r1"], params["filter_c1"], params["filter_c2"] = fit_filter(filter_rows)

    # PFD reset width and dividers
    time, data = measure.read_wrdata(out_dir / "pfd.dat", ["v(up)", "v(dn)"])
    widths = np.concatenate([pulse_widths(time, data["v(up)"], vdd / 2),
                             pulse_widths(time, data["v(dn)"], vdd / 2)])
    if widths.size < 4:
        raise FitError(f"PFD gave {widths.size} up and down pulses, at least 4 expected")
    params["pfd_reset"] = float(np.mean(widths))
    time, data = measure.read_wrdata(out_dir / "divider.dat", ["v(clk)", "v(clkdiv)", "v(fbdiv)", "v(rstb)"])
    delay, extra, high = divider_timing(time, data, vdd)
    params["divider_delay"] = delay
    params["divider_first_extra"] = extra
    params["divider_high_periods"] = high

    # Bias start-up and preset
    time, data = measure.read_wrdata(out_dir / "startup.dat", ["v(vctrl)", "v(vmid)", *STARTUP_NODES])
    settles = []
    for node in STARTUP_NODES:
        final = data[node][-1]
        settled, _ = settle_time(time, data[node], BIAS_ENABLE, SETTLE_SHARE * abs(final))
        settles.append(settled)
    params["bias_settle"] = max(settles)
    for line in BIAS_LINES:
        params[f"bias_{line}"] = float(data[f"v({line}_start)"][-1])
    settled, final = settle_time(time, data["v(vctrl)"], PRESET_ON, PRESET_TOLERANCE)
    params["preset_settle"] = settled
    params["preset_final"] = final
    params["preset_conductance"] = fit_preset_conductance(
        params["filter_r1"], params["filter_c1"], params["filter_c2"], final, settled)

    # Ring tuning
    params["ring_levels"] = len(RING_LEVELS)
    for level, vctrl in enumerate(RING_LEVELS):
        params[f"ring_vctrl_{level}"] = vctrl
        for band, speed in zip(bands, ring_speeds(out_dir / f"fit_ring{level}.sp", vdd, bands)):
            params[f"ring_freq_{band}_{level}"] = speed

    write_params(out_dir / "numira_params.txt", params)
    return params


def write_params(path, params):
    with open(path, "w") as out:
        for name, value in params.items():
            out.write(f"{name} {value:.9g}\n")


def describe(params):
    """A short table of the fitted values for the log."""
    lines = [
        f"vmid {params['vmid']:.4f} V, R1 {params['filter_r1'] / 1e3:.2f} kohm, "
        f"C1 {params['filter_c1'] * 1e12:.2f} pF, C2 {params['filter_c2'] * 1e12:.3f} pF",
        f"PFD reset {params['pfd_reset'] * 1e12:.0f} ps, divider delay {params['divider_delay'] * 1e12:.0f} ps, "
        f"first feedback edge {params['divider_first_extra']:+.0f} divided edges after M",
        f"bias settle {params['bias_settle'] * 1e6:.2f} us, preset settle {params['preset_settle'] * 1e6:.2f} us "
        f"to {params['preset_final']:.4f} V ({params['preset_conductance'] * 1e6:.1f} uS)",
    ]
    for index in range(len(PUMP_LEVELS)):
        vctrl = params[f"pump_vctrl_{index}"]
        if vctrl in (0.80, 1.0, 1.25):
            lines.append(f"pump at {vctrl:.2f} V: up {params[f'pump_up_{index}'] * 1e6:.2f} uA, "
                         f"down {params[f'pump_dn_{index}'] * 1e6:.2f} uA, "
                         f"idle {params[f'pump_idle_{index}'] * 1e12:.2f} pA, "
                         f"off {params[f'pump_leak_{index}'] * 1e12:.2f} pA")
    for band in range(BAND_COUNT):
        freqs = " ".join(f"{params[f'ring_freq_{band}_{level}'] / 1e6:7.1f}" for level in range(len(RING_LEVELS)))
        lines.append(f"band {band:2d}: {freqs} MHz")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Fit the Numira block models at signoff's corner")
    parser.add_argument("--out", required=True, help="folder for the decks and numira_params.txt")
    args = parser.parse_args()
    try:
        params = fit(batch.environment(FitError), args.out)
    except (FitError, measure.MeasurementError, OSError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    print(describe(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())
