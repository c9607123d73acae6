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
    assert np.count_nonzero(np.abs(offsets) <= 48e-12 + 1e-15) == 17
    assert np.all(np.diff(offsets) > 0)


def test_window_takes_in_edges_near_or_beyond_it():
    sampled = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    offsets = np.array([0.0, -600e-12, 500e-12, 300e-12])
    points = fit_detector.window_points(sampled, offsets, -400e-12, 350e-12, 100e-12, 1.8)
    times, levels = np.array(points).T
    assert np.all(np.diff(times) > 0)
    rises = fit_detector.pllmeas.crossings(times, levels, 0.9)
    falls = fit_detector.pllmeas.crossings(times, levels, 0.9, rising=False)
    reach = fit_detector.SAMPLER_REACH
    assert rises - sampled == pytest.approx([-400e-12, -600e-12 - reach, -400e-12, -400e-12], abs=1e-15)
    assert falls - sampled == pytest.approx([350e-12, 350e-12, 500e-12 + reach, 300e-12 + reach], abs=1e-15)
    # every DTC edge finds the window high
    assert np.all(np.interp(sampled + offsets, times, levels) == 1.8)


def test_sampler_shares_place_every_offset_once():
    offsets = np.linspace(-500e-12, 500e-12, 37)[::-1]
    shares = [fit_detector.sampler_share(offsets, part) for part in range(fit_detector.SAMPLER_PARTS)]
    joined = np.concatenate(shares)
    assert joined == pytest.approx(np.sort(offsets), abs=0)
    assert max(share.size for share in shares) - min(share.size for share in shares) <= 1
    with pytest.raises(ValueError):
        fit_detector.sampler_share(offsets, fit_detector.SAMPLER_PARTS)


def ring_values(slope=0.2):
    """Bands 1% apart from 800 MHz down and one straight tuning curve, f/f(0.8 V) = 1 + SLOPE (v - 0.8)."""
    volts = np.array([0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15])
    return {"ring_f_band": 800e6 * (1 - 0.01 * np.arange(64)), "ring_tune_band": np.array([13]),
            "ring_tune_v": volts, "ring_tune_ratio": np.array([1 + slope * (volts - 0.8)]), "filter_vmid": 0.8}


def test_loop_vctrl_by_the_band_rule():
    # band 13 is the fastest at or below 696.875 MHz with vctrl at the preset, 696 MHz at 0.8 V
    assert fit_detector.loop_vctrl(ring_values()) == pytest.approx(0.8 + (696.875 / 696 - 1) / 0.2, abs=1e-6)
    assert fit_detector.loop_vctrl(ring_values(0.4)) == pytest.approx(0.8 + (696.875 / 696 - 1) / 0.4, abs=1e-6)
    values = ring_values()
    del values["filter_vmid"]
    with pytest.raises(fit_detector.SimulationFailed, match="filter_vmid"):
        fit_detector.loop_vctrl(values)


def synthetic_sampler(offsets, charges, cycle=20e-9, period=1 / 696.875e6, vdd=1.8):
    """Waveforms of a sampler deck: a tap crossing at each sampled edge, the DTC edge OFFSETS after
    it, a 0.4 ns current pulse of CHARGES 2 ns after the DTC edge, the held difference at 1 mV a ps
    and the comparator's clock 0.3 ns after the DTC edge."""
    sampled = (np.arange(len(offsets)) + 1) * cycle
    time_axis = np.arange(0, sampled[-1] + cycle, 2e-12)
    nearest = sampled[np.clip(np.searchsorted(sampled, time_axis - cycle / 2), 0, sampled.size - 1)]
    tap = np.sin(2 * np.pi * (time_axis - nearest) / period)
    refd, cke, current, held, sign = (np.zeros(time_axis.size) for _ in range(5))
    for edge, offset, charge in zip(sampled, offsets, charges):
        at = edge + offset
        rise = np.clip((time_axis - at) / 50e-12 + 0.5, 0, 1) * vdd
        refd = np.where((time_axis > at - 1e-9) & (time_axis < at + 7e-9), rise, refd)
        cke[(time_axis >= at + 0.3e-9) & (time_axis < at + 7e-9)] = vdd
        current[(time_axis >= at + 2e-9) & (time_axis < at + 2.4e-9)] = charge / 0.4e-9
        held[(time_axis >= at) & (time_axis < edge + cycle - 1e-9)] = offset * 1e9
        sign[(time_axis >= at + 1e-9) & (time_axis < edge + cycle)] = vdd * (offset > 0)
    data = {"time": time_axis, "v(refd)": refd, "v(tap_p)": 0.9 + 0.6 * tap, "v(tap_n)": 0.9 - 0.6 * tap,
            "v(xcmp.cke)": cke, "i(vout)": current, "v(held_p)": 1.4 + held / 2, "v(held_n)": 1.4 - held / 2,
            "v(sign)": sign}
    return data, sampled


def test_sampler_cycles_read_offset_charge_and_held():
    offsets = np.array([0.0, 0.0, 40e-12, -60e-12, 6e-12])
    charges = np.array([0.0, 0.0, -1.2e-15, 2.0e-15, -0.2e-15])
    data, sampled = synthetic_sampler(offsets, charges)
    rows = fit_detector.sampler_cycles(data, sampled, 20e-9, 1.8)
    assert rows[:, 0] == pytest.approx([-60e-12, 6e-12, 40e-12], abs=1e-13)
    assert rows[:, 1] == pytest.approx([2.0e-15, -0.2e-15, -1.2e-15], abs=1e-18)
    assert rows[:, 2] == pytest.approx([-60e-3, 6e-3, 40e-3], abs=1e-6)
    assert list(rows[:, 3]) == [0, 1, 1]
    assert rows[:, 4] == pytest.approx(1.4)

    # the taps swapped put the rising crossing half a period away from the sampled edge
    swapped = dict(data, **{"v(tap_p)": data["v(tap_n)"], "v(tap_n)": data["v(tap_p)"]})
    with pytest.raises(fit_detector.SimulationFailed, match="tap crossing"):
        fit_detector.sampler_cycles(swapped, sampled, 20e-9, 1.8)
    with pytest.raises(fit_detector.SimulationFailed, match="DTC edges"):
        fit_detector.sampler_cycles(data, np.append(sampled, sampled[-1] + 20e-9), 20e-9, 1.8)


def sampler_part(offsets, vctrl=0.86):
    offsets = np.asarray(offsets)
    rows = np.column_stack([offsets, -4e-5 * (offsets - 10e-12), 1e9 * offsets, offsets > 10e-12,
                            np.full(offsets.size, 1.4)])
    return {"rows": rows, "vctrl": vctrl}


def test_merge_sampler_joins_the_parts_in_order():
    ring = {"window_rise": -400e-12, "window_fall": 400e-12}
    parts = [sampler_part([100e-12, 300e-12]), sampler_part([-300e-12, -100e-12]), sampler_part([0.0, 20e-12])]
    merged = fit_detector.merge_sampler(parts, ring)
    assert merged["smp_offset"] == pytest.approx([-300e-12, -100e-12, 0.0, 20e-12, 100e-12, 300e-12], abs=0)
    assert merged["smp_charge"] == pytest.approx(-4e-5 * (merged["smp_offset"] - 10e-12), abs=1e-21)
    assert list(merged["smp_sign"]) == [0, 0, 0, 1, 1, 1] and merged["held_common"] == pytest.approx(1.4)
    with pytest.raises(fit_detector.SimulationFailed, match="same offset"):
        fit_detector.merge_sampler(parts + [sampler_part([20e-12])], ring)
    with pytest.raises(fit_detector.SimulationFailed, match="vctrl"):
        fit_detector.merge_sampler(parts + [sampler_part([40e-12], 0.9)], ring)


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
