import pathlib
import re
import subprocess

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
R, C1, C2 = 20e3, 40e-12, 1e-12
SLOPE = 0.2                       # ratio per volt of the linear tuning curves below


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("blocks")
    image = work / "blocks.vvp"
    sources = [ROOT / "model" / "model_pkg.sv"] + sorted(p for p in (ROOT / "model").glob("*.sv")
                                                        if p.name != "model_pkg.sv")
    built = subprocess.run(["iverilog", "-g2012", "-s", "block_bench", "-o", str(image)]
                           + [str(p) for p in sources] + [str(ROOT / "model" / "harness" / "block_bench.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return image, work


def run(bench, test, params, *extra):
    image, _ = bench
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+test={test}", *extra],
                          capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done, figures


def linear_tuning(path):
    lines = []
    for line in NOMINAL.read_text().splitlines():
        match = re.match(r"ring_tune_ratio_(\d+)_(\d+) ", line)
        if match:
            v = float(re.search(rf"^ring_tune_v_{match.group(2)} (\S+)$", NOMINAL.read_text(), re.M).group(1))
            line = f"{line.split()[0]} {1 + SLOPE * (v - 0.8):.12f}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


# FILTER
# vctrl and vc1 from the matrix exponential of the RC network, segment by segment.
def network(state, current, span):
    a = np.array([[-1 / (R * C2), 1 / (R * C2), current / C2],
                  [1 / (R * C1), -1 / (R * C1), 0.0],
                  [0.0, 0.0, 0.0]])
    return (expm(a * span) @ np.array([state[0], state[1], 1.0]))[:2]


def test_filter_follows_its_network(bench):
    _, figures = run(bench, "filter", NOMINAL)
    state = np.array([0.8, 0.7])                        # loaded at 1 ps
    state = network(state, 0.0, 2e-9 - 1e-12)
    at_5 = network(state, 10e-6, 3e-9)
    state = network(state, 10e-6, 5e-9)
    at_10 = network(state, 0.0, 3e-9)
    state = network(state, 0.0, 5e-9) + np.array([20e-15 / C2, 0.0])
    at_15 = network(state, 0.0, 3e-9)
    at_30 = network(state, 0.0, 18e-9)
    for name, expected in [("vctrl_5ns", at_5), ("vctrl_10ns", at_10), ("vctrl_15ns", at_15), ("vctrl_30ns", at_30)]:
        assert float(figures[name]) == pytest.approx(expected[0], abs=1e-9), name


def test_filter_takes_the_load_on_vctrl(bench, tmp_path):
    # 0.8 pF of C2 and 0.2 pF of load act as the 1 pF of C2 alone
    split = tmp_path / "split.txt"
    split.write_text(NOMINAL.read_text().replace("filter_c2 1.000000e-12", "filter_c2 8.000000e-13")
                     .replace("vctrl_load_capacitance 0.0000e+00", "vctrl_load_capacitance 2.0e-13"))
    _, whole = run(bench, "filter", NOMINAL)
    _, figures = run(bench, "filter", split)
    assert figures and all(float(figures[name]) == pytest.approx(float(whole[name]), abs=1e-12) for name in whole)
    alone = tmp_path / "alone.txt"
    alone.write_text(split.read_text().replace("vctrl_load_capacitance 2.0e-13", "vctrl_load_capacitance 0"))
    _, figures = run(bench, "filter", alone)
    assert float(figures["vctrl_15ns"]) != pytest.approx(float(whole["vctrl_15ns"]), abs=1e-6)


# SAMPLER

@pytest.mark.parametrize("delay", ["1.5000e-09", "4.2e-09"])
def test_sampler_delivers_its_charge_a_pulse_delay_after_the_dtc_edge(bench, tmp_path, delay):
    params = tmp_path / "delay.txt"
    params.write_text(NOMINAL.read_text().replace("pulse_delay 1.5000e-09", f"pulse_delay {delay}"))
    done, figures = run(bench, "sampler", params)
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures["packet_time"]) == pytest.approx(10e-9 + float(delay), abs=1e-15)
    # the nominal curve gives -0.195808 fC at 3.3 ps and -0.670994 fC at 21.4 ps
    expected = -0.195808e-15 + (20 - 3.3) / (21.4 - 3.3) * (-0.670994e-15 + 0.195808e-15)
    assert float(figures["packet_charge"]) == pytest.approx(expected, rel=1e-6)


def assert_refused(bench, tmp_path, part, edit, message):
    params = tmp_path / "bad.txt"
    params.write_text(edit(NOMINAL.read_text()))
    done, _ = run(bench, part, params)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("pulse_delay 1.5000e-09\n", ""), "has no pulse_delay"),
    (lambda text: text.replace("pulse_delay 1.5000e-09", "pulse_delay 1.2e-08"), "outside half a reference period"),
    (lambda text: text.replace("pulse_delay 1.5000e-09", "pulse_delay -1e-09"), "outside half a reference period"),
])
def test_sampler_fails_on_a_missing_or_bad_pulse_delay(bench, tmp_path, edit, message):
    assert_refused(bench, tmp_path, "sampler", edit, message)


def test_filter_fails_without_the_load_on_vctrl(bench, tmp_path):
    params = tmp_path / "bad.txt"
    params.write_text(NOMINAL.read_text().replace("vctrl_load_capacitance 0.0000e+00\n", ""))
    done, _ = run(bench, "filter", params)
    assert done.returncode != 0 and "has no vctrl_load_capacitance" in done.stdout + done.stderr


# RING
# With linear tuning curves the phase is f_band times the integral of 1 + SLOPE (vctrl - 0.8).
def test_ring_crossings_are_exact(bench, tmp_path):
    params = linear_tuning(tmp_path / "linear.txt")
    _, figures = run(bench, "ring", params)
    f_band = float(re.search(r"^ring_f_band_8 (\S+)$", params.read_text(), re.M).group(1))

    start = network(np.array([0.85, 0.75]), 0.0, 1e-12)     # the ring starts at 2 ps
    packet_time = 40e-9
    before = lambda t: network(start, 0.0, t - 2e-12)
    after_state = before(packet_time) + np.array([50e-15 / C2, 0.0])
    vctrl = lambda t: before(t)[0] if t < packet_time else network(after_state, 0.0, t - packet_time)[0]
    rate = lambda t: f_band * (1 + SLOPE * (vctrl(t) - 0.8))

    def advance(first, last):
        cuts = [first] + [t for t in (packet_time,) if first < t < last] + [last]
        return sum(quad(rate, a, b, epsabs=1e-13, epsrel=1e-13, limit=200)[0] for a, b in zip(cuts, cuts[1:]))

    # each crossing is found from the one before, so no integral spans more than 50 ns
    time, phase = 2e-12, 0.0
    for index, aim in [(1, 25.0), (2, 60.0), (3, 60.125)]:
        expected = brentq(lambda t: phase + advance(time, t) - aim, time, time + 60e-9, xtol=1e-20, rtol=1e-15)
        time, phase = expected, aim
        assert float(figures[f"crossing_{index}"]) == pytest.approx(expected, abs=2e-16), aim
    assert float(figures["crossing_2"]) > packet_time


# PARAMETER READER
def test_reader_takes_comments_blank_lines_and_indices(bench, tmp_path):
    params = tmp_path / "good.txt"
    params.write_text("# heading\n\n" + NOMINAL.read_text().replace("filter_r 2.000000e+04",
                                                                    "  filter_r\t2.0e4   # zero resistor"))
    done, figures = run(bench, "params", params)
    assert done.returncode == 0, done.stdout
    assert float(figures["filter_r"]) == 2.0e4
    assert figures["win_open_eighths"] == "-3"
    assert figures["corner"] == "nominal"
    assert float(figures["ring_f_band_63"]) == pytest.approx(2.7e8, rel=0.02)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("filter_r 2.000000e+04\n", ""), "has no filter_r"),
    (lambda text: text.replace("filter_r 2.000000e+04", "filter_r 2.0e4x"), "is not a number"),
    (lambda text: text.replace("filter_r 2.000000e+04", "filter_r 2e4 3e4"), "not a name and one value"),
    (lambda text: text.replace("filter_r 2.000000e+04", "filter_r"), "not a name and one value"),
    (lambda text: text + "filter_r 3e4\n", "gives filter_r twice"),
    (lambda text: text.replace("win_open_eighths -3", "win_open_eighths -2.5"), "not a whole number"),
])
def test_reader_fails_on_a_missing_or_garbled_name(bench, tmp_path, edit, message):
    assert_refused(bench, tmp_path, "params", edit, message)


def test_reader_fails_without_a_file(bench, tmp_path):
    done, _ = run(bench, "params", tmp_path / "none.txt")
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr
