import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import presets  # noqa: E402


def test_results_keep_the_order_of_the_jobs():
    def job(value, pause):
        time.sleep(pause)
        return value
    jobs = [lambda: job("slow", 0.2), lambda: job("fast", 0.0), lambda: job("middle", 0.1)]
    started = time.monotonic()
    assert presets.in_parallel(jobs, 3) == ["slow", "fast", "middle"]
    assert time.monotonic() - started < 0.29


def test_a_failing_job_fails_the_whole():
    def broken():
        raise presets.SimulationFailed("band 5: ngspice exit 1")
    with pytest.raises(presets.SimulationFailed):
        presets.in_parallel([lambda: 1, broken], 3)


@pytest.mark.parametrize("processes", [1, 2, 3])
def test_no_more_processes_than_allowed(processes):
    lock = threading.Lock()
    running = [0]
    peak = [0]

    def job(value):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.1)
        with lock:
            running[0] -= 1
        return value
    assert presets.in_parallel([lambda k=k: job(k) for k in range(4)], processes) == [0, 1, 2, 3]
    assert peak[0] == processes


def test_no_processes_fails():
    with pytest.raises(ValueError):
        presets.in_parallel([lambda: 1], 0)
