# ngspice batch runs under signoff
import os
import subprocess
from pathlib import Path


class BatchError(Exception):
    pass


def environment(error=BatchError):
    """Corner settings that signoff gives a command bench, raising error when one is missing or bad."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise error(f"environment variable {missing} is not set") from None
    except ValueError as bad:
        raise error(f"bad corner setting: {bad}") from None


def run_ngspice(deck, log, error=BatchError):
    """Run one deck in batch mode in its own folder and return its log text and CPU seconds.

    Raises error on a non-zero exit and on any error line in the log.
    """
    deck = Path(deck)
    started = os.times()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT)
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system

    # Judge the exit and then the log
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise error(f"ngspice reported '{line.strip()}' on {deck.name}, see {log}")
    return text, cpu
