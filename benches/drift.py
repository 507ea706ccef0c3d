#!/usr/bin/env python3
# Numira band drift bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numira import search as search_rule  # noqa: E402
from numira import batch  # noqa: E402

F_REF = 50e6
WINDOW = search_rule.WINDOW
RATIOS = range(12, 25, 2)
EXTREMES = [(-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89)]
VCTRL_LOW, VCTRL_HIGH = 0.80, 1.25
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
STEPS_PER_CYCLE = 50
# Each window keeps 0.6 cycles of slack, because with 0.2 some windows of the wider ring at ff
# closed before their last edge.
WINDOW_MARGIN = 0.6
START = 9e-9


class BenchError(Exception):
    pass


def extreme_name(extreme):
    temp, vdd = extreme
    return f"{temp:+d} C {vdd:.2f} V"


def walk_lines(index, extreme, vctrl, bands):
    """Control lines of one transient at one extreme and vctrl that steps through the bands.

    bands is a list of (code, lowest and highest expected frequency). Each band gets a window
    sized for the lowest, and its frequency is taken over MEASURE_CYCLES after SETTLE_CYCLES in
    that window. The window holds one more cycle, because the first edge can come up to a
    cycle after the band changes. The time step suits the highest frequency of the walk."""
    temp, vdd = extreme
    windows = []
    time = START
    for code, slowest, _ in bands:
        length = (1 + SETTLE_CYCLES + MEASURE_CYCLES + WINDOW_MARGIN) / slowest
        windows.append((code, time, time + length))
        time += length
    step = 1 / max(fastest for _, _, fastest in bands) / STEPS_PER_CYCLE
    lines = [
        f"option temp={temp}",
        f"alter vsup dc={vdd}",
        f"alter vdriver dc={vdd}",
        f"alter @vrunsrc[pwl] = [ 0 0 0.2n 0 0.22n {vdd} 0.3n {vdd} 0.32n 0 ]",
    ]
    for bit in range(4):
        levels = [vdd if code >> bit & 1 else 0 for code, _, _ in windows]
        points = [f"0 {levels[0]}"]
        for (_, begin, _), before, after in zip(windows[1:], levels, levels[1:]):
            points.append(f"{begin - 20e-12:.6g} {before} {begin:.6g} {after}")
        if len(points) == 1:
            points.append(f"{time:.6g} {levels[0]}")
        lines.append(f"alter @vb{bit}[pwl] = [ {' '.join(points)} ]")
    if vctrl == "mid":
        lines += ["op", "let vset = v(vmid)", "alter vctrl dc=$&vset", "destroy all"]
    else:
        lines.append(f"alter vctrl dc={vctrl}")
    lines += [
        f"tran 5p {time:.6g} 0 {step:.4g}",
        "set ringplot = $curplot",
        "let vset = v(vctrl)[0]",
        f'echo "vctrl {index} $&vset"',
    ]
    for code, begin, end in windows:
        lines += [
            "setplot const",
            "let ta = -1",
            "let tb = -1",
            "setplot $ringplot",
            f"meas tran ta when v(clkvco)={vdd / 2} rise={SETTLE_CYCLES + 1} td={begin:.6g}",
            f"meas tran tb when v(clkvco)={vdd / 2} rise={SETTLE_CYCLES + 1 + MEASURE_CYCLES} td={begin:.6g}",
            f"if ta gt {begin:.6g} and tb gt ta and tb lt {end:.6g}",
            f"  let freq = {MEASURE_CYCLES}/(tb - ta)",
            f'  echo "band {index} {code} $&freq"',
            "end",
        ]
    lines += ["setplot const", "destroy all"]
    return lines


def ring_deck(env, walks):
    lines = [
        "* Numira ring at the drift extremes",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "vsup vdd 0 1.8",
        "vdriver vdriver 0 1.8",
        "* Start from the stalled ring's operating point and kick it with a 0.1 ns stop pulse, which",
        "* leaves the mirrors' gates much nearer their running voltages than a start from rest.",
        "vrunsrc runsrc 0 pwl(0 0 0.2n 0 0.22n 1.8 0.3n 1.8 0.32n 0)",
        "xrunp run runsrc vdriver vdriver sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrunn run runsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "vctrl vctrl 0 1.0",
        *[f"vb{bit} band{bit} 0 pwl(0 0 1 0)" for bit in range(4)],
        "xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias",
        "* The walk switches bands inside one transient as the search does, so the bias filters are",
        "* bypassed as in the search. The filtered lines' DC values are the same either way.",
        "xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 clkvco numira_vco",
        "xdiv2 vdd 0 clkvco clkdiv clkdivb numira_div2",
        "* the divide-by-M clock input",
        "cdivn clkdiv 0 10f",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "save v(clkvco) v(vctrl) v(vmid)",
    ]
    for index, (extreme, vctrl, bands) in enumerate(walks):
        lines += walk_lines(index, extreme, vctrl, bands)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def split(bands):
    """Group bands, fastest first, so that no band runs at under 0.65 of its group's fastest.

    Each group is one transient with its own time step, which keeps the slow bands from being
    simulated at the fast bands' step."""
    groups = []
    for band in sorted(bands, key=lambda band: -band[2]):
        if groups and band[2] >= 0.65 * groups[-1][0][2]:
            groups[-1].append(band)
        else:
            groups.append([band])
    return groups


class Ring:
    """Measured ring frequencies, keyed by (extreme, code, vctrl or 'mid')."""

    def __init__(self, env):
        self.env = env
        self.freq = {}
        self.vmid = {}
        self.runs = 0
        self.cpu = 0.0
        self.points = 0

    def get(self, extreme, code, vctrl):
        return self.freq[extreme, code, vctrl]

    def measure(self, requests):
        """requests: a list of (extreme, vctrl, bands), each split into walks of one run."""
        walks = [(extreme, vctrl, group) for extreme, vctrl, bands in requests for group in split(bands)]
        self.runs += 1
        name = f"ring_{self.runs}"
        deck = self.env["dir"] / f"{name}.sp"
        log = self.env["dir"] / f"{name}.log"
        deck.write_text(ring_deck(self.env, walks))
        count = sum(len(bands) for _, _, bands in walks)
        print(f"{name}: {count} ring frequencies in {len(walks)} transients", flush=True)
        text, cpu = batch.run_ngspice(deck, log, BenchError)
        self.cpu += cpu
        self.points += count
        found = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) == 4 and words[0] == "band":
                found[int(words[1]), int(words[2])] = float(words[3])
            if len(words) == 3 and words[0] == "vctrl":
                index = int(words[1])
                extreme, vctrl, _ = walks[index]
                if vctrl == "mid":
                    self.vmid[extreme] = float(words[2])
        for index, (extreme, vctrl, bands) in enumerate(walks):
            for code, _, _ in bands:
                if (index, code) not in found:
                    raise BenchError(f"no frequency for band {code}, vctrl {vctrl} at {extreme_name(extreme)}, "
                                     f"see {log}")
                self.freq[extreme, code, vctrl] = found[index, code]


def search(ring, extreme, target):
    """Every (band, kept count) that the band search can end on at one extreme and target."""
    return search_rule.outcomes(lambda code: WINDOW * ring.get(extreme, code, "mid") / target)


def main():
    env = batch.environment(BenchError)
    env["dir"].mkdir(parents=True, exist_ok=True)
    count_low, count_high = search_rule.reach_window()
    print(f"drift bench at {env['corner']}: N = {RATIOS[0]} to {RATIOS[-1]}, "
          f"extremes {', '.join(extreme_name(extreme) for extreme in EXTREMES)}, "
          f"kept counts {count_low} to {count_high} pass the search", flush=True)
    ring = Ring(env)

    # Find the fastest and slowest bands at the first extreme
    first = EXTREMES[0]
    ring.measure([(first, "mid", [(0, 0.7e9, 2.2e9), (15, 0.2e9, 0.8e9)])])
    period_fast = 1 / ring.get(first, 0, "mid")
    period_slow = 1 / ring.get(first, 15, "mid")
    guess = {code: 1 / (period_fast + (period_slow - period_fast) * code / 15) for code in range(16)}

    # Measure every band at vmid
    ring.measure([(first, "mid", [(code, 0.93 * guess[code], 1.05 * guess[code]) for code in range(1, 15)])])
    ring.measure([(extreme, "mid", [(code, 0.92 * ring.get(first, code, "mid"), 1.1 * ring.get(first, code, "mid"))
                                    for code in range(16)]) for extreme in EXTREMES[1:]])
    for extreme in EXTREMES:
        print(f"vmid at {extreme_name(extreme)}: {ring.vmid[extreme]:.4f} V, bands "
              f"{ring.get(extreme, 0, 'mid') / 1e6:.1f} to {ring.get(extreme, 15, 'mid') / 1e6:.1f} MHz")

    # Search every N at every extreme
    choices = {}
    for extreme in EXTREMES:
        for ratio in RATIOS:
            choices[extreme, ratio] = search(ring, extreme, ratio * F_REF)

    # Measure the chosen bands at both ends of the control range everywhere
    chosen = sorted({code for outcomes in choices.values() for code, _ in outcomes})
    requests = []
    for extreme in EXTREMES:
        for vctrl, slowest, fastest in ((VCTRL_LOW, 0.84, 0.92), (VCTRL_HIGH, 1.06, 1.16)):
            requests.append((extreme, vctrl, [(code, slowest * ring.get(extreme, code, "mid"),
                                               fastest * ring.get(extreme, code, "mid")) for code in chosen]))
    ring.measure(requests)

    # Find the reach left at every later extreme
    worst = None
    for (searched, ratio), outcomes in sorted(choices.items()):
        target = ratio * F_REF
        for code, read in sorted(outcomes):
            failed = not count_low <= read <= count_high
            for second in EXTREMES:
                low = ring.get(second, code, VCTRL_LOW)
                high = ring.get(second, code, VCTRL_HIGH)
                reach = 100 * min(high - target, target - low) / target
                if low < target < high:
                    needed_vctrl = VCTRL_LOW + (target - low) * (VCTRL_HIGH - VCTRL_LOW) / (high - low)
                    where = f"{needed_vctrl:.3f} V"
                else:
                    where = "out of range"
                case = (reach, searched, second, ratio, code)
                if worst is None or case < worst:
                    worst = case
                print(f"N {ratio:2d}, searched at {extreme_name(searched)}: band {code:2d} (count {read}), "
                      f"at {extreme_name(second)} needs {where}, reach {reach:+.2f} %")
            if failed:
                # A search that ends in cal_fail gives no lock anywhere, so its reach counts as negative.
                shortfall = 100 * max(count_low - read, read - count_high) / WINDOW
                print(f"N {ratio:2d}, searched at {extreme_name(searched)}: cal_fail, count {read} "
                      f"outside {count_low} to {count_high}")
                case = (-shortfall, searched, searched, ratio, code)
                if case < worst:
                    worst = case

    reach, searched, second, ratio, code = worst
    print(f"least reach: N {ratio}, band {code}, searched at {extreme_name(searched)}, "
          f"run at {extreme_name(second)}")
    print(f"{ring.points} ring points in {ring.runs} runs, {ring.cpu:.0f} s of CPU")
    print(f"reach_min_pct = {reach:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, search_rule.SearchError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
