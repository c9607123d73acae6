import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
START = ROOT / "model" / "start.py"

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import start  # noqa: E402


def figures(done):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# STARTS ON THE NOMINAL SET

@pytest.mark.parametrize("name, error", [("early", -0.05), ("late", 0.05)])
def test_start_settles(name, error):
    done = subprocess.run([sys.executable, str(START), str(NOMINAL), "--start-error", str(error)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found[f"start_{name}_locked"] == 1, done.stdout
    assert 32 <= found[f"start_{name}_cycles"] < 156, done.stdout
    assert f"first sampled error {error * 100:+.2f}%" in done.stdout
    assert "0 DTC edges outside the window, helper on in 0 samples" in done.stdout


def test_start_outside_the_window_is_refused():
    done = subprocess.run([sys.executable, str(START), str(NOMINAL), "--start-error", "0.3"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not inside the window" in done.stderr


def test_preset_state_follows_the_band_rule():
    p = start.loop.read_parameters(NOMINAL)
    state = start.preset_state(p, -0.05, 100)
    band, vctrl, _ = start.loop.ring_setting(p, 13.9375 * 50e6)
    assert (state["band"], state["vctrl"], state["vc1"]) == (band, vctrl, vctrl)
    # the nominal DTC step is 28.98 ps, so K is 20 ns / 28.98 ps
    assert state["gain_word"] / 65536 == pytest.approx(690.17, abs=0.01)
    assert state["phase_s"] == pytest.approx(-0.05 / (13.9375 * 50e6))


# LOCK RULE

def samples(errors, outside=None, helper=None, complete=True, tail=0):
    count = len(errors)
    return {"errors": list(errors), "outside": outside or [0] * count, "helper": helper or [0] * count,
            "complete": complete, "tail": tail}


def test_rule_takes_the_first_quiet_span():
    errors = [0.08] * 10 + [0.01] * 50
    result = start.judge(samples(errors), 1.0)
    assert result["locked"] and result["cycles"] == 42


def test_rule_rejects_helper_and_window_misses():
    errors = [0.01] * 60
    helper = [0] * 60
    helper[50] = 1
    assert not start.judge(samples(errors, helper=helper), 1.0)["locked"]
    outside = [0] * 60
    outside[45] = 2
    result = start.judge(samples(errors, outside=outside), 1.0)
    assert not result["locked"]
    assert result["cycles"] == 32


def test_rule_rejects_drift_and_a_short_run():
    drifting = [0.0] * 44 + [0.006] * 16
    assert not start.judge(samples(drifting), 1.0)["locked"]
    never = start.judge(samples([0.06] * 60), 1.0)
    assert not never["locked"] and never["cycles"] == start.UNSETTLED


def test_rule_on_a_run_that_stopped_short():
    outside = [3] + [0] * 49
    late_capture = start.judge(samples([0.01] * 50, outside=outside, complete=False), 1.0)
    assert late_capture["locked"] and late_capture["cycles"] == 36
    lost = start.judge(samples([0.01] * 50, complete=False, tail=2), 1.0)
    assert not lost["locked"] and lost["misses"] == 2


# OFF-CENTRE WINDOW

def test_late_window_shows_as_a_one_sided_capture(tmp_path, capsys):
    # Both window edges 0.22 of a period late put the early start's first DTC edge ahead of
    # the opening, so only that start needs the helper and loses cycles outside the window.
    t_vco = 1 / (13.9375 * 50e6)
    text = NOMINAL.read_text()
    for name in ("win_open_delay", "win_close_delay"):
        value = float(re.search(rf"^{name} (\S+)$", text, re.M).group(1))
        text = re.sub(rf"^{name} \S+$", f"{name} {value + 0.22 * t_vco:.6e}", text, flags=re.M)
    shifted = tmp_path / "late_window.txt"
    shifted.write_text(text)
    early = start.start_run(shifted, "early", -0.05, "late window")
    late = start.start_run(shifted, "late", 0.05, "late window")
    assert early["misses"] > 0 and early["helper"] > 0
    assert late["misses"] == 0 and late["helper"] == 0
    assert early["cycles"] > late["cycles"]
    assert "start_early_cycles" in capsys.readouterr().out


# BENCH

def test_missing_cases_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.run_cases(NOMINAL, tmp_path) is False
