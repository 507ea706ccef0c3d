# Side-by-side runs on idle cores

import math
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor

LOADAVG = "/proc/loadavg"
POLL_S = 0.5
MOST_AT_ONCE = 4


def busy_cores(loadavg=LOADAVG):
    """Runnable tasks on the machine now, from the kernel's load line, or None if it can't be read."""
    try:
        with open(loadavg) as source:
            running = source.read().split()[3].split("/")[0]
        return int(running)
    except (OSError, IndexError, ValueError):
        return None


def machine_cores():
    return len(os.sched_getaffinity(0))


class IdleGate:
    """Lets a run start while a core is idle, and always when none of its own runs is going.

    Sign-off hands each bench one core and keeps every core busy while its queue is long, so
    extra runs then only slow each other and the longest bench. A run that can't read the load
    waits for its own earlier runs, which keeps the runs one after another.
    """

    def __init__(self, cores=None, busy=busy_cores):
        self.cores = cores or machine_cores()
        self.busy = busy
        self.active = 0
        self.started = -math.inf
        self.changed = threading.Condition()

    def idle(self):
        # The load line counts the reader, whose thread gives its core to the run it starts
        running = self.busy()
        return running is not None and running <= self.cores

    def __enter__(self):
        # Start at most one run a poll, so that the run just started shows in the load
        with self.changed:
            while self.active:
                self.changed.wait(POLL_S)
                if time.monotonic() - self.started >= POLL_S and self.idle():
                    break
            self.active += 1
            self.started = time.monotonic()
        return self

    def __exit__(self, *failure):
        with self.changed:
            self.active -= 1
            self.changed.notify_all()
        return False


def run_on_idle_cores(function, items, limit=MOST_AT_ONCE):
    """function(item) for every item, up to limit at once while cores are idle; results in order.

    Raises the first item's error, in the order given, once every run has ended.
    """
    gate = IdleGate()

    def gated(item):
        with gate:
            return function(item)

    with ThreadPoolExecutor(max(1, min(limit, len(items)))) as pool:
        running = [pool.submit(gated, item) for item in items]
    return [job.result() for job in running]
