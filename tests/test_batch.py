# Numira batch runner tests

import shutil
from pathlib import Path

import pytest

from numira import batch

CASES = Path(__file__).resolve().parent / "cases"
SETTINGS = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice",
            "SIGNOFF_DIR": "/corner/run", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40",
            "SIGNOFF_CORNER": "ss_n40C_1v71"}


class BenchError(Exception):
    pass


@pytest.fixture
def corner(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def deck_copy(tmp_path, name):
    return Path(shutil.copy(CASES / name, tmp_path / name))


# Corner settings

def test_environment_reads_the_corner(corner):
    env = batch.environment()
    assert env["header"] == "/corner/header.spice"
    assert env["dir"] == Path("/corner/run")
    assert (env["vdd"], env["temp"], env["corner"]) == (1.71, -40.0, "ss_n40C_1v71")


def test_environment_without_a_corner_name_says_unknown(corner):
    corner.delenv("SIGNOFF_CORNER")
    assert batch.environment()["corner"] == "unknown"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                  "SIGNOFF_TEMP"])
def test_environment_missing_a_setting_raises_the_callers_error(corner, name):
    corner.delenv(name)
    with pytest.raises(BenchError, match=name):
        batch.environment(BenchError)


def test_environment_with_a_bad_supply_raises(corner):
    corner.setenv("SIGNOFF_VDD", "1v8")
    with pytest.raises(batch.BatchError, match="bad corner setting"):
        batch.environment()


# Batch runs

def test_a_clean_run_returns_its_log(tmp_path):
    deck = deck_copy(tmp_path, "batch_divider.sp")
    text, _ = batch.run_ngspice(deck, tmp_path / "divider.log")
    assert "half = 0.5" in text
    assert (tmp_path / "divider.log").read_text(errors="replace") == text


def test_a_failed_run_raises_the_callers_error(tmp_path):
    # ngspice exits 1 on the missing subcircuit
    deck = deck_copy(tmp_path, "batch_missing_cell.sp")
    with pytest.raises(BenchError, match="exit 1"):
        batch.run_ngspice(deck, tmp_path / "missing_cell.log", BenchError)


def test_an_error_line_fails_a_run_that_exits_0(tmp_path):
    deck = deck_copy(tmp_path, "batch_missing_vector.sp")
    with pytest.raises(batch.BatchError, match="nowhere"):
        batch.run_ngspice(deck, tmp_path / "missing_vector.log")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Fatal error in the matrix"])
def test_a_fatal_or_step_line_fails_a_run_that_exits_0(tmp_path, monkeypatch, line):
    # Stand in for ngspice with a script that prints the line and exits 0
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{line}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = deck_copy(tmp_path, "batch_divider.sp")
    with pytest.raises(batch.BatchError, match="reported"):
        batch.run_ngspice(deck, tmp_path / "divider.log")


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = deck_copy(tmp_path, "batch_divider.sp")
    with pytest.raises(OSError):
        batch.run_ngspice(deck, tmp_path / "divider.log")
