import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_model  # noqa: E402
from loopdeck import SimulationFailed  # noqa: E402


# COUNTING

def test_constant_modulus_arms_every_modulus_edges():
    assert divider_model.arming_edges(5, [13], 40) == [5, 18, 31]


def test_modulus_taken_at_each_arming():
    assert divider_model.arming_edges(3, [13, 14, 13, 8], 45) == [3, 16, 30, 43]
    assert divider_model.arming_edges(3, [14, 13, 13, 8], 45) == [3, 17, 30, 43]


def test_output_high_from_arming_to_count_four():
    state, levels = divider_model.FIRST_RUN + 1, []
    for _ in range(14):
        state = divider_model.next_state(state, 13)
        levels.append(divider_model.state_outputs(state))
    assert [armed for armed, _ in levels] == [1] + [0] * 12 + [1]
    assert [output for _, output in levels] == [1] * 9 + [0] * 4 + [1]


def test_output_low_before_first_arming():
    state = divider_model.FIRST_RUN + 9
    for _ in range(8):
        state = divider_model.next_state(state, 13)
        assert divider_model.state_outputs(state) == (0, 0)


def test_bad_modulus_and_start_fail():
    with pytest.raises(SimulationFailed):
        divider_model.next_state(5, 7)
    with pytest.raises(SimulationFailed):
        divider_model.state_table(0)


def test_first_count_known_answer():
    # ckn crossings at 0.375, 1.375, ... ns on a 1 GHz ring with the node three eighths on
    assert divider_model.first_count(1e9, 10.0e-9, 0.0, 0.375) == 10
    assert divider_model.first_count(1e9, 9.3e-9, 0.0, 0.375) == 9
    assert divider_model.first_count(1e9, 10.0e-9, 0.0, 0.375, since=0.125e-9) == 10
    assert divider_model.first_count(1e9, 10.0e-9, 0.0, 0.375, since=1.125e-9) == 9
    with pytest.raises(SimulationFailed):
        divider_model.first_count(1e9, 0.2e-9, 0.0, 0.375)


def test_release_in_the_first_low_stretch():
    # node rising at 0.375 ns: low from -0.125 to 0.375 ns, lowest at 0.125 ns
    assert divider_model.release_time(1e9, 0.0, 0.375) == pytest.approx(0.125e-9)
    # node rising at 0.1 ns (start phase 0.275): lowest at -0.15 ns, so the next stretch
    assert divider_model.release_time(1e9, 0.275, 0.375) == pytest.approx(0.85e-9)
    # node lowest at 10 ps, before the earliest release
    assert divider_model.release_time(1e9, 0.115, 0.375) == pytest.approx(1.01e-9)
    for phase0 in np.linspace(0, 1, 17):
        release = divider_model.release_time(1e9, phase0, 0.875)
        assert 20e-12 <= release < 1.02e-9
        assert np.sin(2 * np.pi * (1e9 * release + phase0 - 0.875)) == pytest.approx(-1.0)


# STATE FILE

def test_table_lines():
    lines = divider_model.state_table(17).splitlines()
    assert len(lines) == 8 * len(divider_model.states(17))
    assert all(len(line) <= 80 for line in lines)
    assert lines[0] == "1 0s 0s 0 0 0 -> 108"
    assert "113 1s 1s 0 0 0 -> 12" in lines
    assert "201 0s 0s 0 0 0 -> 108" in lines


DECK = """divider table in XSPICE
vck ck 0 pulse(0 1 0.3n 10p 10p 0.49n 1n)
rck ck 0 1k
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model low d_pulldown
.model high d_pullup
.model table d_state(clk_delay=1p reset_delay=1p state_file="table.in" reset_state={reset})
ack [ck] [g_ck] adc
alow g_low low
ahigh g_high high
atable [{bits}] g_ck g_low [g_armed g_out] table
aout [g_armed g_out] [armed out] dac
.tran 10p 45n
.control
run
set wr_singlescale
set wr_vecnames
wrdata table.txt v(armed) v(out)
.endc
.end
"""


def test_table_in_ngspice(tmp_path):
    # modulus 14: m0 low, m1 high, m2 high
    (tmp_path / "table.in").write_text(divider_model.state_table(4))
    deck = DECK.format(reset=divider_model.FIRST_RUN + 4, bits="g_low g_high g_high")
    (tmp_path / "table.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-400:]
    data = np.loadtxt(tmp_path / "table.txt", skiprows=1)
    time, armed = data[:, 0], data[:, 1]
    rising = time[1:][(armed[:-1] < 0.5) & (armed[1:] >= 0.5)]
    # clock edges at 0.305 ns + k ns, so the 4th and the 18th and the 32nd arm
    assert np.allclose(rising * 1e9, [3.3, 17.3, 31.3], atol=0.05)
    expected = divider_model.arming_edges(4, [14], 45)
    assert expected == [4, 18, 32]
