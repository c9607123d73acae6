import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CELLS = """
.subckt divider vdd vss ckp ckn m0 m1 m2 out win
.ends divider
.subckt sampler vdd vss tap_p tap_n smp win en ibias iout held_p held_n hit wramp=5.2
xs1 smp vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2
xwin smp win vss vss vdd vdd wq sky130_fd_sc_hd__dfxtp_1
xother s1 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt helper vdd vss refd win en ibias icp
xff refd vdd rb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
.ends
"""
TOP = """xdiv vdd vss p0 n0 m0 m1 m2 divout win divider
xsmp vdd vss p2 n2 refd win smp_en ib_smp vctrl held_p held_n hit_logic sampler
"""


# TOP WIRING

def test_ring_taps_follow_the_top():
    assert fit.ring_taps(TOP, CELLS) == {"ckp": "p0", "ckn": "n0", "tap_p": "p2", "tap_n": "n2"}
    moved = TOP.replace("p2 n2 refd", "p3 n3 refd")
    assert fit.ring_taps(moved, CELLS)["tap_p"] == "p3"


@pytest.mark.parametrize("top", [TOP.replace("p2 n2", "q2 n2"), TOP + TOP.splitlines()[0] + "\n",
                                 TOP.replace(" hit_logic", "")])
def test_garbled_top_fails(top):
    with pytest.raises(fit.SimulationFailed):
        fit.ring_taps(top, CELLS)


def test_eighths():
    assert fit.eighths("p2", "p0") == 2
    assert fit.eighths("p0", "p2") == 6
    assert fit.eighths("n0", "p0") == 4


def test_input_gates_copy_only_gates_on_the_pins():
    lines = fit.input_gates(CELLS, "sampler", {"smp": "refd", "win": "win"}, "ls")
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 2
    assert instances[0].split()[1] == "refd" and instances[0].split()[-1] == "sky130_fd_sc_hd__inv_2"
    assert instances[1].split()[1:3] == ["refd", "win"]
    helper = [line for line in fit.input_gates(CELLS, "helper", {"refd": "refd"}, "lh") if line.startswith("x")][0]
    assert helper.split()[1:4] == ["refd", "0", "vdd"]          # D tied low, RESET_B held high
    with pytest.raises(fit.SimulationFailed):
        fit.input_gates(CELLS, "sampler", {"tap_p": "p2"}, "ls")


# RING

def cycles(frequencies, vregs, segment=0, volts=0.8):
    return np.array([(segment, 7, f, v, volts, 1.4e-3) for f, v in zip(frequencies, vregs)])


def test_supply_gain_and_reference():
    gain = 1.5
    vreg = np.linspace(1.51, 1.50, 12)
    rows = np.vstack([cycles(600e6 * np.exp(gain * (vreg - 1.5)), vreg, 0),
                      cycles(800e6 * np.exp(gain * (vreg[::-1] - 1.5)), vreg[::-1], 1)])
    assert fit.supply_gain(rows) == pytest.approx(gain, rel=1e-6)
    assert fit.refer_to_supply(rows, 1.5, gain)[:12] == pytest.approx(600e6, rel=1e-9)
    assert fit.refer_to_supply(rows, 1.5, gain)[12:] == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(fit.SimulationFailed):
        fit.supply_gain(cycles([600e6] * 5, [1.5] * 5))


def test_ring_cycles_from_a_waveform():
    period, step = 1 / 700e6, 25e-12
    time_axis = np.arange(0, 40e-9, 5e-12)
    data = {"time": time_axis, "tap": np.sin(2 * np.pi * time_axis / period),
            "v(vreg)": np.full(time_axis.size, 1.5), "i(vldo)": np.full(time_axis.size, 1.4e-3)}
    segments = [fit.Segment(7, 0.6, 2e-9, 18e-9, 1.0), fit.Segment(9, 0.8, 2e-9, 18e-9)]
    starts = np.array([0.0, 20e-9, 40e-9])
    rows = fit.ring_cycles(data, segments, starts, step)
    assert set(rows[:, 1]) == {7, 9}
    assert rows[:, 2] == pytest.approx(700e6 * (1 + fit.STEP_ERROR * (step * 700e6) ** 2), rel=1e-4)
    ramp = rows[rows[:, 0] == 0, 4]
    assert ramp[0] < 0.65 and ramp[-1] > 0.95 and np.all(np.diff(ramp) > 0)
    assert np.all(rows[rows[:, 0] == 1, 4] == 0.8)
    data["i(vldo)"] = -data["i(vldo)"]
    with pytest.raises(fit.SimulationFailed):
        fit.ring_cycles(data, segments, starts, step)


def test_band_fit_reads_binary_weights():
    truth = np.array([0.9e-9, 12e-12, 24e-12, 49e-12, 97e-12, 195e-12, 390e-12, 2e7])
    measured = {band: 1 / fit.band_periods(truth, [band])[0] for band in fit.BAND_FIT + fit.BAND_CHECK}
    table, fit_error, check_error = fit.band_table(measured)
    assert table == pytest.approx(1 / fit.band_periods(truth, np.arange(64)), rel=1e-6)
    assert fit_error < 1e-6 and check_error < 1e-6


def test_band_fit_reports_held_out_error():
    truth = np.array([0.9e-9, 12e-12, 24e-12, 49e-12, 97e-12, 195e-12, 390e-12, 0.0])
    measured = {band: 1 / fit.band_periods(truth, [band])[0] for band in fit.BAND_FIT + fit.BAND_CHECK}
    measured[21] *= 1.003
    _, _, check_error = fit.band_table(measured)
    assert check_error == pytest.approx(0.003, rel=0.01)


def test_band_fit_needs_every_bit():
    with pytest.raises(ValueError):
        fit.fit_bands([0, 1, 3, 5, 7, 9, 11, 13], np.linspace(1e9, 5e8, 8))


def test_tuning_curve():
    volts = np.linspace(0.42, 1.18, 25)
    frequency = 600e6 * (1 + 0.2 * (volts - 0.8) - 0.05 * (volts - 0.8) ** 2)
    ratios, scatter = fit.tuning_curve(volts, frequency)
    expected = [1 + 0.2 * (v - 0.8) - 0.05 * (v - 0.8) ** 2 for v in fit.TUNE_VOLTAGES]
    assert ratios == pytest.approx(expected, abs=1e-9)
    assert scatter < 1e-9
    with pytest.raises(fit.SimulationFailed):
        fit.tuning_curve(volts, frequency[::-1])
    with pytest.raises(fit.SimulationFailed):
        fit.tuning_curve(volts[5:], frequency[5:])


def window_data(delay_open=0.31e-9, delay_close=0.30e-9, period=1 / 700e6):
    time_axis = np.arange(0, 30e-9, 2e-12)
    phase = lambda eighth: np.sin(2 * np.pi * (time_axis / period - eighth / 8))
    data = {"time": time_axis}
    for eighth, name in enumerate(fit.PHASES):
        data[f"v({name})"] = 0.75 + 0.75 * phase(eighth)
    open_at = 10 * period + delay_open
    close_at = 10 * period + 4 * period / 8 + delay_close
    data["v(win)"] = 1.8 * np.clip((time_axis - open_at) / 50e-12 + 0.5, 0, 1) * \
        np.clip((close_at - time_axis) / 50e-12 + 0.5, 0, 1)
    return data


def test_window_timing():
    taps = {"ckp": "p0", "ckn": "n0", "tap_p": "p2", "tap_n": "n2"}
    result = fit.window_timing(window_data(), taps, 0, 30e-9, 1.8)
    period = 1 / 700e6
    assert result["win_open_eighths"] == -2 and result["win_close_eighths"] == 2
    assert result["win_open_delay"] == pytest.approx(0.31e-9, abs=2e-12)
    assert result["win_close_delay"] == pytest.approx(0.30e-9, abs=2e-12)
    assert result["window_rise"] == pytest.approx(0.31e-9 - period / 4, abs=2e-12)
    # a window that trails its ring edges by half a period or more fails
    with pytest.raises(fit.SimulationFailed):
        fit.window_timing(window_data(delay_open=0.31e-9 + period / 2), taps, 0, 30e-9, 1.8)



def test_simplify_keeps_shape():
    times = np.linspace(0, 1, 201)
    values = np.column_stack([np.abs(times - 0.3), np.sin(6 * times)])
    chosen = fit.simplify(times, values, 0.005)
    assert len(chosen) < 40
    for column in range(2):
        assert np.abs(np.interp(times, times[chosen], values[chosen, column]) - values[:, column]).max() <= 0.005


# DTC

def test_dtc_table_from_bit_weights():
    truth = np.array([1.38e-9, 28e-12, 57e-12, 113e-12, 228e-12, 455e-12, 910e-12, 1820e-12, -3e-12])
    measured = {code: float(fit.dtc_basis([code])[0] @ truth) for code in fit.DTC_FIT_CODES + fit.DTC_CHECK_CODES}
    table, fit_error, check_error = fit.dtc_table(measured)
    assert table == pytest.approx(fit.dtc_basis(np.arange(128)) @ truth, abs=1e-15)
    assert check_error < 1e-15
    measured[21] += 2e-12
    assert fit.dtc_table(measured)[2] == pytest.approx(2e-12, rel=1e-3)


def test_dtc_table_rejects_a_falling_line():
    measured = {code: 1e-9 - code * 28e-12 for code in fit.DTC_FIT_CODES}
    with pytest.raises(fit.SimulationFailed):
        fit.dtc_table(measured)


def test_edge_delays():
    time_axis = np.arange(0, 60e-9, 10e-12)
    before = 1.8 * ((time_axis % 20e-9) > 5e-9) * ((time_axis % 20e-9) < 15e-9)
    after = 1.8 * (((time_axis - 1.5e-9) % 20e-9) > 5e-9) * (((time_axis - 1.5e-9) % 20e-9) < 15e-9)
    assert fit.edge_delays(time_axis, before, after, 0.9, 3) == pytest.approx(1.5e-9, abs=1e-11)
    with pytest.raises(fit.SimulationFailed):
        fit.edge_delays(time_axis, after, before, 0.9, 3)
    with pytest.raises(fit.SimulationFailed):
        fit.edge_delays(time_axis, before, after, 0.9, 4)


# SAMPLER AND COMPARATOR

def test_sampler_polarity_check():
    offsets = np.linspace(-100e-12, 700e-12, 41)
    inside = (offsets > -50e-12) & (offsets < 650e-12)
    charge = np.where(inside, -40e-6 * (offsets - 10e-12), 0.0)
    sign = (offsets > 10e-12).astype(float)
    rows = np.column_stack([offsets, charge, -3e9 * offsets, sign, np.full(41, 1.2)])
    assert fit.check_sampler(rows, -50e-12, 650e-12) == pytest.approx(10e-12, abs=1e-15)
    flipped = rows.copy()
    flipped[:, 3] = 1 - flipped[:, 3]
    with pytest.raises(fit.SimulationFailed):
        fit.check_sampler(flipped, -50e-12, 650e-12)


def test_sampler_offsets_cover_the_window():
    period = 1 / 696.875e6
    offsets = fit.sampler_offsets(-46e-12, 667e-12, period)
    assert offsets[0] < -46e-12 - 0.07 * period and offsets[-1] > 667e-12 + 0.07 * period
    assert np.count_nonzero(np.abs(offsets) <= 30e-12 + 1e-15) == 11
    assert np.all(np.diff(offsets) > 0)


def test_staircase_turn():
    differences = np.arange(-5, 6) * 1e-3
    assert fit.staircase_turn(differences > 1.5e-3, differences) == pytest.approx((1.5e-3, 0.0))
    assert fit.staircase_turn(differences > -3.5e-3, differences) == pytest.approx((-3.5e-3, 0.0))
    confused = (differences > -2.5e-3) & ~((differences > 0.5e-3) & (differences < 2.5e-3))
    turn, width = fit.staircase_turn(confused, differences)
    assert turn == pytest.approx(0.0) and width == pytest.approx(5e-3)
    with pytest.raises(fit.SimulationFailed):
        fit.staircase_turn(differences < 1.5e-3, differences)
    with pytest.raises(fit.SimulationFailed):
        fit.staircase_turn(np.abs(differences) > 2.5e-3, differences)


# FILTER AND START

def test_filter_fit():
    frequency = np.logspace(3, 8, 51)
    r, c1, c2, worst = fit.fit_filter(frequency, fit.filter_admittance(frequency, 20e3, 40e-12, 1e-12))
    assert (r, c1, c2) == pytest.approx((20e3, 40e-12, 1e-12), rel=1e-6)
    assert worst < 1e-6
    _, fault, _, _ = fit.fit_filter(frequency, fit.filter_admittance(frequency, 20e3, 4e-12, 1e-12))
    assert fault == pytest.approx(4e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit.fit_filter(frequency[:5], fit.filter_admittance(frequency[:5], 20e3, 40e-12, 1e-12))
    with pytest.raises(ValueError):
        fit.fit_filter(frequency, -fit.filter_admittance(frequency, 20e3, 40e-12, 1e-12))


def test_settle_time():
    time_axis = np.linspace(0, 40e-6, 4001)
    values = 1.5 - 0.1 * np.exp(-time_axis / 2e-6)
    expected = 2e-6 * np.log(0.1 / 1e-3)
    assert fit.settle_time(time_axis, values, 1e-3) == pytest.approx(expected, abs=2e-8)
    with pytest.raises(fit.SimulationFailed):
        fit.settle_time(time_axis, 1.5 - 0.1 * np.exp(-time_axis / 20e-6), 1e-3)


# PARTS

def test_parts_bring_their_needs():
    assert fit.parts_to_run(["comparator"]) == ["ring", "sampler", "comparator"]
    assert fit.parts_to_run(["filter", "dtc"]) == ["dtc", "filter"]
    assert fit.parts_to_run(["flags"]) == ["ring", "flags"]
    with pytest.raises(ValueError):
        fit.parts_to_run(["rings"])


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(fit.SimulationFailed):
        fit.Setup.from_environment()


# EDGE FLAGS

FLAGS = """
.subckt vflags vdd vss clk vctrl vreg edge_lo edge_hi
xclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
xflag_lo clk_b ls vss vss vdd vdd edge_lo sky130_fd_sc_hd__dfxtp_1
xflag_hi clk_b hs vss vss vdd vdd edge_hi sky130_fd_sc_hd__dfxtp_1
.ends vflags
"""


def test_flag_inputs():
    assert fit.flag_inputs(FLAGS) == {"edge_lo": "ls", "edge_hi": "hs"}
    with pytest.raises(fit.SimulationFailed):
        fit.flag_inputs(FLAGS.replace(" edge_hi sky130", " flag_hi sky130"))


def test_trip_point():
    volts = np.linspace(0.2, 1.4, 241)
    low = 1.8 / (1 + np.exp((volts - 0.45) / 0.005))
    assert fit.trip_point(volts, low, 0.9, rising=False) == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(fit.SimulationFailed):
        fit.trip_point(volts, low, 0.9, rising=True)
    with pytest.raises(fit.SimulationFailed):
        fit.trip_point(volts, np.cos(20 * volts), 0.0, rising=True)


def test_tap_bursts_cross_at_each_sampled_edge():
    period = 1 / 700e6
    times = np.linspace(0, period, 41)
    values = np.column_stack([0.75 + 0.75 * np.sin(2 * np.pi * times / period),
                              0.75 - 0.75 * np.sin(2 * np.pi * times / period)])
    sampled = np.array([6, 12, 18]) * period
    tap_p, tap_n = fit.tap_bursts(times, values, sampled, period)
    grid = np.linspace(0, 20 * period, 20001)
    difference = np.interp(grid, *zip(*tap_p)) - np.interp(grid, *zip(*tap_n))
    rising = fit.pllmeas.crossings(grid, difference, 0.0)
    for edge in sampled:
        assert np.min(np.abs(rising - edge)) < period / 200
    quiet = (grid > 8 * period) & (grid < 10 * period)
    assert np.ptp(difference[quiet]) < 1e-9 and difference[quiet][0] < -1.4
