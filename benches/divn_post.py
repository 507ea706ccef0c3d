#!/usr/bin/env python3
# Numira divider period check
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from numira import measure  # noqa: E402

RATIOS = range(6, 13)
PERIODS = 4
RING_CYCLES = 20


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise measure.MeasurementError(f"environment variable {missing} is not set")
    level = vdd / 2

    # Count the wrong periods at each ratio
    errors = 0
    slowest = None
    names = ["v(clkvco)", "v(clkdiv)", "v(fb)", "v(rstb)", "v(m0)", "v(m1)", "v(m2)", "v(m3)"]
    for expected in RATIOS:
        time, data = measure.read_wrdata(folder / f"divn_{expected}.dat", names)

        # Measure the ring that clocks the divider
        ring = measure.crossings(time, data["v(clkvco)"], level, rising=True)
        if ring.size < RING_CYCLES + 1:
            raise measure.MeasurementError(f"ratio {expected}: the ring gave {ring.size} rising edges")
        ring_hz = RING_CYCLES / (ring[-1] - ring[-1 - RING_CYCLES])
        slowest = ring_hz if slowest is None else min(slowest, ring_hz)

        # Check the ratio and find the release
        releases = measure.crossings(time, data["v(rstb)"], level, rising=True)
        if releases.size != 1:
            raise measure.MeasurementError(f"ratio {expected}: {releases.size} reset releases, 1 is needed")
        index = np.searchsorted(time, releases[0])
        ratio = sum(1 << bit for bit in range(4) if data[f"v(m{bit})"][index] > level)
        if ratio != expected:
            raise measure.MeasurementError(f"m reads {ratio} where {expected} was set")

        # Count clock periods between output edges
        clock = measure.crossings(time, data["v(clkdiv)"], level, rising=True)
        out = measure.crossings(time, data["v(fb)"], level, rising=True)
        out = out[out > releases[0]]
        wrong = measure.count_period_errors(clock, out, ratio, PERIODS)
        counts = measure.period_counts(clock, out)
        print(f"ratio {ratio:2d}: ring {ring_hz / 1e6:.1f} MHz, {counts.size} periods, {wrong} wrong, "
              f"counts {' '.join(map(str, counts))}")
        errors += wrong

    print(f"ring_mhz = {slowest / 1e6:.1f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError) as error:
        print(f"divn bench failed: {error}", file=sys.stderr)
        sys.exit(1)
