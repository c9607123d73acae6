import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agreement  # noqa: E402
import loop  # noqa: E402
from test_loop_model import parameters  # noqa: E402

PERIOD = 1 / 696.875e6
STEP_AT = 10


def run(gain_factor=1.0, sign=1.0, cycles=36):
    """Ten cycles in lock, then the reference 0.03 of a period late, on the plan's linear loop."""
    p = parameters()
    model = loop.Loop.at(p, 696.875e6)
    model.gain *= gain_factor
    return loop.simulate(model, cycles, charge=lambda error: -sign * model.gain * error,
                         step_at=STEP_AT, step=0.03 * PERIOD)


def test_identical_sequences_give_zero():
    transistor = run()
    assert agreement.step_error_pct(transistor, transistor.copy(), STEP_AT) == 0.0


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_gain_error_fails_the_row(factor):
    figure = agreement.step_error_pct(run(), run(factor), STEP_AT)
    assert 20 < figure < 40


def test_order_of_arguments_keeps_the_transistor_reference():
    # the share is taken of the transistors' first correction, so swapping the runs changes it
    forward = agreement.step_error_pct(run(), run(1.25), STEP_AT)
    backward = agreement.step_error_pct(run(1.25), run(), STEP_AT)
    assert forward == pytest.approx(backward * 1.25, rel=0.02)


def test_small_gain_error_passes():
    assert agreement.step_error_pct(run(), run(1.05), STEP_AT) < 10


def test_sign_error_fails():
    assert agreement.step_error_pct(run(), run(sign=-1.0), STEP_AT) > 150


def test_step_index_matters():
    # the jump of the step is no correction, and taken as the first one it would hide a gain error
    assert agreement.step_error_pct(run(), run(1.25), STEP_AT - 1) < 20 < agreement.step_error_pct(
        run(), run(1.25), STEP_AT)


@pytest.mark.parametrize("transistor, model", [
    (np.zeros(20), np.zeros(40)),
    (np.ones((36, 2)), np.ones((36, 2))),
    (np.full(36, np.nan), np.zeros(36)),
    (["a"] * 36, np.zeros(36)),
])
def test_garbled_or_short_input_fails(transistor, model):
    with pytest.raises(ValueError):
        agreement.step_error_pct(transistor, model, STEP_AT)


def test_flat_transistor_run_fails():
    with pytest.raises(ValueError):
        agreement.step_error_pct(np.zeros(36), run(), STEP_AT)
