# Numira loop bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import fit  # noqa: E402
from numira import measure  # noqa: E402

VDD = 1.8


# Deck of the transistor run

def loop_env():
    params = {f"bias_{line}": 0.5 for line in fit.BIAS_LINES}
    params["vmid"] = 1.0
    return {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice", "params": params}


def test_deck_holds_the_coarse_ceiling_and_runs_past_the_stop():
    timing = (20e-9, 3.003e-6, 3.01e-6, 4.21e-6)
    lines = loop.loop_deck(loop_env(), 1, 0.94, timing).splitlines()
    print("\n".join(line for line in lines if line.startswith(".")))
    assert f".tran 20p {timing[3] + loop.RUN_TAIL:.6e} 0 {loop.STEP_STOPPED:.4g}" in lines
    assert ".save " + " ".join(loop.LOOP_VECTORS) in lines
    assert ".option method=trap" in lines
    assert not any(line.startswith(".control") for line in lines)


# Start-up file

def test_start_up_file_is_replayed_line_by_line(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n\n* a comment\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert loop.startup_commands() == ["set num_threads=1", "set ngbehavior=hsa"]


def test_start_up_folder_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(loop.BenchError, match="no .spiceinit"):
        loop.startup_commands()


# Step ceiling of the run

def test_fine_ceiling_holds_outside_the_coarse_span_and_the_run_ends_at_the_stop(tmp_path):
    coarse, stop = (40e-9, 150e-9), 250e-9
    deck = tmp_path / "rc.sp"
    deck.write_text("\n".join([
        "* step ceiling test",
        f"vref ref 0 PULSE(0 {VDD} 20n 100p 100p 9.9n 20n)",
        "r1 ref out 10k",
        "c1 out 0 100f",
        ".option method=trap",
        f".tran 20p {stop + loop.RUN_TAIL:.6e} 0 {loop.STEP_STOPPED:.4g}",
        ".save v(ref) v(out)",
        ".end",
        "",
    ]))
    data_file = tmp_path / "rc.dat"
    loop.run_loop(deck, tmp_path / "rc.log", data_file, ["v(ref)", "v(out)"], coarse, stop)
    time, data = measure.read_wrdata(data_file, ["v(ref)", "v(out)"])
    steps = np.diff(time)
    inside = (time[:-1] >= coarse[0]) & (time[1:] <= coarse[1])
    print(f"{inside.sum()} steps in the coarse span, longest {steps[inside].max() * 1e9:.2f} ns; "
          f"{(~inside).sum()} outside")
    assert time[-1] == pytest.approx(stop, abs=1e-15)
    for edge in coarse:
        assert np.min(np.abs(time - edge)) < 1e-15
    assert steps[inside].max() > 20 * loop.STEP_MAX
    assert steps[~inside].max() <= float(f"{loop.STEP_MAX:.4g}") * (1 + 1e-9)
    assert data["v(out)"][-1] == pytest.approx(VDD, abs=1e-3)
