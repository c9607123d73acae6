import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import pllmeas  # noqa: E402
import replay  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "loop_logic.v"]
VDD = 1.8
T_REF = 20e-9
CYCLES = 14
FIRST_EDGE = 2e-9
EDGE = 100e-12                    # reference and sign ramps
OUTPUT_DELAY = 10e-12
OUTPUT_EDGE = 60e-12
DYNAMIC = ["m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6", "sampler_en", "helper_en"]
INPUTS = ["ref_clk", "sign", "div_clk", "hit", "edge_lo", "edge_hi"]
SIGN_PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0]
GAIN = 45000000


# WAVEFORMS

def time_grid(stop, seed=5):
    """Steps of 3 to 14 ps, as ngspice takes them."""
    steps = np.random.default_rng(seed).uniform(3e-12, 14e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ramps(time, changes, start, edge):
    """A waveform from its starting level and (time, level) changes, each a linear ramp of the
    given length centred on its time."""
    wave = np.full(time.size, float(start))
    level = float(start)
    for moment, new in changes:
        fraction = np.clip((time - moment + edge / 2) / edge, 0.0, 1.0)
        wave = np.where(time >= moment - edge / 2, level + (new - level) * fraction, wave)
        level = float(new)
    return VDD * wave


def logic_times(time, changes):
    """Picosecond at which the logic sees each change, by the adc_bridge rule written out here:
    the first saved point past vdd/2, plus 1 ps."""
    found = []
    for moment, _ in changes:
        after = time[time > moment]
        found.append(int(round((after[0] + 1e-12) * 1e12)))
    return found


def stimulus(sign_pattern=SIGN_PATTERN, late_fall=None):
    """Reference and sign changes, a sign change 5 ns into each high phase. late_fall names a cycle
    whose falling reference edge comes one cycle late, so the reference stays high through the
    next rising edge."""
    reference = []
    for cycle in range(CYCLES):
        rise = FIRST_EDGE + cycle * T_REF
        if late_fall is None or cycle != late_fall + 1:
            reference.append((rise, 1))
        if cycle != late_fall:
            reference.append((rise + T_REF / 2, 0))
    sign, level = [], 0
    for cycle, value in enumerate(sign_pattern):
        if value != level:
            sign.append((FIRST_EDGE + cycle * T_REF + 5e-9, value))
            level = value
    return reference, sign


# KNOWN ANSWER

def rtl_outputs(work, time, reference, sign, gain=GAIN):
    """The outputs of loop_logic in Icarus, driven at the logic's own times, as (ps, word)."""
    events = sorted([(tick, "ref_clk", value) for tick, (_, value) in zip(logic_times(time, reference), reference)]
                    + [(tick, "sign", value) for tick, (_, value) in zip(logic_times(time, sign), sign)])
    word = "{" + ", ".join(DYNAMIC) + "}"
    lines = ["`timescale 1ps/1ps", "module answer_tb;",
             "    reg ref_clk = 0, sign = 0;", f"    wire {', '.join(DYNAMIC)};",
             f"    wire [{len(DYNAMIC) - 1}:0] word = {word};",
             f"    loop_logic #(.GAIN_INIT({gain})) dut (.ref_clk(ref_clk), .sign(sign), .div_clk(1'b0), .hit(1'b1),"
             " .edge_lo(1'b0), .edge_hi(1'b0), " + ", ".join(f".{name}({name})" for name in DYNAMIC) + ");",
             '    always @(word) $strobe("%0t %b", $time, word);',
             "    initial begin"]
    now = 0
    for tick, name, value in events:
        lines.append(f"        #{tick - now} {name} = {value};")
        now = tick
    lines += [f"        #{int(time[-1] * 1e12) - now} $finish;", "    end", "endmodule"]
    bench = work / "answer_tb.v"
    bench.write_text("\n".join(lines) + "\n")
    image = work / "answer.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "answer_tb", "-o", str(image), *map(str, SOURCES), str(bench)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = re.findall(r"(?m)^(\d+) ([01]+)$", done.stdout)
    assert found, done.stdout
    return [(int(tick), bits) for tick, bits in found]


def applied(time, record, flip=None):
    """Analog outputs as the dac_bridge gives them, 10 ps after each change with a 60 ps edge. A flip
    of (output, start, stop) inverts that output over the span, in seconds."""
    waves = {}
    for index, name in enumerate(DYNAMIC):
        changes, level = [], None
        for tick, bits in record:
            value = int(bits[index])
            if level is None:
                start = level = value
            elif value != level:
                changes.append((tick * 1e-12 + OUTPUT_DELAY + OUTPUT_EDGE / 2, value))
                level = value
        if flip and flip[0] == name:
            _, begin, end = flip
            before = [value for moment, value in changes if moment < begin]
            inside = [value for moment, value in changes if begin <= moment < end]
            level_at_begin = before[-1] if before else start
            level_at_end = inside[-1] if inside else level_at_begin
            changes = sorted([(moment, 1 - value) if begin <= moment < end else (moment, value)
                              for moment, value in changes]
                             + [(begin, 1 - level_at_begin), (end, level_at_end)])
        waves[name] = ramps(time, changes, start, OUTPUT_EDGE)
    return waves


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    work = tmp_path_factory.mktemp("replay")
    time = time_grid(FIRST_EDGE + CYCLES * T_REF)
    reference, sign = stimulus()
    record = rtl_outputs(work, time, reference, sign)
    return work, time, reference, sign, record


def inputs_for(time, reference, sign):
    zero = np.zeros(time.size)
    return {"ref_clk": ramps(time, reference, 0, EDGE), "sign": ramps(time, sign, 0, EDGE),
            "div_clk": zero, "hit": np.full(time.size, VDD), "edge_lo": zero, "edge_hi": zero}


def run_check(work, time, inputs, outputs, tag="run", parameters=None, sources=SOURCES):
    parameters = {"GAIN_INIT": GAIN} if parameters is None else parameters
    return replay.check(work, tag, "loop_logic", sources, parameters, time, inputs, outputs, VDD)


# DIGITISING

def test_transitions_take_the_first_point_past_the_threshold():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * 1e-9
    wave = np.array([1.8, 1.7, 0.95, 0.85, 0.1, 0.3, 0.91, 1.8])
    start, moments, levels = replay.transitions(time, wave, VDD)
    assert start == 1
    assert moments == pytest.approx([3e-9 + 1e-12, 6e-9 + 1e-12], abs=1e-18)
    assert list(levels) == [0, 1]


def test_crossings_are_interpolated_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0])
    assert replay.crossings(time, wave, VDD) == pytest.approx([0.5, 2.5])


# KNOWN ANSWERS

def test_replay_of_the_rtl_gives_no_difference(case):
    work, time, reference, sign, record = case
    result = run_check(work, time, inputs_for(time, reference, sign), applied(time, record))
    assert result.differences == 0, result.first
    assert result.first is None
    assert result.compared >= 3 * (CYCLES - 2)


def test_the_replay_sees_each_input_change_at_the_logic_time(case):
    work, time, reference, sign, record = case
    run_check(work, time, inputs_for(time, reference, sign), applied(time, record), tag="times")
    expected = sorted([(tick, 0, value) for tick, (_, value) in zip(logic_times(time, reference), reference)]
                      + [(tick, 1, value) for tick, (_, value) in zip(logic_times(time, sign), sign)])
    written = [tuple(map(int, line.split())) for line in (work / "times_stimulus.txt").read_text().splitlines()]
    assert written == expected


def test_a_code_bit_flipped_for_one_cycle_is_one_difference(case):
    work, time, reference, sign, record = case
    fall = FIRST_EDGE + 7 * T_REF + T_REF / 2
    flip = ("c3", fall + 100e-12, fall + T_REF + 100e-12)
    result = run_check(work, time, inputs_for(time, reference, sign), applied(time, record, flip))
    assert result.differences == 1
    assert flip[1] < result.times[0] < flip[1] + T_REF / 2
    assert "c3=" in result.first and "c2=" not in result.first


def test_a_falling_reference_edge_one_cycle_late_is_found(case):
    work, time, reference, sign, record = case
    late, _ = stimulus(late_fall=6)
    assert len(late) == len(reference) - 2
    result = run_check(work, time, inputs_for(time, late, sign), applied(time, record))
    assert result.differences >= 1
    assert result.times[0] > FIRST_EDGE + 6 * T_REF + T_REF / 2


def test_the_parameters_reach_the_replayed_logic(case):
    work, time, reference, sign, record = case
    result = run_check(work, time, inputs_for(time, reference, sign), applied(time, record), parameters={})
    assert result.differences >= 1


# MISSING OR GARBLED INPUT

def garble(time, inputs, outputs, how):
    inputs, outputs = dict(inputs), dict(outputs)
    if how == "missing input":
        del inputs["hit"]
    elif how == "unknown input":
        inputs["lock"] = inputs["hit"]
    elif how == "unknown output":
        outputs["smp_en"] = outputs.pop("sampler_en")
    elif how == "no output":
        outputs = {}
    elif how == "short waveform":
        outputs["c0"] = outputs["c0"][:-1]
    elif how == "not finite":
        inputs["sign"] = inputs["sign"].copy()
        inputs["sign"][100] = np.nan
    elif how == "time not increasing":
        time = time.copy()
        time[50] = time[49]
    elif how == "reference still":
        inputs["ref_clk"] = np.zeros(time.size)
    return time, inputs, outputs


@pytest.mark.parametrize("how", ["missing input", "unknown input", "unknown output", "no output", "short waveform",
                                 "not finite", "time not increasing", "reference still"])
def test_garbled_vectors_raise(case, how):
    work, time, reference, sign, record = case
    time, inputs, outputs = garble(time, inputs_for(time, reference, sign), applied(time, record), how)
    with pytest.raises(replay.ReplayFailed):
        run_check(work, time, inputs, outputs, tag="garbled")


def test_icarus_failures_raise(case, tmp_path):
    work, time, reference, sign, record = case
    inputs, outputs = inputs_for(time, reference, sign), applied(time, record)
    with pytest.raises(replay.ReplayFailed):
        run_check(work, time, inputs, outputs, tag="unknown", parameters={"NOKIT": 1})
    with pytest.raises(replay.ReplayFailed):
        run_check(work, time, inputs, outputs, tag="missing", sources=SOURCES + [tmp_path / "absent.sv"])
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input wire a; endmodule\n")
    with pytest.raises(replay.ReplayFailed):
        run_check(work, time, inputs, outputs, tag="broken", sources=SOURCES + [broken])


@pytest.mark.parametrize("text", ["", "12 0101\n", "12 01x1 7\n", "twelve 011\n", "20 011\n10 010\n", "-5 011\n"])
def test_unreadable_record_raises(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(replay.ReplayFailed):
        replay.read_record(path, 3)


# NGSPICE

def test_reversals_are_counted_and_the_replay_matches(tmp_path, monkeypatch):
    deck = (ROOT / "tests" / "cases" / "cosim_reversal.sp").read_text().splitlines()
    assert deck[-1] == ".end"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", f"-Ploop_logic.GAIN_INIT={GAIN}",
                    "-o", str(tmp_path / "loop_logic.vvp"), *map(str, SOURCES)], check=True, capture_output=True)
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)
    text = loopdeck.ngspice("cosim_reversal", deck[:-1])

    printed = re.findall(r"Error: time reversal \((\S+?)->(\S+?)\) in Icarus Shim VPI!", text)
    cost = loopdeck.COSTS["cosim_reversal"]
    assert cost.reversals == len(printed) > 0
    assert cost.reversal_ps == pytest.approx(max(1e12 * (float(a) - float(b)) for a, b in printed))

    names = ["v(ref)", "v(sign)", "v(hit)", "v(tie)"] + [f"v(d_{name})" for name in DYNAMIC]
    data = pllmeas.read_wrdata(tmp_path / "cosim_reversal.txt", names)
    inputs = dict(zip(INPUTS, [data[name] for name in ("v(ref)", "v(sign)", "v(tie)", "v(hit)", "v(tie)", "v(tie)")]))
    outputs = {name: data[f"v(d_{name})"] for name in DYNAMIC}
    result = replay.check(tmp_path, "deck", "loop_logic", SOURCES, {"GAIN_INIT": GAIN}, data["time"], inputs,
                          outputs, VDD, delay=25e-12)
    assert result.differences == 0, result.first
    assert result.compared > 20
    result = replay.check(tmp_path, "default", "loop_logic", SOURCES, {}, data["time"], inputs, outputs, VDD,
                          delay=25e-12)
    assert result.differences >= 1


def echo_deck(messages, extra=()):
    return (["deck that prints shim messages", "r1 a 0 1k", "v1 a 0 1", ".tran 1n 10n", ".control", "run"]
            + [f'echo "{message}"' for message in messages] + list(extra) + [".endc"])


def reversal(vvp_time, target):
    return f"Error: time reversal ({vvp_time:.10g}->{target:.10g}) in Icarus Shim VPI!"


@pytest.mark.parametrize("depths", [[10, 30, 20], [30, 20, 10], [10, 20, 30]])
def test_reversal_lines_are_counted_with_the_deepest(tmp_path, monkeypatch, depths):
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)
    messages = [reversal(5e-9 * (k + 1), 5e-9 * (k + 1) - depth * 1e-12) for k, depth in enumerate(depths)]
    loopdeck.ngspice("echo", echo_deck(messages))
    cost = loopdeck.COSTS["echo"]
    assert cost.reversals == 3
    assert cost.reversal_ps == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("messages, extra", [
    ([reversal(2e-9, 1.99e-9)], ["wrdata broken.txt v(nowhere)"]),
    (["Error: time reversal (soon->later) in Icarus Shim VPI!"], []),
    (["Error: time reversal (2e-09->1.99e-09) in Verilator"], []),
    ([reversal(2e-9, 1.99e-9), "Error: Event queue overflow at 2e-09."], []),
])
def test_other_error_lines_still_fail_the_run(tmp_path, monkeypatch, messages, extra):
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)
    with pytest.raises(loopdeck.SimulationFailed):
        loopdeck.ngspice("broken", echo_deck(messages, extra))
