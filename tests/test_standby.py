# Numira standby bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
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


def feed(plan, start, stop, step, run=0.0, lock=0.0):
    for time in np.arange(start, stop, step):
        plan.watch(time, {"run": run, "lock": lock, "enable": VDD})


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
    feed(plan, 0.0, standby.RESET_RELEASE + standby.COLD_TIMEOUT + 20e-9, 10e-9, run=VDD)
    assert plan.failure and "no lock" in plan.failure
    assert plan.standby_rise == math.inf


def test_run_ends_with_a_failure_when_the_logic_never_starts():
    plan = schedule()
    for time in np.arange(0.0, standby.RESET_RELEASE + standby.START_TIMEOUT + 20e-9, 10e-9):
        plan.watch(time, {"run": 0.0, "lock": 0.0, "enable": 0.0})
    assert plan.failure and "did not enable" in plan.failure


# Step ceiling

def test_step_ceiling_holds_only_while_the_ring_runs():
    plan = schedule()
    plan.watch(1e-6, {"run": 0.0, "lock": 0.0, "enable": VDD})
    assert plan.step_limit(1e-6) is None
    plan.watch(3e-6, {"run": VDD, "lock": 0.0, "enable": VDD})
    assert plan.step_limit(3e-6) == standby.STEP_RUNNING


def test_fixed_step_ceiling_holds_through_the_whole_run():
    plan = schedule("always")
    plan.watch(1e-6, {"run": 0.0, "lock": 0.0, "enable": VDD})
    assert plan.step_limit(1e-6) == standby.STEP_RUNNING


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
