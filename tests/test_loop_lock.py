import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loop_runs  # noqa: E402
import pllmeas  # noqa: E402
from loop_runs import T_VCO  # noqa: E402


@pytest.fixture(scope="module")
def nominal():
    return loop_runs.nominal()


def model_case(nominal, **changes):
    """Inputs of the lock rule from a run that the model made, as fresh arrays."""
    _, case = loop_runs.loop_run(nominal, **changes)
    return {name: value.copy() if isinstance(value, np.ndarray) else value for name, value in case.items()}


def other_modulus(case):
    cycles = np.flatnonzero(case["moduli"] == 13)
    assert cycles.size == 1 and 0 < cycles[0] < case["dtc_edges"].size - 2
    return int(cycles[0])


@pytest.mark.parametrize("start", [0.05, -0.05])
@pytest.mark.parametrize("ppm", [0.0, 400.0, -400.0])
def test_loop_lock_model_runs_pass(nominal, start, ppm):
    case = model_case(nominal, start=start, ppm=ppm)
    result = pllmeas.loop_lock(**case)
    assert result.locked, result.reasons
    assert result.reasons == []
    assert result.window_misses == result.count_misses == result.helper_cycles == result.wrong_sign == 0
    assert result.detector_zero == pytest.approx(loop_runs.loop.detector_zero(nominal) / T_VCO, abs=0.003)
    assert result.charge_slope < 0
    assert result.first_error == pytest.approx(start - result.detector_zero)
    assert result.first_response_ppm == pytest.approx((case["frequency_after"] / case["frequency_before"] - 1) * 1e6)
    assert 300 < -np.sign(start) * result.first_response_ppm < 500
    assert abs(result.last_three) < abs(result.first_error)


def test_loop_lock_known_zero_and_slope(nominal):
    case = model_case(nominal)
    case["charges"] = -0.05 * (case["errors"] - 0.004)
    result = pllmeas.loop_lock(**case)
    assert result.locked, result.reasons
    assert result.detector_zero == pytest.approx(0.004)
    assert result.charge_slope == pytest.approx(-0.05)
    assert result.first_error == pytest.approx(case["errors"][0] - 0.004)
    assert result.last_three == pytest.approx(np.mean(case["errors"][-3:]) - 0.004)


def test_loop_lock_inverted_detector_fails(nominal):
    result = pllmeas.loop_lock(**model_case(nominal, detector=-1.0))
    assert not result.locked
    assert result.charge_slope > 0
    assert result.wrong_sign >= 8
    assert result.first_response_ppm > 0
    assert any("does not fall" in reason for reason in result.reasons)


def test_loop_lock_charges_of_the_wrong_sign_fail(nominal):
    case = model_case(nominal)
    case["charges"] = -case["charges"]
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.charge_slope > 0
    assert result.wrong_sign > 0


def test_loop_lock_dead_detector_fails(nominal):
    case = model_case(nominal)
    case["charges"] = np.zeros(case["errors"].size)
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert np.isnan(result.detector_zero)
    assert result.first_error == pytest.approx(case["errors"][0])
    assert result.wrong_sign == np.count_nonzero(np.abs(case["errors"]) > 0.01)


@pytest.mark.parametrize("shift", [T_VCO, -T_VCO])
def test_loop_lock_window_displaced_on_the_other_modulus(nominal, shift):
    case = model_case(nominal)
    cycle = other_modulus(case) + 1
    case["windows"][cycle] += shift
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.window_misses == 1
    assert result.count_misses == 2


@pytest.mark.parametrize("cycle", [0, 5, 9])
@pytest.mark.parametrize("margin, locked", [(-1e-12, False), (1e-12, True)])
def test_loop_lock_window_closes_at_the_dtc_edge(nominal, cycle, margin, locked):
    # The window is moved early until it closes just before or just after its DTC edge.
    case = model_case(nominal)
    case["windows"][cycle] += case["dtc_edges"][cycle] + margin - case["windows"][cycle, 1]
    result = pllmeas.loop_lock(**case)
    assert result.locked is locked
    assert result.window_misses == (0 if locked else 1)


def test_loop_lock_modulus_applied_a_division_late(nominal):
    # Every window after the cycle with the other modulus opens a period late.
    case = model_case(nominal)
    cycle = other_modulus(case)
    case["windows"][cycle + 1:] += T_VCO
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.window_misses == case["dtc_edges"].size - cycle - 1
    assert result.count_misses == 1


def test_loop_lock_count_one_off(nominal):
    case = model_case(nominal)
    case["moduli"][2] += 1
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert (result.window_misses, result.count_misses) == (0, 1)


def test_loop_lock_two_edges_in_one_window(nominal):
    case = model_case(nominal)
    case["windows"][3, 1] = case["dtc_edges"][4] + 1e-12
    case["windows"] = np.delete(case["windows"], 4, axis=0)
    case["moduli"] = np.delete(case["moduli"], 4)
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.window_misses == 1


def test_loop_lock_extra_window_between_edges(nominal):
    case = model_case(nominal)
    middle = case["windows"][5:7].mean(axis=0)
    case["windows"] = np.insert(case["windows"], 6, middle, axis=0)
    case["moduli"] = np.insert(case["moduli"], 6, 7)
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.window_misses == 1


@pytest.mark.parametrize("cycle", [0, 9])
def test_loop_lock_helper_once(nominal, cycle):
    case = model_case(nominal)
    case["helper_on"][cycle] = True
    result = pllmeas.loop_lock(**case)
    assert not result.locked
    assert result.helper_cycles == 1


def shaped_case(nominal, errors):
    """The model run's edges with ERRORS put in, each charged the right way with the zero at 0."""
    case = model_case(nominal)
    case["errors"] = np.array(errors, dtype=float)
    case["charges"] = -0.05 * case["errors"]
    case["frequency_after"] = case["frequency_before"] * (1 - 300e-6 * np.sign(errors[0]))
    return case


END_CASES = [(0.03, 0.02, True), (0.02, 0.03, False), (-0.03, -0.02, True), (-0.02, -0.03, False),
             (0.03, -0.02, True), (0.02, -0.03, False)]


@pytest.mark.parametrize("first, last, locked", END_CASES)
def test_loop_lock_last_three_against_the_first(nominal, first, last, locked):
    errors = [first, 0.01, -0.01, 0.015, 0.0, -0.005, 0.005, last, last, last]
    result = pllmeas.loop_lock(**shaped_case(nominal, errors))
    assert result.locked is locked
    assert result.first_error == pytest.approx(first - result.detector_zero)
    assert result.last_three == pytest.approx(last - result.detector_zero)
    assert len(result.reasons) == (0 if locked else 1)


@pytest.mark.parametrize("first", [0.03, -0.03])
@pytest.mark.parametrize("direction, locked", [(-1, True), (0, False), (1, False)])
def test_loop_lock_first_response(nominal, first, direction, locked):
    case = shaped_case(nominal, [first, 0.02, 0.01, 0.0, -0.01, 0.005, 0.0, 0.002, 0.001, 0.0])
    case["frequency_after"] = case["frequency_before"] * (1 + direction * np.sign(first) * 100e-6)
    result = pllmeas.loop_lock(**case)
    assert result.locked is locked
    assert result.first_response_ppm == pytest.approx(direction * np.sign(first) * 100, abs=1e-6)


@pytest.mark.parametrize("charge", [1e-9, 0.0])
@pytest.mark.parametrize("distance, wrong", [(0.0095, 0), (0.0105, 2)])
def test_loop_lock_floor(nominal, distance, wrong, charge):
    # Two pulses at +-distance charge the wrong way by a hair, or not at all, which leaves the
    # line's zero at 0.
    errors = [0.04, -0.04, 0.03, -0.03, distance, -distance, 0.005, -0.005, 0.002, -0.002]
    case = shaped_case(nominal, errors)
    case["charges"][4:6] = [charge, -charge]
    result = pllmeas.loop_lock(**case)
    assert result.detector_zero == pytest.approx(0.0, abs=1e-12)
    assert result.wrong_sign == wrong
    assert result.locked is (wrong == 0)


def garbled_cases(case):
    def changed(**changes):
        return {**case, **changes}
    bad = case["errors"].copy()
    bad[3] = np.nan
    overlapping = case["windows"].copy()
    overlapping[3, 1] = overlapping[4, 0] + 1e-12
    return [
        changed(dtc_edges=case["dtc_edges"][:4], errors=case["errors"][:4], charges=case["charges"][:4],
                helper_on=case["helper_on"][:4]),
        changed(errors=case["errors"][:-1]),
        changed(charges=case["charges"][1:]),
        changed(helper_on=case["helper_on"][:-1]),
        changed(helper_on=np.full(10, 2)),
        changed(moduli=case["moduli"][:-1]),
        changed(moduli=case["moduli"] + 0.5),
        changed(errors=bad),
        changed(charges=np.where(np.arange(10) == 2, np.inf, case["charges"])),
        changed(dtc_edges=case["dtc_edges"][::-1].copy()),
        changed(windows=case["windows"][:, ::-1].copy()),
        changed(windows=case["windows"][:, :1].copy()),
        changed(windows=overlapping),
        changed(frequency_before=0.0),
        changed(frequency_after=np.nan),
        changed(floor=-0.01),
        changed(errors=np.full(10, 0.02)),
        changed(ring_edges=case["ring_edges"][:1]),
    ]


@pytest.mark.parametrize("index", range(18))
def test_loop_lock_rejects_garbled(nominal, index):
    case = garbled_cases(model_case(nominal))[index]
    with pytest.raises(ValueError):
        pllmeas.loop_lock(**case)
