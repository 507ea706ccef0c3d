# Numira measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from numira.measure import (
    SPUR_FLOOR_DBC,
    MeasurementError,
    average_power_mw,
    count_period_errors,
    crossings,
    duty_cycle_pct,
    lock_error,
    period_counts,
    phase_errors,
    read_wrdata,
    reference_spur_dbc,
)

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 50e6
T_REF = 1 / F_REF
F_OUT = 600e6
T_OUT = 1 / F_OUT
PS = 1e-12


def uneven_grid(stop, points, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def modulated_clock(amplitude, f_mod, count=300, phase=0.7):
    ideal = np.arange(count) * T_OUT
    return ideal + amplitude * np.sin(2 * math.pi * f_mod * ideal + phase)


# crossings

def test_crossings_of_uneven_sine():
    period = 2e-9
    t = uneven_grid(10 * period, 4000, seed=1)
    v = 0.9 + 0.9 * np.sin(2 * math.pi * t / period)
    level = 0.9 + 0.9 * 0.4
    offset = math.asin(0.4) / (2 * math.pi)

    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)

    cycles = np.arange(10)
    np.testing.assert_allclose(rising, (cycles + offset) * period, rtol=0, atol=1e-3 * period)
    np.testing.assert_allclose(falling, (cycles + 0.5 - offset) * period, rtol=0, atol=1e-3 * period)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 0.5) == pytest.approx([1.5])
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([3.75])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
], ids=["unequal", "nan_in_v", "nan_in_t"])
def test_crossings_reject_bad_input(t, v):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5)


# phase_errors

def reference_edges(count=40, start=3e-9):
    return start + np.arange(count) * T_REF


def test_phase_error_lagging_feedback_is_positive():
    ref = reference_edges()
    times, errors = phase_errors(ref, ref + 300 * PS, T_REF)
    assert times.size >= 38
    np.testing.assert_allclose(errors, 300 * PS, rtol=0, atol=1e-3 * PS)


def test_phase_error_leading_feedback_is_negative():
    ref = reference_edges()
    _, errors = phase_errors(ref, ref - 300 * PS, T_REF)
    np.testing.assert_allclose(errors, -300 * PS, rtol=0, atol=1e-3 * PS)


def test_phase_error_judges_only_full_windows():
    ref = reference_edges(10)
    times, _ = phase_errors(ref, ref + 300 * PS, T_REF)
    np.testing.assert_allclose(times, ref[1:-1])

    times, _ = phase_errors(ref, ref + 300 * PS, T_REF, record=(ref[0] - T_REF, ref[-1] + T_REF))
    np.testing.assert_allclose(times, ref)


def test_phase_error_missing_feedback_edge_raises():
    ref = reference_edges()
    feedback = np.delete(ref + 300 * PS, 20)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        phase_errors(ref, feedback, T_REF)


def test_phase_error_extra_feedback_edge_raises():
    ref = reference_edges()
    feedback = np.sort(np.append(ref + 300 * PS, ref[20] + T_REF / 2 + 1e-9))
    with pytest.raises(MeasurementError, match="out of step"):
        phase_errors(ref, feedback, T_REF)


def test_phase_error_dead_feedback_raises():
    ref = reference_edges()
    feedback = (ref + 300 * PS)[:25]
    with pytest.raises(MeasurementError):
        phase_errors(ref, feedback, T_REF)


# lock_error

def feedback_with_errors(ref, errors):
    feedback = ref.copy()
    feedback[-len(errors) - 1:-1] += errors
    return feedback


@pytest.mark.parametrize("order", [1, -1], ids=["largest_last", "largest_first"])
def test_lock_error_picks_worst_either_order(order):
    ref = reference_edges()
    errors = np.linspace(10, 90, 16)[::order] * PS
    worst = lock_error(ref, feedback_with_errors(ref, errors), T_REF)
    assert worst == pytest.approx(90 * PS, abs=1e-3 * PS)


def test_lock_error_takes_magnitude():
    ref = reference_edges()
    errors = np.zeros(16)
    errors[3], errors[11] = 50 * PS, -80 * PS
    worst = lock_error(ref, feedback_with_errors(ref, errors), T_REF)
    assert worst == pytest.approx(80 * PS, abs=1e-3 * PS)


def test_lock_error_ignores_cycles_before_the_last():
    ref = reference_edges()
    feedback = ref + 20 * PS
    feedback[-18] += 2000 * PS
    assert lock_error(ref, feedback, T_REF) == pytest.approx(20 * PS, abs=1e-3 * PS)
    assert lock_error(ref, feedback, T_REF, cycles=17) == pytest.approx(2020 * PS, abs=1e-3 * PS)


def test_lock_error_too_few_cycles_raises():
    ref = reference_edges(17)
    with pytest.raises(MeasurementError, match="judged reference edges"):
        lock_error(ref, ref + 20 * PS, T_REF)


# reference_spur_dbc

def analytic_spur_dbc(amplitude):
    return 20 * math.log10(math.pi * amplitude * F_OUT)


def spur_window(periods=20):
    start = 0.37 * T_OUT
    return start, start + periods * T_REF


def test_spur_matches_analytic():
    for phase in (0.0, 0.7, math.pi / 2):
        edges = modulated_clock(1 * PS, F_REF, phase=phase)
        spur = reference_spur_dbc(edges, F_REF, *spur_window())
        assert spur == pytest.approx(analytic_spur_dbc(1 * PS), abs=0.1)


def test_spur_doubles_with_amplitude():
    single = reference_spur_dbc(modulated_clock(1 * PS, F_REF), F_REF, *spur_window())
    double = reference_spur_dbc(modulated_clock(2 * PS, F_REF), F_REF, *spur_window())
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_ignores_half_rate_modulation():
    edges = modulated_clock(1 * PS, F_REF / 2)
    spur = reference_spur_dbc(edges, F_REF, *spur_window())
    assert spur < analytic_spur_dbc(1 * PS) - 40


def test_spur_of_ideal_clock_is_floor():
    edges = np.arange(300) * T_OUT
    assert reference_spur_dbc(edges, F_REF, *spur_window()) == SPUR_FLOOR_DBC


@pytest.mark.parametrize("periods", [20.5, 20.05, 1.0], ids=["half", "five_percent", "one_period"])
def test_spur_rejects_bad_window(periods):
    edges = modulated_clock(1 * PS, F_REF)
    with pytest.raises(MeasurementError, match="reference periods"):
        reference_spur_dbc(edges, F_REF, *spur_window(periods))


def test_spur_accepts_window_within_one_percent():
    edges = modulated_clock(1 * PS, F_REF)
    spur = reference_spur_dbc(edges, F_REF, *spur_window(20.005))
    assert spur == pytest.approx(analytic_spur_dbc(1 * PS), abs=0.1)


def test_spur_rejects_missing_edge():
    edges = np.delete(modulated_clock(1 * PS, F_REF), 100)
    with pytest.raises(MeasurementError, match="missing"):
        reference_spur_dbc(edges, F_REF, *spur_window())


# average_power_mw

def supply_current(t, period):
    return 1e-3 + 0.5e-3 * np.sin(2 * math.pi * t / period) + 0.2e-3 * np.sign(np.sin(6 * math.pi * t / period))


def test_power_of_ngspice_source_current():
    period = 20e-9
    t = uneven_grid(10 * period, 20000, seed=2)
    current = -supply_current(t, period)
    power = average_power_mw(t, current, 1.8, 2 * period, 8 * period)
    assert power == pytest.approx(1.8, rel=2e-3)


def test_power_of_drawn_current_with_positive_sign():
    period = 20e-9
    t = uneven_grid(10 * period, 20000, seed=3)
    power = average_power_mw(t, supply_current(t, period), 1.8, 2 * period, 8 * period, sign=+1)
    assert power == pytest.approx(1.8, rel=2e-3)


def test_power_of_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.5, 4.0, 10.0]) * 1e-9
    current = -(1e-3 + 1e-3 * t / 10e-9)
    power = average_power_mw(t, current, 1.5, 0.5e-9, 7.5e-9)
    assert power == pytest.approx(1.5 * (1 + 0.4), rel=1e-12)


def test_power_with_wrong_sign_raises():
    t = np.linspace(0, 1e-6, 101)
    current = np.full(t.size, -2e-3)
    with pytest.raises(MeasurementError, match="sign"):
        average_power_mw(t, current, 1.8, 0.0, 1e-6, sign=+1)


def test_power_window_outside_record_raises():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="window"):
        average_power_mw(t, np.full(t.size, -1e-3), 1.8, 0.5e-6, 2e-6)


# duty_cycle_pct

def clock_edges(duty, count=40, period=T_OUT, start=0.3e-9):
    rising = start + np.arange(count) * period
    return rising, rising + duty * period


def trapezoid(t, period, high, edge):
    """A clock of 0 to 1.8 V whose half-swing crossings are `high` apart."""
    phase = np.mod(t, period)
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - high) / edge + 0.5, 0, 1)
    return 1.8 * (up - down) + 1.8 * np.clip((phase - period) / edge + 0.5, 0, 1)


def test_duty_of_ideal_edges():
    rising, falling = clock_edges(0.48)
    assert duty_cycle_pct(rising, falling, 0, 1e-6) == pytest.approx(48.0, abs=1e-9)


def test_duty_with_swapped_edges_is_complement():
    rising, falling = clock_edges(0.48)
    assert duty_cycle_pct(falling, rising, 0, 1e-6) == pytest.approx(52.0, abs=1e-9)


def test_duty_of_sampled_trapezoid():
    period, edge = T_OUT, 160 * PS
    t = uneven_grid(30 * period, 60000, seed=4)
    v = trapezoid(t, period, 0.47 * period, edge)
    rising = crossings(t, v, 0.9, rising=True)
    falling = crossings(t, v, 0.9, rising=False)
    assert rising.size == 30
    assert duty_cycle_pct(rising, falling, 2 * period, 28 * period) == pytest.approx(47.0, abs=0.02)


@pytest.mark.parametrize("first", [0.45, 0.55], ids=["short_first", "long_first"])
def test_duty_averages_unequal_periods_in_either_order(first):
    period = T_OUT
    rising = np.arange(21) * period
    shares = np.where(np.arange(21) % 2 == 0, first, 1 - first)
    falling = rising + shares * period
    assert duty_cycle_pct(rising, falling, -1e-12, rising[-1] + 1e-12) == pytest.approx(50.0, abs=1e-9)


def test_duty_uses_whole_periods_in_the_window():
    rising, falling = clock_edges(0.50, count=20)
    falling[:5] = rising[:5] + 0.30 * T_OUT
    falling[15:] = rising[15:] + 0.70 * T_OUT
    assert duty_cycle_pct(rising, falling, rising[5], rising[15]) == pytest.approx(50.0, abs=1e-9)
    assert duty_cycle_pct(rising, falling, rising[0], rising[10]) == pytest.approx(40.0, abs=1e-9)


def test_duty_missing_falling_edge_raises():
    rising, falling = clock_edges(0.5)
    with pytest.raises(MeasurementError, match="0 falling edges"):
        duty_cycle_pct(rising, np.delete(falling, 10), 0, 1e-6)


def test_duty_extra_falling_edge_raises():
    rising, falling = clock_edges(0.5)
    glitch = np.sort(np.append(falling, rising[10] + 0.1 * T_OUT))
    with pytest.raises(MeasurementError, match="2 falling edges"):
        duty_cycle_pct(rising, glitch, 0, 1e-6)


@pytest.mark.parametrize("rising, falling, window, message", [
    ([1e-9, 2e-9], [1.5e-9], (0, 1e-6), "whole periods"),
    ([], [], (0, 1e-6), "whole periods"),
    ([1e-9, 2e-9, 3e-9, 4e-9], [1.5e-9, 2.5e-9, 3.5e-9], (5e-9, 1e-6), "whole periods"),
    ([1e-9, 2e-9, 3e-9], [1.5e-9, 2.5e-9], (1e-6, 0), "window"),
    ([1e-9, 3e-9, 2e-9], [1.5e-9, 2.5e-9], (0, 1e-6), "increase"),
    ([1e-9, math.nan, 3e-9], [1.5e-9, 2.5e-9], (0, 1e-6), "NaN"),
], ids=["one_period", "empty", "outside_window", "reversed_window", "unsorted", "nan"])
def test_duty_bad_input_raises(rising, falling, window, message):
    with pytest.raises(MeasurementError, match=message):
        duty_cycle_pct(rising, falling, *window)


# period_counts and count_period_errors

def divided_edges(m, periods, delay, clock_period=1e-9):
    clock = np.arange(m * (periods + 3)) * clock_period
    out = clock[m:m * (periods + 2) + 1:m] + delay
    return clock, out


@pytest.mark.parametrize("delay", [0.3e-9, 1.4e-9], ids=["within_a_period", "beyond_a_period"])
def test_divider_of_exact_ratio_has_no_errors(delay):
    clock, out = divided_edges(6, 10, delay)
    np.testing.assert_array_equal(period_counts(clock, out), np.full(out.size - 1, 6))
    assert count_period_errors(clock, out, 6, periods=10) == 0


def test_divider_judged_at_half_the_ratio_fails_every_period():
    clock, out = divided_edges(12, 10, 0.3e-9)
    assert count_period_errors(clock, out, 6, periods=10) == out.size - 1
    clock, out = divided_edges(6, 10, 0.3e-9)
    assert count_period_errors(clock, out, 12, periods=10) == out.size - 1


@pytest.mark.parametrize("shift", [1e-9, -1e-9], ids=["long_then_short", "short_then_long"])
def test_divider_slip_counts_two_periods_either_order(shift):
    clock, out = divided_edges(8, 10, 0.3e-9)
    out[5] += shift
    counts = period_counts(clock, out)
    assert sorted(counts[4:6]) == [7, 9]
    assert count_period_errors(clock, out, 8, periods=10) == 2


def test_divider_missing_and_extra_edges_count_as_errors():
    clock, out = divided_edges(6, 12, 0.3e-9)
    assert count_period_errors(clock, np.delete(out, 6), 6, periods=10) == 1
    glitch = np.sort(np.append(out, out[6] + 2.5e-9))
    assert count_period_errors(clock, glitch, 6, periods=10) == 2


@pytest.mark.parametrize("clock, out, m, periods, message", [
    (np.arange(100) * 1e-9, np.array([5.3e-9]), 6, 1, "at least 2"),
    (np.arange(100) * 1e-9, np.array([]), 6, 1, "at least 2"),
    (np.arange(100) * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6, 10, "at least 10"),
    (np.arange(30) * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6, 5, "span"),
    (np.arange(100) * 1e-9 + 10e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6, 5, "span"),
    (np.arange(100) * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 0, 5, "positive integer"),
    (np.arange(100) * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6.5, 5, "positive integer"),
    (np.arange(100)[::-1] * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6, 5, "increase"),
    (np.append(np.arange(99), math.nan) * 1e-9, np.arange(1, 10) * 6e-9 + 0.3e-9, 6, 5, "NaN"),
], ids=["one_edge", "no_edges", "too_few_periods", "clock_stops_early", "clock_starts_late", "zero_ratio",
        "fractional_ratio", "unsorted", "nan"])
def test_divider_bad_input_raises(clock, out, m, periods, message):
    with pytest.raises(MeasurementError, match=message):
        count_period_errors(clock, out, m, periods)


# read_wrdata

def test_read_good_file():
    time, columns = read_wrdata(CASES / "good.txt", ["v(fb)", "I(VDD)"])
    assert time.size == 12
    np.testing.assert_allclose(time, np.arange(12) * 1e-10, rtol=1e-8)
    np.testing.assert_allclose(columns["v(fb)"], 1.8 * np.arange(12) / 11, rtol=1e-8)
    np.testing.assert_allclose(columns["I(VDD)"], -1e-3 - 1e-5 * np.arange(12), rtol=1e-8)
    assert set(columns) == {"v(fb)", "I(VDD)"}


@pytest.mark.parametrize("name, names, message", [
    ("absent.txt", ["v(fb)"], "not found"),
    ("empty.txt", ["v(fb)"], "empty"),
    ("good.txt", ["v(out)"], "no column 'v\\(out\\)'"),
    ("short_row.txt", ["v(fb)"], "line 7: 3 values"),
    ("garbled_row.txt", ["v(fb)"], "line 7"),
    ("non_numeric.txt", ["v(fb)"], "line 9: 'abc' is not a number"),
    ("non_finite.txt", ["v(fb)"], "line 9: non-finite"),
    ("non_increasing.txt", ["v(fb)"], "line 8: 'time' does not increase"),
    ("repeated_time.txt", ["v(fb)"], "numdgt"),
    ("no_header.txt", ["v(fb)"], "wr_vecnames"),
    ("header_only.txt", ["v(fb)"], "0 data rows"),
    ("one_row.txt", ["v(fb)"], "1 data rows"),
], ids=["missing_file", "empty", "missing_column", "short_row", "garbled_row", "non_numeric", "non_finite",
        "non_increasing", "repeated_time", "no_header", "header_only", "one_row"])
def test_read_bad_file_raises(name, names, message):
    path = CASES / name
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(path, names)
    assert name in str(caught.value)
