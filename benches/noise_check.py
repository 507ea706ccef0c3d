#!/usr/bin/env python3
# Numira noise mapping check on transistors
import argparse
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from numira import batch  # noqa: E402
from numira.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

# White current into ringtop, one-sided. At 20 pA/rtHz and 50 ps samples it is 2 uA rms, under 1 % of
# the ring current, yet it moves the edges by picoseconds within 100 ns, far above the solver's noise.
DENSITY = (20e-12) ** 2
SPACING = 50e-12
STEP = 4e-12
LENGTH = 1.2e-6
LONGEST = 2e-6
NOISE_START = 0.15e-6

# End the samples 1 ns before the stop, because a breakpoint one sample short of it stopped
# ngspice with "timestep too small" at the stop time in one seed
STOP_MARGIN = 1e-9
SEEDS = (1, 2, 3, 4)
LAGS = (12.5e-9, 25e-9, 50e-9, 100e-9)
BAND, VCTRL = 4, 1.0
RATIO_LOW, RATIO_HIGH = 0.5, 2.0
SPECTRUM_GRID = np.logspace(3, 10, 36)
PRINTING = threading.Lock()


class CheckError(Exception):
    pass


def noise_samples(seed, count, density=DENSITY, spacing=SPACING):
    """Samples of a white current of one-sided density density when joined linearly at spacing."""
    rng = np.random.default_rng(seed)
    return rng.standard_normal(count) * math.sqrt(density / (2 * spacing))


def injected_spectrum(frequency, density=DENSITY, spacing=SPACING):
    """One-sided density of the linearly joined samples, white with the triangle's sinc^4 roll-off."""
    return density * np.sinc(np.asarray(frequency) * spacing) ** 4


def pwl_source(name, node, values, start=NOISE_START, spacing=SPACING):
    lines = [f"{name} 0 {node} pwl(", "+ 0 0", f"+ {start - spacing:.6e} 0"]
    lines += [f"+ {start + index * spacing:.6e} {value:.6e}" for index, value in enumerate(values)]
    return lines + ["+ )"]


def predicted_diffusion(ring, density=DENSITY, spacing=SPACING, offset=1e6):
    """Growth of the ring's phase variance, in rad^2/s, that the estimate gives for the injected current.

    The estimate's frequency noise S is one-sided, so the phase walks with variance S t / 2.
    """
    spectra = {"top": injected_spectrum(ring["frequency"], density, spacing),
               "bottom": np.zeros(ring["frequency"].size), "cross": np.zeros(ring["frequency"].size)}
    return float(noise.source_term(ring, spectra, np.array([offset]))[0]) / 2


def phase_deviation(reference, edges, period, start):
    """Phase of a run against the noiseless run, edge by edge from start, in rad."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise CheckError("edge times are not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(edges) <= 0):
        raise CheckError("edge times do not increase")
    if abs(reference.size - edges.size) > 1:
        raise CheckError(f"the run has {edges.size} edges against {reference.size} without noise")
    count = min(reference.size, edges.size)
    reference, edges = reference[:count], edges[:count]
    keep = reference >= start
    if np.count_nonzero(keep) < 2:
        raise CheckError("no edges after the noise starts")
    shift = edges[keep] - reference[keep]
    jumps = np.abs(np.diff(np.concatenate([[0.0], shift])))
    if np.any(jumps > period / 4):
        raise CheckError(f"the edges slipped by {np.max(jumps) * 1e12:.0f} ps in one cycle, an edge was lost or added")
    return reference[keep], -2 * math.pi * shift / period


def diffusion(phases, period, lags=LAGS):
    """Growth of the phase variance over a lag, in rad^2/s, with the variance at zero lag.

    The mean squared phase change over each lag, pooled over runs and start edges, is fitted
    with a straight line.
    """
    steps = [int(round(lag / period)) for lag in lags]
    shortest = min(phase.size for phase in phases)
    if not phases or steps[0] < 1 or shortest <= 2 * steps[-1]:
        raise CheckError(f"{shortest} edges are too few for lags up to {lags[-1] * 1e9:.0f} ns")
    variance = [np.mean(np.concatenate([(phase[step:] - phase[:-step]) ** 2 for phase in phases]))
                for step in steps]
    slope, intercept = np.polyfit(np.array(steps) * period, variance, 1)
    return float(slope), float(intercept), variance


def ring_edges(path, vdd):
    t, waves = read_wrdata(path, ["v(clkvco)"])
    edges = crossings(t, waves["v(clkvco)"], vdd / 2)
    if edges.size < 100:
        raise CheckError(f"{path.name}: the ring gave {edges.size} edges")
    return edges


def free_period(edges, start):
    settled = edges[edges > start / 2]
    if settled.size < 20:
        raise CheckError("too few ring edges to measure the period")
    return float((settled[-1] - settled[0]) / (settled.size - 1))


def noise_deck(env, band, vctrl, values, name, out_dir, length):
    lines = [f"* Numira ring with injected noise, {name}",
             *noise.ring_deck(env, band, vctrl, f"vrun run 0 pwl(0 0 0.2n {env['vdd']})"),
             *pwl_source("inoise", f"xvco.{noise.RING_TOP}", values)]
    lines += noise.control([f"tran {STEP:.4e} {length:.4e} 0 {STEP:.4e}", f"wrdata {name}.dat v(clkvco)"])
    deck = out_dir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def say(message):
    # Write each line whole, because two runs report from their own threads
    with PRINTING:
        print(f"noise check: {message}", flush=True)


def run(deck):
    say(f"running {deck.name}")
    batch.run_ngspice(deck, deck.with_suffix(".log"), noise.NoiseError)
    say(f"{deck.name} done")


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main(band, vctrl, seeds, length):
    env = batch.environment(CheckError)
    out_dir = env["dir"]
    out_dir.mkdir(parents=True, exist_ok=True)
    if not NOISE_START + 4 * LAGS[-1] < length <= LONGEST:
        raise CheckError(f"the run must last {(NOISE_START + 4 * LAGS[-1]) * 1e6:.2f} to {LONGEST * 1e6:.0f} us")
    if len(set(seeds)) < 4:
        raise CheckError(f"{len(set(seeds))} seeds are too few, the check needs at least 4")
    count = int((length - NOISE_START - STOP_MARGIN) / SPACING)
    say(f"band {band}, vctrl {vctrl:.3f} V, {math.sqrt(DENSITY) * 1e12:.0f} pA/rtHz into "
          f"{noise.RING_TOP} from {NOISE_START * 1e9:.0f} ns, {length * 1e6:.2f} us, seeds {list(seeds)}")

    # Write the noiseless run and one run a seed, on the same time points
    decks = {"quiet": noise_deck(env, band, vctrl, np.zeros(count), "quiet", out_dir, length)}
    for seed in seeds:
        decks[seed] = noise_deck(env, band, vctrl, noise_samples(seed, count), f"seed{seed}", out_dir, length)

    # Run them two at a time, the kick transient once the noiseless run gives the period
    start = child_cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, deck) for name, deck in decks.items()}
        jobs["quiet"].result()
        reference = ring_edges(out_dir / "quiet.dat", env["vdd"])
        period = free_period(reference, NOISE_START)
        kick_dir = out_dir / "kicks"
        kick_dir.mkdir(exist_ok=True)
        kicks = pool.submit(noise.ring_transient, env, band, vctrl, period, kick_dir)
        for job in jobs.values():
            job.result()
        transient = kicks.result()
    cpu = child_cpu() - start

    # Predict with the estimate's own sensitivities
    h, free, slow = noise.sensitivities(env, transient, period)
    ring = {"frequency": SPECTRUM_GRID, "f0": 1 / free, "h": h, "slow": slow}
    predicted = predicted_diffusion(ring)
    say(f"ring at {1e-6 / period:.1f} MHz, slow sensitivity of ringtop {slow['top']:.4e} rad/s/A, "
          f"spread of its kicks {np.std(h['top'][:, 1]):.4e} rad/C")

    # Measure the growth of the phase variance
    phases = []
    for seed in seeds:
        _, phase = phase_deviation(reference, ring_edges(out_dir / f"seed{seed}.dat", env["vdd"]), period,
                                   NOISE_START)
        phases.append(phase)
        say(f"seed {seed}, phase at the end {phase[-1]:+.4f} rad "
              f"({-phase[-1] * period / (2 * math.pi) * 1e12:+.2f} ps)")
    measured, intercept, variance = diffusion(phases, period)
    for lag, value in zip(LAGS, variance):
        say(f"lag {lag * 1e9:5.1f} ns, phase variance {value:.4e} rad^2, "
              f"predicted {predicted * lag:.4e}")

    # Judge the ratio
    ratio = measured / predicted
    say(f"measured {measured:.4e} rad^2/s, predicted {predicted:.4e} rad^2/s, "
          f"zero-lag variance {intercept:.2e} rad^2, {len(seeds)} seeds, {length * 1e6:.2f} us runs, "
          f"CPU {cpu:.0f} s")
    if RATIO_LOW <= ratio <= RATIO_HIGH:
        say(f"ratio {ratio:.3f} lies within {RATIO_LOW} to {RATIO_HIGH}")
    else:
        say(f"MISS, ratio {ratio:.3f} lies outside {RATIO_LOW} to {RATIO_HIGH}")
    print(f"ratio = {ratio:.4f}")
    print(f"measured_rad2_per_s = {measured:.6g}")
    print(f"predicted_rad2_per_s = {predicted:.6g}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Check the jitter estimate's mapping with injected noise")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--length", type=float, default=LENGTH * 1e6, help="run length in us, at most 2")
    args = parser.parse_args()
    try:
        sys.exit(main(args.band, args.vctrl, args.seeds, args.length * 1e-6))
    except (CheckError, noise.NoiseError, MeasurementError, OSError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
