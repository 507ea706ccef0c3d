#!/usr/bin/env python3
# Numira ring source noise by device
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget, fit, noise  # noqa: E402
from numira import batch  # noqa: E402
from numira.measure import MeasurementError  # noqa: E402


def table(rows, key, unit, scale, title, top):
    total = sum(row[key] ** 2 for row in rows)
    lines = [title, f"  {'device':<28} {'line':<22} {unit:>9} {'share':>7}"]
    for row in sorted(rows, key=lambda row: -row[key])[:top]:
        share = 100 * row[key] ** 2 / total
        lines.append(f"  {row['device']:<28} {row['group']:<22} {row[key] * scale:9.3f} {share:6.1f} %")
    lines.append(f"  {'all ' + str(len(rows)) + ' devices':<51} {math.sqrt(total) * scale:9.3f}")
    return lines


def main(top):
    env = batch.environment(fit.FitError)
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"noise split at {env['corner']}", flush=True)

    # Fit the loop and simulate the ring where the estimate does
    params = fit.fit(env, env["dir"] / "fit")
    rows = budget.sweep(params)
    loop = {**noise.ring_point(rows), "reset_width_s": params["pfd_reset"]}
    result = noise.jitter_estimate(env, loop, env["dir"] / "noise", sweep=rows)

    # Print the largest devices both ways
    low, high = noise.SPLIT_BAND
    lines = [f"Ring source and sink noise by device at {env['corner']}, ring stopped, an estimate from .noise of the "
             f"schematic ring and bias with the fitted loop"]
    lines += table(result["devices"], "current_a", "nA", 1e9,
                   f"Noise current into ringtop that moves the ring as much, {low / 1e6:.1f} to {high / 1e6:.0f} MHz", top)
    lines += table(result["devices"], "jitter_s", "ps", 1e12,
                   f"Jitter through the loop, {noise.OFFSET_LOW / 1e3:.0f} kHz to {noise.OFFSET_HIGH / 1e6:.0f} MHz, "
                   f"N = {result['n']}, band {result['band']}", top)
    (env["dir"] / "noise_split.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)

    # Print the figures
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for name, value in result["by_source_ps"].items():
        print(f"{name.replace(' ', '_')}_ps = {value:.3f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Print the ring source's noise split by device at signoff's corner")
    parser.add_argument("--top", type=int, default=10, help="devices to list (default 10)")
    args = parser.parse_args()
    try:
        sys.exit(main(args.top))
    except (noise.NoiseError, fit.FitError, budget.BudgetError, MeasurementError, OSError) as error:
        print(f"noise split failed: {error}", file=sys.stderr)
        sys.exit(1)
