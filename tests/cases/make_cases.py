# Numira wrdata test cases
"""This script generated the wrdata files beside it. Run it again to rebuild them."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
WIDTH = 15
HEADER = "".join(f" {name:<{WIDTH}}" for name in ("time", "v(ref)", "v(fb)", "i(vdd)")) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def good_rows():
    rows = []
    for index in range(12):
        time = index * 1e-10
        rows.append((time, 0.9 + 0.9 * math.sin(2 * math.pi * 50e6 * time),
                     1.8 * index / 11, -1e-3 - 1e-5 * index))
    return rows


def write(name, text):
    (HERE / name).write_text(text, encoding="ascii")
    print(f"wrote {name}")


def main():
    rows = good_rows()
    body = [row(values) for values in rows]

    # Write the good file in the layout ngspice uses
    write("good.txt", HEADER + "".join(body))

    # Break one thing per file
    write("short_row.txt", HEADER + "".join(body[:5]) + row(rows[5][:3]) + "".join(body[6:]))
    write("garbled_row.txt", HEADER + "".join(body[:5]) + body[5][:40] + body[6].lstrip() + "".join(body[7:]))
    write("non_numeric.txt", HEADER + "".join(body[:7]) + body[7].replace(f"{rows[7][2]: .8e}", " abc", 1) + "".join(body[8:]))
    write("non_finite.txt", HEADER + "".join(body[:7]) + row((rows[7][0], rows[7][1], math.nan, rows[7][3])) + "".join(body[8:]))
    write("non_increasing.txt", HEADER + "".join(body[:6]) + row((rows[4][0],) + rows[6][1:]) + "".join(body[7:]))
    write("repeated_time.txt", HEADER + "".join(body[:6]) + row((rows[5][0],) + rows[6][1:]) + "".join(body[7:]))
    write("no_header.txt", "".join(body))
    write("header_only.txt", HEADER)
    write("one_row.txt", HEADER + body[0])
    write("empty.txt", "")


if __name__ == "__main__":
    main()
