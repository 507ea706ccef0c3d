# Numira noise mapping check tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_check as check  # noqa: E402
from numira.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9


def walk(seed, count, rate, white=0.0):
    """Phase of a ring whose phase variance grows at rate rad^2/s, with white phase of rms white."""
    rng = np.random.default_rng(seed)
    steps = rng.normal(0.0, math.sqrt(rate * PERIOD), count)
    return np.cumsum(steps) + rng.normal(0.0, white, count)


def reference_edges(count):
    # A ring a little slow and still settling, so a sign slip in the subtraction shows
    index = np.arange(count)
    return 0.2e-9 + index * PERIOD * 1.001 + 20e-12 * (1 - np.exp(-index / 50))


def measure(rate, seeds, count=4000, white=0.0):
    reference = reference_edges(count)
    phases = []
    for seed in seeds:
        phase = walk(seed, count, rate, white)
        edges = reference - phase * PERIOD / (2 * math.pi)
        _, measured = check.phase_deviation(reference, edges, PERIOD, start=0.0)
        phases.append(measured)
    return check.diffusion(phases, PERIOD)


def test_samples_are_seeded_with_the_density_asked():
    print("checking the injected samples")
    first, again, other = (check.noise_samples(seed, 200000) for seed in (1, 1, 2))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.std(first) == pytest.approx(math.sqrt(check.DENSITY / (2 * check.SPACING)), rel=0.01)

    # One-sided density of the sampled current, averaged over blocks, well below the roll-off
    blocks = first.reshape(200, 1000)
    spectrum = np.mean(np.abs(np.fft.rfft(blocks, axis=1)) ** 2, axis=0) * 2 * check.SPACING / 1000
    assert np.mean(spectrum[1:50]) == pytest.approx(check.DENSITY, rel=0.05)


def test_injected_spectrum_rolls_off_as_the_triangle():
    frequency = np.array([0.0, 1 / (2 * check.SPACING)])
    assert np.allclose(check.injected_spectrum(frequency), [check.DENSITY, check.DENSITY * (2 / math.pi) ** 4])


def test_diffusion_of_a_known_walk():
    print("measuring a random walk of known rate")
    rate = 2e4
    measured, intercept, _ = measure(rate, seeds=range(32), white=0.01)
    assert measured == pytest.approx(rate, rel=0.1)
    assert intercept == pytest.approx(2 * 0.01 ** 2, rel=0.5)


def test_diffusion_follows_unequal_rates():
    slow, _, _ = measure(1e4, seeds=range(16))
    fast, _, _ = measure(3e4, seeds=range(100, 116))
    assert fast / slow == pytest.approx(3, rel=0.15)


def test_late_edges_give_a_lagging_phase():
    reference = reference_edges(100)
    edges = reference + np.where(reference > 30e-9, 5e-12, 0.0)
    times, phase = check.phase_deviation(reference, edges, PERIOD, start=30e-9)
    assert times[0] >= 30e-9
    assert np.allclose(phase, -2 * math.pi * 5e-12 / (PERIOD * 1.0))


def test_runs_that_lose_edges_fail():
    reference = reference_edges(100)
    with pytest.raises(check.CheckError):
        check.phase_deviation(reference, reference[:97], PERIOD, start=0.0)
    jumped = reference.copy()
    jumped[60:] += 0.3 * PERIOD
    with pytest.raises(check.CheckError):
        check.phase_deviation(reference, jumped, PERIOD, start=0.0)
    broken = reference.copy()
    broken[10] = math.nan
    with pytest.raises(check.CheckError):
        check.phase_deviation(reference, broken, PERIOD, start=0.0)
    assert check.phase_deviation(reference, reference[:99], PERIOD, start=0.0)[1].size == 99


def test_short_runs_fail():
    with pytest.raises(check.CheckError):
        check.diffusion([np.zeros(150)], PERIOD)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        check.ring_edges(CASES / "garbled_row.txt", 1.8)


def test_prediction_uses_ringtop_alone():
    print("predicting the walk from known sensitivities")
    slow_top, kicks = 3e13, np.array([1e13, 2e13, 3e13])
    ring = {"frequency": check.SPECTRUM_GRID, "f0": 1e9,
            "h": {"top": np.column_stack([[0.1, 0.5, 0.9], kicks]),
                  "bottom": np.array([[0.2, -5e13], [0.7, 5e13]])},
            "slow": {"top": slow_top, "bottom": -4e13}}
    white = np.var(kicks) * check.DENSITY * np.sinc(1e9 * check.SPACING) ** 4
    want = (slow_top ** 2 * check.DENSITY * np.sinc(1e6 * check.SPACING) ** 4 + white) / 2
    assert check.predicted_diffusion(ring) == pytest.approx(want, rel=0.01)
