# Lock window of the routed logic

import math
from pathlib import Path

WINDOW_FILE = Path("flow/lock_window.txt")
CORNERS = ("slow", "fast", "typical")
PROCESS_CORNERS = {"ss": "slow", "ff": "fast", "tt": "typical"}


class WindowError(ValueError):
    """A window file or corner that gives no measured window."""


def read(path=WINDOW_FILE):
    """Read the flow's window file into {corner: {"up": ns, "dn": ns}}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WindowError(f"{path}: cannot read ({error})") from None
    if not lines or not lines[0].startswith("# Generated"):
        raise WindowError(f"{path}: the first line does not say how the file was generated")

    windows = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3 or fields[0] not in CORNERS:
            raise WindowError(f"{path}: unreadable line '{line}'")
        try:
            up, dn = float(fields[1]), float(fields[2])
        except ValueError:
            raise WindowError(f"{path}: unreadable line '{line}'") from None
        if not all(math.isfinite(value) and value > 0 for value in (up, dn)):
            raise WindowError(f"{path}: window out of range in '{line}'")
        if fields[0] in windows:
            raise WindowError(f"{path}: corner {fields[0]} listed twice")
        windows[fields[0]] = {"up": up, "dn": dn}

    missing = [corner for corner in CORNERS if corner not in windows]
    if missing:
        raise WindowError(f"{path}: no window for {', '.join(missing)}")
    return windows


def for_process(process, path=WINDOW_FILE):
    """The window that a model run at this process uses, in ns, and the flow corner it came from.

    Both chains share one scale in the model, so a slow corner takes the longer of up and dn,
    which is the one that may miss a wide pulse, and fast and typical take the shorter, which is
    the one that may call a pulse in lock wide.
    """
    corner = PROCESS_CORNERS.get(process)
    if corner is None:
        raise WindowError(f"no flow corner for process '{process}'")
    values = read(path)[corner].values()
    return (max(values) if corner == "slow" else min(values)), corner
