import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402

T_REF = 20e-9


def parameters(r=20e3, c1=40e-12, c2=1e-12, gain=42e-6):
    """A parameter set with the plan's filter, a linear detector of GAIN (C/s) over +-300 ps and a
    ring whose bands step 2% from 1020 MHz down, each tuning +-7% over the control window."""
    bands = 1020e6 / 1.02 ** np.arange(64)
    volts = np.array([0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15])
    ratio = 1 + 0.2 * (volts - 0.8)
    offsets = np.linspace(-300e-12, 300e-12, 61)
    return {
        "corner": "tt", "vdd": 1.8, "t_ref": T_REF, "ring_v_mid": 0.8, "ring_f_band": bands,
        "ring_tune_count": 3, "ring_tune_band": np.array([4, 27, 42]), "ring_tune_points": 7,
        "ring_tune_v": volts, "ring_tune_ratio": np.array([ratio, ratio, ratio]),
        "dtc_delay": 0.5e-9 + 28e-12 * np.arange(128), "smp_points": 61, "smp_offset": offsets,
        "smp_charge": -gain * offsets, "smp_held": -3e9 * offsets,
        "win_open_eighths": -2, "win_close_eighths": 2, "win_open_delay": 313e-12, "win_close_delay": 308e-12,
        "cmp_offset_v": 0.0, "pulse_delay": 1.5e-9, "cp_up_a": 10e-6, "cp_dn_a": 10e-6, "filter_r": r, "filter_c1": c1,
        "filter_c2": c2, "vctrl_load_capacitance": 0.0, "filter_vmid": 0.8, "bias_settle": 12e-6, "flag_low_v": 0.45, "flag_high_v": 1.15,
    }


def textbook_loop(natural, damping):
    """A loop whose continuous form is the textbook type-II second order with NATURAL (Hz) and
    DAMPING: omega_n^2 = s K / (T C1) and 2 zeta omega_n = s K R / T, with C2 negligible."""
    wn = 2 * math.pi * natural
    c1 = 40e-12
    scale = 0.2
    gain = wn ** 2 * T_REF * c1 / scale
    r = 2 * damping * wn * T_REF / (scale * gain)
    return loop.Loop(gain, scale * 700e6, 700e6, r, c1, c1 * 1e-5, T_REF)


# SECOND-ORDER ANSWERS

@pytest.mark.parametrize("damping", [0.5, 1 / math.sqrt(2), 1.0])
def test_textbook_bandwidth(damping):
    natural = 100e3
    expected = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    model = textbook_loop(natural, damping)
    assert model.figures(continuous=True)["bandwidth"] == pytest.approx(expected, rel=0.002)
    assert model.figures()["bandwidth"] == pytest.approx(expected, rel=0.02)


def test_textbook_peaking_at_golden_ratio():
    # zeta = 1/sqrt(2) peaks at |H|^2 = (1 + sqrt 5) / 2, 2.09 dB, at omega^2 = 0.618 omega_n^2
    figures = textbook_loop(100e3, 1 / math.sqrt(2)).figures()
    assert figures["peaking_db"] == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=0.02)
    assert figures["peak_frequency"] == pytest.approx(100e3 * math.sqrt((math.sqrt(5) - 1) / 2), rel=0.03)


def test_textbook_phase_margin():
    # crossover of s K (1 + s R C1) / (T C1 s^2): x^4 = 4 zeta^2 x^2 + 1 with x = omega_c / omega_n
    damping = 1.0
    x = math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    figures = textbook_loop(100e3, damping).figures(continuous=True)
    assert figures["crossover"] == pytest.approx(100e3 * x, rel=0.01)
    assert figures["phase_margin"] == pytest.approx(math.degrees(math.atan(2 * damping * x)), abs=0.5)


# SAMPLED LOOP

def test_discrete_matches_continuous_far_below_the_reference():
    # the proportional path lags by half a reference cycle, so the two part by about f / f_ref
    for natural, tolerance in ((20e3, 0.003), (200e3, 0.03)):
        model = textbook_loop(natural, 0.8)
        assert model.figures()["bandwidth"] == pytest.approx(model.figures(continuous=True)["bandwidth"],
                                                             rel=tolerance)


def test_sampling_adds_peaking_near_the_reference():
    fast = textbook_loop(2.5e6, 0.8)
    assert fast.figures()["peaking_db"] > fast.figures(continuous=True)["peaking_db"] + 0.2


def test_time_domain_matches_frequency_domain():
    # the step response of the recursion settles with the closed loop's own poles: compare the
    # response to a reference step against the inverse of the z-domain transfer
    model = loop.Loop.at(parameters(), 575e6)
    errors = loop.simulate(model, 200, step_at=0, step=1e-12)
    frequencies = np.fft.rfftfreq(4096, T_REF)
    closed = model.closed_loop(np.maximum(frequencies, 1.0))
    closed[0] = 1.0
    impulse = np.fft.irfft(closed, 4096)
    step_response = np.cumsum(impulse)[:200]
    assert errors == pytest.approx(1e-12 * (1 - step_response), abs=2e-15)


def test_plan_filter_meets_the_rows_and_c1_fault_does_not():
    good = loop.Loop.at(parameters(), 575e6).figures()
    assert 1e6 < good["bandwidth"] < 4e6 and good["peaking_db"] < 2
    fault = loop.Loop.at(parameters(c1=4e-12), 575e6).figures()
    assert fault["peaking_db"] > 2


def test_bandwidth_follows_gain():
    low = loop.Loop.at(parameters(gain=21e-6), 575e6).figures()["bandwidth"]
    high = loop.Loop.at(parameters(gain=84e-6), 575e6).figures()["bandwidth"]
    assert 2.5 < high / low < 5


def test_sign_error_is_unstable():
    with pytest.raises(loop.ParameterError):
        p = parameters()
        p["smp_charge"] = -p["smp_charge"]
        loop.detector_gain(p)


# RING AND DETECTOR READING

def test_ring_setting_finds_band_and_gain():
    p = parameters()
    band, vctrl, kvco = loop.ring_setting(p, 575e6)
    assert p["ring_f_band"][band] <= 575e6 < p["ring_f_band"][band - 1]
    assert vctrl >= 0.8
    assert p["ring_f_band"][band] * (1 + 0.2 * (vctrl - 0.8)) == pytest.approx(575e6, rel=1e-6)
    assert kvco == pytest.approx(0.2 * p["ring_f_band"][band], rel=1e-3)


def test_detector_gain_and_zero():
    p = parameters()
    p["smp_charge"] = -42e-6 * (p["smp_offset"] - 20e-12)
    assert loop.detector_zero(p) == pytest.approx(20e-12, abs=1e-15)
    assert loop.detector_gain(p) == pytest.approx(42e-6, rel=1e-6)


def test_loop_takes_the_load_on_vctrl_and_the_pulse_delay():
    # The same capacitance split between C2 and the load gives the same loop.
    split = parameters(c2=0.9e-12)
    split["vctrl_load_capacitance"] = 0.2e-12
    whole = parameters(c2=1.1e-12)
    assert loop.vctrl_capacitance(split) == pytest.approx(1.1e-12)
    assert loop.Loop.at(split, 700e6).figures() == pytest.approx(loop.Loop.at(whole, 700e6).figures())
    assert loop.Loop.at(split, 700e6).figures() != pytest.approx(loop.Loop.at(parameters(c2=0.9e-12), 700e6).figures())

    late = parameters()
    late["pulse_delay"] = 4.2e-9
    assert loop.Loop.at(late, 700e6).delay == 4.2e-9
    assert loop.Loop.at(late, 700e6).figures()["phase_margin"] < loop.Loop.at(parameters(), 700e6).figures()["phase_margin"]


def test_settling_time_grows_with_start_error():
    p = parameters()
    assert loop.settling_time(p, start=0.05) > loop.settling_time(p, start=0.01) > 0


# PARAMETER FILE

def test_file_round_trip():
    p = parameters()
    text = loop.format_parameters(p)
    again = loop.load_parameters(text)
    assert again["filter_c1"] == p["filter_c1"]
    assert again["smp_charge"] == pytest.approx(p["smp_charge"], rel=1e-9)
    assert again["win_open_eighths"] == -2


@pytest.mark.parametrize("change", [
    lambda text: text.replace("filter_c1 ", "filter_cl "),
    lambda text: text.replace("filter_r 20000", "filter_r 20k0"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("dtc_delay_127 ")),
    lambda text: text + "filter_r 20000\n",
    lambda text: text.replace("corner tt", "corner nokit"),
    lambda text: text.replace("smp_points 61", "smp_points 60"),
    lambda text: "",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pulse_delay ")),
    lambda text: text.replace("pulse_delay 1.5e-09", "pulse_delay 1.5e-08"),
    lambda text: text.replace("pulse_delay 1.5e-09", "pulse_delay -1.5e-09"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vctrl_load_capacitance ")),
    lambda text: text.replace("vctrl_load_capacitance 0", "vctrl_load_capacitance -1e-13"),
])
def test_garbled_file_fails(change):
    with pytest.raises(loop.ParameterError):
        loop.load_parameters(change(loop.format_parameters(parameters())))


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop.ParameterError):
        loop.read_parameters(tmp_path / "none.txt")
