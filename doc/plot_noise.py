#!/usr/bin/env python3
# Numira phase noise plot
import argparse
import sys
from pathlib import Path

try:
    import matplotlib
except ImportError:
    raise SystemExit("plot_noise: matplotlib is not installed, so doc/img/phase_noise_tt.png was not drawn")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = [
    ROOT / "build/signoff/numira.sim.model/spec/model/tt_025C_1v80",
    ROOT / "build/signoff/numira/spec/model/tt_025C_1v80",
]
IMAGE = ROOT / "doc/img/phase_noise_tt.png"


def latest_table(folders):
    found = [path for folder in folders if folder.is_dir() for path in folder.rglob("phase_noise.txt")]
    if not found:
        raise SystemExit("plot_noise: no phase_noise.txt from a model run at tt_025C_1v80; run the model bench first")
    return max(found, key=lambda path: path.stat().st_mtime)


def read_table(path):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    if header[:2] != ["offset_hz", "total_dbc_hz"]:
        raise SystemExit(f"plot_noise: {path} does not start with offset_hz total_dbc_hz")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise SystemExit(f"plot_noise: {path} has {data.shape} values for {len(header)} columns")
    return header, data


def main():
    parser = argparse.ArgumentParser(description="Draw the phase noise by source at typical")
    parser.add_argument("table", nargs="?", help="phase_noise.txt (default: the latest model run at tt)")
    args = parser.parse_args()
    path = Path(args.table) if args.table else latest_table(RUNS)
    header, data = read_table(path)
    report = path.with_name("noise_report.txt")
    figure_line = report.read_text().splitlines()[0] if report.exists() else ""
    print(f"plot_noise: reading {path}")

    # Draw the sum under each source
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.semilogx(data[:, 0], data[:, 1], color="0.75", linewidth=4, label="total")
    for index, name in enumerate(header[2:], start=2):
        label = name.removesuffix("_dbc_hz").replace("_", " ")
        axes.semilogx(data[:, 0], data[:, index], linewidth=1, label=label)
    axes.set_xlim(data[0, 0], data[-1, 0])
    axes.set_ylim(max(data[:, 1].max() - 60, data[:, 2:].min()), data[:, 1].max() + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) of the output clock (dBc/Hz)")
    axes.set_title("Phase noise by source, tt_025C_1v80, estimate from the schematic", fontsize=9)
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.legend(fontsize=7, loc="lower left")
    if figure_line:
        jitter = figure_line.split(": ")[-1]
        axes.text(0.98, 0.97, f"{jitter}, 10 kHz to 25 MHz", transform=axes.transAxes, ha="right", va="top",
                  fontsize=8)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    print(f"plot_noise: wrote {IMAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
