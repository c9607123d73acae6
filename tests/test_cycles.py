import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cycles  # noqa: E402

F_VCO = 696.875e6
PERIOD = 1 / F_VCO
T_REF = 20e-9


def ring(frequencies, cycles_each, start=0.0):
    """Ring edges that run each frequency for its number of periods, in order."""
    edges = [start]
    for frequency, count in zip(frequencies, cycles_each):
        edges += list(edges[-1] + np.arange(1, count + 1) / frequency)
    return np.array(edges)


# SAMPLED EDGES AND FREQUENCIES

def test_frequencies_follow_each_cycle():
    edges = ring([F_VCO, 1.001 * F_VCO, 0.998 * F_VCO], [14, 14, 13])
    dtc = edges[[0, 14, 28, 41]] + 0.05 * PERIOD
    found = cycles.cycle_frequencies(dtc, edges)
    assert found == pytest.approx([F_VCO, 1.001 * F_VCO, 0.998 * F_VCO], rel=1e-9)


def test_sampled_edge_is_the_nearer_on_either_side():
    edges = np.arange(20) * PERIOD
    assert list(cycles.sampled_edges([5.3 * PERIOD, 9.8 * PERIOD], edges)) == [5, 10]
    assert list(cycles.sampled_edges([5.6 * PERIOD, 9.2 * PERIOD], edges)) == [6, 9]


def test_two_dtc_edges_on_one_ring_edge_fail():
    edges = np.arange(20) * PERIOD
    with pytest.raises(ValueError):
        cycles.sampled_edges([5.1 * PERIOD, 5.2 * PERIOD], edges)


def test_frequency_between_counts_only_the_span():
    edges = ring([F_VCO, 1.002 * F_VCO], [14, 14])
    assert cycles.frequency_between(edges, 0.0, edges[14]) == pytest.approx(F_VCO, rel=1e-9)
    assert cycles.frequency_between(edges, edges[14], edges[-1]) == pytest.approx(1.002 * F_VCO, rel=1e-9)


def test_frequency_between_needs_two_edges():
    edges = np.arange(20) * PERIOD
    with pytest.raises(ValueError):
        cycles.frequency_between(edges, 3.2 * PERIOD, 3.9 * PERIOD)
    with pytest.raises(ValueError):
        cycles.frequency_between(edges, 5 * PERIOD, 2 * PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        cycles.cycle_frequencies([1e-9, 0.5e-9], np.arange(20) * PERIOD)
    with pytest.raises(ValueError):
        cycles.cycle_frequencies([1e-9, 2e-9], [0.0, np.nan, 3e-9])


# PULSE STEPS

def filter_node(time, kicks, zero=0.9, tau=24e-9, ripple=0.2e-3):
    """vctrl with kicks that drain towards the zero node, and a ripple at eight times the ring rate."""
    vctrl = np.full(time.size, zero)
    for at, size in kicks:
        ramp = np.clip((time - at - 2.0e-9) / 0.8e-9, 0, 1)
        vctrl += size * ramp * np.exp(-np.clip(time - at - 2.4e-9, 0, None) / tau)
    return vctrl + ripple * np.sin(2 * np.pi * 8 * F_VCO * time)


def test_pulse_step_has_the_sign_and_size_of_the_kick():
    time = np.arange(0, 60e-9, 5e-12)
    vctrl = filter_node(time, [(10e-9, -0.7e-3), (30e-9, 0.4e-3)])
    steps, levels = cycles.pulse_steps(time, vctrl, [10e-9, 30e-9], PERIOD, (-3.5e-9, -0.5e-9), (4.5e-9, 7.5e-9))
    assert steps == pytest.approx([-0.7e-3, 0.4e-3], abs=0.01e-3)
    assert levels[0] == pytest.approx(0.9, abs=0.01e-3)
    assert levels[1] == pytest.approx(0.9 - 0.7e-3 * np.exp(-17.6 / 24), abs=0.02e-3)


def test_pulse_step_follows_the_drain_through_r():
    time = np.arange(0, 60e-9, 5e-12)
    vctrl = filter_node(time, [(10e-9, -1.5e-3), (20e-9, 0.0)], ripple=0.0)
    steps, _ = cycles.pulse_steps(time, vctrl, [10e-9, 20e-9], PERIOD, (-3.5e-9, -0.5e-9), (4.5e-9, 7.5e-9))
    assert steps == pytest.approx([-1.5e-3, 0.0], abs=0.02e-3)


def test_pulse_outside_the_data_or_spans_out_of_order_fail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        cycles.pulse_steps(time, np.zeros(101), [5e-9], PERIOD, (-3.5e-9, -0.5e-9), (4.5e-9, 7.5e-9))
    with pytest.raises(ValueError):
        cycles.pulse_steps(time, np.zeros(100), [4e-9], PERIOD, (-3e-9, -0.5e-9), (1e-9, 2e-9))
    with pytest.raises(ValueError):
        cycles.pulse_steps(time, np.zeros(101), [4e-9], PERIOD, (-3e-9, -0.5e-9), (-1e-9, 2e-9))


# REFERENCE EDGES

def test_reference_edge_is_the_one_before_each_dtc_edge():
    rises = 2e-9 + np.arange(5) * T_REF
    dtc = rises[1:4] + np.array([1.4e-9, 3.9e-9, 2.2e-9])
    assert cycles.reference_edges(rises, dtc, T_REF) == pytest.approx(rises[1:4])


def test_reference_edge_missing_or_skipped_fails():
    rises = 2e-9 + np.arange(5) * T_REF
    with pytest.raises(ValueError):
        cycles.reference_edges(rises[2:], rises[1:3] + 1e-9, T_REF)
    with pytest.raises(ValueError):
        cycles.reference_edges(rises, rises[[1, 3]] + 1e-9, T_REF)


# LARGEST STEP

def test_largest_step_is_the_interval_off_its_modulus():
    intervals = np.array([14, 14, 13, 14]) * PERIOD
    intervals[1] += 0.021 * PERIOD
    intervals[2] -= 0.035 * PERIOD
    dtc = np.concatenate(([0.0], np.cumsum(intervals)))
    assert cycles.largest_step(dtc, [14, 14, 13, 14, 14], PERIOD) == pytest.approx(-0.035, abs=1e-9)
    intervals[1] += 0.03 * PERIOD
    dtc = np.concatenate(([0.0], np.cumsum(intervals)))
    assert cycles.largest_step(dtc, [14, 14, 13, 14], PERIOD) == pytest.approx(0.051, abs=1e-9)


def test_largest_step_sees_a_modulus_one_off():
    dtc = np.cumsum([0.0] + [14 * PERIOD] * 4)
    assert cycles.largest_step(dtc, [14, 14, 13, 14], PERIOD) == pytest.approx(1.0, abs=1e-9)


def test_largest_step_needs_a_modulus_per_cycle():
    dtc = np.cumsum([0.0] + [14 * PERIOD] * 4)
    with pytest.raises(ValueError):
        cycles.largest_step(dtc, [14, 14], PERIOD)
    with pytest.raises(ValueError):
        cycles.largest_step(dtc, [14] * 4, 0.0)
