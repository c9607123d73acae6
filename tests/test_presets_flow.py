import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import presets  # noqa: E402

# A ring alone that runs 0.1% slower than its tuning curve says, and a top with every load.
TRUE_CURVE = np.array([677.9e6, 211.7e6, -20e6])
CURVE_ERROR = -0.001


def true_alone(vctrl):
    x = vctrl - presets.VMID
    return TRUE_CURVE[0] + TRUE_CURVE[1] * x + TRUE_CURVE[2] * x * x


def channel_vctrl(shift):
    """vctrl at which the true top runs on the channel, by bisection."""
    low, high = 0.5, 1.1
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if true_alone(middle) * (1 + shift) < presets.F_VCO else (low, middle)
    return (low + high) / 2


class Bench:
    def __init__(self, shift, monkeypatch, tmp_path):
        self.shift = shift
        self.settled = []
        self.fits = []
        monkeypatch.setattr(loopdeck, "WORK", tmp_path)
        monkeypatch.setattr(presets, "kit_extra", lambda: None)
        monkeypatch.setattr(presets, "find_oscillator", self.find_oscillator)
        monkeypatch.setattr(presets, "settled_run", self.settled_run)
        monkeypatch.setattr(presets, "fit_run", self.fit_run)

    def find_oscillator(self, processes):
        assert processes == 2
        oscillator = presets.Oscillator(8, presets.VMID, TRUE_CURVE * (1 + CURVE_ERROR))
        oscillator.vctrl = oscillator.solve()
        return oscillator

    def settled_run(self, oscillator, vctrl, name):
        self.settled.append(vctrl)
        oscillator.fit[0] += true_alone(vctrl) - oscillator.alone(vctrl)
        oscillator.snapshot = presets.Snapshot(150e-9, {}, vctrl)

    def fit_run(self, oscillator, vctrl, name):
        assert vctrl == oscillator.snapshot.vctrl
        self.fits.append(vctrl)
        empty = np.array([])
        return presets.FitRun(true_alone(vctrl) * (1 + self.shift), empty, empty, empty, 0, 0, 0, 1.5, 0, 0, 0,
                              {0: 1.4e-9, 127: 1.4e-9 + 127 * 28.7e-12, 64: 1.4e-9 + 64 * 28.7e-12}, vctrl, {})


def test_guessed_shift_needs_one_fit_run(monkeypatch, tmp_path):
    bench = Bench(presets.LOAD_SHIFT_GUESS, monkeypatch, tmp_path)
    oscillator, fit, gain, lsb = presets.presets(processes=2)
    assert len(bench.fits) == 1 and len(bench.settled) == 2
    assert oscillator.vctrl == pytest.approx(channel_vctrl(presets.LOAD_SHIFT_GUESS), abs=1e-6)
    assert oscillator.load_shift == pytest.approx(presets.LOAD_SHIFT_GUESS, abs=1e-9)
    assert abs(oscillator.vctrl - fit.vctrl) <= presets.PRESET_TOLERANCE
    assert lsb == pytest.approx(28.7e-12)


@pytest.mark.parametrize("shift", [presets.LOAD_SHIFT_GUESS + 600e-6, presets.LOAD_SHIFT_GUESS - 600e-6])
def test_far_shift_takes_snapshot_and_fit_run_again(monkeypatch, tmp_path, shift):
    bench = Bench(shift, monkeypatch, tmp_path)
    oscillator, fit, _, _ = presets.presets(processes=2)
    assert len(bench.fits) == 2
    assert fit.vctrl == bench.settled[-1] == bench.fits[-1]
    assert oscillator.vctrl == pytest.approx(channel_vctrl(shift), abs=1e-6)
    assert abs(oscillator.vctrl - fit.vctrl) <= presets.PRESET_TOLERANCE
    # a larger shift needs a lower vctrl
    moved = bench.fits[1] - bench.fits[0]
    assert np.sign(moved) == -np.sign(shift - presets.LOAD_SHIFT_GUESS) and abs(moved) > 2e-3


def test_channel_out_of_reach_fails(monkeypatch, tmp_path):
    Bench(0.3, monkeypatch, tmp_path)
    with pytest.raises(presets.SimulationFailed):
        presets.presets(processes=2)


def test_solve_with_a_given_shift():
    oscillator = presets.Oscillator(8, presets.VMID, TRUE_CURVE.copy(), load_shift=0.002)
    assert oscillator.solve(0.0) == pytest.approx(channel_vctrl(0.0), abs=1e-9)
    assert oscillator.solve() == pytest.approx(channel_vctrl(0.002), abs=1e-9)
    assert oscillator.frequency(oscillator.solve()) == pytest.approx(presets.F_VCO, rel=1e-12)
