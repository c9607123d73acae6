import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit_ring  # noqa: E402

# RING

def cycles(frequencies, vregs, segment=0, volts=0.8):
    return np.array([(segment, 7, f, v, volts, 1.4e-3) for f, v in zip(frequencies, vregs)])


def test_supply_gain_and_reference():
    gain = 1.5
    vreg = np.linspace(1.51, 1.50, 12)
    rows = np.vstack([cycles(600e6 * np.exp(gain * (vreg - 1.5)), vreg, 0),
                      cycles(800e6 * np.exp(gain * (vreg[::-1] - 1.5)), vreg[::-1], 1)])
    assert fit_ring.supply_gain(rows) == pytest.approx(gain, rel=1e-6)
    assert fit_ring.refer_to_supply(rows, 1.5, gain)[:12] == pytest.approx(600e6, rel=1e-9)
    assert fit_ring.refer_to_supply(rows, 1.5, gain)[12:] == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.supply_gain(cycles([600e6] * 5, [1.5] * 5))


def test_ring_cycles_from_a_waveform():
    period, step = 1 / 700e6, 25e-12
    time_axis = np.arange(0, 40e-9, 5e-12)
    data = {"time": time_axis, "tap": np.sin(2 * np.pi * time_axis / period),
            "v(vreg)": np.full(time_axis.size, 1.5), "i(vldo)": np.full(time_axis.size, 1.4e-3)}
    segments = [fit_ring.Segment(7, 0.6, 2e-9, 18e-9, 1.0), fit_ring.Segment(9, 0.8, 2e-9, 18e-9)]
    starts = np.array([0.0, 20e-9, 40e-9])
    rows = fit_ring.ring_cycles(data, segments, starts, step)
    assert set(rows[:, 1]) == {7, 9}
    assert rows[:, 2] == pytest.approx(700e6 * (1 + fit_ring.STEP_ERROR * (step * 700e6) ** 2), rel=1e-4)
    ramp = rows[rows[:, 0] == 0, 4]
    assert ramp[0] < 0.65 and ramp[-1] > 0.95 and np.all(np.diff(ramp) > 0)
    assert np.all(rows[rows[:, 0] == 1, 4] == 0.8)
    data["i(vldo)"] = -data["i(vldo)"]
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.ring_cycles(data, segments, starts, step)


def test_band_fit_reads_binary_weights():
    truth = np.array([0.9e-9, 12e-12, 24e-12, 49e-12, 97e-12, 195e-12, 390e-12, 2e7])
    measured = {band: 1 / fit_ring.band_periods(truth, [band])[0] for band in fit_ring.BAND_FIT + fit_ring.BAND_CHECK}
    table, fit_error, check_error = fit_ring.band_table(measured)
    assert table == pytest.approx(1 / fit_ring.band_periods(truth, np.arange(64)), rel=1e-6)
    assert fit_error < 1e-6 and check_error < 1e-6


def test_band_fit_reports_held_out_error():
    truth = np.array([0.9e-9, 12e-12, 24e-12, 49e-12, 97e-12, 195e-12, 390e-12, 0.0])
    measured = {band: 1 / fit_ring.band_periods(truth, [band])[0] for band in fit_ring.BAND_FIT + fit_ring.BAND_CHECK}
    measured[21] *= 1.003
    _, _, check_error = fit_ring.band_table(measured)
    assert check_error == pytest.approx(0.003, rel=0.01)


def test_band_fit_needs_every_bit():
    with pytest.raises(ValueError):
        fit_ring.fit_bands([0, 1, 3, 5, 7, 9, 11, 13], np.linspace(1e9, 5e8, 8))


def test_tuning_curve():
    volts = np.linspace(0.42, 1.18, 25)
    frequency = 600e6 * (1 + 0.2 * (volts - 0.8) - 0.05 * (volts - 0.8) ** 2)
    ratios, scatter = fit_ring.tuning_curve(volts, frequency)
    expected = [1 + 0.2 * (v - 0.8) - 0.05 * (v - 0.8) ** 2 for v in fit_ring.TUNE_VOLTAGES]
    assert ratios == pytest.approx(expected, abs=1e-9)
    assert scatter < 1e-9
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.tuning_curve(volts, frequency[::-1])
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.tuning_curve(volts[5:], frequency[5:])


def window_data(delay_open=0.31e-9, delay_close=0.30e-9, period=1 / 700e6):
    time_axis = np.arange(0, 30e-9, 2e-12)
    phase = lambda eighth: np.sin(2 * np.pi * (time_axis / period - eighth / 8))
    data = {"time": time_axis}
    for eighth, name in enumerate(fit_ring.PHASES):
        data[f"v({name})"] = 0.75 + 0.75 * phase(eighth)
    open_at = 10 * period + delay_open
    close_at = 10 * period + 4 * period / 8 + delay_close
    data["v(win)"] = 1.8 * np.clip((time_axis - open_at) / 50e-12 + 0.5, 0, 1) * \
        np.clip((close_at - time_axis) / 50e-12 + 0.5, 0, 1)
    return data


def test_window_timing():
    taps = {"ckp": "p0", "ckn": "n0", "tap_p": "p2", "tap_n": "n2"}
    result = fit_ring.window_timing(window_data(), taps, 0, 30e-9, 1.8)
    period = 1 / 700e6
    assert result["win_open_eighths"] == -2 and result["win_close_eighths"] == 2
    assert result["win_open_delay"] == pytest.approx(0.31e-9, abs=2e-12)
    assert result["win_close_delay"] == pytest.approx(0.30e-9, abs=2e-12)
    assert result["window_rise"] == pytest.approx(0.31e-9 - period / 4, abs=2e-12)
    # a window that trails its ring edges by half a period or more fails
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.window_timing(window_data(delay_open=0.31e-9 + period / 2), taps, 0, 30e-9, 1.8)



def test_simplify_keeps_shape():
    times = np.linspace(0, 1, 201)
    values = np.column_stack([np.abs(times - 0.3), np.sin(6 * times)])
    chosen = fit_ring.simplify(times, values, 0.005)
    assert len(chosen) < 40
    for column in range(2):
        assert np.abs(np.interp(times, times[chosen], values[chosen, column]) - values[:, column]).max() <= 0.005




# BAND PLATES

def ring_cells(drop=None):
    lines = [".subckt ring vreg vss vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3"]
    for node in fit_ring.PHASES:
        for bit in range(6):
            if (node, bit) == drop:
                continue
            lines += [f"xc{node}_{bit} {node} {node}_{bit} sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m={2 ** bit}",
                      f"xs{node}_{bit} {node}_{bit} b{bit} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    return "\n".join(lines + [".ends"])


def test_ring_plates_and_their_start():
    plates = fit_ring.ring_plates(ring_cells())
    assert plates["n3_5"] == ("n3", 5) and plates["p0_0"] == ("p0", 0) and len(plates) == 48
    terms = fit_ring.plate_start(plates, 0b111110, 0.9)
    # band 62 leaves bit 0 open: one plate on every node, at 0.9 of the held node
    assert len(terms) == 8
    assert "v(xring.p0_0)=1.26000" in terms and "v(xring.n0_0)=0.09000" in terms
    assert fit_ring.plate_start(plates, 63, 0.9) == []
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.ring_plates(ring_cells(drop=("p2", 3)))
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.ring_plates(ring_cells().replace(".subckt ring", ".subckt other"))


def test_plate_groups_split_where_a_plate_opens():
    segment = lambda band: fit_ring.Segment(band, 0.8, 1e-9, 5e-9)
    groups = fit_ring.plate_groups([segment(band) for band in (0, 1, 21, 63, 2, 42, 40)])
    assert [[s.band for s in group] for group in groups] == [[0, 1, 21, 63], [2, 42], [40]]
    assert len(fit_ring.plate_groups([segment(7), segment(7), segment(15)])) == 1
    assert len(fit_ring.plate_groups([segment(15), segment(7)])) == 2


def test_band_chains_only_close_plates():
    bands = fit_ring.BAND_FIT + fit_ring.BAND_CHECK
    chains = fit_ring.band_chains(bands)
    assert sorted(band for chain in chains for band in chain) == sorted(bands)
    assert len(chains) == 6
    for chain in chains:
        assert all(before & ~after == 0 for before, after in zip(chain[:-1], chain[1:]))
    segments = [fit_ring.Segment(band, 0.8, 1e-9, 5e-9) for chain in chains for band in chain]
    assert len(fit_ring.plate_groups(segments)) == len(chains)
    assert fit_ring.band_estimate(63, 1e9) == pytest.approx(1e9 / 3.4)
    assert fit_ring.band_estimate(0, 1e9) == 1e9


def test_plate_share_reads_the_ratio():
    time_axis = np.arange(0, 20e-9, 2e-12)
    node = 0.75 + 0.75 * np.sin(2 * np.pi * 700e6 * time_axis)
    data = {"time": time_axis, "v(p2)": node, "v(xring.p2_3)": 0.92 * node - 0.002}
    taps = {"tap_p": "p2"}
    assert fit_ring.plate_share(data, taps, "v(xring.p2_3)", 20e-9) == pytest.approx(0.92, abs=1e-6)
    data["v(xring.p2_3)"] = 0.46 * node
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.plate_share(data, taps, "v(xring.p2_3)", 20e-9)
    with pytest.raises(KeyError):
        fit_ring.plate_share(data, taps, "v(xring.p2_9)", 20e-9)
    data["v(p2)"] = np.full(time_axis.size, 0.75)
    with pytest.raises(fit_ring.SimulationFailed):
        fit_ring.plate_share(data, taps, "v(xring.p2_3)", 20e-9)


# LOAD ON VCTRL

def ramp(capacitance=lambda volts: 100e-15 + 20e-15 * (volts - 0.8), ripple=20e-6, slope=30e6):
    """A source ramping vctrl from 0.4 V at SLOPE (V/s) into CAPACITANCE, with a ring's ripple of
    RIPPLE amperes at 700 MHz on its current, and the ring's edges."""
    period = 1 / 700e6
    time_axis = np.arange(0, 30e-9, 1e-12)
    volts = 0.4 + slope * time_axis
    current = -capacitance(volts) * slope + ripple * np.sin(2 * np.pi * time_axis / period)
    edges = np.arange(0.2e-9, 29e-9, period)
    return time_axis, current, volts, edges


def test_ramp_capacitance_reads_the_load_through_the_ripple():
    time_axis, current, volts, edges = ramp()
    middle, capacitance = fit_ring.ramp_capacitance(time_axis, current, volts, edges)
    assert middle[0] == pytest.approx(0.4 + 30e6 * (edges[1]), abs=1e-3)
    assert capacitance == pytest.approx(100e-15 + 20e-15 * (middle - 0.8), rel=2e-3)

    doubled = fit_ring.ramp_capacitance(time_axis, 2 * current, volts, edges)[1]
    assert doubled == pytest.approx(2 * capacitance, rel=1e-9)


def test_ramp_capacitance_rejects_bad_runs():
    time_axis, current, volts, edges = ramp()
    with pytest.raises(fit_ring.SimulationFailed, match="charge"):
        fit_ring.ramp_capacitance(time_axis, -current, volts, edges)
    with pytest.raises(fit_ring.SimulationFailed, match="rise"):
        fit_ring.ramp_capacitance(time_axis, current, volts[::-1], edges)
    with pytest.raises(fit_ring.SimulationFailed, match="cycles"):
        fit_ring.ramp_capacitance(time_axis, current, volts, edges[:3])
    with pytest.raises(fit_ring.SimulationFailed, match="cycles"):
        fit_ring.ramp_capacitance(time_axis, current, volts, edges + 5e-9)
