import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit_detector  # noqa: E402

# DTC

def test_dtc_table_from_bit_weights():
    truth = np.array([1.38e-9, 28e-12, 57e-12, 113e-12, 228e-12, 455e-12, 910e-12, 1820e-12, -3e-12])
    measured = {code: float(fit_detector.dtc_basis([code])[0] @ truth) for code in fit_detector.DTC_FIT_CODES + fit_detector.DTC_CHECK_CODES}
    table, fit_error, check_error = fit_detector.dtc_table(measured)
    assert table == pytest.approx(fit_detector.dtc_basis(np.arange(128)) @ truth, abs=1e-15)
    assert check_error < 1e-15
    measured[21] += 2e-12
    assert fit_detector.dtc_table(measured)[2] == pytest.approx(2e-12, rel=1e-3)


def test_dtc_table_rejects_a_falling_line():
    measured = {code: 1e-9 - code * 28e-12 for code in fit_detector.DTC_FIT_CODES}
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.dtc_table(measured)


def test_edge_delays():
    time_axis = np.arange(0, 60e-9, 10e-12)
    before = 1.8 * ((time_axis % 20e-9) > 5e-9) * ((time_axis % 20e-9) < 15e-9)
    after = 1.8 * (((time_axis - 1.5e-9) % 20e-9) > 5e-9) * (((time_axis - 1.5e-9) % 20e-9) < 15e-9)
    assert fit_detector.edge_delays(time_axis, before, after, 0.9, 3) == pytest.approx(1.5e-9, abs=1e-11)
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.edge_delays(time_axis, after, before, 0.9, 3)
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.edge_delays(time_axis, before, after, 0.9, 4)


# SAMPLER AND COMPARATOR

def test_sampler_polarity_check():
    offsets = np.linspace(-100e-12, 700e-12, 41)
    inside = (offsets > -50e-12) & (offsets < 650e-12)
    charge = np.where(inside, -40e-6 * (offsets - 10e-12), 0.0)
    sign = (offsets > 10e-12).astype(float)
    rows = np.column_stack([offsets, charge, -3e9 * offsets, sign, np.full(41, 1.2)])
    assert fit_detector.check_sampler(rows, -50e-12, 650e-12) == pytest.approx(10e-12, abs=1e-15)
    flipped = rows.copy()
    flipped[:, 3] = 1 - flipped[:, 3]
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.check_sampler(flipped, -50e-12, 650e-12)


def test_sampler_offsets_cover_the_window():
    period = 1 / 696.875e6
    offsets = fit_detector.sampler_offsets(-46e-12, 667e-12, period)
    assert offsets[0] < -46e-12 - 0.07 * period and offsets[-1] > 667e-12 + 0.07 * period
    assert np.count_nonzero(np.abs(offsets) <= 30e-12 + 1e-15) == 11
    assert np.all(np.diff(offsets) > 0)


def test_staircase_turn():
    differences = np.arange(-5, 6) * 1e-3
    assert fit_detector.staircase_turn(differences > 1.5e-3, differences) == pytest.approx((1.5e-3, 0.0))
    assert fit_detector.staircase_turn(differences > -3.5e-3, differences) == pytest.approx((-3.5e-3, 0.0))
    confused = (differences > -2.5e-3) & ~((differences > 0.5e-3) & (differences < 2.5e-3))
    turn, width = fit_detector.staircase_turn(confused, differences)
    assert turn == pytest.approx(0.0) and width == pytest.approx(5e-3)
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.staircase_turn(differences < 1.5e-3, differences)
    with pytest.raises(fit_detector.SimulationFailed):
        fit_detector.staircase_turn(np.abs(differences) > 2.5e-3, differences)



def test_tap_bursts_cross_at_each_sampled_edge():
    period = 1 / 700e6
    times = np.linspace(0, period, 41)
    values = np.column_stack([0.75 + 0.75 * np.sin(2 * np.pi * times / period),
                              0.75 - 0.75 * np.sin(2 * np.pi * times / period)])
    sampled = np.array([6, 12, 18]) * period
    tap_p, tap_n = fit_detector.tap_bursts(times, values, sampled, period)
    grid = np.linspace(0, 20 * period, 20001)
    difference = np.interp(grid, *zip(*tap_p)) - np.interp(grid, *zip(*tap_n))
    rising = fit_detector.pllmeas.crossings(grid, difference, 0.0)
    for edge in sampled:
        assert np.min(np.abs(rising - edge)) < period / 200
    quiet = (grid > 8 * period) & (grid < 10 * period)
    assert np.ptp(difference[quiet]) < 1e-9 and difference[quiet][0] < -1.4
