import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pllmeas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))

# CHANNEL
F_REF = 50e6
T_REF = 1.0 / F_REF
INT_N = 13
FRAC = 61440                      # 0.9375 x 2^16
CHANNEL = INT_N + FRAC / 65536.0
F_VCO = F_REF * CHANNEL
T_VCO = 1.0 / F_VCO

# RUN CHOICES
MAX_STEP = 14e-12
FIRST_EDGE = 2e-9                 # earliest first reference edge; the bias settles at the operating point
HELD_DELAY = 2e-9                 # from the DTC edge to the settled held difference
CODE_FRACTION = 12                # dropped bits of the code in the modulator

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2"]
LOGIC_OUTPUTS = ["b0", "b1", "b2", "b3", "b4", "b5", "m0", "m1", "m2",
                 "c0", "c1", "c2", "c3", "c4", "c5", "c6",
                 "smp_en", "help_en", "preset", "bias_en", "ldo_en"]
STATIC_OUTPUTS = ["b0", "b1", "b2", "b3", "b4", "b5", "preset", "bias_en", "ldo_en"]
DYNAMIC_OUTPUTS = [name for name in LOGIC_OUTPUTS if name not in STATIC_OUTPUTS]
LOGIC_INPUTS = {"div_clk": "div_logic", "hit": "hit_logic", "edge_lo": "edge_lo", "edge_hi": "edge_hi"}


class SimulationFailed(RuntimeError):
    pass

# PROGRESS

STARTED = time.monotonic()


def log(message):
    line = f"# [{(time.monotonic() - STARTED) / 60:5.1f} min] {message}"
    print(line, flush=True)
    with open(WORK / "progress.log", "a") as handle:
        handle.write(line + "\n")

# NETLISTS


def spice_lines(text):
    """Statements of a SPICE text, continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationFailed("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body statements)} of every .subckt in a SPICE text."""
    found = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance(line):
    """Name, nodes and subcircuit of an x instance."""
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


class Core:
    """The loop top as wired in spice/pll_core.sp, with the nets each block sees."""

    def __init__(self):
        cells = subcircuits(pathlib.Path(NETLIST).read_text())
        cells.update(subcircuits((WORK / "kit_extra.sp").read_text()))
        top = subcircuits((ROOT / "spice" / "pll_core.sp").read_text())
        if "pll_core" not in top:
            raise SimulationFailed("spice/pll_core.sp holds no pll_core")
        self.ports, self.body = top["pll_core"]
        self.cell_ports = {name: ports for name, (ports, _) in cells.items()}
        self.cells = cells
        self.instances = {}
        for line in self.body:
            if line[0].lower() == "x":
                name, nodes, cell = instance(line)
                self.instances[name] = (nodes, cell)

    def find(self, cell):
        names = [name for name, (_, kind) in self.instances.items() if kind == cell]
        if len(names) != 1:
            raise SimulationFailed(f"pll_core holds {len(names)} instances of {cell}, the bench needs one")
        return names[0]

    def nets(self, cell):
        """{port: net} of the single instance of a block."""
        name = self.find(cell)
        nodes, _ = self.instances[name]
        ports = self.cell_ports.get(cell)
        if ports is None or len(ports) != len(nodes):
            raise SimulationFailed(f"{name} does not match the ports of {cell}")
        return dict(zip(ports, nodes))

    def inner_nets(self, cell):
        """Nets inside a block that are not its ports."""
        ports, body = self.cells[cell]
        nets = set()
        for line in body:
            words = [word for word in line.split() if "=" not in word]
            if words[0][0].lower() in "xmrcl":
                nodes = words[1:-1] if words[0][0].lower() == "x" else words[1:3]
                nets.update(nodes)
        return sorted(nets - set(ports) - {"0"})

    def nets_below(self, cell, path):
        """Every net inside one instance of `cell`, down through its own and the kit's cells, as paths."""
        found = [f"{path}{net}".lower() for net in self.inner_nets(cell)]
        for line in self.cells[cell][1]:
            if line[0].lower() == "x":
                name, _, inner = instance(line)
                if inner in self.cells:
                    found += self.nets_below(inner, f"{path}{name}.")
        return found

    def divider_state(self, path):
        """The divider's count and window nodes, whose operating point is one of several stable states."""
        outputs = [f"{path}{self.nets('divider')[port]}".lower() for port in ("out", "win")]
        return outputs + self.nets_below("divider", f"{path}{self.find('divider')}.")

    def ring_nets(self):
        nets = self.nets("ring")
        return [nets[name] for name in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")]

    def derived(self, name, drop, extra_ports, additions=(), meters=()):
        """pll_core less the instances of the blocks in `drop` and the kit cells that then load only
        dropped or behavioural ring nets, with internal nets brought out as extra ports. Each block in
        `meters` has its (port, source name) output reach its net through a 0 V source."""
        dropped = {instance_name for instance_name, (_, cell) in self.instances.items() if cell in drop}
        quiet = set(self.ring_nets()) if "ring" in drop else set()
        while True:
            more = set()
            for instance_name, (nodes, cell) in self.instances.items():
                if instance_name in dropped or not cell.startswith("sky130_fd_sc_hd__"):
                    continue
                output = nodes[-1]
                users = {other for other, (other_nodes, _) in self.instances.items()
                         if other != instance_name and output in other_nodes}
                if nodes[0] in quiet and cell == "sky130_fd_sc_hd__inv_2":
                    more.add(instance_name)
                    quiet.add(output)
                elif users and users <= dropped and output not in self.ports and output not in extra_ports:
                    # a buffer that fed only dropped blocks; a cell that never fed anything is a load
                    more.add(instance_name)
            if not more - dropped:
                break
            dropped |= more
        metered = {self.find(cell): (self.cell_ports[cell].index(port), source) for cell, port, source in meters}
        lines = [f".subckt {name} " + " ".join(self.ports + list(extra_ports))]
        for line in self.body:
            if line[0].lower() == "x" and instance(line)[0] in dropped:
                continue
            if line[0].lower() == "c" and line.split()[1] in quiet:
                continue
            if line[0].lower() == "x" and instance(line)[0] in metered:
                index, source = metered[instance(line)[0]]
                words = line.split()
                net = words[1 + index]
                words[1 + index] = f"{net}_{source}"
                lines += [" ".join(words), f"{source} {net}_{source} {net} 0"]
                continue
            lines.append(line)
        lines += list(additions) + [f".ends {name}"]
        return lines


def kit_extra():
    """The kit cells that the top and the benches use beyond those of the listed blocks."""
    path = WORK / "kit_extra.sp"
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", pathlib.Path(NETLIST).read_text())}
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    text = []
    for cell in KIT_CELLS:
        if cell.lower() in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", library)
        if not found:
            raise SimulationFailed(f"the kit has no {cell}")
        text.append(found.group(0))
    path.write_text("\n".join(text) + "\n")

# SIMULATION


@dataclass
class Cost:
    minutes: float = 0.0
    cpu_minutes: float = 0.0
    timepoints: int = 0
    iterations: int = 0
    expansion_s: float = 0.0
    reversals: int = 0            # time reversals that the Icarus shim of d_cosim printed
    reversal_ps: float = 0.0      # the deepest of them


COSTS = {}


def deck_head(title):
    return [title, f".include {HEADER}", f".include {NETLIST}", f".include {WORK / 'kit_extra.sp'}",
            f"vdd vdd 0 {VDD}"]


def transient(stop, step=None, klu=True):
    step = step or MAX_STEP
    lines = [".options method=trap"]
    if klu:
        lines.append(".options klu")
    return lines + [f".tran {step:.3e} {stop:.5e} 0 {step:.3e}"]


def ngspice(name, lines, progress=False):
    """Write and run one deck; fail on any error line other than the co-simulation's time
    reversals, which are counted. With progress, the reference edges that the logic reports are
    logged as the run goes."""
    path = WORK / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    log(f"{name}: ngspice started")
    started = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=WORK, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    output = bytearray()
    reported = 0
    while True:
        chunk = os.read(process.stdout.fileno(), 65536)
        if not chunk:
            break
        output += chunk
        if not progress:
            continue
        values = re.findall(rb"reference edge (\d+)", chunk)
        if values and int(values[-1]) >= reported + 5:
            reported = int(values[-1])
            log(f"{name}: {reported} reference cycles")
    # The child is reaped here for its own usage, because RUSAGE_CHILDREN also takes in every
    # run that ended meanwhile in another thread.
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = output.decode(errors="replace")
    (WORK / f"{name}.log").write_text(text)
    # A reversal leaves the logic ahead of ngspice, so the run counts only once replay.check has
    # matched the logic alone against what the run applied.
    printed = text.lower().splitlines()
    reversals = [re.fullmatch(r"error: time reversal \(([-+.e0-9]+)->([-+.e0-9]+)\) in icarus shim vpi!", line.strip())
                 for line in printed]
    depths = [float(found.group(1)) - float(found.group(2)) for found in reversals if found]
    problems = [line for line, found in zip(printed, reversals)
                if not found and (line.startswith("error") or "timestep too small" in line
                                  or "simulation interrupted" in line or "fatal" in line or "can not be reused" in line)]
    minutes = (time.monotonic() - started) / 60
    cost = Cost(minutes, (usage.ru_utime + usage.ru_stime) / 60,
                reversals=len(depths), reversal_ps=1e12 * max(depths, default=0.0))
    for key, pattern in (("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("expansion_s", r"Subckt and Param expansion time\s*=\s*([0-9.]+)")):
        found = re.findall(pattern, text)
        if found:
            setattr(cost, key, float(found[-1]))
    COSTS[name] = cost
    per_point = 60e3 * minutes / cost.timepoints if cost.timepoints else float("nan")
    log(f"{name}: ngspice ended after {minutes:.2f} min ({cost.cpu_minutes:.2f} min of processor), {cost.timepoints:.0f} time points, "
        f"{cost.iterations:.0f} iterations, {per_point:.1f} ms a point")
    if depths:
        log(f"{name}: {cost.reversals} time reversals of the co-simulation, the deepest {cost.reversal_ps:.1f} ps")
    if process.returncode != 0 or problems:
        raise SimulationFailed(f"{name}: ngspice exit {process.returncode}: {problems[:3]}")
    return text


def control(name, vectors, extra=()):
    return [".control", "set num_threads=1", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors), *extra, ".endc"]


def read(name, vectors):
    return pllmeas.read_wrdata(WORK / f"{name}.txt", vectors)

# LOGIC LEVELS


def core_ports(core, extra=()):
    """Top-level nets for the ports of pll_core and its derived forms, named as the ports."""
    return ["0" if port == "vss" else port for port in core.ports] + list(extra)


def static_sources(core, values, skip=()):
    """Logic levels into the top's kit buffers through 1 kOhm, and loads on the new outputs."""
    lines = []
    for name in LOGIC_OUTPUTS:
        if name in skip:
            continue
        level = VDD if values.get(name, 0) else 0.0
        lines += [f"vs_{name} s_{name} 0 {level}", f"rs_{name} s_{name} d_{name} 1k"]
    return lines


def band_levels(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(6)}

# LOGIC


def logic_ports():
    text = (ROOT / "benches" / "cosim" / "loop_logic.v").read_text()
    return re.findall(r"(?m)^\s*input\s+wire\s+(\w+)", text)


def build_logic(name, top, sources, parameters):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(WORK / f"{name}.vvp")]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationFailed(f"iverilog: {done.stderr.strip()[:400]}")
    return WORK / f"{name}.vvp"


def logic_parameters(band, gain, loop_on=1):
    return {"INT_N": INT_N, "FRAC": FRAC, "RECIP": round(2 ** 19 / CHANNEL), "GAIN_INIT": gain,
            "BAND": band, "LOOP_ON": loop_on}


def modulator_history(parameters, cycles):
    """(modulus, code, remainder, dropped) after each of the logic's first falling edges, from the RTL
    alone. The modulus is that of the cycle from the sample that takes the code to the next one."""
    inputs = logic_ports()
    outputs = ["b0", "b1", "b2", "b3", "b4", "b5", "m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6",
               "sampler_en", "helper_en", "preset", "bias_en", "ldo_en"]
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    modulator = "dut.logic_core.modulator"
    text = ["`timescale 1ps/1ps", "module codes_tb;", "    reg ref_clk = 1'b0;"]
    text += [f"    wire {name} = 1'b0;" for name in inputs if name != "ref_clk"]
    text += [f"    wire {name};" for name in outputs]
    text += [f"    loop_logic dut ({connections});"]
    text += [f"    defparam dut.{key} = {value};" for key, value in parameters.items()]
    text += ["    integer k;", "    initial begin", "        #1000;",
             f"        for (k = 0; k < {cycles}; k = k + 1) begin",
             "            ref_clk = 1'b1; #10000; ref_clk = 1'b0; #5000;",
             '            $display("launch %0d %0d %0d %0d", 8 + {m2, m1, m0}, {c6, c5, c4, c3, c2, c1, c0},',
             f"                     {modulator}.remainder, {modulator}.dropped);",
             "            #5000;", "        end", "        $finish;", "    end", "endmodule"]
    bench = WORK / "codes_tb.v"
    bench.write_text("\n".join(text) + "\n")
    vvp = build_logic("codes", "codes_tb", [ROOT / "benches" / "cosim" / "loop_logic.v", bench], {})
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    found = [tuple(int(value) for value in row) for row in re.findall(r"launch (\d+) (\d+) (\d+) (\d+)", done.stdout)]
    if len(found) != cycles:
        raise SimulationFailed("the RTL code sequence could not be read")
    return found


def launched_codes(parameters, cycles):
    """(modulus, code) that the logic launches on each of its first falling edges, from the RTL alone."""
    return [(modulus, code) for modulus, code, _, _ in modulator_history(parameters, cycles)]


def quantization_steps(dropped):
    """Cycle-to-cycle steps of the code's quantization error, in codes, from the dropped bits after each
    launch. With first-order error feedback the error of code k is d[k-1] - d[k]."""
    fraction = np.asarray(dropped, dtype=float) / 2 ** CODE_FRACTION
    return np.diff(fraction[:-1] - fraction[1:])


def modulator_start(parameters, wrap, samples, history=128):
    """Reset values of the residue accumulator and its error feedback that start the logic inside its own
    steady sequence, with the other modulus on the cycle after sample `wrap`. Of the places in that
    sequence the one is taken whose steps of quantization error are smallest over the samples and into
    the first of them. Returns the parameters, the (modulus, code) to expect and each code's
    quantization error in codes."""
    steps = modulator_history(parameters, history)
    moduli = [modulus for modulus, _, _, _ in steps]
    rare = min(set(moduli), key=moduli.count)
    starts = [k - wrap for k, modulus in enumerate(moduli) if modulus == rare and k - wrap >= 2
              and k - wrap + samples <= history]
    if len(set(moduli)) != 2 or not starts:
        raise SimulationFailed(f"the RTL gives no second modulus to place at cycle {wrap}")
    largest = {first: np.max(np.abs(quantization_steps([step[3] for step in steps[first - 2:first + samples]])))
               for first in starts}
    first = min(starts, key=lambda k: largest[k])
    start = {"REMAINDER": steps[first - 1][2], "DROPPED": steps[first - 1][3]}
    expected = [(modulus, code) for modulus, code, _, _ in steps[first:first + samples]]
    if launched_codes({**parameters, **start}, samples) != expected:
        raise SimulationFailed("the logic started from the chosen state does not continue its own sequence")
    fraction = np.array([step[3] for step in steps[first - 1:first + samples]]) / 2 ** CODE_FRACTION
    log(f"modulator starts at step {first} of its sequence (remainder {start['REMAINDER']}, dropped "
        f"{start['DROPPED']}), largest quantization step {largest[first]:.2f} codes")
    return start, expected, fraction[:-1] - fraction[1:]

# SHARED DECK PARTS


def reference_source(edges):
    """The 50 MHz reference at the pad through 50 Ohm, with each rising edge where given."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {VDD}",
                   f"{edge + T_REF / 2 - 50e-12:.6e} {VDD}", f"{edge + T_REF / 2 + 50e-12:.6e} 0"]
    return [f"vsrc refsrc 0 pwl({' '.join(points)})", "rsrc refsrc ref 50"]


BRIDGES = [f".model bridge_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)",
           f".model bridge_out dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=60p t_fall=60p)",
           "vtie tie 0 0"]


def logic_inputs(core):
    """Analog nets for the wrapper's inputs beyond ref_clk and sign; tied low where the top lacks them."""
    nets = []
    for name in logic_ports()[2:]:
        port = LOGIC_INPUTS.get(name)
        nets.append(port if port in core.ports else "tie")
    return nets


def phase_offset(core, net):
    """Where a ring net's rising edge sits in the cycle, in cycles after p0."""
    return core.ring_nets().index(net) / 8


def probe(core, extra, net):
    return f"v({net})" if net in extra or net in core.ports else f"v(xcore.{net})"


def model_module(name):
    """A module of model/ under a name of its own, since this script is also called loop."""
    if str(ROOT / "model") not in sys.path:
        sys.path.append(str(ROOT / "model"))
    spec = importlib.util.spec_from_file_location(f"model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
