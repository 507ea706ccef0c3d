# Numira noise split test cases
"""This script generated the noise_devices*.txt files beside it. Run it again to rebuild them."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
WIDTH = 15
PFET = "onoise.m.xvco.xsrc.msky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "onoise_r.xvco.xrpbias"
FREQUENCIES = (1e3, 1e5, 1e7)


def columns(scale):
    """Vectors of one frequency, as ngspice writes a whole noise plot."""
    drain, flicker = 3e-9 * scale, 4e-9 / scale
    body_thermal, body_flicker, head_thermal = 1.2e-9, 0.5e-9 / scale, 0.5e-9
    body = math.hypot(body_thermal, body_flicker)
    total = math.sqrt(drain ** 2 + flicker ** 2 + body ** 2 + head_thermal ** 2)
    return {
        "inoise_spectrum": total * 10,
        PFET: math.hypot(drain, flicker),
        f"{PFET}.1overf": flicker,
        f"{PFET}.id": drain,
        f"{RESISTOR}.rbody": body,
        f"{RESISTOR}.rbody_1overf": body_flicker,
        f"{RESISTOR}.rbody_thermal": body_thermal,
        f"{RESISTOR}.rhead": head_thermal,
        f"{RESISTOR}.rhead_thermal": head_thermal,
        "onoise_spectrum": total,
    }


def table(leave_out=(), garble=False, nan_generator=False):
    names = [name for name in columns(1.0) if name not in leave_out]
    lines = ["".join(f" {name:<{WIDTH}}" for name in ("frequency", "frequency", *names))]
    for index, frequency in enumerate(FREQUENCIES):
        values = columns(1 + index)
        if nan_generator:
            values[f"{PFET}.id"] = math.nan
        line = "".join(f" {value: .8e}" for value in (frequency, frequency, *(values[name] for name in names)))
        lines.append(line[:30] if garble and index == 1 else line)
    return "\n".join(lines) + "\n"


def write(name, text):
    (HERE / name).write_text(text, encoding="ascii")
    print(f"wrote {name}")


def main():
    write("noise_devices.txt", table())

    # Break one thing per file
    write("noise_devices_unbalanced.txt", table(leave_out=(f"{RESISTOR}.rhead", f"{RESISTOR}.rhead_thermal")))
    write("noise_devices_garbled.txt", table(garble=True))
    write("noise_devices_nan_generator.txt", table(nan_generator=True))
    write("noise_devices_nan_device.txt", table(nan_generator=True).replace(
        f"{columns(1.0)[PFET]: .8e}", "            nan", 1))
    write("noise_devices_none.txt", table(leave_out=[name for name in columns(1.0) if name.startswith("onoise.")
                                                     or name.startswith("onoise_r")]))


if __name__ == "__main__":
    main()
