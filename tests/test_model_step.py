import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
STEP = ROOT / "model" / "step.py"

STATE = {"band": 8, "gain_word": 45219840, "int_n": 13, "frac": 61440, "vctrl": 0.7611, "vc1": 0.7611,
         "phase_s": 1e-12, "frequency_ppm": 0.0, "step_period": 0.03, "step_after": 10, "cycles": 35}
T_VCO = 1 / (50e6 * 13.9375)


def run(tmp_path, params=NOMINAL, **changes):
    state = dict(STATE, **changes)
    path = tmp_path / f"state_{len(list(tmp_path.iterdir()))}.json"
    path.write_text(json.dumps(state))
    return subprocess.run([sys.executable, str(STEP), str(params), str(path)], capture_output=True, text=True)


def errors(done):
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        values[int(name.strip()[len("error_"):])] = float(value)
    return [values[k] for k in range(len(values))]


def test_first_cycle_carries_the_given_error(tmp_path):
    for phase in (-20e-12, 15e-12):
        values = errors(run(tmp_path, phase_s=phase))
        assert len(values) == 35
        assert values[0] == pytest.approx(phase, abs=1e-15)


def test_step_lands_on_its_cycle_and_is_pulled_back(tmp_path):
    plain = errors(run(tmp_path, step_period=0.0))
    late = errors(run(tmp_path, step_period=0.03))
    early = errors(run(tmp_path, step_period=-0.03))
    for k in range(10):
        assert late[k] == pytest.approx(plain[k], abs=1e-16)
    assert late[10] - plain[10] == pytest.approx(0.03 * T_VCO, abs=1e-15)
    assert early[10] - plain[10] == pytest.approx(-0.03 * T_VCO, abs=1e-15)
    # the loop takes the step out, cycle by cycle, without overshoot in its first corrections
    moved = [late[k] - plain[k] for k in range(10, 20)]
    assert all(later < earlier for earlier, later in zip(moved, moved[1:]))
    assert moved[-1] > 0


def test_frequency_offset_walks_the_error(tmp_path):
    plain = errors(run(tmp_path, step_period=0.0))
    fast = errors(run(tmp_path, step_period=0.0, frequency_ppm=200.0))
    # a fast ring brings its edge early, so the DTC edge reads late
    assert fast[1] - plain[1] == pytest.approx(200e-6 * 20e-9, rel=0.05)


@pytest.mark.parametrize("change", [{"band": 64}, {"frac": 70000}, {"int_n": 15}, {"cycles": 5, "step_after": 10},
                                    {"vctrl": "high"}, {"gain_word": 1.5}])
def test_bad_state_fails(tmp_path, change):
    done = run(tmp_path, **change)
    assert done.returncode != 0
    assert "step run failed" in done.stderr


def test_missing_state_key_fails(tmp_path):
    path = tmp_path / "state.json"
    path.write_text(json.dumps({key: value for key, value in STATE.items() if key != "vc1"}))
    done = subprocess.run([sys.executable, str(STEP), str(NOMINAL), str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "no vc1" in done.stderr


def test_missing_parameter_fails(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in NOMINAL.read_text().splitlines()
                                if not line.startswith("filter_c2 ")) + "\n")
    done = run(tmp_path, params=broken)
    assert done.returncode != 0
    assert "filter_c2" in done.stderr


def test_placement_survives_a_step_on_the_first_edge(tmp_path):
    values = errors(run(tmp_path, step_period=0.0, step_after=0, phase_s=-0.05 * T_VCO))
    assert len(values) == 35
    assert values[0] == pytest.approx(-0.05 * T_VCO, abs=1e-15)


def test_window_lines_follow_each_error(tmp_path):
    path = tmp_path / "state.json"
    path.write_text(json.dumps(dict(STATE, step_period=0.0)))
    done = subprocess.run([sys.executable, str(STEP), str(NOMINAL), str(path), "--window"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 3 * 35
    assert lines[:3] == [lines[0], "outside_0 = 0", "helper_0 = 0"]
    assert all(line.endswith("= 0") for line in lines if not line.startswith("error_"))
