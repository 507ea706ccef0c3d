# Numira loop budget and model fit tests

import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, fit

CASES = Path(__file__).resolve().parent / "cases"

LOOP = {"icp_a": 60e-6, "r1_ohm": 11e3, "c1_f": 24e-12, "c2_f": 2e-12, "kvco_hz_per_v": 540e6,
        "n": 24, "fref_hz": 50e6}


def with_changes(**changes):
    return {**LOOP, **changes}


# Open-loop gain

def test_gain_falls_as_a_double_integrator_well_below_the_zero():
    # Icp Kvco / (N (C1 + C2) w^2) at 10 kHz
    f = 10e3
    expected = LOOP["icp_a"] * LOOP["kvco_hz_per_v"] / (LOOP["n"] * 26e-12 * (2 * math.pi * f) ** 2)
    gain = budget.open_loop_gain(f, LOOP)
    assert abs(gain) == pytest.approx(expected, rel=0.01)
    assert gain.real < 0


def test_crossover_matches_the_second_order_loop_without_c2():
    # Razavi's equations 12, 13 and 19 with C2 negligible and sampling far above the loop
    loop = with_changes(c2_f=1e-18, fref_hz=1e12)
    omega_n = math.sqrt(loop["icp_a"] * loop["kvco_hz_per_v"] / (loop["n"] * loop["c1_f"]))
    zeta = loop["r1_ohm"] / 2 * math.sqrt(loop["icp_a"] * loop["kvco_hz_per_v"] * loop["c1_f"] / loop["n"])
    omega_u = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    bw, pm = budget.crossover(loop)
    assert bw == pytest.approx(omega_u / (2 * math.pi), rel=0.005)
    assert pm == pytest.approx(math.degrees(math.atan(omega_u * loop["r1_ohm"] * loop["c1_f"])), abs=0.2)


def test_sampling_costs_a_few_degrees_of_margin():
    _, sampled = budget.crossover(LOOP)
    _, fast = budget.crossover(with_changes(fref_hz=1e12))
    assert 0.5 < fast - sampled < 4


def test_more_c2_lowers_the_margin():
    _, small = budget.crossover(LOOP)
    _, large = budget.crossover(with_changes(c2_f=6e-12))
    assert large < small - 5


def test_bandwidth_doubles_with_the_pump_current_near_the_asymptote():
    # Far above the zero |L| ~ Icp R1 Kvco / (2 pi N f), so with C2 small bw follows Icp
    loop = with_changes(c2_f=1e-15, r1_ohm=40e3, fref_hz=1e12)
    low, _ = budget.crossover(loop)
    high, _ = budget.crossover({**loop, "icp_a": 2 * loop["icp_a"]})
    assert high / low == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("key", budget.LOOP_KEYS)
def test_a_missing_loop_value_fails(key):
    loop = dict(LOOP)
    del loop[key]
    with pytest.raises(budget.BudgetError):
        budget.open_loop_gain(1e6, loop)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "60u"])
def test_a_bad_loop_value_fails(value):
    with pytest.raises(budget.BudgetError):
        budget.crossover(with_changes(icp_a=value))


def test_ring_transfer_splits_at_the_crossover():
    low = 1e3
    assert abs(budget.ring_transfer(low, LOOP)) < 0.01
    assert abs(budget.ring_transfer(20e6, LOOP)) == pytest.approx(1, abs=0.1)


# Parameters and sweep

def params_with(freqs_by_band, vmid=1.02):
    params = {"vmid": vmid, "filter_r1": 11e3, "filter_c1": 24e-12, "filter_c2": 2e-12}
    for level, vctrl in enumerate((0.8, 0.9125, 1.025, 1.1375, 1.25)):
        params[f"ring_vctrl_{level}"] = vctrl
        for band, (low, high) in freqs_by_band.items():
            params[f"ring_freq_{band}_{level}"] = low + (high - low) * (vctrl - 0.8) / 0.45
    for point, vctrl in enumerate((0.6, 1.4)):
        params[f"pump_vctrl_{point}"] = vctrl
        params[f"pump_up_{point}"] = 60e-6
        params[f"pump_dn_{point}"] = 60e-6
    return params


def test_lock_point_finds_vctrl_and_slope():
    params = params_with({0: (1000e6, 1450e6)})
    vlock, kvco = budget.lock_point(params, 0, 1200e6)
    assert vlock == pytest.approx(0.8 + 0.45 * 200 / 450, abs=1e-6)
    assert kvco == pytest.approx(1e9, rel=1e-6)
    assert budget.lock_point(params, 0, 1500e6) is None
    assert budget.lock_point(params, 0, 900e6) is None


def test_summary_picks_the_extremes_in_either_order():
    rows = [{"bw_hz": 1.5e6, "pm_deg": 60.0}, {"bw_hz": 3.5e6, "pm_deg": 52.0}]
    for ordered in (rows, rows[::-1]):
        figures = budget.summary(ordered)
        assert figures["bw_min_mhz"] == pytest.approx(1.5)
        assert figures["bw_max_mhz"] == pytest.approx(3.5)
        assert figures["pm_min_deg"] == pytest.approx(52.0)


def test_sweep_fails_when_an_n_has_no_band():
    params = params_with({band: (1000e6, 1100e6) for band in range(16)})
    with pytest.raises(budget.BudgetError, match="no band reaches"):
        budget.sweep(params)


@pytest.mark.parametrize("name", ["empty.txt", "garbled_row.txt", "non_numeric.txt", "non_finite.txt",
                                  "missing.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(budget.BudgetError):
        budget.read_params(CASES / name)


# Fit helpers

def test_filter_fit_recovers_known_values():
    r1, c1, c2 = 11e3, 24e-12, 2e-12
    points = []
    for freq in fit.FILTER_FREQUENCIES:
        w = 2 * math.pi * freq
        y = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
        points.append((freq, y.real, y.imag))
    fitted = fit.fit_filter(points)
    assert fitted == pytest.approx((r1, c1, c2), rel=1e-4)


def test_filter_fit_rejects_a_non_filter():
    # A plain resistor has no capacitance to fit
    points = [(freq, 1e-4, 0.0) for freq in fit.FILTER_FREQUENCIES]
    with pytest.raises(fit.FitError):
        fit.fit_filter(points)


def test_preset_update_holds_charge_and_settles_to_target():
    r1, c1, c2, g = 11e3, 24e-12, 2e-12, 1e-4
    zero, ctrl = fit.preset_update(0.0, 0.0, g, 1.0, 1e-3, r1, c1, c2)
    assert zero == pytest.approx(1.0, abs=1e-9)
    assert ctrl == pytest.approx(1.0, abs=1e-9)

    # A short step moves vctrl first, through C2 alone
    zero, ctrl = fit.preset_update(0.0, 0.0, g, 1.0, 1e-12, r1, c1, c2)
    assert ctrl == pytest.approx(g * 1e-12 / c2, rel=0.01)
    assert zero < ctrl / 100


def test_preset_conductance_reproduces_the_settle():
    r1, c1, c2, target = 11e3, 24e-12, 2e-12, 1.0
    for settle in (0.8e-6, 5e-6):
        g = fit.fit_preset_conductance(r1, c1, c2, target, settle)
        assert fit.preset_settle(r1, c1, c2, g, target, 3 * settle) == pytest.approx(settle, rel=0.02)


def test_settle_time_is_the_last_exit_from_the_band():
    time = np.linspace(0, 10e-6, 1001)
    wave = 1 - np.exp(-time / 1e-6)
    settled, final = fit.settle_time(time, wave, 0.0, 0.01)
    assert settled == pytest.approx(1e-6 * math.log(1 / 0.01), rel=0.02)
    assert final == pytest.approx(wave[-1])
    with pytest.raises(fit.FitError):
        fit.settle_time(time, time / 10e-6, 0.0, 0.01)


def test_subckt_ports_join_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt numira_vco vdd vss run\n+ vctrl out w=1\nx1 a b c\n.ends\n")
    cells = fit.Cells(netlist)
    assert cells.ports["numira_vco"] == ["vdd", "vss", "run", "vctrl", "out"]
    line = cells.instance("xvco", "numira_vco", {"vdd": "v", "vss": "0", "run": "r", "vctrl": "c", "out": "o",
                                                 "vmid": "m"})
    assert line == "xvco v 0 r c o numira_vco"
    with pytest.raises(fit.FitError, match="not wired"):
        cells.instance("xvco", "numira_vco", {"vdd": "v"})
