#!/usr/bin/env python3
# Numira cal_fail window against the band reach
import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
from numira import search as search_rule  # noqa: E402
from numira import batch  # noqa: E402

F_REF = 50e6
WINDOW = 64
VCTRL_LOW, VCTRL_HIGH = 0.80, 1.25
LEVELS = (0.80, 0.85, 0.90, "mid", 1.10, 1.175, 1.25)
RATIOS = range(12, 25, 2)
TARGET_STEP = 0.001
TARGET_MARGIN = 0.1
TARGET_LOW, TARGET_HIGH = RATIOS[0] * F_REF, RATIOS[-1] * F_REF


def parse_window(text):
    low, high = (int(value) for value in text.split(":"))
    return low, high


def conditions(own_only):
    """The four extremes of temperature and supply, and the corner's own point if it is not one."""
    own = (int(round(float(os.environ["SIGNOFF_TEMP"]))), round(float(os.environ["SIGNOFF_VDD"]), 2))
    if own_only:
        return [own]
    points = list(drift.EXTREMES)
    if own not in points:
        points.append(own)
    return points


def late_start(requests):
    """Give the first band of every walk a window long enough for a late start.

    The ring's second edge after the stop pulse came 35 ns late at ff, 125 C, 1.89 V with high
    RC, which the bench's windows, sized from the expected frequency, did not hold."""
    widened = []
    for point, level, bands in requests:
        for group in drift.split(bands):
            code, slowest, fastest = group[0]
            widened.append((point, level, [(code, slowest / 24, fastest)] + group[1:]))
    return widened


def measure_curves(ring, points):
    """Every band at vmid, then at every fixed level, at each point."""
    first = points[0]
    ring.measure(late_start([(first, "mid", [(0, 0.7e9, 2.2e9), (15, 0.2e9, 0.8e9)])]))
    period_fast = 1 / ring.get(first, 0, "mid")
    period_slow = 1 / ring.get(first, 15, "mid")
    guess = {code: 1 / (period_fast + (period_slow - period_fast) * code / 15) for code in range(16)}
    ring.measure(late_start([(first, "mid", [(code, 0.9 * guess[code], 1.1 * guess[code])
                                             for code in range(1, 15)])]))
    if len(points) > 1:
        ring.measure(late_start([(point, "mid", [(code, 0.85 * ring.get(first, code, "mid"),
                                                  1.15 * ring.get(first, code, "mid")) for code in range(16)])
                                 for point in points[1:]]))

    # Size each level's windows from a generous guess of the fractional gain. The slow bound
    # is lowered further because the first edge after a band change can come over a cycle late.
    requests = []
    for point in points:
        vmid = ring.vmid[point]
        for level in LEVELS:
            if level == "mid":
                continue
            low = 1 + 0.35 * (level - vmid) - 0.25
            high = 1 + 0.8 * (level - vmid) + 0.1
            low, high = min(low, high), max(low, high)
            requests.append((point, level, [(code, low * ring.get(point, code, "mid"),
                                             high * ring.get(point, code, "mid")) for code in range(16)]))
    ring.measure(late_start(requests))


def load_curves(ring, path):
    """Fill the ring's tables from a curves.json and return its points."""
    points = []
    for name, data in json.loads(path.read_text()).items():
        temp, _, vdd, _ = name.split()
        point = (int(temp), float(vdd))
        points.append(point)
        ring.vmid[point] = data["vmid"]
        for code, pairs in enumerate(data["bands"]):
            for vctrl, frequency in pairs:
                level = "mid" if vctrl == data["vmid"] else vctrl
                ring.freq[point, code, level] = frequency
    return points


def curve(ring, point, code):
    """Measured (vctrl, frequency) pairs of one band, in rising vctrl."""
    pairs = []
    for level in LEVELS:
        vctrl = ring.vmid[point] if level == "mid" else level
        pairs.append((vctrl, ring.get(point, code, level)))
    return sorted(pairs)


def targets(ring, point):
    """Targets from below the slowest band's floor to above the fastest band's ceiling."""
    target = (1 - TARGET_MARGIN) * ring.get(point, 15, VCTRL_LOW)
    highest = (1 + TARGET_MARGIN) * ring.get(point, 0, VCTRL_HIGH)
    while target <= highest:
        yield target
        target *= 1 + TARGET_STEP


def vctrl_for(pairs, target):
    """vctrl at which the piecewise-linear curve meets target, extended past its ends."""
    if target <= pairs[0][1]:
        (v0, f0), (v1, f1) = pairs[0], pairs[1]
    elif target >= pairs[-1][1]:
        (v0, f0), (v1, f1) = pairs[-2], pairs[-1]
    else:
        for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
            if f0 <= target <= f1:
                break
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", action="append", type=parse_window, default=[],
                        help="a cal_fail window LOW:HIGH to judge, may repeat")
    parser.add_argument("--own-only", action="store_true",
                        help="measure at the corner's own temperature and supply alone")
    parser.add_argument("--curves", type=Path,
                        help="judge the curves of an earlier run's curves.json instead of measuring")
    args = parser.parse_args()
    windows = args.window or [search_rule.reach_window()]

    # Judge stored curves without a netlist
    if args.curves:
        env = {"dir": Path(os.environ.get("SIGNOFF_DIR", "build/calfail_rejudge")),
               "corner": os.environ.get("SIGNOFF_CORNER", args.curves.parent.name)}
    else:
        env = batch.environment(drift.BenchError)
    env["dir"].mkdir(parents=True, exist_ok=True)
    ring = drift.Ring(env)
    if args.curves:
        points = load_curves(ring, args.curves)
    else:
        points = conditions(args.own_only)
        measure_curves(ring, points)
    print(f"cal_fail window at {env['corner']}: points "
          f"{', '.join(drift.extreme_name(point) for point in points)}", flush=True)

    # Keep the curves for plots and later checks
    curves = {drift.extreme_name(point): {"vmid": ring.vmid[point],
                                          "bands": [curve(ring, point, code) for code in range(16)]}
              for point in points}
    (env["dir"] / "curves.json").write_text(json.dumps(curves, indent=1))

    # Reach of every band in counts
    summary = {}
    for point in points:
        vmid = ring.vmid[point]
        name = drift.extreme_name(point)
        print(f"{name}: vmid {vmid:.4f} V", flush=True)
        lowest_high = (math.inf, None)
        highest_low = (-math.inf, None)
        largest_step = 0.0
        for code in range(16):
            pairs = curve(ring, point, code)
            mid = ring.get(point, code, "mid")
            low, high = ring.get(point, code, VCTRL_LOW), ring.get(point, code, VCTRL_HIGH)
            count_high = WINDOW * mid / low
            count_low = WINDOW * mid / high
            gain = (high - low) / (VCTRL_HIGH - VCTRL_LOW) / mid
            step = ring.get(point, code - 1, "mid") / mid - 1 if code > 0 else 0.0
            largest_step = max(largest_step, step)
            lowest_high = min(lowest_high, (count_high, code))
            highest_low = max(highest_low, (count_low, code))
            needs = " ".join(f"{count}:{vctrl_for(pairs, WINDOW * mid / count):.3f}"
                             for count in (56, 57, 58, 59, 69, 70, 71, 72))
            print(f"  band {code:2d}: {low / 1e6:7.1f} {mid / 1e6:7.1f} {high / 1e6:7.1f} MHz at 0.80, vmid, "
                  f"1.25 V, Kvco/f {gain:.3f} /V, step {100 * step:5.2f} %, counts in reach "
                  f"{count_low:.2f} to {count_high:.2f}, vctrl for count {needs}", flush=True)
        summary[point] = (vmid, highest_low, lowest_high, largest_step)
        print(f"  reach in counts: at least {highest_low[0]:.2f} (band {highest_low[1]}) to at most "
              f"{lowest_high[0]:.2f} (band {lowest_high[1]}), largest step {100 * largest_step:.2f} %",
              flush=True)

    # Search outcomes at the specification's N
    for point in points:
        name = drift.extreme_name(point)
        reads = []
        needs = []
        for ratio in RATIOS:
            target = ratio * F_REF
            for code, read in sorted(drift.search(ring, point, target)):
                need = vctrl_for(curve(ring, point, code), target)
                reads.append(read)
                needs.append(need)
                verdicts = " ".join(f"{'pass' if low <= read <= high else 'cal_fail'} ({low}:{high})"
                                    for low, high in windows)
                exact = WINDOW * ring.get(point, code, "mid") / target
                print(f"  N {ratio:2d} at {name}: band {code:2d}, count {read} ({exact:.2f}), needs {need:.3f} V, "
                      f"{verdicts}", flush=True)

        # Print one line for the table
        gains = [(ring.get(point, code, VCTRL_HIGH) - ring.get(point, code, VCTRL_LOW))
                 / (VCTRL_HIGH - VCTRL_LOW) / ring.get(point, code, "mid") for code in range(16)]
        band0_low = WINDOW * ring.get(point, 0, "mid") / ring.get(point, 0, VCTRL_HIGH)
        band15_high = WINDOW * ring.get(point, 15, "mid") / ring.get(point, 15, VCTRL_LOW)
        print(f"table {name}: vmid {ring.vmid[point]:.3f} V, Kvco/f {min(gains):.2f} to {max(gains):.2f} /V, "
              f"band 0 count at 1.25 V {band0_low:.2f}, band 15 count at 0.80 V {band15_high:.2f}, "
              f"counts kept at N {min(reads)} to {max(reads)}, vctrl at lock {min(needs):.3f} to "
              f"{max(needs):.3f} V", flush=True)

    # Kept counts of every target that its kept band can reach
    kept = {}
    for point in points:
        for target in targets(ring, point):
            for code, read in drift.search(ring, point, target):
                need = vctrl_for(curve(ring, point, code), target)
                if VCTRL_LOW <= need <= VCTRL_HIGH:
                    group = "band 0" if code == 0 else "band 15" if code == 15 else "bands 1 to 14"
                    counts = kept.setdefault((point, group), set())
                    counts.add(read)
    for (point, group), counts in sorted(kept.items()):
        print(f"  {drift.extreme_name(point)}, {group}: kept counts that lock {min(counts)} to {max(counts)}",
              flush=True)

    # Targets swept through the band plan, as a ring scaled by process would see them
    for low, high in windows:
        false_alarms = []
        silent = []
        for point in points:
            for target in targets(ring, point):
                for code, read in drift.search(ring, point, target):
                    need = vctrl_for(curve(ring, point, code), target)
                    locks = VCTRL_LOW <= need <= VCTRL_HIGH
                    flagged = not low <= read <= high
                    if locks and flagged:
                        false_alarms.append((point, target, code, read, need))
                    if not locks and not flagged:
                        silent.append((point, target, code, read, need))
        print(f"window {low} to {high}: {len(false_alarms)} flagged outcomes that lock, "
              f"{len(silent)} passed outcomes that cannot lock", flush=True)

        # Split the sweep at the N range, and judge the specification's N alone
        in_range = {label: sum(TARGET_LOW <= case[1] <= TARGET_HIGH for case in cases)
                    for label, cases in (("false_alarms", false_alarms), ("silent", silent))}
        at_ratio = {"false_alarms": 0, "silent": 0}
        for point in points:
            for ratio in RATIOS:
                target = ratio * F_REF
                for code, read in drift.search(ring, point, target):
                    need = vctrl_for(curve(ring, point, code), target)
                    locks = VCTRL_LOW <= need <= VCTRL_HIGH
                    flagged = not low <= read <= high
                    at_ratio["false_alarms"] += locks and flagged
                    at_ratio["silent"] += not locks and not flagged
        print(f"  targets of {TARGET_LOW / 1e6:.0f} to {TARGET_HIGH / 1e6:.0f} MHz: "
              f"{in_range['false_alarms']} flagged that lock, {in_range['silent']} passed that cannot lock; "
              f"outside: {len(false_alarms) - in_range['false_alarms']} and {len(silent) - in_range['silent']}; "
              f"at N = {RATIOS[0]} to {RATIOS[-1]}: {at_ratio['false_alarms']} and {at_ratio['silent']}",
              flush=True)

        # Find the wrong verdicts nearest the N range
        for label, cases in (("flagged that lock", false_alarms), ("passed that cannot lock", silent)):
            below = [case[1] for case in cases if case[1] < TARGET_LOW]
            above = [case[1] for case in cases if case[1] > TARGET_HIGH]
            nearest = []
            if below:
                nearest.append(f"{max(below) / 1e6:.1f} MHz ({100 * (max(below) / TARGET_LOW - 1):+.1f} %)")
            if above:
                nearest.append(f"{min(above) / 1e6:.1f} MHz ({100 * (min(above) / TARGET_HIGH - 1):+.1f} %)")
            print(f"  {label}, nearest the N range: {', '.join(nearest) or 'none'}", flush=True)
        for label, cases in (("flagged but locks", false_alarms), ("passed, cannot lock", silent)):
            by_key = {}
            for point, target, code, read, need in cases:
                key = (point, code, read)
                by_key.setdefault(key, []).append((target, need))
            for (point, code, read), items in sorted(by_key.items()):
                frequencies = [item[0] for item in items]
                needs = [item[1] for item in items]
                print(f"  {label}: {drift.extreme_name(point)}, band {code}, count {read}, targets "
                      f"{min(frequencies) / 1e6:.1f} to {max(frequencies) / 1e6:.1f} MHz, vctrl "
                      f"{min(needs):.3f} to {max(needs):.3f} V", flush=True)
        tag = f"{low}_{high}"
        print(f"false_alarms_{tag} = {len(false_alarms)}")
        print(f"silent_{tag} = {len(silent)}")
        print(f"false_alarms_in_range_{tag} = {in_range['false_alarms']}")
        print(f"silent_in_range_{tag} = {in_range['silent']}")
        print(f"false_alarms_at_n_{tag} = {at_ratio['false_alarms']}")
        print(f"silent_at_n_{tag} = {at_ratio['silent']}")

    worst_high = min(summary.values(), key=lambda item: item[2][0])
    worst_low = max(summary.values(), key=lambda item: item[1][0])
    print(f"{ring.points} ring points in {ring.runs} runs, {ring.cpu:.0f} s of CPU")
    print(f"count_reach_high = {worst_high[2][0]:.3f}")
    print(f"count_reach_low = {worst_low[1][0]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (drift.BenchError, search_rule.SearchError, OSError, KeyError) as error:
        print(f"cal_fail window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
