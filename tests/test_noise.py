# Numira jitter estimate tests

import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, noise
from numira.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
VDD = 1.8
PS = 1e-12

LOOP = {"icp_a": 60e-6, "r1_ohm": 11e3, "c1_f": 24e-12, "c2_f": 2e-12, "kvco_hz_per_v": 0.45e9,
        "n": 20, "fref_hz": 50e6, "band": 4, "vctrl": 1.0}


def edge_wave(edges, rise):
    """Piecewise-linear clock whose rising edges cross VDD/2 exactly at edges."""
    times, values = [], []
    for edge in edges:
        times += [edge - rise, edge + rise, edge + PERIOD / 2 - rise, edge + PERIOD / 2 + rise]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def kick_delay(name, phase):
    """Delay of the output edges after a kick, in seconds (negative is an advance)."""
    if name == "top":
        return -3 * PS
    if name == "bottom":
        return 0.5 * PS
    return 2 * PS if phase < 0.5 else -4 * PS


def synthetic_run(top_ratio=0.99, bottom_ratio=1.002, stage_offset=0.3 * PERIOD):
    schedule = noise.kick_schedule(PERIOD)
    step_cycles = noise.STEP_SETTLE_CYCLES + noise.STEP_CYCLES + 1
    steps = {"top": (noise.SETTLE_CYCLES + noise.KICK_SPACING * len(schedule) + 2) * PERIOD}
    steps["bottom"] = steps["top"] + step_cycles * PERIOD
    stop = steps["bottom"] + step_cycles * PERIOD

    # Build the output edges, each kick delaying every later edge
    edges = [0.2 * PERIOD]
    expected = {name: [] for name in noise.KICKS}
    while edges[-1] < stop:
        last = edges[-1]
        period = PERIOD
        if last >= steps["top"]:
            period *= top_ratio
        if last >= steps["bottom"]:
            period *= bottom_ratio
        shift = 0.0
        for name, time in schedule:
            if last < time <= last + period:
                phase = ((time - (last - stage_offset)) / PERIOD) % 1.0
                delay = kick_delay(name, phase)
                shift += delay
                expected[name].append((phase, -2 * math.pi * delay / PERIOD / noise.KICK_CHARGE))
        edges.append(last + period + shift)
    edges = np.array(edges)

    # Put n1 a fixed time ahead of the output
    out_t, out_v = edge_wave(edges, 0.05 * PERIOD)
    stage_t, stage_v = edge_wave(edges - stage_offset, 0.05 * PERIOD)
    t = np.union1d(out_t, stage_t)
    waves = {"v(clkvco)": np.interp(t, out_t, out_v), "v(xvco.n1)": np.interp(t, stage_t, stage_v)}
    run = {"schedule": schedule, "steps": steps, "t": t, "waves": waves, "cpu": 0.0}
    return run, expected


def test_kick_steps_have_known_sign_and_size():
    run, expected = synthetic_run()
    h, free, _ = noise.sensitivities({"vdd": VDD}, run, PERIOD)
    assert free == pytest.approx(PERIOD, rel=1e-6)
    for name in noise.KICKS:
        want = np.array(sorted(expected[name]))
        assert h[name].shape == want.shape
        # Phases may move by one kick's delay, because the synthetic n1 edges carry it early
        assert np.allclose(h[name][:, 0], want[:, 0], atol=0.005)
        assert np.allclose(h[name][:, 1], want[:, 1], rtol=1e-3)
    assert np.all(h["top"][:, 1] > 0)
    assert np.all(h["bottom"][:, 1] < 0)


def test_current_steps_give_slow_sensitivity():
    run, _ = synthetic_run(top_ratio=0.99, bottom_ratio=1.002)
    _, _, slow = noise.sensitivities({"vdd": VDD}, run, PERIOD)
    top = 2 * math.pi * (1 / (0.99 * PERIOD) - 1 / PERIOD) / noise.STEP_CURRENT
    bottom = 2 * math.pi * (1 / (0.99 * 1.002 * PERIOD) - 1 / (0.99 * PERIOD)) / noise.STEP_CURRENT
    assert slow["top"] == pytest.approx(top, rel=1e-4)
    assert slow["bottom"] == pytest.approx(bottom, rel=1e-3)
    assert slow["top"] > 0 > slow["bottom"]


def test_truncated_transient_fails():
    run, _ = synthetic_run()
    keep = run["t"] < run["steps"]["top"]
    run["t"] = run["t"][keep]
    run["waves"] = {name: wave[keep] for name, wave in run["waves"].items()}
    with pytest.raises(noise.NoiseError):
        noise.sensitivities({"vdd": VDD}, run, PERIOD)


def synthetic_ring(stage_h, top_h, top_density, stage_density, rising_share=0.5):
    frequency = np.logspace(3, 10, 36)
    count = noise.BIAS_POINTS
    rising = [index < round(rising_share * count) for index in range(count)]
    points = [{"phase": (index + 0.5) / count, "volts": {}, "rising": rising[index]} for index in range(count)]
    phases = np.linspace(0, 1, 24, endpoint=False)
    stage = np.array([[phase, stage_h if phase < rising_share else 0.0] for phase in phases])
    return {
        "f0": 1e9,
        "frequency": frequency,
        "h": {"stage": stage, "top": np.array([[0.1, top_h], [0.5, top_h], [0.9, top_h]]),
              "bottom": np.array([[0.2, 0.0], [0.7, 0.0]])},
        "slow": {"top": top_h, "bottom": 0.0},
        "points": points,
        "stage": np.full((count, frequency.size), stage_density),
        "top": np.full(frequency.size, top_density),
        "bottom": np.zeros(frequency.size),
        "cross": np.zeros(frequency.size),
    }


def test_ring_terms_closed_form():
    ring = synthetic_ring(stage_h=1e13, top_h=2e13, top_density=1e-21, stage_density=4e-23)
    offsets = np.array([1e4, 1e6])
    terms = noise.ring_terms(ring, offsets)
    assert np.allclose(terms["ring source and bias"], (2e13) ** 2 * 1e-21, rtol=1e-6)
    # Three stages, each pulling up for half the cycle
    assert np.allclose(terms["ring stages"], 3 * (1e13) ** 2 * 4e-23 * 0.5, rtol=0.02)


def test_jitter_of_flat_phase_noise():
    offsets = noise.offsets_grid()
    density = 1e-10
    rms, split = noise.jitter_from({"a": np.full(offsets.size, density), "b": np.zeros(offsets.size)},
                                   offsets, 1e9)
    want = math.sqrt(density * (noise.OFFSET_HIGH - noise.OFFSET_LOW)) / (2 * math.pi * 1e9)
    assert rms == pytest.approx(want, rel=1e-6)
    assert split["a"] == pytest.approx(want, rel=1e-6)
    assert split["b"] == 0


def quiet_ring():
    return synthetic_ring(stage_h=0.0, top_h=0.0, top_density=0.0, stage_density=0.0)


def test_pump_noise_folds_by_duty():
    offsets = np.array([1e5, 1e6])
    pump = {"width": 200e-12, "frequency": np.logspace(3, 10, 36), "density": np.full(36, 1e-22)}
    result = noise.loop_phase_noise(quiet_ring(), pump, LOOP, 25.0, offsets)
    duty = 200e-12 * 50e6
    want = duty * 1e-22 * np.abs(budget.pump_transfer(offsets, LOOP)) ** 2
    assert np.allclose(result["charge pump"], want, rtol=1e-6)
    assert np.all(result["ring stages"] == 0)


def test_resistor_noise_follows_kelvin():
    offsets = np.array([1e5, 1e6])
    pump = {"width": 200e-12, "frequency": np.logspace(3, 10, 36), "density": np.full(36, 1e-22)}
    cool = noise.loop_phase_noise(quiet_ring(), pump, LOOP, 25.0, offsets)["R1"]
    hot = noise.loop_phase_noise(quiet_ring(), pump, LOOP, 125.0, offsets)["R1"]
    assert np.allclose(hot / cool, 398.15 / 298.15, rtol=1e-9)
    want = 4 * noise.BOLTZMANN * 298.15 * 11e3 * np.abs(budget.resistor_transfer(offsets, LOOP)) ** 2
    assert np.allclose(cool, want, rtol=1e-9)


def test_worst_case_in_either_order():
    ring = synthetic_ring(stage_h=1e13, top_h=2e13, top_density=1e-21, stage_density=4e-23)
    pump = {"width": 200e-12, "frequency": np.logspace(3, 10, 36), "density": np.full(36, 1e-22)}
    slow = {**LOOP, "kvco_hz_per_v": 0.25e9}
    offsets = noise.offsets_grid()
    first = noise.worst_case(ring, pump, [LOOP, slow], 25.0, offsets)
    second = noise.worst_case(ring, pump, [slow, LOOP], 25.0, offsets)
    fast_only = noise.worst_case(ring, pump, [LOOP], 25.0, offsets)
    assert first[1] is slow and second[1] is slow
    assert first[0] == second[0] > fast_only[0]


def test_ring_point_takes_lowest_control_voltage():
    low = {**LOOP, "vlock": 0.85, "n": 12}
    high = {**LOOP, "vlock": 1.2, "n": 24}
    low.pop("vctrl")
    high.pop("vctrl")
    assert noise.ring_point([low, high]) is low
    assert noise.ring_point([high, low]) is low
    with pytest.raises(noise.NoiseError):
        noise.ring_point([])


def test_spectrum_file_reads_as_current():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert np.allclose(frequency, [1e3, 1e4, 1e5])
    assert np.allclose(density, np.array([2e-9, 1e-9, 5e-10]) ** 2 / noise.HOLD_OHMS ** 2)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "missing_spectrum.txt", "empty.txt"])
def test_bad_spectrum_file_fails(name):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / name)


def test_netlist_without_ring_nets_fails():
    ring = ".subckt numira_vco vdd vss run vctrl out\nxa n1 n2 n3 ringtop vss foo\n.ends numira_vco\n"
    with pytest.raises(noise.NoiseError):
        noise.check_inner_nets(ring)
    with pytest.raises(noise.NoiseError):
        noise.subckt_ports(ring, "numira_cp")
    assert noise.subckt_ports(ring, "numira_vco") == ["vdd", "vss", "run", "vctrl", "out"]


def test_loop_without_control_voltage_fails():
    with pytest.raises(noise.NoiseError):
        noise.control_voltage({"n": 12})
    assert noise.control_voltage({"vlock": 0.9}) == 0.9


def test_report_gives_output_clock_noise_and_note(tmp_path):
    offsets = np.array([1e4, 1e6])
    result = {
        "jitter_ps": 5.0, "by_source_ps": {"ring stages": 3.0, "R1": 4.0}, "n": 24, "band": 2,
        "simulated_jitter_ps": 5.0, "simulated_at": (24, 2, 1.0), "offsets_hz": offsets,
        "phase_noise": {"ring stages": np.array([8e-10, 8e-12]), "R1": np.array([0.0, 8e-12])},
        "f_out_hz": 600e6, "reset_width_s": 2e-10, "ring_f0_hz": 1.2e9, "cpu_s": 1.0, "note": noise.ESTIMATE_NOTE,
    }
    noise.write_report(result, tmp_path)
    table = np.loadtxt(tmp_path / "phase_noise.txt", skiprows=1)
    # The output clock is the ring divided by 2, and L(f) is half the one-sided phase spectrum
    assert np.allclose(table[:, 1], [-100.0, -116.9897], atol=1e-3)
    assert np.allclose(table[:, 2], [-100.0, -120.0], atol=1e-3)
    text = (tmp_path / "noise_report.txt").read_text()
    assert "estimate from simulated sensitivities and device noise" in text
    assert "5.00 ps rms" in text
