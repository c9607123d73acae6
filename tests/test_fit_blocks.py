import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit_blocks  # noqa: E402

# FILTER AND START

def test_filter_fit():
    frequency = np.logspace(3, 8, 51)
    r, c1, c2, worst = fit_blocks.fit_filter(frequency, fit_blocks.filter_admittance(frequency, 20e3, 40e-12, 1e-12))
    assert (r, c1, c2) == pytest.approx((20e3, 40e-12, 1e-12), rel=1e-6)
    assert worst < 1e-6
    _, fault, _, _ = fit_blocks.fit_filter(frequency, fit_blocks.filter_admittance(frequency, 20e3, 4e-12, 1e-12))
    assert fault == pytest.approx(4e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit_blocks.fit_filter(frequency[:5], fit_blocks.filter_admittance(frequency[:5], 20e3, 40e-12, 1e-12))
    with pytest.raises(ValueError):
        fit_blocks.fit_filter(frequency, -fit_blocks.filter_admittance(frequency, 20e3, 40e-12, 1e-12))


def test_settle_time():
    time_axis = np.linspace(0, 40e-6, 4001)
    values = 1.5 - 0.1 * np.exp(-time_axis / 2e-6)
    expected = 2e-6 * np.log(0.1 / 1e-3)
    assert fit_blocks.settle_time(time_axis, values, 1e-3) == pytest.approx(expected, abs=2e-8)
    with pytest.raises(fit_blocks.SimulationFailed):
        fit_blocks.settle_time(time_axis, 1.5 - 0.1 * np.exp(-time_axis / 20e-6), 1e-3)


# EDGE FLAGS

FLAGS = """
.subckt vflags vdd vss clk vctrl vreg edge_lo edge_hi
xclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
xflag_lo clk_b ls vss vss vdd vdd edge_lo sky130_fd_sc_hd__dfxtp_1
xflag_hi clk_b hs vss vss vdd vdd edge_hi sky130_fd_sc_hd__dfxtp_1
.ends vflags
"""


def test_flag_inputs():
    assert fit_blocks.flag_inputs(FLAGS) == {"edge_lo": "ls", "edge_hi": "hs"}
    with pytest.raises(fit_blocks.SimulationFailed):
        fit_blocks.flag_inputs(FLAGS.replace(" edge_hi sky130", " flag_hi sky130"))


def test_trip_point():
    volts = np.linspace(0.2, 1.4, 241)
    low = 1.8 / (1 + np.exp((volts - 0.45) / 0.005))
    assert fit_blocks.trip_point(volts, low, 0.9, rising=False) == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(fit_blocks.SimulationFailed):
        fit_blocks.trip_point(volts, low, 0.9, rising=True)
    with pytest.raises(fit_blocks.SimulationFailed):
        fit_blocks.trip_point(volts, np.cos(20 * volts), 0.0, rising=True)




# LOAD ON VCTRL

CELLS = """.subckt filter vdd vss vctrl preset vmid
.ends filter
.subckt helper vdd vss refd win en ibias icp
.ends helper
"""
TOP = """.subckt pll_core vdd vss vctrl
xring vreg vss vctrl b0 p0 ring
xhelp vdd vss refd win help_en ib_cp vctrl helper
xfilt vdd vss vctrl preset vmid filter
cwvctrl vctrl vss 10f
cwwin win vss 10f
.ends pll_core
"""


def test_vctrl_neighbours_of_a_top():
    net, blocks, capacitors = fit_blocks.vctrl_neighbours(TOP, CELLS)
    assert net == "vctrl" and blocks == ["ring", "helper"] and capacitors == ["10f"]
    with pytest.raises(fit_blocks.SimulationFailed, match="mystery"):
        fit_blocks.vctrl_neighbours(TOP.replace(".ends pll_core", "xm vctrl m mystery\n.ends pll_core"), CELLS)
    with pytest.raises(fit_blocks.SimulationFailed, match="rleak"):
        fit_blocks.vctrl_neighbours(TOP.replace(".ends pll_core", "rleak vctrl vss 1g\n.ends pll_core"), CELLS)
    with pytest.raises(fit_blocks.SimulationFailed, match="filter"):
        fit_blocks.vctrl_neighbours(TOP.replace("xfilt", "* xfilt"), CELLS)


def test_vctrl_neighbours_of_the_design():
    cells = "\n".join(path.read_text() for path in sorted((pathlib.Path(__file__).resolve().parent.parent
                                                           / "spice").glob("*.sp")))
    net, blocks, capacitors = fit_blocks.vctrl_neighbours(fit_blocks.top_text(), cells)
    assert sorted(blocks) == ["helper", "ring", "sampler", "vflags"] and len(capacitors) == 1
