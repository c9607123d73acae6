import pathlib
import sys
import threading
import time

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import fit_deck  # noqa: E402

# PARTS

def test_parts_bring_their_needs():
    assert fit.parts_to_run(["comparator"]) == ["ring", "dtc", "filter", "sampler", "comparator"]
    assert fit.parts_to_run(["filter", "dtc"]) == ["dtc", "filter"]
    assert fit.parts_to_run(["flags"]) == ["ring", "flags"]
    with pytest.raises(ValueError):
        fit.parts_to_run(["rings"])


def test_entry_keeps_the_names_that_other_code_takes():
    for name in ("Setup", "SimulationFailed", "measure", "write_parameters", "measure_flags", "flag_inputs",
                 "ring_frequency", "ring_setting", "parts_to_run", "PARTS", "pllmeas"):
        assert hasattr(fit, name), name
    assert fit.SimulationFailed is fit_deck.SimulationFailed


def test_steps_of_the_whole_fit():
    steps = fit.fit_steps(fit.PARTS)
    assert list(steps) == ["bands", "tuning", "dtc", "filter", "sampler_0", "sampler_1", "sampler_2", "sampler",
                           "comparator", "helper", "bias", "flags"]
    for part in range(fit.SAMPLER_PARTS):
        assert steps[f"sampler_{part}"].needs == ["bands", "tuning", "dtc", "filter"]
    assert steps["sampler"].needs == ["tuning", "sampler_0", "sampler_1", "sampler_2"]
    assert list(fit.fit_steps(["flags"])) == ["bands", "tuning", "flags"]


# STEPS

class FakeSetup:
    corner, vdd = "tt", 1.8

    def __init__(self):
        self.stopped = 0

    def stop(self):
        self.stopped += 1


class Recorder:
    """Steps that sleep and note when they ran, and how many ran at once."""

    def __init__(self):
        self.spans, self.now, self.most = {}, 0, 0
        self.lock = threading.Lock()

    def step(self, name, needs, seconds=0.05, fails=False):
        def function(setup, found):
            assert sorted(found) == sorted(needs)
            with self.lock:
                self.now += 1
                self.most = max(self.most, self.now)
            begin = time.monotonic()
            time.sleep(seconds)
            with self.lock:
                self.now -= 1
            self.spans[name] = (begin, time.monotonic())
            if fails:
                raise fit.SimulationFailed(f"{name} failed")
            return {name: sum(found[need][need] for need in needs) + len(name)}
        return fit.Step(needs, function)


def test_steps_wait_for_what_they_need_and_run_side_by_side():
    recorder = Recorder()
    steps = {"a": recorder.step("a", [], 0.2), "b": recorder.step("b", ["a"]), "c": recorder.step("c", []),
             "d": recorder.step("d", ["b", "c"]), "e": recorder.step("e", [])}
    found = fit.run_steps(FakeSetup(), steps, 3)
    assert found == {"a": {"a": 1}, "b": {"b": 2}, "c": {"c": 1}, "d": {"d": 4}, "e": {"e": 1}}
    for name, step in steps.items():
        for need in step.needs:
            assert recorder.spans[name][0] >= recorder.spans[need][1]
    assert recorder.most == 3
    assert recorder.spans["c"][1] < recorder.spans["a"][1]


def test_one_job_runs_the_steps_in_turn():
    recorder = Recorder()
    steps = {"a": recorder.step("a", []), "b": recorder.step("b", ["a"]), "c": recorder.step("c", [])}
    assert fit.run_steps(FakeSetup(), steps, 1) == fit.run_steps(FakeSetup(), steps, 3)
    recorder = Recorder()
    steps = {name: recorder.step(name, step.needs) for name, step in steps.items()}
    fit.run_steps(FakeSetup(), steps, 1)
    assert recorder.most == 1
    assert recorder.spans["a"][1] <= recorder.spans["b"][0] <= recorder.spans["b"][1] <= recorder.spans["c"][0]


def test_a_failed_step_stops_the_fit():
    recorder = Recorder()
    steps = {"a": recorder.step("a", [], 0.05, fails=True), "b": recorder.step("b", ["a"]),
             "c": recorder.step("c", [], 0.2)}
    setup = FakeSetup()
    with pytest.raises(fit.SimulationFailed, match="a failed"):
        fit.run_steps(setup, steps, 2)
    assert setup.stopped == 1 and "b" not in recorder.spans and "c" in recorder.spans


def test_a_step_that_nothing_feeds_fails():
    recorder = Recorder()
    with pytest.raises(ValueError, match="b"):
        fit.run_steps(FakeSetup(), {"b": recorder.step("b", ["a"])}, 2)


# WHOLE FIT

def fake_parts(monkeypatch):
    """Measurements that return small known sets, with each sampler deck noting the vctrl and part it
    was given and giving rows of its own offsets."""
    taken = []
    stretch = {"window_rise": -0.4e-9, "window_fall": 0.4e-9, "tap_values": np.array([0.1, 1.4])}

    def slow(result, seconds=0.02):
        time.sleep(seconds)
        return result

    def sampler(setup, ring, dtc, vctrl, part):
        taken.append((part, vctrl))
        offsets = np.array([-30e-12, 10e-12, 50e-12]) + part * 1e-12
        rows = np.column_stack([offsets, -1e-16 * (offsets - 5e-12) / 1e-12, offsets * 1e9, offsets > 5e-12,
                                np.full(3, 1.5 + ring["window_rise"])])
        return slow({"rows": rows, "vctrl": vctrl}, 0.02 * (3 - part))

    parts = {
        "measure_bands": lambda setup: slow({"ring_current": 1.4e-3, "vreg_final": 1.5, "ring_f_band": 0.7}, 0.05),
        "measure_tuning": lambda setup, bands: slow({"ring_tune_band": np.array([26, 14, 6]),
                                                     "ring_tune_v": np.array([0.45, 0.8]), **stretch}, 0.1),
        "measure_dtc": lambda setup: slow({"dtc_lsb": 2.9e-11}),
        "measure_sampler": sampler,
        "loop_vctrl": lambda values: values["ring_f_band"] + values["filter_vmid"] + values["ring_tune_v"][0],
        "measure_comparator": lambda setup, common: slow({"cmp_offset_v": common - 1.5}),
        "measure_filter": lambda setup: slow({"filter_c1": 4e-11, "filter_vmid": 0.1}),
        "measure_helper": lambda setup: slow({"cp_up_a": 1e-5}),
        "measure_bias": lambda setup, current: slow({"bias_settle": current * 1e-2}),
        "measure_flags": lambda setup, vreg: slow({"flag_low_v": vreg * 0.3}),
    }
    for name, function in parts.items():
        monkeypatch.setattr(fit, name, function)
    return taken


def same_values(first, second):
    return list(first) == list(second) and all(np.array_equal(first[key], second[key]) for key in first)


def test_measure_gives_the_same_values_on_any_number_of_jobs(monkeypatch):
    taken = fake_parts(monkeypatch)
    one = fit.measure(FakeSetup(), jobs=1)
    three = fit.measure(FakeSetup(), jobs=3)
    assert same_values(one, three)
    assert one["smp_points"] == 9 and one["ring_tune_count"] == 3 and one["ring_tune_points"] == 2
    assert np.all(np.diff(one["smp_offset"]) > 0) and one["smp_offset"][0] == pytest.approx(-30e-12)
    assert one["cmp_offset_v"] == pytest.approx(-0.4e-9)
    assert sorted(taken) == [(part, pytest.approx(1.25)) for part in (0, 0, 1, 1, 2, 2)]
    assert not any(name.startswith("sampler_") or name == "rows" for name in one)
