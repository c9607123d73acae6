import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

GAIN_TT = round(695.8 * 65536)          # the tt gain word of the run that showed the start step


@pytest.fixture(autouse=True)
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)


def parameters(gain=GAIN_TT, frac=loopdeck.FRAC):
    return {**loopdeck.logic_parameters(33, gain), "FRAC": frac}


# QUANTIZATION STEPS

def test_quantization_steps_known_answer():
    # errors d[k-1] - d[k]: 0 - 0.5, 0.5 - 0.25, 0.25 - 0.875
    steps = loopdeck.quantization_steps([0, 2048, 1024, 3584])
    assert steps == pytest.approx([0.75, -0.875])


# START STATE

def test_reset_start_steps_by_nearly_two_codes():
    history = loopdeck.modulator_history(parameters(), 12)
    dropped = [0, 0] + [step[3] for step in history]
    assert np.max(np.abs(loopdeck.quantization_steps(dropped))) > 1.7


def test_start_places_the_other_modulus_and_continues_the_sequence():
    start, expected, errors = loopdeck.modulator_start(parameters(), 4, 11)
    assert [modulus for modulus, _ in expected] == [14] * 4 + [13] + [14] * 6
    assert start["REMAINDER"] == 49152                       # 1 - r with r = 4/16
    assert np.max(np.abs(errors)) < 1 and np.max(np.abs(np.diff(errors))) < 1.2
    assert loopdeck.launched_codes({**parameters(), **start}, 11) == expected
    codes = [code for _, code in expected]
    assert codes[4] > 45 and codes[5] < 6                     # the code wraps after the sample of r = 0


@pytest.mark.parametrize("wrap", [1, 8])
def test_start_follows_the_wrap_asked_for(wrap):
    _, expected, _ = loopdeck.modulator_start(parameters(gain=round(560.3 * 65536)), wrap, 11)
    assert [k for k, (modulus, _) in enumerate(expected) if modulus == 13] == [wrap]


def test_default_reset_is_unchanged():
    history = loopdeck.modulator_history(parameters(), 2)
    assert history[0][:2] == (13, 49)
    assert history[0][2] == 4096 and history[1][:2] == (14, 4)


def test_integer_channel_has_no_second_modulus():
    with pytest.raises(loopdeck.SimulationFailed):
        loopdeck.modulator_start(parameters(frac=0), 4, 11)
