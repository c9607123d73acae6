import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_runs  # noqa: E402
from loop_runs import F_CHANNEL, NOMINAL, T_VCO, agreement  # noqa: E402

SCRIPT = loop_runs.ROOT / "model" / "agreement.py"


@pytest.fixture(scope="module")
def p():
    return loop_runs.nominal()


def fitted(p, **changes):
    run, _ = loop_runs.loop_run(p, **changes)
    return agreement.fit_step(p, agreement.check_run(run))


# MODEL CYCLES

def test_cycles_follow_a_free_running_ring(p):
    # With no detector the error walks by the DTC edges, the moduli and the ring's own offset alone.
    run = agreement.check_run(loop_runs.loop_run(p, ppm=300.0, detector=0.0)[0])
    errors, frequencies = agreement.model_cycles(dict(p, smp_charge=0 * p["smp_charge"]), run)
    span = np.diff(run["dtc_edge"])
    walk = span - run["modulus"][:-1] / F_CHANNEL + 300e-6 * span
    assert np.allclose(np.diff(errors) * (1 + 300e-6), walk, rtol=0, atol=1e-18)
    assert np.allclose(frequencies, F_CHANNEL * (1 + 300e-6), rtol=1e-9)
    assert np.allclose(errors, run["error"], rtol=0, atol=1e-16)


@pytest.mark.parametrize("start", [0.05, -0.05])
def test_cycles_match_the_ring_phase(p, start):
    run = agreement.check_run(loop_runs.loop_run(p, start=start)[0])
    errors, frequencies = agreement.model_cycles(p, run)
    assert errors[0] == run["error"][0]
    assert np.max(np.abs(errors - run["error"])) < 1e-15
    assert np.max(np.abs(frequencies / run["frequency"] - 1)) < 1e-8


def test_cycles_start_from_both_filter_nodes(p):
    # vctrl 2 mV above the zero node drains into C1 over the first cycles.
    run = agreement.check_run(loop_runs.loop_run(p, unsettled=2e-3)[0])
    errors = agreement.model_cycles(p, run)[0]
    assert np.max(np.abs(errors - run["error"])) < 1e-15
    run["vzero"] = run["vctrl"]
    assert np.max(np.abs(agreement.model_cycles(p, run)[0] - errors)) > 1e-12


def test_factors_act_on_r_and_c2(p):
    run = agreement.check_run(loop_runs.loop_run(p, r=1.15, c2=1.3 / 1.15)[0])
    plain = agreement.model_cycles(p, run)[0]
    scaled = agreement.model_cycles(p, run, gain_factor=1.15, tau_factor=1.3)[0]
    assert np.max(np.abs(scaled - run["error"])) < 1e-15
    assert np.max(np.abs(plain - run["error"])) > 1e-12


# FIT

@pytest.mark.parametrize("start, ppm", [(0.05, 0.0), (-0.05, 0.0), (0.05, 400.0), (0.05, -400.0)])
def test_fit_of_a_model_run_returns_its_own_values(p, start, ppm):
    result = fitted(p, start=start, ppm=ppm)
    assert result["gain_factor"] == pytest.approx(1.0, abs=0.005)
    assert result["tau_factor"] == pytest.approx(1.0, abs=0.005)
    assert result["step_error_pct"] < 0.5
    assert result["fit_residual_ps"] < 0.01
    assert result["fit_residual_ppm"] < 0.1


def test_fit_recovers_a_proportional_gain(p):
    result = fitted(p, r=1.15, c2=1 / 1.15)
    assert result["gain_factor"] == pytest.approx(1.15, rel=0.02)
    assert result["tau_factor"] == pytest.approx(1.0, abs=0.02)
    assert result["step_error_pct"] == pytest.approx(15.0, abs=2.0)


@pytest.mark.parametrize("factor", [0.75, 1.33])
@pytest.mark.parametrize("part", ["detector", "ring", "r", "c2"])
def test_wrong_model_fails_the_row(p, part, factor):
    result = fitted(p, **{part: factor})
    assert result["step_error_pct"] > 20
    if part in ("detector", "ring", "r"):
        assert result["gain_factor"] == pytest.approx(factor, rel=0.05)
    if part == "r":
        assert result["tau_factor"] == pytest.approx(factor, rel=0.02)
    if part == "c2":
        assert result["gain_factor"] == pytest.approx(1.0, abs=0.02)
        assert result["tau_factor"] == pytest.approx(factor, rel=0.02)


@pytest.mark.parametrize("changes, larger", [({"r": 1.15, "c2": 1 / 1.15}, "gain_factor"),
                                             ({"c2": 1.15}, "tau_factor")])
def test_figure_takes_the_larger_departure(p, changes, larger):
    result = fitted(p, **changes)
    smaller = {"gain_factor": "tau_factor", "tau_factor": "gain_factor"}[larger]
    assert abs(result[smaller] - 1) < 0.02
    assert result["step_error_pct"] == pytest.approx(100 * abs(result[larger] - 1))
    assert result["step_error_pct"] == pytest.approx(15.0, abs=2.0)


def test_quantization_is_taken_from_the_run(p):
    # Moving one DTC edge moves the model's error on the next sample by the same time.
    run = agreement.check_run(loop_runs.loop_run(p)[0])
    errors = agreement.model_cycles(p, run)[0]
    run["dtc_edge"][4] += 0.01 * T_VCO
    moved = agreement.model_cycles(p, run)[0]
    assert moved[4] - errors[4] == pytest.approx(0.01 * T_VCO, rel=1e-6)
    assert np.all(moved[:4] == errors[:4])


# RUN FILE

def write(tmp_path, data, name="loop_run.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


@pytest.fixture(scope="module")
def run_data(p):
    return loop_runs.loop_run(p)[0]


def test_read_run_round_trip(tmp_path, run_data):
    run = agreement.read_run(write(tmp_path, run_data))
    assert run["error"].size == 10 and run["frequency"].size == 9
    assert run["error"][0] == pytest.approx(0.05 * T_VCO, rel=1e-12)
    assert run["vctrl"] == run_data["vctrl"]
    assert run["band"] == run_data["band"]


def garbled(run_data):
    def changed(edit):
        data = json.loads(json.dumps(run_data))
        edit(data)
        return data
    return [
        changed(lambda data: data.pop("vzero")),
        changed(lambda data: data.update(vctrl="0.93")),
        changed(lambda data: data.update(frequency_before=True)),
        changed(lambda data: data.update(band=33.5)),
        changed(lambda data: data.update(samples=data["samples"][:4])),
        changed(lambda data: data.update(samples={})),
        changed(lambda data: data["samples"][3].pop("charge")),
        changed(lambda data: data["samples"][2].update(frequency=None)),
        changed(lambda data: data["samples"][2].pop("frequency")),
        changed(lambda data: data["samples"][5].update(error=float("nan"))),
        changed(lambda data: data["samples"][6].update(dtc_edge=data["samples"][5]["dtc_edge"])),
        changed(lambda data: data["samples"][1].update(code=128)),
        changed(lambda data: data["samples"][1].update(modulus=13.5)),
        [run_data["samples"]],
    ]


def test_read_run_takes_a_missing_last_frequency(tmp_path, run_data):
    data = json.loads(json.dumps(run_data))
    data["samples"][-1].pop("frequency")
    assert agreement.read_run(write(tmp_path, data))["frequency"].size == 9


@pytest.mark.parametrize("case", range(14))
def test_read_run_rejects_garbled(tmp_path, run_data, case):
    with pytest.raises(ValueError):
        agreement.read_run(write(tmp_path, garbled(run_data)[case]))


@pytest.mark.parametrize("text", ["", "{", "not json", '{"samples": []}'])
def test_read_run_rejects_bad_json(tmp_path, text):
    with pytest.raises(ValueError):
        agreement.read_run(write(tmp_path, text))


def test_read_run_missing_file(tmp_path):
    with pytest.raises(ValueError):
        agreement.read_run(tmp_path / "loop_run.json")


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_line_prints_the_figures(tmp_path, run_data):
    done = command(NOMINAL, write(tmp_path, run_data))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gain_factor"]) == pytest.approx(1.0, abs=0.005)
    assert float(figures["tau_factor"]) == pytest.approx(1.0, abs=0.005)
    assert float(figures["step_error_pct"]) < 0.5
    assert float(figures["fit_residual_ps"]) < 0.01
    assert float(figures["model_error_0_ps"]) == pytest.approx(0.05 * T_VCO * 1e12, rel=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "parameters"])
def test_command_line_fails_on_bad_input(tmp_path, run_data, case):
    params, path = NOMINAL, tmp_path / "loop_run.json"
    if case == "garbled":
        write(tmp_path, '{"corner": "tt", "samples": [')
    if case == "short":
        write(tmp_path, dict(run_data, samples=run_data["samples"][:3]))
    if case == "parameters":
        write(tmp_path, run_data)
        params = tmp_path / "broken.txt"
        params.write_text("".join(line for line in NOMINAL.read_text().splitlines(keepends=True)
                                  if not line.startswith("filter_r ")))
    done = command(params, path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "model agreement:" in done.stderr
