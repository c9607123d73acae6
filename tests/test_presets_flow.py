import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import presets  # noqa: E402
import ringstart  # noqa: E402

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
        monkeypatch.setattr(presets, "regulator_state", self.regulator_state)
        monkeypatch.setattr(presets, "Core", lambda: Top([]))

    def regulator_state(self, currents):
        """The gate falls 20 mV and vreg 0.1 mV per mA of load."""
        assert currents == [1.618e-3, 1.6185e-3]
        return [{("ldo", "gate"): 0.8 - 20 * current, ("ldo", "xrz.x0.rb"): 0.67, ("net", "vreg"): 1.5 - 0.1 * current,
                 ("net", "vref"): 0.75} for current in currents]

    def find_oscillator(self, processes):
        assert processes == 2
        oscillator = presets.Oscillator(8, presets.VMID, TRUE_CURVE * (1 + CURVE_ERROR), current=1.618e-3)
        oscillator.vctrl = oscillator.solve()
        return oscillator

    def settled_run(self, oscillator, vctrl, name):
        self.settled.append(vctrl)
        oscillator.fit[0] += true_alone(vctrl) - oscillator.alone(vctrl)
        oscillator.snapshot = presets.Snapshot(150e-9, {("ring", "p0_1"): 0.1, ("ldo", "gate"): 0.78,
                                                        ("vreg", "vreg"): 1.4998}, vctrl)

    def fit_run(self, oscillator, vctrl, name):
        assert vctrl == oscillator.snapshot.vctrl
        self.fits.append(vctrl)
        empty = np.array([])
        return presets.FitRun(true_alone(vctrl) * (1 + self.shift), empty, empty, empty, 0, 0, 0, 1.5, 0, 0, 0,
                              {0: 1.4e-9, 127: 1.4e-9 + 127 * 28.7e-12, 64: 1.4e-9 + 64 * 28.7e-12}, vctrl, {},
                              1.6185e-3)


def test_guessed_shift_needs_one_fit_run(monkeypatch, tmp_path):
    bench = Bench(presets.LOAD_SHIFT_GUESS, monkeypatch, tmp_path)
    oscillator, fit, gain, lsb = presets.presets(processes=2)
    assert len(bench.fits) == 1 and len(bench.settled) == 2
    assert oscillator.vctrl == pytest.approx(channel_vctrl(presets.LOAD_SHIFT_GUESS), abs=1e-6)
    assert oscillator.load_shift == pytest.approx(presets.LOAD_SHIFT_GUESS, abs=1e-9)
    assert abs(oscillator.vctrl - fit.vctrl) <= presets.PRESET_TOLERANCE
    assert lsb == pytest.approx(28.7e-12)
    # half a microamp more in the top: the gate 10 uV lower, vreg 50 nV lower, the ring untouched
    values = oscillator.snapshot.values
    assert values[("ring", "p0_1")] == 0.1 and set(values) == {("ring", "p0_1"), ("ldo", "gate"), ("vreg", "vreg")}
    assert values[("ldo", "gate")] == pytest.approx(0.78 - 10e-6, abs=1e-12)
    assert values[("vreg", "vreg")] == pytest.approx(1.4998 - 50e-9, abs=1e-12)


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


class Top:
    """The parts of loopdeck.Core that a snapshot reads, with the output buffers on swapped nodes."""

    def __init__(self, buffered):
        ring_ports = ["vreg", "vss", "vctrl"] + presets.RING_NODES
        self.cell_ports = {"outbuf": ["vdd", "vreg", "vss", "in", "out"], "ring": ring_ports,
                           "ldo": ["vdd", "vss", "vref", "en", "ibias", "vreg"]}
        self.instances = {"xring": (["vreg", "vss", "vctrl"] + [f"r_{node}" for node in presets.RING_NODES], "ring"),
                          "xldo": (["vdd", "vss", "vref", "ldo_en", "ib_ldo", "vreg"], "ldo")}
        for index, node in enumerate(buffered):
            self.instances[f"xob{index}"] = (["vdd", "vreg", "vss", f"r_{node}", f"out{index}"], "outbuf")

    def find(self, cell):
        return next(name for name, (_, kind) in self.instances.items() if kind == cell)

    def nets(self, cell):
        nodes, _ = self.instances[self.find(cell)]
        return dict(zip(self.cell_ports[cell], nodes))


def test_snapshot_places_each_buffer_on_its_own_ring_node():
    values = {("ring_port", "p2"): 0.1, ("outbuf", "p2.mid"): 1.4, ("outbuf_out", "p2"): 0.02,
              ("outbuf", "n3.mid"): 0.05, ("outbuf_out", "n3"): 1.78, ("ldo", "gate"): 0.8, ("vreg", "vreg"): 1.5}
    lines = ringstart.Snapshot(150e-9, values, 0.9).ic(Top(["n3", "p2"]), "xcore.")
    terms = " ".join(line[4:] for line in lines).split()
    assert all(line.startswith(".ic ") for line in lines)
    assert terms == ["v(xcore.r_p2)=0.100000", "v(xcore.xob1.mid)=1.400000", "v(xcore.out1)=0.020000",
                     "v(xcore.xob0.mid)=0.050000", "v(xcore.out0)=1.780000", "v(xcore.xldo.gate)=0.800000",
                     "v(xcore.vreg)=1.500000"]


def test_snapshot_of_a_buffer_the_top_lacks_fails():
    values = {("outbuf", "p2.mid"): 1.4, ("outbuf", "n1.mid"): 0.05}
    with pytest.raises(ringstart.SimulationFailed):
        ringstart.Snapshot(150e-9, values, 0.9).ic(Top(["p2"]), "xcore.")


def test_buffer_off_the_ring_fails():
    top = Top(["p2"])
    top.instances["xob9"] = (["vdd", "vreg", "vss", "clk", "out9"], "outbuf")
    with pytest.raises(ringstart.SimulationFailed):
        ringstart.output_buffers(top)


@pytest.mark.parametrize("order", [(0.8, 1.0, 0.9), (1.0, 0.9, 0.8)])
def test_tuning_curve_through_its_points(order):
    oscillator = presets.Oscillator(8, presets.VMID)
    for vctrl in order[:2]:
        oscillator.add_point(vctrl, true_alone(vctrl))
    chord = TRUE_CURVE[1] + TRUE_CURVE[2] * (order[0] + order[1] - 2 * presets.VMID)
    assert oscillator.fit[2] == 0 and oscillator.fit[1] == pytest.approx(chord)
    oscillator.add_point(order[2], true_alone(order[2]))
    assert oscillator.fit == pytest.approx(TRUE_CURVE, rel=1e-9)


def test_newest_point_moves_the_curve_onto_itself():
    oscillator = presets.Oscillator(8, presets.VMID)
    for vctrl in (0.8, 0.9, 1.0):
        oscillator.add_point(vctrl, true_alone(vctrl))
    oscillator.add_point(0.889, true_alone(0.889) + 100e3)
    assert oscillator.alone(0.889) == pytest.approx(true_alone(0.889) + 100e3, abs=1.0)
    assert oscillator.slope(0.889) == pytest.approx(TRUE_CURVE[1] + 2 * TRUE_CURVE[2] * 0.089, rel=0.01)
