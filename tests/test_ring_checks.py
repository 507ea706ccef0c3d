# Ring check figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "dev" / "ring_checks"))

import checks  # noqa: E402
import figures  # noqa: E402
from numira.measure import MeasurementError  # noqa: E402


def chirp_edges(f0, slope, stop):
    """Rising edges of a clock whose frequency is f0 (1 + slope t)."""
    time = np.linspace(0, stop, 400001)
    phase = f0 * (time + slope * time * time / 2)
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


# Cycle means and frequency

def test_period_means_return_the_offset_of_a_sine_over_whole_periods():
    time = np.linspace(0, 10e-9, 20001)
    values = 2e-4 + 1e-4 * np.sin(2 * math.pi * 1e9 * time + 0.3)
    mids, means = figures.period_means(time, values, np.arange(1, 9) * 1e-9)
    assert mids == pytest.approx(np.arange(1.5, 8.5) * 1e-9)
    assert means == pytest.approx(np.full(7, 2e-4), rel=1e-5)


def test_period_means_refuse_edges_outside_the_waveform():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasurementError):
        figures.period_means(time, np.ones_like(time), [1e-9, 6e-9])


def test_period_means_refuse_a_value_that_is_not_finite():
    time = np.linspace(0, 5e-9, 101)
    values = np.ones_like(time)
    values[40] = np.nan
    with pytest.raises(MeasurementError):
        figures.period_means(time, values, [1e-9, 2e-9, 3e-9])


def test_frequency_counts_periods_inside_the_window():
    edges = np.arange(0, 101) * 1.25e-9
    assert figures.frequency(edges, 10e-9, 100e-9) == pytest.approx(800e6)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasurementError):
        figures.frequency(np.arange(0, 20) * 1e-9, 2e-9, 5e-9)


def test_frequency_refuses_edges_out_of_order():
    with pytest.raises(MeasurementError):
        figures.frequency([1e-9, 3e-9, 2e-9, 4e-9], 0, 5e-9)


def test_frequency_at_follows_a_slow_chirp_from_either_side():
    edges = chirp_edges(1e9, 500.0, 1e-6)
    expected = 1e9 * (1 + 500.0 * 400e-9)
    assert figures.frequency_at(edges, 200e-9, 400e-9, 400e-9) == pytest.approx(expected, rel=1e-8)
    assert figures.frequency_at(edges, 400e-9, 600e-9, 400e-9) == pytest.approx(expected, rel=1e-8)


def test_frequency_settle_finds_where_a_decaying_offset_enters_its_band():
    # 1 % offset decaying with 200 ns reaches 100 ppm after 200 ns ln(100), about 0.92 us
    time = np.linspace(0, 2e-6, 400001)
    phase = 1e9 * (time + 0.01 * 200e-9 * (1 - np.exp(-time / 200e-9)))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    assert figures.frequency_settle(edges, 2e-6, 100) == pytest.approx(200e-9 * math.log(100), abs=15e-9)


def test_a_frequency_step_reads_in_ppm_with_its_sign():
    assert figures.ppm(1.0001e9, 1e9) == pytest.approx(100.0)
    assert figures.ppm(0.9999e9, 1e9) == pytest.approx(-100.0)
    with pytest.raises(MeasurementError):
        figures.ppm(1e9, 0.0)


# Settling

def test_last_outside_finds_where_an_exponential_enters_its_band():
    time = np.linspace(0, 10e-6, 100001)
    values = 1.0 - 0.5 * np.exp(-time / 1e-6)
    settled = figures.last_outside(time, values, 1.0, 1e-3, 0.0)
    assert settled == pytest.approx(1e-6 * math.log(500), rel=1e-3)


def test_last_outside_is_none_when_the_record_ends_outside():
    time = np.linspace(0, 1e-6, 101)
    assert figures.last_outside(time, 1 - np.exp(-time / 1e-6), 1.0, 1e-3, 0.0) is None


def test_overshoot_reads_the_peak_beyond_the_final_value_in_either_direction():
    time = np.linspace(0, 1e-6, 1001)
    bump = 0.05 * np.exp(-((time - 3e-7) / 5e-8) ** 2)
    assert figures.overshoot_pct(time, 1.0 + bump, 0.0, 1.0) == pytest.approx(5.0, rel=1e-3)
    assert figures.overshoot_pct(time, 1.0 - bump, 0.0, 1.0, rising=False) == pytest.approx(5.0, rel=1e-3)
    assert figures.overshoot_pct(time, 1.0 - bump, 0.0, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_refuses_a_zero_final_value():
    with pytest.raises(MeasurementError):
        figures.overshoot_pct([0, 1e-9], [0.0, 0.0], 0.0, 0.0)


# Supply pushing and control gain

def test_pushing_adds_source_and_sink_with_their_signs():
    megahertz_per_microamp = 2 * math.pi * 1e6 / 1e-6
    only_top = figures.pushing_hz_per_volt(1e-6, 0.0, megahertz_per_microamp, -0.5 * megahertz_per_microamp)
    only_bottom = figures.pushing_hz_per_volt(0.0, 1e-6, megahertz_per_microamp, -0.5 * megahertz_per_microamp)
    assert only_top == pytest.approx(1e6)
    assert only_bottom == pytest.approx(0.5e6)


def test_pushing_refuses_a_missing_sensitivity():
    with pytest.raises(MeasurementError):
        figures.pushing_hz_per_volt(1e-6, 1e-6, float("nan"), 1.0)


def test_flatness_of_a_single_pole_at_ten_megahertz():
    frequency = np.logspace(3, 8, 51)
    magnitude = 1 / np.sqrt(1 + (frequency / 10e6) ** 2)
    expected = -10 * math.log10(1 + 0.22 ** 2)
    assert figures.flatness_db(frequency, magnitude, 1e3, 2.2e6) == pytest.approx(expected, abs=0.02)


def test_flatness_refuses_a_band_outside_the_sweep():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        figures.flatness_db(frequency, np.ones_like(frequency), 1e3, 2.2e6)


# Phase error after a supply step

def test_step_response_reads_excursion_recovery_and_the_last_cycles():
    times = np.arange(100) * 20e-9
    errors = np.full(100, 10e-12)
    errors[50:] += 300e-12 * np.exp(-np.arange(50) / 5.0)
    result = figures.step_response(times, errors, 1e-6 - 1e-9, 100e-12)
    assert result["baseline"] == pytest.approx(10e-12)
    assert result["excursion"] == pytest.approx(300e-12)
    assert result["peak"] == pytest.approx(310e-12)
    # 10 + 300 exp(-k/5) stays under 100 ps from k = 7
    assert result["recovery"] == pytest.approx(7 * 20e-9 + 1e-9)
    assert result["last"] < 100e-12


def test_step_response_gives_no_recovery_when_the_error_stays_large():
    times = np.arange(60) * 20e-9
    errors = np.where(times > 6e-7, -400e-12, 0.0)
    result = figures.step_response(times, errors, 6e-7, 100e-12)
    assert result["recovery"] is None
    assert result["excursion"] == pytest.approx(-400e-12)


def test_step_response_needs_cycles_on_both_sides():
    times = np.arange(20) * 20e-9
    with pytest.raises(MeasurementError):
        figures.step_response(times, np.zeros(20), 100e-9, 100e-12)


# Netlist structure

def test_filtered_nodes_are_found_through_resistor_chains():
    _, devices = figures.subckt_devices(CASES / "ring_vco_filters.spice", "numira_vco")
    found = {port: figures.filtered_node(devices, port) for port in ("pbias_ring", "nbias_ring", "vmid")}
    assert found == {"pbias_ring": "pfilt", "nbias_ring": "nfilt", "vmid": "mfilt"}


def test_a_port_without_a_filter_resistor_fails():
    _, devices = figures.subckt_devices(CASES / "ring_vco_unfiltered.spice", "numira_vco")
    with pytest.raises(MeasurementError):
        figures.filtered_node(devices, "vmid")


def test_a_resistor_chain_that_branches_fails():
    _, devices = figures.subckt_devices(CASES / "ring_vco_branched.spice", "numira_vco")
    with pytest.raises(MeasurementError):
        figures.filtered_node(devices, "pbias_ring")


def test_the_ring_source_leaves_out_the_stage_devices():
    _, devices = figures.subckt_devices(CASES / "ring_vco_filters.spice", "numira_vco")
    found = figures.source_devices(devices, "ringtop", ("n1", "n2", "n3"))
    assert found == [("xfixcas", "sky130_fd_pr__pfet_01v8_lvt", 1.0),
                     ("xsrccas", "sky130_fd_pr__pfet_01v8_lvt", 1.0)]
    assert figures.current_probe("xvco", "xfixcas", found[0][1]) == \
        "@m.xvco.xfixcas.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        figures.subckt_devices(CASES / "ring_vco_filters.spice", "numira_bias")


def test_the_bias_core_is_the_string_that_starts_at_no_port():
    assert checks.bias_core_node({"netlist": CASES / "ring_bias_strings.spice"}) == "reference"


def test_another_string_outside_the_ports_does_not_hide_the_core():
    assert checks.bias_core_node({"netlist": CASES / "ring_bias_two_strings.spice"}) == "reference"


def test_the_bandgap_strings_do_not_hide_the_core():
    assert checks.bias_core_node({"netlist": CASES / "ring_bias_bandgap.spice"}) == "reference"


def test_a_bias_without_the_core_device_fails():
    with pytest.raises(checks.CheckError):
        checks.bias_core_node({"netlist": CASES / "ring_bias_no_core.spice"})


# Deck pieces

def test_a_driven_pin_steps_with_100_ps_edges():
    source, instance = checks.driver("run", [(2e-9, 1)], 1.8)
    assert source == "vrunsrc runsrc 0 PWL(0 0 2.000000e-09 0.0000 2.100000e-09 1.8000)"
    assert instance == "xrundrv vdriver 0 runsrc run numira_refdriver"
