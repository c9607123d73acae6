import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import cases  # noqa: E402

# CASES SIDE BY SIDE

def case(lines, seconds, fails=False):
    def run():
        time.sleep(seconds)
        if fails:
            raise cases.CaseFailed("the loop stopped")
        return lines
    return run


def test_cases_print_in_their_own_order(capsys):
    runs = [case(["# first", "cold_locked = 1"], 0.3), case(["# second", "cold_locked = 0"], 0.0),
            case(["frac_spur_dbc = -45.00"], 0.1)]
    cases.print_in_order(runs, 3)
    assert capsys.readouterr().out.splitlines() == ["# first", "cold_locked = 1", "# second", "cold_locked = 0",
                                                    "frac_spur_dbc = -45.00"]


def test_a_failed_case_ends_the_cases_after_those_before_it(capsys):
    runs = [case(["cold_locked = 1"], 0.2), case([], 0.0, fails=True), case(["cold_locked = 0"], 0.0)]
    with pytest.raises(cases.CaseFailed):
        cases.print_in_order(runs, 2)
    assert capsys.readouterr().out.splitlines() == ["cold_locked = 1"]


# STARTS SIDE BY SIDE

def test_starts_keep_early_before_late(monkeypatch):
    def fake(parameters, name, value, tag):
        time.sleep(0.3 if name == "early" else 0.0)
        return {}, [f"start_{name}_locked = 1"]

    monkeypatch.setattr(bench.start, "start_lines", fake)
    ok, lines = bench.start_lines(NOMINAL, 2)
    assert ok and lines == ["start_early_locked = 1", "start_late_locked = 1"]


def test_a_start_that_cannot_be_judged_fails(monkeypatch):
    def fake(parameters, name, value, tag):
        if name == "late":
            raise bench.start.StartFailed("late start: no samples")
        return {}, [f"start_{name}_locked = 1"]

    monkeypatch.setattr(bench.start, "start_lines", fake)
    ok, lines = bench.start_lines(NOMINAL, 2)
    assert not ok and lines == ["start_early_locked = 1"]
