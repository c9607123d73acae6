import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import settlemeas  # noqa: E402
import loop as loop_model  # noqa: E402

F_VCO = 696.875e6
PERIOD = 1 / F_VCO
MODULUS = 14


def cycles(errors, helper=None):
    """DTC edges every 14 ring periods with the given sampled errors, ring edges on the period,
    windows around each DTC edge."""
    errors = np.asarray(errors, dtype=float)
    dtc = (np.arange(errors.size) * MODULUS + 5) * PERIOD + errors * PERIOD
    tap = np.arange(errors.size * MODULUS + 10) * PERIOD
    windows = np.column_stack((dtc - 0.3 * PERIOD, dtc + 0.3 * PERIOD))
    moduli = np.full(errors.size, MODULUS)
    helper = np.zeros(errors.size - 1, dtype=bool) if helper is None else np.asarray(helper)
    return dtc, tap, windows, moduli, helper, errors


# LOCK AS THE RUN GOES

def test_lock_end_after_large_errors():
    # the span of cycles 3 to 18 is the first whose 16 errors all lie within 5%
    errors = [0.08, 0.07, 0.06] + [0.01] * 30
    assert settlemeas.lock_end(*cycles(errors), F_VCO, 16) == 20


def test_lock_end_waits_for_the_drift():
    # the halves of a span differ by more than 0.5% while three or more of the first eight errors
    # are the step's 2.5%, so the first span that passes starts at cycle 8
    errors = [0.025] * 10 + [0.01] * 30
    assert settlemeas.lock_end(*cycles(errors), F_VCO, 16) == 25


def test_lock_end_negative_errors():
    errors = [-0.08, -0.07, -0.06] + [-0.01] * 30
    assert settlemeas.lock_end(*cycles(errors), F_VCO, 16) == 20


def test_lock_end_helper_pushes_it_back():
    errors = [0.01] * 30
    helper = np.zeros(29, dtype=bool)
    helper[4] = True
    assert settlemeas.lock_end(*cycles(errors), F_VCO, 16) == 17
    assert settlemeas.lock_end(*cycles(errors, helper), F_VCO, 16) == 22


def test_lock_end_none_while_out_of_bounds():
    errors = [0.06, 0.01] * 15
    assert settlemeas.lock_end(*cycles(errors), F_VCO, 16) is None
    assert settlemeas.lock_end(*cycles([0.01] * 10), F_VCO, 16) is None


def test_lock_end_rejects_garbled_input():
    dtc, tap, windows, moduli, helper, errors = cycles([0.01] * 20)
    with pytest.raises(ValueError):
        settlemeas.lock_end(dtc, tap, windows, moduli, helper, errors[:-1], F_VCO, 16)
    errors = errors.copy()
    errors[3] = np.nan
    with pytest.raises(ValueError):
        settlemeas.lock_end(dtc, tap, windows, moduli, helper, errors, F_VCO, 16)


# MODEL AGAINST THE RUN

def test_model_distance_known_answer():
    worst, rms = settlemeas.model_distance([0.0, 0.01, 0.02], [0.0, 0.03, 0.01])
    assert worst == pytest.approx(0.02)
    assert rms == pytest.approx(np.sqrt((0.02 ** 2 + 0.01 ** 2) / 3))


def test_model_distance_picks_the_larger_either_way():
    assert settlemeas.model_distance([0.0, 0.01, 0.02], [0.0, 0.03, -0.01])[0] == pytest.approx(-0.03)
    assert settlemeas.model_distance([0.0, 0.03, -0.01], [0.0, 0.01, 0.02])[0] == pytest.approx(0.03)
    assert settlemeas.model_distance([0.02, 0.0], [0.0, 0.03])[0] == pytest.approx(0.03)
    assert settlemeas.model_distance([0.0, 0.03], [0.02, 0.0])[0] == pytest.approx(-0.03)


def test_model_distance_rejects_garbled_input():
    with pytest.raises(ValueError):
        settlemeas.model_distance([0.0, 0.01], [0.0, 0.01, 0.02])
    with pytest.raises(ValueError):
        settlemeas.model_distance([0.0, np.nan], [0.0, 0.01])
    with pytest.raises(ValueError):
        settlemeas.model_distance([], [])


def test_model_errors_start_and_scale():
    still = loop_model.Loop(0.0, 160e6, F_VCO, 24e3, 40e-12, 1e-12, 20e-9)
    assert np.allclose(settlemeas.model_errors(loop_model, still, 0.05, 6), 0.05)
    moving = loop_model.Loop(2.3e-5, 160e6, F_VCO, 24e3, 40e-12, 1e-12, 20e-9)
    errors = settlemeas.model_errors(loop_model, moving, 0.05, 6)
    assert errors[0] == pytest.approx(0.05)
    assert 0 < errors[1] < 0.05
    assert settlemeas.model_errors(loop_model, moving, -0.05, 6) == pytest.approx(-errors)
    with pytest.raises(ValueError):
        settlemeas.model_errors(loop_model, moving, np.nan, 6)


def test_dtc_quantization_known_answer():
    lsb = 28.7e-12
    codes = np.array([50, 3, 6])
    residues = np.array([0.0, 0.9375, 0.875])
    delays = 1.44e-9 + lsb * codes
    q = settlemeas.dtc_quantization(codes, residues, delays, 1.44e-9, PERIOD)
    assert q == pytest.approx((lsb * codes - (1 - residues) * PERIOD) / PERIOD)
    assert q[0] == pytest.approx((50 * lsb - PERIOD) / PERIOD)
    assert -0.02 < q[1] < 0


def test_dtc_quantization_late_code_reads_positive():
    exact = settlemeas.dtc_quantization([10], [0.5], [1e-9 + 0.5 * PERIOD], 1e-9, PERIOD)
    late = settlemeas.dtc_quantization([11], [0.5], [1e-9 + 0.5 * PERIOD + 20e-12], 1e-9, PERIOD)
    assert exact[0] == pytest.approx(0.0, abs=1e-12)
    assert late[0] == pytest.approx(20e-12 / PERIOD)


def test_dtc_quantization_rejects_garbled_input():
    with pytest.raises(ValueError):
        settlemeas.dtc_quantization([1, 2], [0.1], [1e-9, 1.1e-9], 1e-9, PERIOD)
    with pytest.raises(ValueError):
        settlemeas.dtc_quantization([1], [1.2], [1e-9], 1e-9, PERIOD)
    with pytest.raises(ValueError):
        settlemeas.dtc_quantization([1], [0.2], [np.nan], 1e-9, PERIOD)


# WINDOW CHECK

def test_window_delays_known_answer():
    rise = np.arange(5) * 1e-9
    fall = rise + 0.5e-9
    opened, closed = settlemeas.window_delays(rise, fall, rise[1:4] + 130e-12, fall[1:4] + 180e-12)
    assert opened == pytest.approx(130e-12)
    assert closed == pytest.approx(180e-12)


def test_window_delays_not_swapped():
    rise = np.arange(5) * 1e-9
    fall = rise + 0.5e-9
    opened, closed = settlemeas.window_delays(rise, fall, fall[1:4] + 180e-12, rise[2:4] + 130e-12)
    assert opened == pytest.approx(680e-12)
    assert closed == pytest.approx(630e-12)


def test_window_delays_fail_without_edges():
    with pytest.raises(ValueError):
        settlemeas.window_delays([1e-9], [1.5e-9], [0.5e-9], [0.9e-9])
    with pytest.raises(ValueError):
        settlemeas.window_delays([], [1.5e-9], [2e-9], [2.5e-9])
