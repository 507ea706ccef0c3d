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
        "source": {noise.SOURCE_GROUP: {"top": np.full(frequency.size, top_density),
                                        "bottom": np.zeros(frequency.size), "cross": np.zeros(frequency.size)}},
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
        "pump_wideband_a2_hz": (10e-12) ** 2,
        "devices": [{"device": "xbias.xdiode", "group": noise.SOURCE_GROUP, "current_a": 20e-9, "jitter_s": 3e-12}],
    }
    noise.write_report(result, tmp_path)
    table = np.loadtxt(tmp_path / "phase_noise.txt", skiprows=1)
    # The output clock is the ring divided by 2, and L(f) is half the one-sided phase spectrum
    assert np.allclose(table[:, 1], [-100.0, -116.9897], atol=1e-3)
    assert np.allclose(table[:, 2], [-100.0, -120.0], atol=1e-3)
    text = (tmp_path / "noise_report.txt").read_text()
    assert "estimate from simulated sensitivities and device noise" in text
    assert "5.00 ps rms" in text
    assert "10.00 pA/rtHz over 1 to 10 MHz" in text
    devices = (tmp_path / "source_devices.txt").read_text().splitlines()
    assert devices[1].split() == ["xbias.xdiode", "ring_source_and_bias", "20", "3"]


def test_pump_reads_wideband_level_where_the_loop_passes_it():
    # The pump's noise is flat to 100 MHz and falls 20 dB a decade above, as its output rolls off
    frequency = np.logspace(3, 10, 36)
    density = 1e-22 / (1 + (frequency / 1e8) ** 2)
    pump = {"width": 200e-12, "frequency": frequency, "density": density}
    assert noise.pump_wideband(pump) == pytest.approx(1e-22, rel=0.01)
    offsets = np.array([1e5, 1e6])
    result = noise.loop_phase_noise(quiet_ring(), pump, LOOP, 25.0, offsets)
    duty = 200e-12 * 50e6
    want = duty * 1e-22 * np.abs(budget.pump_transfer(offsets, LOOP)) ** 2
    assert np.allclose(result["charge pump"], want, rtol=0.01)


def test_device_file_splits_into_devices():
    frequency, total, devices = noise.read_devices(CASES / "noise_devices.txt")
    assert np.allclose(frequency, [1e3, 1e5, 1e7])
    assert sorted(devices) == ["xvco.xrpbias", "xvco.xsrc"]
    scale = np.array([1.0, 2.0, 3.0])
    pfet = (3e-9 * scale) ** 2 + (4e-9 / scale) ** 2
    resistor = 1.2e-9 ** 2 + (0.5e-9 / scale) ** 2 + 0.5e-9 ** 2
    assert np.allclose(devices["xvco.xsrc"], pfet / noise.HOLD_OHMS ** 2, rtol=1e-7)
    assert np.allclose(devices["xvco.xrpbias"], resistor / noise.HOLD_OHMS ** 2, rtol=1e-7)
    assert np.allclose(total, pfet + resistor, rtol=1e-7)


def test_device_file_that_misses_a_device_fails():
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.read_devices(CASES / "noise_devices_unbalanced.txt")
    with pytest.raises(noise.NoiseError, match="no per-device"):
        noise.read_devices(CASES / "noise_devices_none.txt")


def test_garbled_device_file_fails():
    with pytest.raises(MeasurementError):
        noise.read_devices(CASES / "noise_devices_garbled.txt")
    with pytest.raises(MeasurementError):
        noise.read_devices(CASES / "noise_devices_nan_device.txt")


def test_device_file_reads_past_a_generator_that_is_not_a_number():
    _, total, devices = noise.read_devices(CASES / "noise_devices_nan_generator.txt")
    _, want_total, want = noise.read_devices(CASES / "noise_devices.txt")
    assert np.allclose(total, want_total)
    assert all(np.allclose(devices[name], want[name]) for name in want)


def test_device_names_follow_the_instances():
    assert noise.device_of("onoise.m.xbias.xdiode_ring.msky130_fd_pr__nfet_01v8") == "xbias.xdiode_ring"
    assert noise.device_of("onoise_r.xvco.xrvmid.rbody") == "xvco.xrvmid"
    assert noise.device_of("onoise_r.r1") == "r1"


FILTERED_VCO = """\
.subckt numira_vco vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out
xrpbias pbias_ring pfilt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrnbias nbias_ring nfilt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrvmid vmid mfilt vss sky130_fd_pr__res_high_po w=0.35 l=1430
xrdeg srca srcb vss sky130_fd_pr__res_high_po w=0.69 l=5.67
.ends numira_vco
"""


def test_filter_resistors_are_found_by_name():
    assert noise.filter_resistors(FILTERED_VCO) == ["xvco.xrpbias", "xvco.xrnbias", "xvco.xrvmid"]
    unfiltered = ".subckt numira_vco vdd vss run vctrl nbias_ring vmid out\nxrdeg a b vss sky130_fd_pr__res_high_po w=1 l=2\n.ends\n"
    assert noise.filter_resistors(unfiltered) == []


def test_filtered_vco_without_named_resistors_fails():
    renamed = FILTERED_VCO.replace("xrpbias", "xr1").replace("xrnbias", "xr2").replace("xrvmid", "xr3")
    with pytest.raises(noise.NoiseError, match="filter_enable"):
        noise.filter_resistors(renamed)
    capacitor = FILTERED_VCO.replace("xrvmid vmid mfilt vss sky130_fd_pr__res_high_po w=0.35 l=1430",
                                     "xrvmid mfilt vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38")
    with pytest.raises(noise.NoiseError, match="no kit resistor"):
        noise.filter_resistors(capacitor)


def spectra(top, bottom, cross):
    return {"top": np.array(top), "bottom": np.array(bottom), "cross": np.array(cross)}


def test_source_groups_put_the_filters_on_their_own_line():
    devices = {"xvco.xsrc": spectra([4.0, 2.0], [1.0, 1.0], [0.5, 0.2]),
               "xbias.xdiode": spectra([1.0, 3.0], [0.0, 2.0], [0.0, -0.1]),
               "xvco.xrpbias": spectra([7.0, 5.0], [0.0, 0.0], [0.0, 0.0])}
    groups = noise.source_groups(devices, ["xvco.xrpbias"])
    assert list(groups) == [noise.SOURCE_GROUP, noise.FILTER_GROUP]
    assert np.allclose(groups[noise.SOURCE_GROUP]["top"], [5.0, 5.0])
    assert np.allclose(groups[noise.SOURCE_GROUP]["cross"], [0.5, 0.1])
    assert np.allclose(groups[noise.FILTER_GROUP]["top"], [7.0, 5.0])
    assert list(noise.source_groups(devices, [])) == [noise.SOURCE_GROUP]
    with pytest.raises(noise.NoiseError):
        noise.source_groups(devices, ["xvco.xrvmid"])


def test_device_split_adds_up_to_the_source_lines():
    ring = synthetic_ring(stage_h=1e13, top_h=2e13, top_density=1e-21, stage_density=4e-23)
    ring["slow"]["bottom"] = -0.5e13
    flat = np.ones(ring["frequency"].size)
    ring["devices"] = {"xvco.xsrc": spectra(6e-22 * flat, 2e-22 * flat, 1e-22 * flat),
                       "xbias.xdiode": spectra(4e-22 * flat, 0 * flat, 0 * flat),
                       "xvco.xrnbias": spectra(1e-22 * flat, 3e-22 * flat, -1e-22 * flat)}
    ring["filters"] = ["xvco.xrnbias"]
    ring["source"] = noise.source_groups(ring["devices"], ring["filters"])
    pump = {"width": 200e-12, "frequency": ring["frequency"], "density": np.full(ring["frequency"].size, 1e-22)}
    offsets = noise.offsets_grid()
    _, split = noise.jitter_from(noise.loop_phase_noise(ring, pump, LOOP, 25.0, offsets), offsets,
                                 LOOP["n"] * LOOP["fref_hz"])
    rows = noise.device_split(ring, LOOP, offsets)
    assert [row["device"] for row in rows] == ["xvco.xsrc", "xbias.xdiode", "xvco.xrnbias"]
    for group in (noise.SOURCE_GROUP, noise.FILTER_GROUP):
        summed = math.sqrt(sum(row["jitter_s"] ** 2 for row in rows if row["group"] == group))
        assert summed == pytest.approx(split[group], rel=1e-9)

    # The source's current is its frequency noise over the slow sensitivity of ringtop
    top, bottom = 2e13, -0.5e13
    density = top ** 2 * 6e-22 + bottom ** 2 * 2e-22 + 2 * top * bottom * 1e-22
    want = math.sqrt(density * (2e6 - 0.3e6)) / top
    assert rows[0]["current_a"] == pytest.approx(want, rel=1e-3)
