# Band search outcomes
import itertools
import math
import re
from pathlib import Path

WINDOW = 64
BANDS = 16
BAND_SEARCH_RTL = Path(__file__).resolve().parent.parent / "rtl" / "numira_band_search.sv"


class SearchError(Exception):
    pass


def reach_window(path=BAND_SEARCH_RTL):
    """REACH_LOW and REACH_HIGH, the whole counts outside which the search raises cal_fail.

    They are read from the band search's localparams, so the benches judge the window that the
    logic has.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SearchError(f"cannot read the cal_fail window from {path}: {error}")
    ends = []
    for name in ("REACH_LOW", "REACH_HIGH"):
        found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
        if len(found) != 1:
            raise SearchError(f"{path}: expected one 'localparam int {name} = <count>;', "
                              f"found {len(found)}")
        ends.append(int(found[0]))
    low, high = ends
    if not 0 < low <= WINDOW <= high:
        raise SearchError(f"{path}: REACH_LOW {low} and REACH_HIGH {high} do not enclose {WINDOW}")
    return low, high


def whole_counts(exact):
    return sorted({math.floor(exact), math.ceil(exact)})


def outcomes(count):
    """Every (band, kept count) that the logic's band search can end on.

    count(code) is the exact feedback count of band code over the window with vctrl at vmid.
    Each count may read as either whole number next to it, as the logic's counter can, so
    every reading is followed. The SAR keeps a bit while the count exceeds the window, then
    the nearer to the window of the chosen band and the next higher one is kept, the chosen
    band on a tie.
    """
    found = set()

    def finish(code):
        candidates = [code] + ([code + 1] if code < BANDS - 1 else [])
        choices = [[(candidate, read) for read in whole_counts(count(candidate))] for candidate in candidates]
        for combination in itertools.product(*choices):
            kept = combination[0]
            for candidate, read in combination[1:]:
                if abs(read - WINDOW) < abs(kept[1] - WINDOW):
                    kept = (candidate, read)
            found.add(kept)

    def approximate(code, bit):
        if bit < 0:
            finish(code)
            return
        trial = code | 1 << bit
        for keep in sorted({read > WINDOW for read in whole_counts(count(trial))}):
            approximate(trial if keep else code, bit - 1)

    approximate(0, 3)
    return found
