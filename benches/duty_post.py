#!/usr/bin/env python3
# Numira duty-cycle figures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from numira import measure  # noqa: E402

T_OUT = 1 / 600e6
SETTLE = 4e-9
PERIODS = 5


def duty_at(name, time, wave, level, start, stop):
    rising = measure.crossings(time, wave, level, rising=True)
    falling = measure.crossings(time, wave, level, rising=False)

    # Check that the clock runs at 600 MHz
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < PERIODS + 1:
        raise measure.MeasurementError(f"{name}: {inside.size} rising edges after {start * 1e9:.1f} ns")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if abs(period / T_OUT - 1) > 0.01:
        raise measure.MeasurementError(f"{name}: period {period * 1e12:.1f} ps, not {T_OUT * 1e12:.1f} ps")

    return measure.duty_cycle_pct(rising, falling, start, stop)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise measure.MeasurementError(f"environment variable {missing} is not set")

    # Read the spine and the divider output
    time, data = measure.read_wrdata(folder / "duty.dat", ["v(clkdiv)", "v(clkout)"])
    print(f"read {time.size} time points up to {time[-1] * 1e9:.2f} ns")

    # Judge the whole periods after the divider has settled
    stop = time[-1]
    divider = duty_at("clkdiv", time, data["v(clkdiv)"], vdd / 2, SETTLE, stop)
    spine = duty_at("clkout", time, data["v(clkout)"], vdd / 2, SETTLE, stop)

    print(f"div2_duty_pct = {divider:.3f}")
    print(f"duty_pct = {spine:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
