#!/usr/bin/env python3
# Numira loop budget
import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np

F_REF = 50e6
N_VALUES = range(12, 25, 2)
VCTRL_LOW, VCTRL_HIGH = 0.80, 1.25
LOOP_KEYS = ("icp_a", "r1_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")


class BudgetError(ValueError):
    pass


def _check(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise BudgetError(f"loop lacks {', '.join(missing)}")
    for key in LOOP_KEYS:
        value = loop[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"loop {key} = {value!r} must be a positive number")


def open_loop_gain(freq_hz, loop):
    """Open-loop phase gain of the sampled loop at freq_hz (scalar or array).

    Each reference cycle the pump delivers a charge Icp dt, which the loop treats
    as an impulse at the reference edge. The gain is the z-transform of the
    sampled response of the exact filter (R1 in series with C1, C2 across) and
    the ring, evaluated on the unit circle.
    """
    _check(loop)
    period = 1 / loop["fref_hz"]
    r1, c1, c2 = loop["r1_ohm"], loop["c1_f"], loop["c2_f"]
    gain = loop["icp_a"] * loop["kvco_hz_per_v"] / (loop["n"] * (c1 + c2))
    tau_zero = r1 * c1
    tau_pole = r1 * c1 * c2 / (c1 + c2)

    # Sample h(t) = K (t + (tz - tp)(1 - exp(-t/tp))), the loop's charge impulse response
    z_inverse = np.exp(-2j * math.pi * np.asarray(freq_hz, dtype=float) * period)
    decay = math.exp(-period / tau_pole)
    ramp = period * z_inverse / (1 - z_inverse) ** 2
    step = 1 / (1 - z_inverse) - 1 / (1 - decay * z_inverse)
    return period * gain * (ramp + (tau_zero - tau_pole) * step)


def ring_transfer(freq_hz, loop):
    """Output phase per free-running ring phase, 1 / (1 + L)."""
    return 1 / (1 + open_loop_gain(freq_hz, loop))


def pump_transfer(freq_hz, loop):
    """Output phase in rad per pump current in A, (2 pi N / Icp) L / (1 + L)."""
    gain = open_loop_gain(freq_hz, loop)
    return 2 * math.pi * loop["n"] / loop["icp_a"] * gain / (1 + gain)


def resistor_transfer(freq_hz, loop):
    """Output phase in rad per volt of R1's series noise source.

    The source drives vctrl through C2 against R1 and C1, and the ring turns
    vctrl into phase, so the transfer is Kvco/s times the divider times the
    error transfer.
    """
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    r1, c1, c2 = loop["r1_ohm"], loop["c1_f"], loop["c2_f"]
    divider = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))
    return 2 * math.pi * loop["kvco_hz_per_v"] / s * divider * ring_transfer(freq_hz, loop)


def crossover(loop, low_hz=1e4, high_hz=None):
    """Unity-gain frequency and phase margin of the sampled loop.

    Returns (bw_hz, pm_deg). The gain falls monotonically below half the
    reference rate for every filter this loop uses, so a bisection on a
    logarithmic scale finds the single crossing.
    """
    _check(loop)
    if high_hz is None:
        high_hz = 0.45 * loop["fref_hz"]
    magnitude = lambda f: abs(complex(open_loop_gain(f, loop)))
    if magnitude(low_hz) < 1:
        raise BudgetError(f"loop gain is below 1 at {low_hz:.3g} Hz")
    if magnitude(high_hz) > 1:
        raise BudgetError(f"loop gain is above 1 at {high_hz:.3g} Hz, near half the reference rate")

    # Bisect on log frequency
    low, high = math.log(low_hz), math.log(high_hz)
    for _ in range(80):
        middle = (low + high) / 2
        if magnitude(math.exp(middle)) > 1:
            low = middle
        else:
            high = middle
    bw = math.exp((low + high) / 2)
    phase = math.degrees(cmath.phase(complex(open_loop_gain(bw, loop))))
    return bw, 180 + phase


def read_params(path):
    """Read a numira_params.txt file into a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: file not found")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BudgetError(f"{path}:{number}: expected 'name value', got '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{words[1]}' is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: '{words[1]}' is not finite")
        params[words[0]] = value
    if not params:
        raise BudgetError(f"{path}: no parameters")
    return params


def _vector(params, prefix):
    values = []
    while f"{prefix}_{len(values)}" in params:
        values.append(params[f"{prefix}_{len(values)}"])
    if len(values) < 2:
        raise BudgetError(f"parameters lack {prefix}_0 and {prefix}_1")
    return np.array(values)


def tuning_curve(params, band):
    """(vctrl, frequency) points of one band, vctrl rising."""
    vctrl = _vector(params, "ring_vctrl")
    freq = _vector(params, f"ring_freq_{band}")
    if freq.size != vctrl.size:
        raise BudgetError(f"band {band} has {freq.size} frequencies for {vctrl.size} control points")
    if np.any(np.diff(vctrl) <= 0):
        raise BudgetError("ring control points do not rise")
    return vctrl, freq


def lock_point(params, band, target_hz):
    """Lock voltage and Kvco of a band at target_hz, or None outside 0.80 to 1.25 V.

    Kvco is the slope of the piecewise-linear curve, averaged with the next
    segment by distance so that it does not jump at a control point.
    """
    vctrl, freq = tuning_curve(params, band)
    inside = (vctrl >= VCTRL_LOW - 1e-9) & (vctrl <= VCTRL_HIGH + 1e-9)
    if freq[inside].min() > target_hz or freq[inside].max() < target_hz:
        return None
    if np.any(np.diff(freq) <= 0):
        raise BudgetError(f"band {band} does not rise with vctrl")
    vlock = float(np.interp(target_hz, freq, vctrl))
    if not VCTRL_LOW <= vlock <= VCTRL_HIGH:
        return None
    slopes = np.diff(freq) / np.diff(vctrl)
    centres = (vctrl[:-1] + vctrl[1:]) / 2
    kvco = float(np.interp(vlock, centres, slopes))
    return vlock, kvco


def pump_current(params, vctrl):
    """Mean of the up and down currents at vctrl."""
    points = _vector(params, "pump_vctrl")
    up = _vector(params, "pump_up")
    down = _vector(params, "pump_dn")
    return float((np.interp(vctrl, points, up) + np.interp(vctrl, points, down)) / 2)


def loop_at(params, n, band):
    """Loop dict at divide ratio n in one band, or None when the band misses n x 50 MHz."""
    point = lock_point(params, band, n * F_REF)
    if point is None:
        return None
    vlock, kvco = point
    return {
        "icp_a": pump_current(params, vlock),
        "r1_ohm": params["filter_r1"],
        "c1_f": params["filter_c1"],
        "c2_f": params["filter_c2"],
        "kvco_hz_per_v": kvco,
        "n": n,
        "fref_hz": F_REF,
        "vlock": vlock,
        "band": band,
    }


def sweep(params):
    """bw and PM for every N and every band that reaches N x 50 MHz."""
    rows = []
    for n in N_VALUES:
        for band in range(16):
            loop = loop_at(params, n, band)
            if loop is None:
                continue
            bw, pm = crossover(loop)
            rows.append({**loop, "bw_hz": bw, "pm_deg": pm})
    missing = [n for n in N_VALUES if not any(row["n"] == n for row in rows)]
    if missing:
        raise BudgetError(f"no band reaches N x 50 MHz for N = {missing}")
    return rows


def summary(rows):
    return {
        "bw_min_mhz": min(row["bw_hz"] for row in rows) / 1e6,
        "bw_max_mhz": max(row["bw_hz"] for row in rows) / 1e6,
        "pm_min_deg": min(row["pm_deg"] for row in rows),
    }


def main():
    parser = argparse.ArgumentParser(description="Numira loop bandwidth and phase margin")
    parser.add_argument("params", help="numira_params.txt from model/fit.py")
    args = parser.parse_args()
    try:
        rows = sweep(read_params(args.params))
    except BudgetError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(" N band  vlock V   Kvco MHz/V  Icp uA   bw MHz  PM deg")
    for row in rows:
        print(f"{row['n']:2d} {row['band']:4d}  {row['vlock']:7.4f}  {row['kvco_hz_per_v'] / 1e6:10.1f}"
              f"  {row['icp_a'] * 1e6:6.2f}  {row['bw_hz'] / 1e6:7.3f}  {row['pm_deg']:6.1f}")
    for name, value in summary(rows).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
