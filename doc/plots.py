#!/usr/bin/env python3
# Numira datasheet plots
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from numira import measure  # noqa: E402

RUNS = [
    ROOT / "build/sim/loop-tt_025C_1v80/spec/loop/tt_025C_1v80",
    ROOT / "build/signoff/numira/spec/loop/tt_025C_1v80",
]
IMAGES = ROOT / "doc/img"


def latest_run():
    done = [run for run in RUNS if (run / "phase_error.csv").exists()]
    if not done:
        raise SystemExit("plots: no finished loop run at tt_025C_1v80; run make first")
    return max(done, key=lambda run: (run / "phase_error.csv").stat().st_mtime)


def tuning_curves(run):
    params = {}
    for line in (run / "fit" / "numira_params.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            params[words[0]] = float(words[1])
    levels = int(params.get("ring_levels", 0))
    if levels < 2:
        raise SystemExit("plots: the fit holds no ring tuning levels")
    try:
        vctrl = np.array([[params[f"ring_vctrl_{level}"] for level in range(levels)] for _ in range(16)])
        freq = np.array([[params[f"ring_freq_{code}_{level}"] for level in range(levels)]
                         for code in range(16)]) / 1e6
    except KeyError as missing:
        raise SystemExit(f"plots: the fit has no {missing}")

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for code in range(16):
        label = f"band {code}" if code in (0, 15) else None
        axes.plot(vctrl[code], freq[code], marker=".", linewidth=1, color=colours[code], label=label)
    axes.axhspan(600, 1200, color="0.92", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring tuning by band, loop bench fit, tt_025C_1v80, schematic", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "tuning_tt.png")


def lock_transient(run):
    names = ["v(vctrl)"]
    time, data = measure.read_wrdata(run / "loop.dat", names)
    table = np.loadtxt(run / "phase_error.csv", delimiter=",", skiprows=1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    step = max(1, len(time) // 4000)
    top.plot(time[::step] * 1e6, data["v(vctrl)"][::step], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Transistor loop, N = 24, tt_025C_1v80, schematic", fontsize=9)
    bottom.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(100, color="0.6", linewidth=0.6)
    bottom.axhline(-100, color="0.6", linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("phase error at PFD (ps)")
    figure.tight_layout()
    figure.savefig(IMAGES / "lock_tt.png")


def main():
    run = latest_run()
    IMAGES.mkdir(parents=True, exist_ok=True)
    print(f"reading {run}")
    tuning_curves(run)
    lock_transient(run)
    print(f"wrote {IMAGES / 'tuning_tt.png'} and {IMAGES / 'lock_tt.png'}")


if __name__ == "__main__":
    main()
