import sys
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
    assert presets.in_parallel(jobs) == ["slow", "fast", "middle"]
    assert time.monotonic() - started < 0.29


def test_a_failing_job_fails_the_whole():
    def broken():
        raise presets.SimulationFailed("band 5: ngspice exit 1")
    with pytest.raises(presets.SimulationFailed):
        presets.in_parallel([lambda: 1, broken])
