# Numira standby waveform cases
"""This script generated the standby_*.csv files beside it. Run it again to rebuild them."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 100e-12
US = 1e-6
COLUMNS = ["time", "vctrl", "xpll.xcp.replica", "rst_n", "run", "cp_enable", "standby", "lock",
           "band0", "band1", "band2", "band3", "m0", "m1", "m2", "m3"]

# Pin edges of one standby cycle at band 1 and M = 6, in microseconds
RESET = 0.105
RUN = [(2.125, 3.77), (23.77, 25.36)]
CP_ENABLE = [(2.305, 3.77), (23.97, 25.36)]
STANDBY = [(3.71, 23.71)]
LOCK = [(3.6, 3.77), (25.31, 25.36)]
END = 25.36

# vctrl from vmid to lock, then a slow rise over the hold
VCTRL = [(0.0, 1.0226), (2.305, 1.0226), (3.0, 0.97700), (3.97, 0.97700), (23.97, 0.97705), (END, 0.97705)]


def level(pulses, time):
    """Pin level at time, with linear edges of EDGE after each listed instant."""
    value = 0.0
    for rise, fall in pulses:
        up = min(max((time - rise * US) / EDGE, 0.0), 1.0)
        down = min(max((time - fall * US) / EDGE, 0.0), 1.0) if fall < END else 0.0
        value += up - down
    return VDD * value


def vctrl(time):
    for (start, low), (stop, high) in zip(VCTRL, VCTRL[1:]):
        if start * US <= time <= stop * US:
            return low + (high - low) * (time - start * US) / ((stop - start) * US)
    return VCTRL[-1][1]


def grid():
    times = {0.0, END * US}
    instants = [RESET] + [edge for pulses in (RUN, CP_ENABLE, STANDBY, LOCK) for pair in pulses for edge in pair]
    for instant in instants + [point for point, _ in VCTRL]:
        for offset in (-EDGE, 0.0, EDGE / 2, EDGE, 2 * EDGE):
            if 0.0 <= instant * US + offset <= END * US:
                times.add(instant * US + offset)
    step = 0.1 * US
    times.update(index * step for index in range(int(END * US / step) + 1))
    return sorted(times)


def write(name, replica_offset=0.002, relock=True):
    lock = LOCK if relock else LOCK[:1]
    rows = [",".join(COLUMNS)]
    for time in grid():
        control = vctrl(time)
        values = [time, control, control + replica_offset, level([(RESET, END)], time), level(RUN, time),
                  level(CP_ENABLE, time), level(STANDBY, time), level(lock, time), VDD, 0.0, 0.0, 0.0,
                  0.0, VDD, VDD, 0.0]
        rows.append(",".join(f"{value:.10g}" for value in values))
    (HERE / name).write_text("\n".join(rows) + "\n", encoding="ascii")
    print(f"wrote {name}")


def main():
    write("standby_good.csv")
    write("standby_replica_off.csv", replica_offset=0.030)
    write("standby_no_relock.csv", relock=False)


if __name__ == "__main__":
    main()
