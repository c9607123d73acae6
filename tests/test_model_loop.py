import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
BINARY = ROOT / "build" / "model" / "loop"


@pytest.fixture(scope="module")
def binary():
    sys.path.insert(0, str(ROOT / "model"))
    import cases
    cases.build()
    return BINARY


def bring_up(binary, *arguments, params=NOMINAL):
    done = subprocess.run([str(binary), f"+model_params={params}", *arguments], capture_output=True, text=True)
    return done, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_driver_brings_the_nominal_loop_to_lock(binary):
    done, figures = bring_up(binary, "--int-n", "13", "--frac", "61440", "--max-polls", "16", "--poll-cycles", "2048",
                             "--hold", "4096")
    assert done.returncode == 0, done.stderr
    assert figures["locked"] == 1 and figures["held"] == 1
    assert figures["assertion_failures"] == 0
    # the nominal DTC step is 28.98 ps, so K settles near 20 ns / 28.98 ps = 690
    assert figures["gain"] == pytest.approx(690, abs=5)
    assert "LOCKED" in done.stdout


def test_poll_is_bounded_when_the_loop_cannot_lock(binary, tmp_path):
    # with no sampler charge the loop cannot hold the window
    params = tmp_path / "dead.txt"
    params.write_text(re.sub(r"^(smp_charge_\d+) \S+$", r"\1 0", NOMINAL.read_text(), flags=re.M))
    done, figures = bring_up(binary, "--int-n", "13", "--frac", "61440", "--max-polls", "6", "--poll-cycles", "2048",
                             params=params)
    assert done.returncode == 0, done.stderr
    assert figures["locked"] == 0 and figures["held"] == 0
    assert "after 6 polls" in done.stdout


def test_a_bad_parameter_set_stops_the_loop(binary, tmp_path):
    params = tmp_path / "bad.txt"
    params.write_text(NOMINAL.read_text().replace("dtc_delay_7 ", "dtc_delay_seven "))
    done, _ = bring_up(binary, params=params)
    assert done.returncode != 0
    assert "dtc_delay_7" in done.stdout + done.stderr


@pytest.mark.parametrize("corner, t0, step, frac, true_gain", [
    ("slow", 1.889e-9, 35.71e-12, 64512, 560.1),
    ("fast", 1.031e-9, 23.37e-12, 1024, 855.8),
])
def test_gain_crosses_the_dtc_spread_from_its_reset_value(binary, tmp_path, corner, t0, step, frac, true_gain):
    # the slow and fast corners' DTC step and code-0 delay on the nominal set, K starting at 714
    params = tmp_path / f"{corner}.txt"
    params.write_text(re.sub(r"^dtc_delay_(\d+) \S+$", lambda m: f"dtc_delay_{m.group(1)} {t0 + int(m.group(1)) * step:.6e}",
                             NOMINAL.read_text(), flags=re.M))
    done, figures = bring_up(binary, "--int-n", "13", "--frac", str(frac), "--max-polls", "16", "--poll-cycles", "4096",
                             "--hold", "8192", params=params)
    assert done.returncode == 0, done.stderr
    assert figures["locked"] == 1 and figures["held"] == 1
    assert figures["gain"] == pytest.approx(true_gain, rel=0.01)


@pytest.mark.parametrize("drift, side", [(-4000, "high"), (400, "low")])
def test_drift_raises_the_edge_flag_in_lock(binary, drift, side):
    # the band rule leaves vctrl above vmid in lock, so the downward drift must be the larger
    done, figures = bring_up(binary, "--int-n", "13", "--frac", "61440", "--max-polls", "16", "--poll-cycles", "2048",
                             "--hold", "4096", "--drift", str(drift), "--drift-cycles", "120000")
    assert done.returncode == 0, done.stderr
    assert figures["drift_flag"] == 1 and figures["drift_locked"] == 1
    vctrl = float(re.search(r"vctrl (\S+) V", done.stdout).group(1))
    assert (vctrl > 1.14) if side == "high" else (vctrl < 0.46)
