# Numira waveform measurements

import math
import warnings
from pathlib import Path

import numpy as np

SPUR_FLOOR_DBC = -200.0


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (usually time) and a dict of the requested columns.
    Names are matched without regard to case, as ngspice folds them to lower case.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)

    # Read the header
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        with path.open(encoding="ascii") as stream:
            header = stream.readline().split()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not header:
        raise MeasurementError(f"{path}: empty file or blank header line")
    if all(_is_number(token) for token in header):
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")

    # Locate the requested columns
    folded = [column.lower() for column in header]
    columns = {}
    for name in names:
        hits = [index for index, column in enumerate(folded) if column == name.lower()]
        if not hits:
            raise MeasurementError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        if len(hits) > 1:
            raise MeasurementError(f"{path}: column '{name}' appears {len(hits)} times")
        if hits[0] == 0:
            raise MeasurementError(f"{path}: '{name}' is the scale column, which is returned as time")
        columns[name] = hits[0]

    # Load the rows
    data = _load_rows(path, len(header))
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[0]} data rows, at least 2 are needed")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasurementError(f"{path}: line {row + 2}: non-finite value in column '{header[column]}'")

    # Check the scale
    # ngspice writes 9 significant digits unless numdgt is set, which can merge
    # time points that lie closer than 0.1 ps late in a long run.
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        hint = ""
        if steps[row - 1] == 0:
            hint = " (repeated value, write with a larger numdgt such as 15)"
        raise MeasurementError(
            f"{path}: line {row + 2}: '{header[0]}' does not increase "
            f"({time[row - 1]:.9e} then {time[row]:.9e}){hint}")

    return time, {name: data[:, index].copy() for name, index in columns.items()}


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, interpolated linearly.

    A sample that sits exactly on the level counts as being above it.
    """
    t = _as_vector(t, "t")
    v = _as_vector(v, "v")
    if t.size != v.size:
        raise MeasurementError(f"t and v differ in length ({t.size} and {v.size})")
    if not math.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")
    if t.size and np.any(np.diff(t) <= 0):
        raise MeasurementError("t does not increase")

    # Find the sample pairs that straddle the level
    above = v >= level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate within each pair
    t0, t1 = t[starts], t[starts + 1]
    v0, v1 = v[starts], v[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period, record=None):
    """Phase error t_fb - t_ref at the PFD, positive when the feedback lags.

    Each reference edge is paired with the nearest feedback edge, which must
    lie within half a period. Only reference edges whose window of +-period/2
    lies inside the record are judged. The record defaults to the span of both
    edge lists. Pass the transient's (start, stop) to judge the last edges too.
    A missing feedback edge, or an extra one between judged edges, means the
    loop has slipped or the data is incomplete, and raises MeasurementError.
    Returns (ref_times, errors) of the judged edges, in seconds.
    """
    ref_edges = _as_edges(ref_edges, "ref_edges")
    fb_edges = _as_edges(fb_edges, "fb_edges")
    period = _as_positive(period, "period")
    half = period / 2

    # Choose the judged reference edges
    if record is None:
        both = np.concatenate([ref_edges, fb_edges])
        if both.size == 0:
            return np.empty(0), np.empty(0)
        record = (both.min(), both.max())
    start, stop = record
    judged = ref_edges[(ref_edges - half >= start) & (ref_edges + half <= stop)]
    if judged.size == 0:
        return np.empty(0), np.empty(0)
    if fb_edges.size == 0:
        raise MeasurementError(f"no feedback edges for the reference edge at {judged[0]:.6e} s")

    # Pair each judged edge with the nearest feedback edge
    after = np.minimum(np.searchsorted(fb_edges, judged), fb_edges.size - 1)
    before = np.maximum(after - 1, 0)
    take_before = np.abs(fb_edges[before] - judged) <= np.abs(fb_edges[after] - judged)
    nearest = np.where(take_before, before, after)
    errors = fb_edges[nearest] - judged

    # Reject lost and extra feedback edges
    lost = np.flatnonzero(np.abs(errors) > half)
    if lost.size:
        index = lost[0]
        raise MeasurementError(
            f"no feedback edge within {half:.3e} s of the reference edge at {judged[index]:.6e} s "
            f"(nearest is {errors[index]:+.3e} s away)")
    jumps = np.diff(nearest)
    if np.any(jumps != 1):
        index = int(np.argmax(jumps != 1))
        kind = "shared by two reference edges" if jumps[index] == 0 else "extra feedback edge"
        raise MeasurementError(
            f"feedback edges out of step between reference edges at {judged[index]:.6e} s "
            f"and {judged[index + 1]:.6e} s ({kind})")

    return judged, errors


def lock_error(ref_edges, fb_edges, period, cycles=16, record=None):
    """Largest |phase error| over the last `cycles` judged reference edges, in seconds."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, not {cycles}")
    _, errors = phase_errors(ref_edges, fb_edges, period, record=record)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} judged reference edges, {int(cycles)} are needed")
    return float(np.max(np.abs(errors[-int(cycles):])))


def reference_spur_dbc(edges, f_ref, t_start, t_stop):
    """Reference spur of a clock from its rising-edge times, in dBc.

    Edges in [t_start, t_stop) are used. The stop is left out so that a window
    of whole reference periods holds whole clock cycles. The window must be
    within 0.01 of a whole number (at least 2) of reference periods.
    The mean period is fitted by least squares, the residual time deviation is
    turned into phase, and the phase is projected onto f_ref. Each sideband of
    narrowband phase modulation is beta/2 of the carrier, which gives
    20*log10(|c|/2). Results below SPUR_FLOOR_DBC (-200 dBc), including a
    deviation of exactly zero, are returned as SPUR_FLOOR_DBC rather than -inf.
    """
    edges = _as_edges(edges, "edges")
    f_ref = _as_positive(f_ref, "f_ref")

    # Check the window
    periods = (t_stop - t_start) * f_ref
    whole = round(periods)
    if whole < 2:
        raise MeasurementError(f"window holds {periods:.3f} reference periods, at least 2 are needed")
    if abs(periods - whole) > 0.01:
        raise MeasurementError(f"window holds {periods:.4f} reference periods, not a whole number")
    times = edges[(edges >= t_start) & (edges < t_stop)]
    count = times.size
    if count < 3:
        raise MeasurementError(f"{count} edges in the window, too few for a spur")

    # Fit the mean period
    index = np.arange(count, dtype=float)
    slope, offset = np.polyfit(index, times - times[0], 1)
    deviation = times - times[0] - (offset + slope * index)

    # Check that the edges form one clock
    if slope * f_ref > 0.4:
        raise MeasurementError(
            f"clock at {1 / slope:.4e} Hz is too slow to show a spur at {f_ref:.4e} Hz "
            f"(it must exceed 2.5 times the reference)")
    if np.max(np.abs(deviation)) > slope / 4:
        raise MeasurementError("edges stray by more than a quarter period from the fit (missing edges?)")

    # Project the phase onto the reference
    phase = 2 * math.pi * deviation / slope
    rotation = np.exp(-2j * math.pi * f_ref * (times - t_start))
    coefficient = 2 / count * np.sum(phase * rotation)
    magnitude = abs(coefficient) / 2
    if magnitude == 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(magnitude), SPUR_FLOOR_DBC)


def average_power_mw(t, i, vdd, t_start, t_stop, sign=-1.0):
    """Average supply power over [t_start, t_stop] in mW.

    ngspice reports a voltage source's current as flowing into its positive
    terminal, so a supply that delivers power shows a negative i(vdd). The
    default sign of -1 turns that into a positive power. Use sign=+1 for a
    current that is already positive when drawn from the supply. A negative
    result raises MeasurementError, since it means the sign is wrong.
    """
    t = _as_vector(t, "t")
    i = _as_vector(i, "i")
    if t.size != i.size:
        raise MeasurementError(f"t and i differ in length ({t.size} and {i.size})")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("t must hold at least 2 increasing samples")
    if sign not in (-1, 1):
        raise MeasurementError(f"sign must be +1 or -1, not {sign}")
    vdd = _as_positive(vdd, "vdd")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasurementError(
            f"window {t_start:.6e}..{t_stop:.6e} s is empty or outside the record {t[0]:.6e}..{t[-1]:.6e} s")

    # Integrate the current over the window
    inside = (t > t_start) & (t < t_stop)
    points = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, i)], i[inside], [np.interp(t_stop, t, i)]])
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))

    power = sign * vdd * charge / (t_stop - t_start) * 1e3
    if power < 0:
        raise MeasurementError(f"supply power is negative ({power:.4g} mW), check the current sign")
    return float(power)


def duty_cycle_pct(rising, falling, t_start, t_stop):
    """Mean duty cycle in percent over the whole periods that lie in [t_start, t_stop].

    A period runs from one rising edge to the next, and its duty is the time to
    the falling edge between them over the period. Each period must hold exactly
    one falling edge. At least two whole periods are needed.
    """
    rising = _as_edges(rising, "rising")
    falling = _as_edges(falling, "falling")
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_start < t_stop):
        raise MeasurementError(f"window {t_start}..{t_stop} s is empty or not finite")

    # Take the whole periods in the window
    starts = rising[(rising >= t_start) & (rising <= t_stop)]
    if starts.size < 3:
        raise MeasurementError(f"{max(starts.size - 1, 0)} whole periods in the window, at least 2 are needed")
    ends = starts[1:]
    starts = starts[:-1]

    # Find the one falling edge in each period
    first = np.searchsorted(falling, starts, side="right")
    after = np.searchsorted(falling, ends, side="left")
    inside = after - first
    wrong = np.flatnonzero(inside != 1)
    if wrong.size:
        index = wrong[0]
        raise MeasurementError(
            f"{inside[index]} falling edges in the period from {starts[index]:.6e} s "
            f"to {ends[index]:.6e} s, exactly 1 is needed")

    high = falling[first] - starts
    return float(100 * np.mean(high / (ends - starts)))


def period_counts(clock_edges, out_edges):
    """Number of clock edges in each output period, from one output edge (left out) to the next.

    Every output edge must lie after the first clock edge and before the last,
    so that no count is cut short by the record.
    """
    clock_edges = _as_edges(clock_edges, "clock_edges")
    out_edges = _as_edges(out_edges, "out_edges")
    if out_edges.size < 2:
        raise MeasurementError(f"{out_edges.size} output edges, at least 2 are needed")
    if clock_edges.size < 2 or out_edges[0] <= clock_edges[0] or out_edges[-1] >= clock_edges[-1]:
        raise MeasurementError("the output edges are not inside the span of the clock edges")
    return np.diff(np.searchsorted(clock_edges, out_edges, side="right"))


def count_period_errors(clock_edges, out_edges, m, periods):
    """Number of output periods that are not exactly m clock periods long.

    The output must show at least `periods` whole periods, or MeasurementError
    is raised, so that a stopped divider cannot pass with no errors.
    """
    if int(m) != m or m < 1:
        raise MeasurementError(f"m must be a positive integer, not {m}")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a positive integer, not {periods}")
    counts = period_counts(clock_edges, out_edges)
    if counts.size < periods:
        raise MeasurementError(f"{counts.size} output periods, at least {int(periods)} are needed")
    return int(np.count_nonzero(counts != int(m)))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _load_rows(path, width):
    # Load with numpy first, since a loop run can hold millions of rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2, encoding="ascii")
    except ValueError:
        data = None
    if data is not None and data.shape[0] == 0:
        return np.empty((0, width))
    if data is not None and data.shape[1] == width:
        return data

    # Find the first bad line for the message
    with path.open(encoding="ascii", errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            if number == 1 or not line.strip():
                continue
            tokens = line.split()
            if len(tokens) != width:
                raise MeasurementError(f"{path}: line {number}: {len(tokens)} values, the header names {width}")
            for token in tokens:
                if not _is_number(token):
                    raise MeasurementError(f"{path}: line {number}: '{token}' is not a number")
    raise MeasurementError(f"{path}: cannot parse the data rows")


def _as_vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _as_edges(values, name):
    array = _as_vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} must increase")
    return array


def _as_positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive and finite, not {value}")
    return value
