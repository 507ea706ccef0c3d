# Numira standby bench tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import standby  # noqa: E402
from numira.shared_ngspice import SharedNgspice  # noqa: E402

VDD = 1.8
HOLD = 20e-6


class Breakpoints:
    def __init__(self):
        self.times = []

    def breakpoint(self, time):
        self.times.append(time)


def schedule(ceiling="running"):
    plan = standby.Schedule(VDD, HOLD, ceiling)
    plan.spice = Breakpoints()
    return plan


def feed(plan, start, stop, step, run=0.0, lock=0.0, closed=0.0):
    for time in np.arange(start, stop, step):
        plan.watch(time, {"run": run, "lock": lock, "enable": VDD, "cp_enable": closed})


# Standby pin and end of the run

def test_standby_pin_rises_on_a_falling_reference_edge_once_lock_has_held():
    plan = schedule()
    feed(plan, 0.0, 4.6e-6, 10e-9, run=VDD)
    feed(plan, 4.6e-6, 4.6e-6 + standby.LOCK_HOLD + 20e-9, 1e-9, run=VDD, lock=VDD)
    assert plan.phase == "standby"
    cycles = (plan.standby_rise - standby.REF_FIRST - standby.T_REF / 2) / standby.T_REF
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert plan.standby_rise >= 4.6e-6 + standby.LOCK_HOLD
    assert plan.standby_fall == pytest.approx(plan.standby_rise + HOLD)
    assert plan.standby_rise in plan.spice.times and plan.standby_fall in plan.spice.times


def test_standby_pin_follows_its_schedule_with_edges_of_the_pin_edge():
    plan = schedule()
    plan.standby_rise, plan.standby_fall = 5e-6, 25e-6
    edge = standby.PIN_EDGE
    assert plan.external("vstandby", 5e-6 - 1e-12) == 0.0
    assert plan.external("vstandby", 5e-6 + edge / 2) == pytest.approx(VDD / 2)
    assert plan.external("vstandby", 10e-6) == VDD
    assert plan.external("vstandby", 25e-6 + edge) == pytest.approx(0.0, abs=1e-12)


def test_run_ends_a_little_after_the_lock_returns():
    plan = schedule()
    feed(plan, 0.0, 4.6e-6, 10e-9, run=VDD)
    feed(plan, 4.6e-6, 4.8e-6, 1e-9, run=VDD, lock=VDD)
    feed(plan, 4.8e-6, plan.standby_fall + 1e-6, 10e-9)
    assert plan.phase == "relock"
    assert plan.done_at == math.inf
    relock = plan.standby_fall + 1.6e-6
    feed(plan, plan.standby_fall + 1e-6, relock, 1e-9, run=VDD)
    feed(plan, relock, relock + 2 * standby.AFTER_RELOCK, 1e-9, run=VDD, lock=VDD)
    assert plan.failure is None
    assert plan.done_at == pytest.approx(relock + standby.AFTER_RELOCK, abs=2e-9)
    assert plan.external("vdone", plan.done_at + 1e-12) == 1.0


def test_run_ends_with_a_failure_when_lock_never_comes():
    plan = schedule()
    feed(plan, 0.0, standby.RESET_RELEASE + standby.LOCK_TIMEOUT + 20e-9, 10e-9, run=VDD)
    assert plan.failure and "no lock" in plan.failure
    assert plan.standby_rise == math.inf


def test_run_ends_with_a_failure_when_the_logic_never_starts():
    plan = schedule()
    for time in np.arange(0.0, standby.RESET_RELEASE + standby.START_TIMEOUT + 20e-9, 10e-9):
        plan.watch(time, {"run": 0.0, "lock": 0.0, "enable": 0.0, "cp_enable": 0.0})
    assert plan.failure and "did not enable" in plan.failure


# Step ceiling

def test_step_ceiling_holds_only_while_the_ring_runs():
    plan = schedule()
    plan.watch(1e-6, {"run": 0.0, "lock": 0.0, "enable": VDD, "cp_enable": 0.0})
    assert plan.step_limit(1e-6) is None
    plan.watch(3e-6, {"run": VDD, "lock": 0.0, "enable": VDD, "cp_enable": 0.0})
    assert plan.step_limit(3e-6) == standby.STEP_RUNNING


def closed_with_raised_ceiling(until):
    """A schedule whose ring starts at 2.2 us with the raised ceiling and whose loop closes at 2.7 us."""
    plan = standby.Schedule(VDD, HOLD, "running", acquire=3, acquire_until=until)
    plan.spice = Breakpoints()
    plan.watch(2.2e-6, {"run": VDD, "lock": 0.0, "enable": VDD, "cp_enable": 0.0})
    assert plan.step_limit(2.2e-6) == pytest.approx(3 * standby.STEP_RUNNING)
    plan.watch(2.7e-6, {"run": VDD, "lock": 0.0, "enable": VDD, "cp_enable": VDD})
    assert plan.closed == 2.7e-6
    return plan


def test_step_ceiling_is_raised_only_until_the_acquisition_time_after_the_close():
    plan = closed_with_raised_ceiling("close")
    assert plan.step_limit(2.7e-6 + standby.ACQUIRE_TIME / 2) == pytest.approx(3 * standby.STEP_RUNNING)
    assert plan.step_limit(2.7e-6 + standby.ACQUIRE_TIME) == standby.STEP_RUNNING

    # Hold the fine ceiling through standby exit and relock
    plan.phase = "relock"
    plan.watch(25e-6, {"run": VDD, "lock": 0.0, "enable": VDD, "cp_enable": 0.0})
    assert plan.step_limit(25e-6) == standby.STEP_RUNNING


def test_step_ceiling_is_raised_only_until_the_first_lock():
    plan = closed_with_raised_ceiling("lock")
    assert plan.step_limit(2.7e-6 + 2 * standby.ACQUIRE_TIME) == pytest.approx(3 * standby.STEP_RUNNING)

    # Hold the fine ceiling from the first rise of lock, even if lock falls again
    plan.watch(4.0e-6, {"run": VDD, "lock": VDD, "enable": VDD, "cp_enable": VDD})
    assert plan.step_limit(4.0e-6) == standby.STEP_RUNNING
    plan.watch(4.01e-6, {"run": VDD, "lock": 0.0, "enable": VDD, "cp_enable": VDD})
    assert plan.step_limit(4.01e-6) == standby.STEP_RUNNING


def test_fixed_step_ceiling_holds_through_the_whole_run():
    plan = schedule("always")
    plan.watch(1e-6, {"run": 0.0, "lock": 0.0, "enable": VDD, "cp_enable": 0.0})
    assert plan.step_limit(1e-6) == standby.STEP_RUNNING


def test_deck_names_the_chosen_solver():
    env = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    image = Path("numira_standby_wrap.vvp")
    assert ".option method=trap klu" in standby.standby_deck(env, image, 30e-6, 1.02, "klu").splitlines()
    assert ".option method=trap" in standby.standby_deck(env, image, 30e-6, 1.02, "sparse").splitlines()


# Shared library

def test_shared_ngspice_limits_the_step_and_drives_external_sources(tmp_path):
    ceiling = 20e-12
    window = (100e-9, 200e-9)
    deck = tmp_path / "rc.sp"
    deck.write_text("\n".join([
        "* step ceiling test",
        "vin in 0 dc 0 external",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".tran 1n 300n 0 1n",
        ".save v(in) v(out)",
        ".end",
        "",
    ]))
    seen = []
    spice = SharedNgspice(tmp_path / "rc.log", watched=["out"], watch=lambda time, point: seen.append(time),
                          step_limit=lambda time: ceiling if window[0] <= time < window[1] else None,
                          external=lambda name, time: 1.0 if time >= 150e-9 else 0.0)
    spice.command("set num_threads=1")
    spice.command(f"source {deck}")
    spice.command("stop when time > 290n")
    spice.command("run")
    spice.check()
    time = spice.vector("time")
    out = spice.vector("out")
    spice.close()

    inside = time[(time >= window[0]) & (time <= window[1] - ceiling)]
    outside = time[time >= window[1] + 10e-9]
    assert time[-1] == pytest.approx(290e-9, abs=2e-9)
    assert np.diff(inside).max() <= ceiling * (1 + 1e-6)
    assert np.diff(outside).max() > 10 * ceiling
    assert len(seen) == len(time)
    assert out[np.searchsorted(time, 140e-9)] == pytest.approx(0.0, abs=1e-6)
    assert out[-1] == pytest.approx(1.0, abs=1e-3)


# Band from the search rule
# standby_params_tt.txt is the block fit that the standby bench made at tt_025C_1v80.

def fitted_params(scale=1.0):
    params = {}
    for line in (CASES / "standby_params_tt.txt").read_text().splitlines():
        name, value = line.split()
        params[name] = float(value) * (scale if name.startswith("ring_freq_") else 1.0)
    return params


def test_search_rule_keeps_band_1_on_the_typical_fit():
    params = fitted_params()
    assert standby.search_outcomes(params, 24) == [(1, 65), (1, 66)]
    band, vlock = standby.searched_band(params, 24)
    assert band == 1
    assert vlock == pytest.approx(0.9769, abs=1e-4)


def test_search_rule_reads_a_count_either_way():
    # Put band 1's count at vmid halfway between 64 and 65 at N = 24
    unscaled = fitted_params()
    params = fitted_params(64.5 / standby.loop.count(unscaled, 1, 24))
    outcomes = standby.search_outcomes(params, 24)
    assert {read for band, read in outcomes if band == 1} == {64, 65}


def test_search_rule_fails_where_the_logic_raises_cal_fail():
    params = fitted_params(0.6)
    with pytest.raises(standby.BenchError, match="cal_fail"):
        standby.searched_band(params, 24)


# Figures from saved waveforms

def waveforms(name):
    with open(CASES / name) as table:
        names = table.readline().strip().split(",")
    columns = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    data = {column: columns[:, index] for index, column in enumerate(names)}
    return data.pop("time"), data


def test_figures_of_a_known_standby_cycle():
    time, data = waveforms("standby_good.csv")
    figures = standby.standby_figures(time, data, VDD)
    print(figures)
    assert figures["lock_us"] == pytest.approx(3.6 - 0.105, abs=1e-4)
    assert figures["relock_us"] == pytest.approx(25.31 - 23.71, abs=1e-4)
    assert figures["band_before"] == figures["band_after"] == 1
    assert figures["divider_m"] == 6
    assert figures["band_changes"] == 0
    assert figures["vctrl_droop_mv"] == pytest.approx(0.05, abs=1e-4)
    assert figures["ring_running_us"] == pytest.approx((3.77 - 2.125) + (25.36 - 23.77), abs=1e-3)


def test_figures_fail_when_the_replica_is_off_before_the_loop_closes():
    time, data = waveforms("standby_replica_off.csv")
    with pytest.raises(standby.BenchError, match="replica"):
        standby.standby_figures(time, data, VDD)


def test_figures_fail_without_a_relock():
    time, data = waveforms("standby_no_relock.csv")
    with pytest.raises(standby.BenchError, match="relock"):
        standby.standby_figures(time, data, VDD)


# Shortened preset step of the logic

def wrapper_start(tmp_path, preset_cycles):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / f"wrap_{preset_cycles}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("numira_*.sv"))
    sources += [str(ROOT / "tb" / "sky130_delay_cells.sv"), str(ROOT / "benches" / f"{standby.LOGIC_TOP}.sv"),
                str(CASES / "standby_wrap_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "standby_wrap_tb",
                    f"-Pstandby_wrap_tb.PRESET_CYCLES={preset_cycles}"] + sources, check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    print(text)
    assert "FAIL" not in text
    figures = dict(re.findall(r"^(\w+) = ([0-9.]+)$", text, flags=re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_preset_step_is_twice_the_fitted_settle():
    params = fitted_params()
    assert standby.preset_cycles(params) == 20
    params["preset_settle"] = 0.1e-6
    assert standby.preset_cycles(params) == 15


def test_logic_closes_the_loop_after_the_shortened_preset(tmp_path):
    cycles = standby.preset_cycles(fitted_params())
    short = wrapper_start(tmp_path, cycles)
    whole = wrapper_start(tmp_path, 50)
    assert short["band"] == whole["band"] == 3
    assert short["m"] == whole["m"] == 6
    assert whole["preset_cycles"] - short["preset_cycles"] == 50 - cycles
    assert short["running_cycles"] == short["preset_cycles"]
    assert whole["close_ns"] - short["close_ns"] == pytest.approx((50 - cycles) * 20, abs=0.1)


# Bias lines and vctrl as reference-cycle means

def ripple_waveforms():
    time = np.arange(0.0, 2e-6, 0.5e-9)
    ripple = 2e-3 * np.sin(2 * np.pi * time / standby.T_REF)
    data = {"vctrl": 0.935 + ripple}
    for name, (line, filtered) in standby.LINES.items():
        data[line] = np.full_like(time, 1.0)
        data[filtered] = 1.0 - 2e-3 * np.exp(-time / 4e-6) + ripple / 10
    return time, data


def test_cycle_mean_removes_the_reference_ripple():
    time, data = ripple_waveforms()
    assert standby.cycle_mean(time, data["vctrl"], 1e-6) == pytest.approx(0.935, abs=1e-7)


def test_lines_table_holds_one_row_a_reference_cycle(tmp_path):
    time, data = ripple_waveforms()
    path = tmp_path / "lines.csv"
    standby.write_lines(path, time, data)
    table = np.genfromtxt(path, delimiter=",", names=True)
    print(table.dtype.names)
    assert len(table) == int(round((time[-1] - time[0]) / standby.T_REF)) - 1
    assert np.diff(table["time_s"]) == pytest.approx(standby.T_REF, rel=1e-6)
    assert table["vctrl"] == pytest.approx(0.935, abs=2e-6)
    expected = 1.0 - 2e-3 * np.exp(-(table["time_s"] - standby.T_REF / 2) / 4e-6)
    assert table["xvcomfilt"] == pytest.approx(expected, abs=2e-6)


def test_line_report_reads_the_lines_where_the_filters_switch(capsys):
    time, data = ripple_waveforms()
    data["cp_enable"] = np.where((time > 0.4e-6) & (time < 1.0e-6) | (time > 1.6e-6), VDD, 0.0)
    standby.line_report(time, data, VDD)
    text = capsys.readouterr().out
    print(text)
    assert "lines at first close, bypassed (0.399 us)" in text
    assert "lines at standby entry, filtered (0.999 us)" in text
    assert "lines at restart close, bypassed (1.599 us)" in text
    assert re.search(r"vctrl at the end less vctrl at standby entry: [+-]0\.000 mV", text)


def test_fine_step_keeps_fifty_points_a_ring_cycle():
    assert standby.STEP_RUNNING == pytest.approx(standby.running_step(standby.N))
    assert standby.running_step(24) == pytest.approx(standby.loop.STEP_MAX)
    assert standby.running_step(12) == pytest.approx(2 * standby.loop.STEP_MAX)
