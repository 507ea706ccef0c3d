#!/usr/bin/env python3
# Bias start-up transients
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from numira import batch  # noqa: E402

CORE = ["xbias.reference", "xbias.drive", "xbias.mirror"]
LINES = ["nbias_cp", "nbias_ring", "pbias_ring", "vmid"]
FALLING = {"xbias.mirror", "pbias_ring"}
KICK = "@m.xbias.xkick.msky130_fd_pr__nfet_01v8[id]"
NODE_TOLERANCE = 1e-3
PEAK_TOLERANCE = 1e-3


def cases(vdd):
    """Supply, enable, stop time and start of the measured window of each case."""
    return {
        "enable": (f"vsupply vdd 0 {vdd}", f"venable enable 0 PWL(0 0 40n 0 40.1n {vdd})", 3e-6, 40e-9),
        "ramp": (f"vsupply vdd 0 PWL(0 0 10u {vdd})", "venable enable vdd 0", 16e-6, 0.0),
        "fast_ramp": (f"vsupply vdd 0 PWL(0 0 100n {vdd})", "venable enable vdd 0", 4e-6, 0.0),
    }


def deck(env, name, supply, enable, stop):
    """Bias with the pump's nbias_cp and vmid loads and the vco's lines with the bypass closed."""
    probes = " ".join(f"v({node})" for node in CORE + LINES) + f" v(vdd) {KICK}"
    return "\n".join([
        f"* Numira bias start-up, {name}", f".include {env['header']}", f".include {env['netlist']}", supply, enable,
        "vbias vddbias vdd 0",
        "xbias vddbias 0 enable nbias_cp nbias_ring pbias_ring vmid numira_bias",
        "xcp vdd 0 enable 0 vdd 0 vdd nbias_cp 0 vmid vctrl numira_cp",
        "xfilter vctrl 0 numira_filter",
        "xvco vdd 0 0 0 vctrl nbias_ring pbias_ring vmid 0 0 0 0 clkvco numira_vco",
        ".option method=trap reltol=1e-4",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"save all {KICK}", f"tran 1n {stop} 0 2n", f"wrdata {name}.dat {probes}",
        ".endc", ".end", ""])


def main():
    env = batch.environment()
    out = env["dir"]
    out.mkdir(parents=True, exist_ok=True)
    finals, failures = {}, 0
    for name, (supply, enable, stop, start) in cases(env["vdd"]).items():
        # Run the case
        (out / f"{name}.sp").write_text(deck(env, name, supply, enable, stop))
        batch.run_ngspice(out / f"{name}.sp", out / f"{name}.log")
        if not (out / f"{name}.dat").is_file():
            raise batch.BatchError(f"{name}: ngspice wrote no waveforms, see {out / name}.log")
        data = np.loadtxt(out / f"{name}.dat", skiprows=1)
        time = data[:, 0]
        window = time >= start
        print(f"{name}: {len(time)} time points", flush=True)

        # Peak past final and settling of every node
        # Nodes that fall from vdd are read as their drop from vdd, so a supply ramp reads alike.
        supply = data[:, len(CORE + LINES) + 1]
        worst_peak, worst_settle = 0.0, 0.0
        for column, node in enumerate(CORE + LINES, start=1):
            wave = supply - data[:, column] if node in FALLING else data[:, column]
            final = wave[-1]
            peak = wave[window].max() - final
            if name == "enable":
                finals[node] = final
            elif abs(final - finals[node]) > NODE_TOLERANCE:
                print(f"{name}: {node} ends {final - finals[node]:+.4f} V from its final value after enable")
                failures += 1
            outside = np.nonzero(np.abs(wave - final) > max(NODE_TOLERANCE, NODE_TOLERANCE * abs(final)))[0]
            settled = time[outside[-1]] - start if outside.size else 0.0
            label = node.replace("xbias.", "") + ("_drop" if node in FALLING else "")
            print(f"{name}_{label}_final_v = {final:.6f}")
            print(f"{name}_{label}_peak_pct = {100 * peak / abs(final):.4f}")
            print(f"{name}_{label}_settled_us = {settled * 1e6:.3f}")
            worst_peak = max(worst_peak, 100 * peak / abs(final))
            worst_settle = max(worst_settle, settled)
        kick = data[:, len(CORE + LINES) + 2]
        print(f"{name}_worst_peak_pct = {worst_peak:.4f}")
        print(f"{name}_worst_settled_us = {worst_settle * 1e6:.3f}")
        print(f"{name}_kick_peak_ua = {kick[window].max() * 1e6:.3f}")
        print(f"{name}_kick_final_ua = {kick[-1] * 1e6:.6f}")
        if worst_peak > 100 * PEAK_TOLERANCE:
            print(f"{name}: a node peaks {worst_peak:.3f} % past its final value", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (batch.BatchError, OSError) as error:
        print(f"bias start failed: {error}", file=sys.stderr)
        sys.exit(1)
