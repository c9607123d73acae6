import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import spur  # noqa: E402

F_REF = 50e6
COUNT = 65536


def modulated(*tones, ramp=0.0, offset=0.0):
    """Phase in cycles: each tone is (beta in radians, frequency in Hz)."""
    t = np.arange(COUNT) / F_REF
    phase = offset + ramp * np.arange(COUNT)
    for beta, frequency in tones:
        phase = phase + beta * np.sin(2 * np.pi * frequency * t) / (2 * np.pi)
    return phase


@pytest.mark.parametrize("frequency", [12207.03125, 12500.0, 337219.0, 781250.0, 24.1e6])
def test_known_modulation_reads_its_sideband(frequency):
    # beta = 0.02 rad gives sidebands of 0.01, -40 dBc, on a bin or between bins
    result = spur.scan(modulated((0.02, frequency)), F_REF)
    assert result.worst.dbc == pytest.approx(-40.0, abs=0.05)
    assert result.worst.frequency == pytest.approx(frequency, rel=2e-3)


def test_twice_the_modulation_reads_six_db_more():
    quiet = spur.scan(modulated((0.01, 195312.5)), F_REF).worst.dbc
    loud = spur.scan(modulated((0.02, 195312.5)), F_REF).worst.dbc
    assert quiet == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert loud - quiet == pytest.approx(20 * math.log10(2), abs=0.05)


def test_the_larger_of_two_spurs_wins_in_either_order():
    first = spur.scan(modulated((0.004, 50e3), (0.02, 2e6)), F_REF)
    second = spur.scan(modulated((0.02, 50e3), (0.004, 2e6)), F_REF)
    assert first.worst.frequency == pytest.approx(2e6, rel=1e-3)
    assert second.worst.frequency == pytest.approx(50e3, rel=1e-3)
    assert first.worst.dbc == pytest.approx(-40.0, abs=0.05)
    assert second.worst.dbc == pytest.approx(-40.0, abs=0.05)


def test_a_spur_below_ten_khz_is_reported_apart():
    result = spur.scan(modulated((0.02, 5e3), (0.002, 1e6)), F_REF)
    assert result.worst.frequency == pytest.approx(1e6, rel=1e-3)
    assert result.worst.dbc == pytest.approx(-60.0, abs=0.1)
    assert result.close is not None
    assert result.close.frequency == pytest.approx(5e3, rel=0.05)
    assert result.close.dbc == pytest.approx(-40.0, abs=1.0)


def test_offset_and_frequency_error_are_not_spurs():
    result = spur.scan(modulated((0.002, 300e3), ramp=2e-4, offset=1234.5), F_REF)
    assert result.worst.dbc == pytest.approx(-60.0, abs=0.05)
    assert result.worst.frequency == pytest.approx(300e3, rel=1e-3)


def test_phase_in_cycles_not_radians():
    # one milli-cycle of peak phase is beta = 2 pi 1e-3 rad, -50.1 dBc
    t = np.arange(COUNT) / F_REF
    result = spur.scan(1e-3 * np.sin(2 * np.pi * 1e6 * t), F_REF)
    assert result.worst.dbc == pytest.approx(20 * math.log10(math.pi * 1e-3), abs=0.05)


@pytest.mark.parametrize("phase", [[], np.zeros(100), np.full(COUNT, np.nan), np.zeros((2, COUNT))])
def test_missing_or_garbled_records_fail(phase):
    with pytest.raises(ValueError):
        spur.scan(phase, F_REF)


def test_a_band_with_no_bin_fails():
    with pytest.raises(ValueError):
        spur.scan(modulated((0.02, 1e6)), F_REF, low=30e6, high=40e6)
