import numbers
import pathlib
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

INPUT_DELAY = 1e-12               # rise and fall delay of the benches' adc_bridge
# Instants closer than this to a transition of an applied output are not compared. It covers
# the d_cosim delay (10 ps at most in the benches) and the dac_bridge's 60 ps edge.
GUARD = 100e-12
TICK = 1e-12                      # the benches' timescale


class ReplayFailed(RuntimeError):
    pass


@dataclass
class Replay:
    differences: int
    first: str | None
    compared: int
    times: list = field(default_factory=list)


# INPUT CHECKS

def _waveform(values, name, size):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size != size:
        raise ReplayFailed(f"{name} has {array.size} points, the time vector {size}")
    if not np.all(np.isfinite(array)):
        raise ReplayFailed(f"{name} holds a value that is not finite")
    return array


def ports(top, sources):
    """(inputs, outputs) of a module's scalar ports, from its Verilog text."""
    for path in sources:
        text = re.sub(r"//[^\n]*", "", pathlib.Path(path).read_text())
        found = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\);", text, re.S)
        if not found:
            continue
        header = found.group(1)
        if re.search(r"\b(input|output|inout)\s+(wire\s+|logic\s+|reg\s+)?\[", header):
            raise ReplayFailed(f"{top} has a vector port, the replay drives scalar ports only")
        inputs = re.findall(r"\binput\s+(?:wire\s+|logic\s+)?(\w+)", header)
        outputs = re.findall(r"\boutput\s+(?:wire\s+|logic\s+|reg\s+)?(\w+)", header)
        if not inputs or not outputs:
            raise ReplayFailed(f"{top}: no input or no output port found")
        return inputs, outputs
    raise ReplayFailed(f"no source holds module {top}")


# DIGITISING

def transitions(time, wave, vdd, delay=INPUT_DELAY):
    """Starting level and (time, level) of each change of a waveform as an adc_bridge with both
    thresholds at vdd/2 passes it on: at the first saved point past the threshold, plus the delay."""
    level = wave > vdd / 2
    changed = np.flatnonzero(level[1:] != level[:-1]) + 1
    return int(level[0]), time[changed] + delay, level[changed].astype(int)


def crossings(time, wave, vdd):
    """Times where a waveform crosses vdd/2 either way, linearly interpolated."""
    above = wave > vdd / 2
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (vdd / 2 - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels(wave, vdd):
    """'1', '0' or 'x' (between a quarter and three quarters of vdd) of each value."""
    return np.where(wave > 0.75 * vdd, "1", np.where(wave < 0.25 * vdd, "0", "x"))


# TESTBENCH

def testbench(tag, top, inputs, outputs, parameters, initial, stop):
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    overrides = ", ".join(f".{name}({value})" for name, value in parameters.items())
    word = "{" + ", ".join(outputs) + "}"
    lines = ["`timescale 1ps/1ps", "module replay_tb;"]
    lines += [f"    reg {name} = 1'b{initial[name]};" for name in inputs]
    lines += [f"    wire {name};" for name in outputs]
    lines += [f"    wire [{len(outputs) - 1}:0] word = {word};"]
    lines += [f"    {top} #({overrides}) dut ({connections});" if overrides else f"    {top} dut ({connections});"]
    lines += ["    integer stimulus, record, found, port, value;", "    reg [63:0] when;", "",
              "    always @(word) if (record != 0) $fstrobe(record, \"%0t %b\", $time, word);", "",
              "    initial begin",
              f'        stimulus = $fopen("{tag}_stimulus.txt", "r");',
              f'        record = $fopen("{tag}_record.txt", "w");',
              '        if (stimulus == 0 || record == 0) begin $display("replay: cannot open its files"); $finish; end',
              "        #0 $fstrobe(record, \"%0t %b\", $time, word);",
              "        found = $fscanf(stimulus, \"%d %d %d\\n\", when, port, value);",
              "        while (found == 3) begin",
              "            #(when - $time);",
              "            case (port)"]
    lines += [f"                {index}: {name} = value;" for index, name in enumerate(inputs)]
    lines += ['                default: $display("replay: bad port %0d", port);',
              "            endcase",
              "            found = $fscanf(stimulus, \"%d %d %d\\n\", when, port, value);",
              "        end",
              "        if (!$feof(stimulus)) $display(\"replay: unreadable stimulus\");",
              f"        #({stop} - $time);",
              '        $display("replay: done at %0t", $time);',
              "        $fclose(record);",
              "        $finish;",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def run_icarus(work, tag, top, sources, bench):
    image = work / f"{tag}.vvp"
    command = ["iverilog", "-g2012", "-s", "replay_tb", "-o", str(image)]
    command += [str(path) for path in sources] + [str(bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ReplayFailed(f"iverilog: {(done.stderr + done.stdout).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", image.name], cwd=work, capture_output=True, text=True)
    (work / f"{tag}.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if line.startswith(("ERROR", "FATAL", "SORRY", "replay: bad", "replay: unread", "replay: cannot"))]
    if done.returncode != 0 or problems:
        raise ReplayFailed(f"vvp exit {done.returncode}: {problems[:3]}")
    if not re.search(r"(?m)^replay: done at \d+$", done.stdout):
        raise ReplayFailed("the replay did not reach its end")


def read_record(path, width):
    """Change times (ps) and output words of the replay's record; the last word of a time stands."""
    times, words = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit() or not re.fullmatch(rf"[01xz]{{{width}}}", fields[1]):
            raise ReplayFailed(f"{path}:{number}: unreadable record line {line!r}")
        when = int(fields[0])
        if times and when < times[-1]:
            raise ReplayFailed(f"{path}:{number}: time goes back")
        if times and when == times[-1]:
            words[-1] = fields[1]
        else:
            times.append(when)
            words.append(fields[1])
    if not times:
        raise ReplayFailed(f"{path}: empty record")
    return np.array(times, dtype=float), words


# COMPARISON

def instants(edges, applied, guard):
    """The middle of every half period and the last picosecond before every reference edge, less
    those within the guard of a transition of an applied output."""
    middles = (edges[:-1] + edges[1:]) / 2
    before = edges[1:] - TICK
    chosen = np.sort(np.concatenate([middles, before]))
    if applied.size:
        position = np.searchsorted(applied, chosen)
        after = np.abs(applied[np.minimum(position, applied.size - 1)] - chosen)
        ahead = np.abs(chosen - applied[np.maximum(position - 1, 0)])
        chosen = chosen[np.minimum(after, ahead) > guard]
    return chosen


def describe(moment, names, applied, replayed):
    run = ", ".join(f"{name}={value}" for name, value in zip(names, applied))
    logic = ", ".join(f"{name}={value}" for name, value in zip(names, replayed))
    return f"At {moment * 1e9:.3f} ns the run applied {run} where the replayed logic gives {logic}."


def check(work, tag, top, sources, parameters, time, inputs, outputs, vdd, delay=INPUT_DELAY, guard=GUARD):
    """Replay the logic alone in Icarus on a run's inputs at its saved time points and compare it
    with the outputs that the run applied. Every way the comparison cannot be made raises."""
    work = pathlib.Path(work)
    sources = [pathlib.Path(path) for path in sources]
    for path in sources:
        if not path.is_file():
            raise ReplayFailed(f"{path}: no such source")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ReplayFailed("the time vector must be finite and strictly increasing")
    if not vdd > 0:
        raise ReplayFailed("vdd must be positive")
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not isinstance(value, numbers.Integral):
            raise ReplayFailed(f"parameter {name}={value!r} is not an integer parameter")

    # PORTS
    input_ports, output_ports = ports(top, sources)
    missing = [name for name in input_ports if name not in inputs]
    if missing:
        raise ReplayFailed(f"no waveform for input {', '.join(missing)}")
    extra = [name for name in inputs if name not in input_ports]
    unknown = [name for name in outputs if name not in output_ports]
    if extra or unknown:
        raise ReplayFailed(f"{top} has no port {', '.join(extra + unknown)}")
    if not outputs:
        raise ReplayFailed("no applied output to compare")
    if "ref_clk" not in inputs:
        raise ReplayFailed("the comparison instants need ref_clk")
    driven = {name: _waveform(inputs[name], name, time.size) for name in input_ports}
    applied = {name: _waveform(wave, name, time.size) for name, wave in outputs.items()}
    names = list(applied)

    # STIMULUS
    initial, events = {}, []
    for index, name in enumerate(input_ports):
        initial[name], moments, values = transitions(time, driven[name], vdd, delay)
        ticks = np.rint(moments / TICK).astype(np.int64)
        events += [(tick, index, value) for tick, value in zip(ticks, values)]
    events.sort()
    (work / f"{tag}_stimulus.txt").write_text("".join(f"{tick} {index} {value}\n" for tick, index, value in events))
    stop = max([int(np.ceil(time[-1] / TICK))] + [tick + 1 for tick, _, _ in events[-1:]])
    bench = work / f"{tag}_tb.v"
    bench.write_text(testbench(tag, top, input_ports, names, dict(parameters), initial, stop))
    run_icarus(work, tag, top, sources, bench)
    change_times, words = read_record(work / f"{tag}_record.txt", len(names))

    # INSTANTS
    _, edges, _ = transitions(time, driven["ref_clk"], vdd, delay)
    moved = np.sort(np.concatenate([crossings(time, wave, vdd) for wave in applied.values()]))
    chosen = instants(edges, moved, guard)
    if chosen.size == 0:
        raise ReplayFailed("no instant to compare at: the reference has fewer than two edges or no settled stretch")

    # COMPARE
    columns = np.array([levels(np.interp(chosen, time, applied[name]), vdd) for name in names]).T
    position = np.searchsorted(change_times, chosen / TICK, side="right") - 1
    differences, first, times, open_difference = 0, None, [], False
    for moment, row, index in zip(chosen, columns, position):
        replayed = words[index] if index >= 0 else "x" * len(names)
        wrong = [k for k in range(len(names)) if row[k] == "x" or replayed[k] != row[k]]
        if wrong and not open_difference:
            differences += 1
            times.append(float(moment))
            if first is None:
                first = describe(moment, [names[k] for k in wrong], [row[k] for k in wrong],
                                 [replayed[k] for k in wrong])
        open_difference = bool(wrong)
    return Replay(differences, first, int(chosen.size), times)
