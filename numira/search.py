# Band search outcomes
import itertools
import math

WINDOW = 64
BANDS = 16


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
