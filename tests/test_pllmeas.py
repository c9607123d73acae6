import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pllmeas  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIXTURE = CASES / "wrdata_pulse.txt"
F_VCO = 696.875e6
PERIOD = 1 / F_VCO


# WAVEFORM FILES

def test_read_wrdata_fixture():
    data = pllmeas.read_wrdata(FIXTURE, ["v(a)", "i(vdd)"])
    assert set(data) == {"time", "v(a)", "i(vdd)"}
    assert data["time"].size == 84
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(2.2e-9, abs=1e-18)
    assert np.all(data["i(vdd)"] == -1.8e-3)
    assert data["v(a)"].max() == 1.8


def test_read_wrdata_columns_not_swapped(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" time  v(x)  v(y)\n 0 1 2\n 1e-9 3 4\n")
    data = pllmeas.read_wrdata(path, ["v(y)", "v(x)"])
    assert list(data["v(x)"]) == [1, 3]
    assert list(data["v(y)"]) == [2, 4]


GOOD = " time  v(a)  i(vdd)\n 0.0 0.0 -1e-3\n 1e-10 0.9 -1e-3\n 2e-10 1.8 -1e-3\n"


@pytest.mark.parametrize("text, names", [
    ("", ["v(a)"]),
    ("\n\n", ["v(a)"]),
    (" time  v(a)  i(vdd)\n", ["v(a)"]),
    (GOOD, ["v(b)"]),
    (GOOD.replace(" 0.9 -1e-3", " 0.9"), ["v(a)"]),
    (GOOD.replace(" 0.9 ", " 0.9 7 "), ["v(a)"]),
    (GOOD.replace("0.9", "0.9x"), ["v(a)"]),
    (GOOD.replace("0.9", "nan"), ["v(a)"]),
    (GOOD.replace("2e-10", "1e-10"), ["v(a)"]),
    (GOOD.replace("2e-10", "0.5e-10"), ["v(a)"]),
    (GOOD.split("\n", 1)[1], ["v(a)"]),
])
def test_read_wrdata_rejects_garbled(tmp_path, text, names):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pllmeas.read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        pllmeas.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# EDGES AND FREQUENCY

def test_crossings_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert pllmeas.crossings(time, value, 0.5) == pytest.approx([0.25, 2.25])
    assert pllmeas.crossings(time, value, 0.5, rising=False) == pytest.approx([1.75, 3.75])
    assert pllmeas.crossings(time, value, 1.5) == pytest.approx([0.75, 2.75])


def test_crossings_on_ngspice_pulse():
    data = pllmeas.read_wrdata(FIXTURE, ["v(a)"])
    rising = pllmeas.crossings(data["time"], data["v(a)"], 0.9)
    falling = pllmeas.crossings(data["time"], data["v(a)"], 0.9, rising=False)
    assert rising == pytest.approx([0.15e-9, 1.15e-9, 2.15e-9], abs=1e-15)
    assert falling == pytest.approx([0.65e-9, 1.65e-9], abs=1e-15)


@pytest.mark.parametrize("time, value", [([0.0, 1.0, 2.0], [0.0, 1.0]), ([0.0], [1.0])])
def test_crossings_rejects_bad_input(time, value):
    with pytest.raises(ValueError):
        pllmeas.crossings(time, value, 0.5)


def test_mean_frequency():
    assert pllmeas.mean_frequency([0.0, 2e-9, 4e-9, 6e-9]) == pytest.approx(0.5e9)
    with pytest.raises(ValueError):
        pllmeas.mean_frequency([1e-9])
    with pytest.raises(ValueError):
        pllmeas.mean_frequency([2e-9, 1e-9])


def test_vco_edges_between_half_open():
    vco = np.arange(12) * 1e-9
    counts = pllmeas.vco_edges_between([0.5e-9, 3.5e-9, 5e-9, 9e-9], vco)
    assert list(counts) == [3, 1, 4]


def test_sampled_errors_sign_and_scale():
    vco = np.arange(10) * 1e-9
    errors = pllmeas.sampled_errors([1.02e-9, 2.97e-9, 6.4e-9], vco, 1e-9)
    assert errors == pytest.approx([0.02, -0.03, 0.4])
    with pytest.raises(ValueError):
        pllmeas.sampled_errors([1e-9], [], 1e-9)


# LOCK

def synthetic_loop(edges=48, jitter=0.01, vco_scale=1.0):
    """Edges of a loop locked on channel 13.9375, DTC edges on the sampled VCO edges."""
    k = np.arange(edges + 1)
    sampled = 20 + (k * 223) // 16
    moduli = np.diff(sampled)
    vco = 3e-9 + np.arange(sampled[-1] + 30) * PERIOD * vco_scale
    offsets = np.random.default_rng(5).uniform(-jitter, jitter, edges)
    dtc = vco[sampled[:-1]] + offsets * PERIOD
    return dtc, vco, moduli[:-1].copy(), np.zeros(edges - 1, dtype=bool), sampled[:-1]


def test_synthetic_moduli_follow_the_channel():
    _, _, moduli, _, _ = synthetic_loop()
    assert set(moduli) == {13, 14}
    assert moduli[:16].sum() == 223


def test_lock_synthetic():
    dtc, vco, moduli, helper, _ = synthetic_loop()
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert result.locked
    assert result.reasons == []
    assert result.count_misses == 0
    assert result.helper_cycles == 0
    assert abs(result.frequency_ppm) < 0.01
    assert 0.005 < abs(result.worst_error) <= 0.01


def test_lock_count_one_off():
    dtc, vco, moduli, helper, _ = synthetic_loop()
    moduli[40] += 1
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert not result.locked
    assert result.count_misses == 1
    assert len(result.reasons) == 1


def test_lock_catches_edge_a_period_outside_window():
    dtc, vco, moduli, helper, _ = synthetic_loop(jitter=0.0)
    dtc[30] += PERIOD
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert not result.locked
    assert result.count_misses == 2
    assert abs(result.worst_error) < 1e-6


@pytest.mark.parametrize("error", [0.06, -0.06])
def test_lock_error_over_limit(error):
    dtc, vco, moduli, helper, sampled = synthetic_loop(jitter=0.0)
    dtc[44] = vco[sampled[44]] + error * PERIOD
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert not result.locked
    assert result.worst_error == pytest.approx(error, abs=1e-9)
    assert len(result.reasons) == 1


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.045, -0.045), (-0.03, 0.045, 0.045)])
def test_lock_worst_error_both_orders(first, second, worst):
    dtc, vco, moduli, helper, sampled = synthetic_loop(jitter=0.0)
    dtc[20] = vco[sampled[20]] + first * PERIOD
    dtc[36] = vco[sampled[36]] + second * PERIOD
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert result.locked
    assert result.worst_error == pytest.approx(worst, abs=1e-9)


def test_lock_helper_one_cycle():
    dtc, vco, moduli, helper, _ = synthetic_loop()
    helper[25] = True
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert not result.locked
    assert result.helper_cycles == 1
    assert len(result.reasons) == 1


@pytest.mark.parametrize("index, locked", [(14, True), (15, False), (46, False)])
def test_lock_span_is_last_32_cycles(index, locked):
    dtc, vco, moduli, helper, _ = synthetic_loop()
    moduli[index] -= 1
    helper[index] = True
    assert pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO).locked is locked


@pytest.mark.parametrize("ppm, locked", [(300.0, False), (-300.0, False), (150.0, True)])
def test_lock_frequency(ppm, locked):
    dtc, vco, moduli, helper, _ = synthetic_loop(jitter=0.0, vco_scale=1 / (1 + ppm * 1e-6))
    result = pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO)
    assert result.locked is locked
    assert result.frequency_ppm == pytest.approx(ppm, abs=0.1)
    assert result.count_misses == 0
    assert abs(result.worst_error) < 1e-6


@pytest.mark.parametrize("edges", [32, 20])
def test_lock_short_run_raises(edges):
    dtc, vco, moduli, helper, _ = synthetic_loop(edges=33)
    assert pllmeas.lock_check(dtc, vco, moduli, helper, F_VCO).locked
    with pytest.raises(ValueError, match="at least 33"):
        pllmeas.lock_check(dtc[:edges], vco, moduli[:edges - 1], helper[:edges - 1], F_VCO)


def test_lock_rejects_misaligned_moduli():
    dtc, vco, moduli, helper, _ = synthetic_loop()
    with pytest.raises(ValueError):
        pllmeas.lock_check(dtc, vco, moduli[:-3], helper, F_VCO)


# WINDOWS

def test_pair_windows_drops_partial_ends():
    windows = pllmeas.pair_windows([1.0, 3.0, 5.0], [0.5, 1.5, 3.5])
    assert windows.tolist() == [[1.0, 1.5], [3.0, 3.5]]


@pytest.mark.parametrize("opens, closes", [
    ([1.0, 2.0, 5.0], [2.5, 5.5]),
    ([1.0, 5.0], [1.5, 2.0, 5.5]),
    ([1.0, 3.0], [0.5]),
    ([1.0, float("nan")], [1.5]),
])
def test_pair_windows_rejects_garbled(opens, closes):
    with pytest.raises(ValueError):
        pllmeas.pair_windows(opens, closes)


def test_window_of():
    windows = [[1.0, 1.5], [3.0, 3.5], [5.0, 5.5]]
    assert pllmeas.window_of([0.9, 1.2, 3.5, 3.6, 5.1], windows).tolist() == [-1, 0, 1, -1, 2]


def test_drift_sign_and_span():
    errors = np.concatenate((np.zeros(4), np.full(16, 0.01), np.full(16, 0.004)))
    assert pllmeas.drift(errors) == pytest.approx(-0.006)
    assert pllmeas.drift(errors[::-1][:32][::-1]) == pytest.approx(-0.006)
    with pytest.raises(ValueError):
        pllmeas.drift(errors[:31])


# SETTLED LOCK

def windows_around(vco, sampled, delay=0.0):
    """A window a quarter period either side of each sampled edge, delayed by `delay`."""
    centres = vco[sampled] + delay
    return np.column_stack((centres - PERIOD / 4, centres + PERIOD / 4))


def settled_case(offset=0.01, jitter=0.005):
    dtc, vco, moduli, helper, sampled = synthetic_loop(jitter=jitter)
    dtc = dtc + offset * PERIOD
    errors = pllmeas.sampled_errors(dtc, vco, PERIOD)
    return dtc, vco, windows_around(vco, sampled), moduli, helper, errors


def test_settled_lock_known_answer():
    dtc, vco, windows, moduli, helper, errors = settled_case()
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert result.locked, result.reasons
    assert result.mean_error == pytest.approx(np.mean(errors[-17:-1]))
    assert 0.008 < result.mean_error < 0.012
    assert abs(result.drift) < 0.004
    assert 0.01 < result.worst_error <= 0.015
    assert result.window_misses == result.count_misses == result.helper_cycles == 0


@pytest.mark.parametrize("step, locked", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_settled_lock_drift_bound(step, locked):
    dtc, vco, windows, moduli, helper, errors = settled_case(jitter=0.0)
    errors = errors.copy()
    errors[-17:] += step
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert result.locked is locked
    assert result.drift == pytest.approx(step, abs=1e-9)


def test_settled_lock_window_missed_once():
    dtc, vco, windows, moduli, helper, errors = settled_case()
    windows[40] += PERIOD / 2
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert not result.locked
    assert result.window_misses == 1
    assert result.count_misses == 0


def test_settled_lock_count_one_off():
    dtc, vco, windows, moduli, helper, errors = settled_case()
    moduli[33] -= 1
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert not result.locked
    assert result.count_misses == 1
    assert result.window_misses == 0


def test_settled_lock_helper_once():
    dtc, vco, windows, moduli, helper, errors = settled_case()
    helper[45] = True
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert not result.locked
    assert result.helper_cycles == 1


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.055, -0.055), (-0.03, 0.055, 0.055)])
def test_settled_lock_worst_both_orders(first, second, worst):
    dtc, vco, windows, moduli, helper, errors = settled_case(offset=0.0, jitter=0.0)
    errors = errors.copy()
    errors[20], errors[36] = first, second
    result = pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors, F_VCO)
    assert not result.locked
    assert result.worst_error == pytest.approx(worst)


def test_settled_lock_rejects_garbled():
    dtc, vco, windows, moduli, helper, errors = settled_case()
    with pytest.raises(ValueError):
        pllmeas.settled_lock(dtc, vco, windows, moduli, helper, errors[:-2], F_VCO)
    with pytest.raises(ValueError):
        pllmeas.settled_lock(dtc, vco, windows[:, :1], moduli, helper, errors, F_VCO)
    bad = errors.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        pllmeas.settled_lock(dtc, vco, windows, moduli, helper, bad, F_VCO)


# SETTLING AND POWER

def test_settling_time():
    edges = 100e-9 + np.arange(10) * 20e-9
    errors = [0.5, -0.3, 0.01, 0.2, 0.02, -0.01, 0.0, 0.01, -0.02, 0.01]
    assert pllmeas.settling_time(edges, errors, 0.05) == pytest.approx(180e-9)
    errors[5] = -0.2
    assert pllmeas.settling_time(edges, errors, 0.05) == pytest.approx(220e-9)
    assert pllmeas.settling_time(edges, np.full(10, 0.01), 0.05) == pytest.approx(100e-9)
    errors[9] = 0.06
    with pytest.raises(ValueError):
        pllmeas.settling_time(edges, errors, 0.05)


def test_average_power_nonuniform_grid():
    time = np.concatenate(([0.0, 1e-9, 2e-9], np.linspace(3e-9, 4e-9, 50)))
    current = -(1e-3 + 1e-3 * time / 4e-9)
    assert pllmeas.average_power(time, current, 1.8, 0.0, 4e-9) == pytest.approx(2.7e-3)
    assert pllmeas.average_power(time, current, 1.8, 0.5e-9, 1.5e-9) == pytest.approx(2.25e-3)
    volts = np.full(time.size, 1.8)
    assert pllmeas.average_power(time, -current, volts, 0.0, 4e-9) == pytest.approx(-2.7e-3)


def test_average_power_on_ngspice_supply():
    data = pllmeas.read_wrdata(FIXTURE, ["i(vdd)"])
    power = pllmeas.average_power(data["time"], data["i(vdd)"], 1.8, 0.2e-9, 2e-9)
    assert power == pytest.approx(3.24e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(1e-9, 1e-9), (2e-9, 1e-9), (-1e-9, 1e-9), (1e-9, 5e-9)])
def test_average_power_rejects_empty_window(start, stop):
    time = np.linspace(0.0, 4e-9, 9)
    with pytest.raises(ValueError):
        pllmeas.average_power(time, np.full(9, -1e-3), 1.8, start, stop)


# SUPPLY RIPPLE

def test_time_interval_error_removes_the_mean_period():
    edges = 3e-9 + np.arange(20) * PERIOD * 1.01
    assert np.all(np.abs(pllmeas.time_interval_error(edges)) < 1e-20)


def test_time_interval_error_of_a_sinusoid():
    index = np.arange(70)
    wander = 5e-12 * np.cos(2 * np.pi * index / 70)
    tie = pllmeas.time_interval_error(index * PERIOD + wander)
    assert np.ptp(tie) == pytest.approx(10e-12, rel=1e-3)
    assert tie[0] - tie[35] == pytest.approx(10e-12, rel=1e-3)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, np.nan, 3e-9]])
def test_time_interval_error_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        pllmeas.time_interval_error(edges)


def test_tone_amplitude_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 300e-9], rng.uniform(0.0, 300e-9, 20000))))
    value = 1.8 + 0.01 * np.sin(2 * np.pi * 10e6 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 700e6 * time)
    amplitude = pllmeas.tone_amplitude(time, value, 10e6, 50e-9, 150e-9)
    assert amplitude == pytest.approx(0.01, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 0.0), (-1e-9, 100e-9), (0.0, 400e-9)])
def test_tone_amplitude_rejects_window_outside(start, stop):
    time = np.linspace(0.0, 300e-9, 301)
    with pytest.raises(ValueError):
        pllmeas.tone_amplitude(time, np.ones(301), 10e6, start, stop)
