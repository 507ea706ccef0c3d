# Side-by-side runs on idle cores
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from numira import cores


@pytest.fixture(autouse=True)
def quick_poll(monkeypatch):
    monkeypatch.setattr(cores, "POLL_S", 0.01)


def most_at_once(busy, items=6, limit=4):
    """Run short sleeps through the gate and return how many overlapped at most."""
    gate = cores.IdleGate(cores=8, busy=busy)
    lock = threading.Lock()
    count = {"now": 0, "most": 0}

    def work(_):
        with gate:
            with lock:
                count["now"] += 1
                count["most"] = max(count["most"], count["now"])
            time.sleep(0.05)
            with lock:
                count["now"] -= 1

    with ThreadPoolExecutor(limit) as pool:
        list(pool.map(work, range(items)))
    return count["most"]


def test_idle_machine_runs_side_by_side():
    assert most_at_once(lambda: 1) > 1


def test_busy_machine_runs_one_after_another():
    assert most_at_once(lambda: 9) == 1


def test_unreadable_load_runs_one_after_another():
    assert most_at_once(lambda: None) == 1


def test_reader_counts_itself():
    assert cores.IdleGate(cores=8, busy=lambda: 8).idle()
    assert not cores.IdleGate(cores=8, busy=lambda: 9).idle()


def test_load_line_parsed(tmp_path):
    line = tmp_path / "loadavg"
    line.write_text("1.45 0.47 0.17 10/213 6784\n")
    assert cores.busy_cores(line) == 10
    line.write_text("garbled\n")
    assert cores.busy_cores(line) is None
    assert cores.busy_cores(tmp_path / "missing") is None


def test_results_in_order():
    assert cores.run_on_idle_cores(lambda item: item * item, [3, 1, 2], 3) == [9, 1, 4]


def test_first_error_raised_after_all_end():
    ended = []

    def work(item):
        time.sleep(0.01 * item)
        ended.append(item)
        if item in (1, 2):
            raise ValueError(f"item {item}")
        return item

    with pytest.raises(ValueError, match="item 1"):
        cores.run_on_idle_cores(work, [0, 1, 2, 3], 4)
    assert sorted(ended) == [0, 1, 2, 3]


def test_one_start_a_poll(monkeypatch):
    # Let every waiter see an idle machine at once, as a load line that lags the starts would
    monkeypatch.setattr(cores, "POLL_S", 0.05)
    gate = cores.IdleGate(cores=8, busy=lambda: 1)
    starts = []

    def work(_):
        with gate:
            starts.append(time.monotonic())
            time.sleep(0.3)

    with ThreadPoolExecutor(4) as pool:
        list(pool.map(work, range(4)))
    starts.sort()
    assert all(later - earlier >= 0.045 for earlier, later in zip(starts, starts[1:]))
