import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import ngspipe  # noqa: E402
import pllmeas  # noqa: E402

REVERSAL = "error: time reversal (2.0251e-08->2.0239e-08) in icarus shim vpi!"


def test_reversal_is_counted_not_a_problem():
    assert not ngspipe.problem(REVERSAL)
    assert ngspipe.problem("Error: no such vector v(x)")
    assert ngspipe.problem("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not ngspipe.problem("reference edge 12")
    depths = ngspipe.reversal_depths(["reference edge 3", REVERSAL, REVERSAL.replace("2.0239", "2.0246")])
    assert depths == pytest.approx([12e-12, 5e-12])


def test_garbled_reversal_is_a_problem():
    garbled = "error: time reversal (2.0251e-08->) in icarus shim vpi!"
    assert ngspipe.problem(garbled)
    assert ngspipe.reversal_depths([garbled]) == []


DECK = ["piped run test", "vin a 0 sin(0 1 1g)", "r1 a b 1k", "c1 b 0 0.1p", ".tran 1p 5n"]


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)
    monkeypatch.setattr(ngspipe, "WORK", tmp_path)
    return tmp_path


def test_stops_and_goes_on(work):
    run = ngspipe.PipedRun("piped", DECK)
    run.command("stop when time > 2e-9", "run", "set wr_singlescale", "set wr_vecnames", "wrdata part.txt v(b)")
    part = pllmeas.read_wrdata(work / "part.txt", ["v(b)"])
    assert 2e-9 < part["time"][-1] < 2.01e-9
    run.command("delete all", "resume", "wrdata whole.txt v(b)")
    cost, depths = run.finish()
    whole = pllmeas.read_wrdata(work / "whole.txt", ["v(b)"])
    assert whole["time"][-1] == pytest.approx(5e-9)
    assert np.allclose(whole["v(b)"][:part["time"].size], part["v(b)"])
    assert cost.timepoints > 4000 and depths == []
    assert loopdeck.COSTS["piped"] is cost
    assert "piped run test" in (work / "piped.log").read_text()


def test_error_line_fails(work):
    run = ngspipe.PipedRun("broken", DECK)
    with pytest.raises(loopdeck.SimulationFailed):
        run.command("wrdata none.txt v(nothere)")


def test_pause_lines_are_not_problems():
    pausing = False
    for line in ["34: condition met: stop  when time > 3.51e-07",
                 "doAnalyses: Too many iterations without convergence", "", "run simulation interrupted"]:
        pausing, failed = ngspipe.pause_or_problem(line, pausing)
        assert not failed
    assert not pausing
    assert ngspipe.pause_or_problem("run simulation interrupted", False) == (False, True)
    assert ngspipe.pause_or_problem("doAnalyses: Too many iterations without convergence", False)[0] is False
    assert ngspipe.pause_or_problem("Error: no such vector v(x)", True) == (True, True)
