#!/usr/bin/env python3
import argparse
import importlib.util
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field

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
VMID = 0.8
BAND_PROBES = (0, 31, 63)
VCTRL_PROBES = (0.80, 0.90, 1.00)
PROBE_RUN = 30e-9                 # each oscillator-alone run; frequency from its last 20 ns
SETTLED_RUN = 150e-9              # oscillator alone at the channel, long enough for the regulator
FIT_RUN = 62e-9                   # the oscillator with every load of the top, and three DTC edges
FIT_EDGES = (8e-9, 28e-9, 48e-9)
FIT_CODES = (0, 127, 64)
CURRENT_GUESS = 2.5e-3            # regulator load before the first oscillator run
LOAD_SHIFT_GUESS = 0.00056         # every load of the top against the inv_2 pairs, tt
FIRST_EDGE = 2e-9                 # earliest first reference edge; the bias settles at the operating point
SETTLE_START = 0.05               # of a VCO period, DTC edge late
# Detector gain (C per second of lateness) and filter R, C1, C2 of each corner, as model/fit.py
# measured them for the model bench (detector 0.0231, 0.0215 and 0.0313 fC/ps; R is the fit of
# the 20 kOhm filter scaled by 24/20 for the longer resistor of the 24 kOhm one). The
# settling bench does not run the fit itself, because the fit alone takes 11 to 12 processor
# minutes a corner. These figures set the settling run's length (half again the model's settling
# time) and the split of the static offset; the lock rule reads the simulated errors alone.
MODEL_LOOP = {"tt": (2.31e-5, 24.02e3, 40.03e-12, 0.995e-12),
              "ss_cold": (2.15e-5, 26.17e3, 44.91e-12, 1.117e-12),
              "ff_hot": (3.13e-5, 22.08e3, 35.40e-12, 0.879e-12)}
LOOP_START = 0.02
PHASE_STEP = -0.03                # the reference moves early by this share of a VCO period
BEFORE_STEP = 10
AFTER_STEP = 25
CHECK_CYCLES = 32
LINEAR_RANGE = 0.05                # half of the sampler's narrowest linear span over the corners, about the charge zero
HELD_DELAY = 2e-9                 # from the DTC edge to the settled held difference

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
    """Write and run one deck; fail on any error line or a missing data file. With progress, the
    reference edges that the logic reports are logged as the run goes."""
    path = WORK / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    log(f"{name}: ngspice started")
    started = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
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
    process.wait()
    text = output.decode(errors="replace")
    (WORK / f"{name}.log").write_text(text)
    problems = [line for line in text.lower().splitlines()
                if line.startswith("error") or "timestep too small" in line or "simulation interrupted" in line
                or "fatal" in line or "can not be reused" in line]
    minutes = (time.monotonic() - started) / 60
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = Cost(minutes, (used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime) / 60)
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
    if process.returncode != 0 or problems:
        raise SimulationFailed(f"{name}: ngspice exit {process.returncode}: {problems[:3]}")
    return text


def control(name, vectors, extra=()):
    return [".control", "set num_threads=1", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors), *extra, ".endc"]


def read(name, vectors):
    return pllmeas.read_wrdata(WORK / f"{name}.txt", vectors)


# REGULATOR PRESET

def regulator_state(currents):
    """Operating points of the bias and regulator with a steady load in place of the running ring,
    one for each current. The transistor runs start their regulator from these, so it needs no
    microseconds of settling."""
    core = Core()
    bias = core.nets("bias")
    ldo = core.nets("ldo")
    lines = deck_head("regulator state")
    lines += [f"xbias vdd 0 vdd ib_ldo ib_dtc ib_smp ib_cp vref vmid bias",
              "xldo vdd 0 vref vdd ib_ldo vreg ldo", f"isink vreg 0 {currents[0]:.5e}"]
    lines += [f"xib{k} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25" for k, pin in enumerate(["ib_dtc", "ib_smp", "ib_cp"])]
    lines += [".control", "set num_threads=1"]
    for index, current in enumerate(currents):
        lines += [f"alter isink = {current:.5e}", "op", f"print all > regulator{index}.txt"]
    lines += [".endc"]
    ngspice("regulator", lines)
    states = []
    for index in range(len(currents)):
        values = {}
        for line in (WORK / f"regulator{index}.txt").read_text().splitlines():
            found = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
            if found and "#" not in found.group(1) and not found.group(1).startswith(("m.", "i(", "v(")):
                values[found.group(1)] = float(found.group(2))
        if "vreg" not in values:
            raise SimulationFailed("regulator operating point has no vreg")
        state = {}
        for node, value in values.items():
            if node.startswith("xldo."):
                state[("ldo", node[5:])] = value
        for port, net in (("vreg", ldo["vreg"]), ("vref", ldo["vref"])):
            state[("net", net)] = values[{"vreg": "vreg", "vref": "vref"}[port]]
        states.append(state)
    log("regulator state: vreg " + ", ".join(f"{s[('net', ldo['vreg'])]:.5f} V" for s in states)
        + " at " + ", ".join(f"{c * 1e3:.2f} mA" for c in currents))
    return states


def regulator_ic(state, prefix, ldo_instance):
    """.ic values for the regulator's nets, prefix being the path of the nets that hold the ldo."""
    terms = []
    for (kind, node), value in state.items():
        path = f"{prefix}{ldo_instance}.{node}" if kind == "ldo" else f"{prefix}{node}"
        terms.append(f"v({path})={value:.6f}")
    return [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]


# RING START STATE

RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]


def plates(core):
    """{plate net: (ring node, band bit)} for the band capacitors inside the ring."""
    ports, body = core.cells["ring"]
    caps, switches = {}, {}
    for line in body:
        name, nodes, cell = instance(line)
        if "cap_mim" in cell:
            caps[nodes[1]] = nodes[0]
        elif "nfet" in cell and nodes[1] in ports and re.fullmatch(r"b\d", nodes[1]):
            switches[nodes[0]] = int(nodes[1][1:])
    return {plate: (node, switches[plate]) for plate, node in caps.items() if plate in switches and node in RING_NODES}


@dataclass
class Plates:
    ratio: float = 0.93                       # plate swing over ring-node swing
    offset: float = 0.0                       # plate less ratio x node, settled


def ring_start_ic(core, band, vreg, plate_fit, ring_path, ring_instance):
    """The ring held just before n0 rises, with every open band plate where the running ring leaves
    it. A plate starts where ratio x node + offset puts it, because an open plate that starts away
    from that level creeps back through its switch junction over microseconds."""
    ring = core.nets("ring") if ring_path else {node: node for node in RING_NODES}
    values = {f"v({ring_path}{ring[node]})": (0.0 if node.startswith("p") else vreg) for node in RING_NODES}
    for plate, (node, bit) in plates(core).items():
        if not (band >> bit) & 1:
            level = 0.0 if node.startswith("p") else vreg
            values[f"v({ring_path}{ring_instance}.{plate})"] = plate_fit.ratio * level + plate_fit.offset
    terms = [f"{name}={value:.5f}" for name, value in values.items()]
    return [".ic " + " ".join(terms[index:index + 8]) for index in range(0, len(terms), 8)]


@dataclass
class Snapshot:
    """Every ring and regulator node at the end of a settled oscillator run, and when that was."""
    time: float
    values: dict

    def ic(self, core, path):
        ring = core.nets("ring")
        ldo = core.nets("ldo")
        ring_instance, ldo_instance = core.find("ring"), core.find("ldo")
        terms = []
        for (kind, node), value in self.values.items():
            if kind == "ring_port":
                name = f"{path}{ring[node]}"
            elif kind == "ring":
                name = f"{path}{ring_instance}.{node}"
            elif kind == "ldo":
                name = f"{path}{ldo_instance}.{node}"
            else:
                name = f"{path}{ldo['vreg']}"
            terms.append(f"v({name})={value:.6f}")
        return [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]


# OSCILLATOR ALONE

def ring_alone(tag, cases, state, plate_fit, run=PROBE_RUN, saves=(), snapshot=False):
    """Regulator and ring with an inv_2 pair and an output buffer on every node, one run for each
    (band, vctrl) case in one ngspice session. Returns the frequency and regulator current of each,
    and the last data read."""
    core = Core()
    lines = deck_head(f"oscillator alone {tag}")
    lines += ["xbias vdd 0 vdd ib_ldo ib_dtc ib_smp ib_cp vref vmid bias",
              "xldo vdd 0 vref vdd ib_ldo vreg_ldo ldo", "vldo vreg_ldo vreg 0"]
    lines += [f"xib{k} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25" for k, pin in enumerate(["ib_dtc", "ib_smp", "ib_cp"])]
    lines += [f"vb{bit} sb{bit} 0 0" for bit in range(6)]
    lines += [f"xbb{bit} sb{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2" for bit in range(6)]
    lines += ["vc vctrl 0 0.8", "xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for node in RING_NODES:
        lines += [f"xl{node} {node} 0 0 vdd vdd l{node} sky130_fd_sc_hd__inv_2",
                  f"xm{node} l{node} 0 0 vdd vdd m{node} sky130_fd_sc_hd__inv_2",
                  f"xo{node} vdd vreg 0 {node} o{node} outbuf", f"co{node} o{node} 0 100f"]
    vreg = state[("net", core.nets("ldo")["vreg"])]
    if len({band for band, _ in cases}) != 1:
        raise SimulationFailed("one oscillator session takes one band, because the plates start by band")
    lines += ring_start_ic(core, cases[0][0], vreg, plate_fit, "", "xring") + regulator_ic(state, "", "xldo")
    vectors = ["v(p2)", "v(n2)", "i(vldo)", "v(vreg)"] + list(saves)
    if snapshot:
        vectors += [f"v({node})" for node in RING_NODES]
        vectors += [f"v(xring.{node})" for node in core.inner_nets("ring")]
        vectors += [f"v(xldo.{node})" for node in core.inner_nets("ldo")]
    lines += [".options method=trap klu", ".save " + " ".join(vectors), ".control", "set num_threads=1"]
    for index, (band, vctrl) in enumerate(cases):
        lines += [f"alter vb{bit} = {VDD if (band >> bit) & 1 else 0}" for bit in range(6)]
        lines += [f"alter vc = {vctrl:.5f}", f"tran {MAX_STEP:.3e} {run:.4e} 0 {MAX_STEP:.3e}",
                  "rusage all", "set wr_singlescale", "set wr_vecnames", f"wrdata {tag}_{index}.txt " + " ".join(vectors)]
    lines += [".endc"]
    ngspice(tag, lines)
    results = []
    for index, (band, vctrl) in enumerate(cases):
        data = read(f"{tag}_{index}", vectors)
        edges = pllmeas.crossings(data["time"], data["v(p2)"] - data["v(n2)"], 0.0)
        late = edges[edges > run - 20e-9]
        middle = late[late < run - 10e-9]
        frequency = pllmeas.mean_frequency(late)
        drift = (pllmeas.mean_frequency(late[late >= run - 10e-9]) / pllmeas.mean_frequency(middle) - 1) * 1e6
        inside = data["time"] > run - 20e-9
        current = float(np.mean(data["i(vldo)"][inside]))
        results.append((frequency, current))
        log(f"{tag}: band {band} at {vctrl:.3f} V gives {frequency / 1e6:.3f} MHz "
            f"({drift:+.0f} ppm between the last two 10 ns), {current * 1e3:.3f} mA")
    return results, data


@dataclass
class Oscillator:
    band: int
    vctrl: float
    fit: np.ndarray = None                   # f(v) = fit[0] + fit[1] (v - VMID) + fit[2] (v - VMID)^2, alone
    current: float = CURRENT_GUESS
    load_shift: float = 0.0                   # every load of the top against the inv_2 pairs, fractional
    bands: dict = field(default_factory=dict)
    plates: Plates = field(default_factory=Plates)
    snapshot: Snapshot = None

    def frequency(self, vctrl):
        x = vctrl - VMID
        return (self.fit[0] + self.fit[1] * x + self.fit[2] * x * x) * (1 + self.load_shift)

    def slope(self, vctrl):
        return (self.fit[1] + 2 * self.fit[2] * (vctrl - VMID)) * (1 + self.load_shift)

    def solve(self):
        """vctrl at which the fitted oscillator runs on the channel."""
        vctrl = self.vctrl
        for _ in range(20):
            vctrl -= (self.frequency(vctrl) - F_VCO) / self.slope(vctrl)
        if not 0.45 <= vctrl <= 1.15:
            raise SimulationFailed(f"the channel needs vctrl {vctrl:.3f} V, outside 0.45 to 1.15 V")
        return vctrl


def find_oscillator():
    """Band and vctrl from the oscillator alone. The period is interpolated between the bands measured
    so far, which places the channel within a band or two, and the search ends when two adjacent
    bands bracket it at vmid. The slower of the two is then measured at two more control voltages,
    and once long enough at the channel to leave the regulator and the band plates settled."""
    core = Core()
    state = regulator_state([CURRENT_GUESS])[0]
    plate_fit = Plates()
    open_plate = next(plate for plate, (node, bit) in plates(core).items() if node == "p2")
    measured = {}
    batch = list(BAND_PROBES)
    for round_index in range(5):
        results = []
        for band in batch:
            saves = [f"v(xring.{open_plate})"] if band == 0 and round_index == 0 else []
            result, data = ring_alone(f"band{band}", [(band, VMID)], state, plate_fit, saves=saves)
            results += result
            if saves:
                steady = data["time"] > PROBE_RUN - 10e-9
                ratio, offset = np.polyfit(data["v(p2)"][steady], data[saves[0]][steady], 1)
                plate_fit = Plates(float(ratio), float(offset))
                log(f"open band plates follow their node by {ratio:.4f}, offset {offset * 1e3:+.1f} mV")
        measured.update({band: result for band, result in zip(batch, results)})
        bands = sorted(measured)
        periods = [1 / measured[band][0] for band in bands]
        if not periods[0] <= T_VCO <= periods[-1]:
            raise SimulationFailed("no band reaches the channel at vmid")
        upper = int(np.searchsorted(periods, T_VCO))
        low, high = bands[upper - 1], bands[upper]
        if high - low == 1:
            break
        estimate = low + (T_VCO - periods[upper - 1]) / (periods[upper] - periods[upper - 1]) * (high - low)
        batch = sorted({min(high - 1, max(low + 1, int(math.floor(estimate)))),
                        min(high - 1, max(low + 1, int(math.ceil(estimate))))})
        state = regulator_state([float(np.interp(estimate, bands, [measured[b][1] for b in bands]))])[0]
    else:
        raise SimulationFailed("the band search did not bracket the channel")
    # The logic keeps the fastest band that is not faster than the channel at vmid, so vctrl
    # settles at or above vmid, where the fine tuning has its gain.
    best = high

    state = regulator_state([measured[best][1]])[0]
    others = [vctrl for vctrl in VCTRL_PROBES if vctrl != VMID]
    results = dict(zip(others, ring_alone("tuning", [(best, vctrl) for vctrl in others], state, plate_fit)[0]))
    results[VMID] = measured[best]
    frequencies = [results[vctrl][0] for vctrl in VCTRL_PROBES]
    currents = [results[vctrl][1] for vctrl in VCTRL_PROBES]
    fit = np.polyfit(np.array(VCTRL_PROBES) - VMID, frequencies, 2)[::-1]
    oscillator = Oscillator(best, VMID, fit, plates=plate_fit)
    oscillator.vctrl = oscillator.solve()
    oscillator.current = float(np.interp(oscillator.vctrl, VCTRL_PROBES, currents))
    oscillator.bands = {band: measured[band][0] for band in sorted(measured)}

    # SETTLED RUN
    # The short runs read high or low by up to 0.1% while the regulator recovers from the ring's
    # start, so one longer run at the channel corrects the fit and leaves the state to start from.
    state = regulator_state([oscillator.current])[0]
    [(frequency, current)], data = ring_alone("settled", [(best, oscillator.vctrl)], state, plate_fit,
                                            run=SETTLED_RUN, snapshot=True)
    oscillator.fit[0] += frequency - oscillator.frequency(oscillator.vctrl)
    oscillator.current = current
    values = {}
    for node in RING_NODES:
        values[("ring_port", node)] = float(data[f"v({node})"][-1])
    for node in core.inner_nets("ring"):
        values[("ring", node)] = float(data[f"v(xring.{node})"][-1])
    for node in core.inner_nets("ldo"):
        values[("ldo", node)] = float(data[f"v(xldo.{node})"][-1])
    values[("vreg", "vreg")] = float(data["v(vreg)"][-1])
    oscillator.snapshot = Snapshot(float(data["time"][-1]), values)
    oscillator.vctrl = oscillator.solve()
    log(f"band {best}, vctrl {oscillator.vctrl:.4f} V on the oscillator alone, "
        f"slope {oscillator.slope(oscillator.vctrl) / 1e6:.1f} MHz/V, {oscillator.current * 1e3:.3f} mA")
    return oscillator


# OSCILLATOR WITH EVERY LOAD

@dataclass
class FitRun:
    frequency: float
    edges: np.ndarray                         # sampled tap rising crossings
    openings: np.ndarray
    closings: np.ndarray
    open_delay: float
    close_delay: float
    vlow: float
    vhigh: float
    rise: float                               # 20 to 80 %, seconds
    fall: float
    win_rise: float                           # 20 to 80 % of the window edge
    dtc: dict                                 # code -> delay from ref to refd
    vctrl: float
    divider_state: dict                       # node path -> volts at the start


def dtc_lines(edges, codes, stop):
    """Reference pulses at the given rising edges, with codes that change at each falling edge."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 50e-12:.5e} 0", f"{edge + 50e-12:.5e} {VDD}",
                   f"{edge + T_REF / 2 - 50e-12:.5e} {VDD}", f"{edge + T_REF / 2 + 50e-12:.5e} 0"]
    lines = [f"vsrc refsrc 0 pwl({' '.join(points)})", "rsrc refsrc ref 50"]
    for bit in range(7):
        values = ["0 0"]
        level = 0.0
        for edge, code in zip(edges, codes):
            target = VDD if (code >> bit) & 1 else 0.0
            fall = edge - T_REF / 2
            if target != level:
                values += [f"{max(fall, 1e-12):.5e} {level}", f"{max(fall, 1e-12) + 60e-12:.5e} {target}"]
                level = target
        lines.append(f"vc{bit} d_c{bit} 0 pwl({' '.join(values)})")
    return lines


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


def fit_run(oscillator, vctrl):
    """pll_core with the filter left out and vctrl held by a source: the ring with every load of the
    top, the transistor divider counting on N, and the DTC with its real loads at three codes."""
    core = Core()
    ring = core.nets("ring")
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    filt = core.find("filter")
    subckt = core.derived("pll_core_fit", {"filter"}, [core.nets("filter")["vctrl"]])
    vctrl_net = core.nets("filter")["vctrl"]
    lines = deck_head("oscillator with every load") + subckt
    lines += ["xcore " + " ".join(core_ports(core, ["vctrl"])) + " pll_core_fit"]
    lines += [f"cload{k} out{k} 0 100f" for k in range(8)]
    lines += [f"vvc vctrl_src 0 {vctrl:.5f}", "rvc vctrl_src vctrl 100"]
    levels = {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}
    lines += static_sources(core, levels, skip=["m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6"])
    modulus = INT_N - 8
    for bit in range(3):
        level = VDD if (modulus >> bit) & 1 else 0.0
        lines.append(f"vm{bit} d_m{bit} 0 pwl(0 0 10p 0 70p {level})")
    lines += dtc_lines(FIT_EDGES, FIT_CODES, FIT_RUN)
    lines += oscillator.snapshot.ic(core, "xcore.")
    probes = [f"v(xcore.{sampler['tap_p']})", f"v(xcore.{sampler['tap_n']})", f"v(xcore.{divider['ckp']})",
              f"v(xcore.{divider['ckn']})", f"v(xcore.{divider['win']})", "v(ref)", f"v(xcore.{sampler['smp']})"]
    state = [f"v({net})" for net in core.divider_state("xcore.")]
    lines += transient(FIT_RUN) + [".save " + " ".join(probes + state)]
    lines += control("fit", probes, ["wrdata fit_divider.txt " + " ".join(state)])
    ngspice("fit", lines)
    data = read("fit", probes)
    start = read("fit_divider", state)
    divider_state = {name[2:-1]: float(start[name][0]) for name in state}
    t = data["time"]
    tap_p, tap_n = data[probes[0]], data[probes[1]]
    ckp, ckn = data[probes[2]], data[probes[3]]
    edges = pllmeas.crossings(t, tap_p - tap_n, 0.0)
    late = edges[edges > 10e-9]
    frequency = pllmeas.mean_frequency(late)

    # tap waveform after the start
    steady = t > 10e-9
    vlow = float(np.percentile(tap_p[steady], 1))
    vhigh = float(np.percentile(tap_p[steady], 99))
    swing = vhigh - vlow
    low, high = vlow + 0.2 * swing, vlow + 0.8 * swing
    rise = float(np.median(paired(pllmeas.crossings(t, tap_p, high), pllmeas.crossings(t, tap_p, low), 10e-9)))
    fall = float(np.median(paired(pllmeas.crossings(t, tap_p, low, rising=False),
                                  pllmeas.crossings(t, tap_p, high, rising=False), 10e-9)))

    # window against the ckp edges that form it
    win = data[probes[4]]
    openings = pllmeas.crossings(t, win, VDD / 2)
    closings = pllmeas.crossings(t, win, VDD / 2, rising=False)
    ckp_rise = pllmeas.crossings(t, ckp - ckn, 0.0)
    ckp_fall = pllmeas.crossings(t, ckp - ckn, 0.0, rising=False)
    open_delay = float(np.median([opening - ckp_rise[ckp_rise < opening][-1] for opening in openings[openings > 10e-9]]))
    close_delay = float(np.median([closing - ckp_fall[ckp_fall < closing][-1] for closing in closings[closings > 10e-9]]))
    win_rise = float(np.median(paired(pllmeas.crossings(t, win, 0.8 * VDD), pllmeas.crossings(t, win, 0.2 * VDD), 10e-9)))

    # DTC delay with its real loads
    ref_rise = pllmeas.crossings(t, data["v(ref)"], VDD / 2)
    smp_rise = pllmeas.crossings(t, data[probes[6]], VDD / 2)
    delays = {}
    for edge, code in zip(ref_rise, FIT_CODES):
        delays[code] = float(smp_rise[smp_rise > edge][0] - edge)
    log(f"fit run: {frequency / 1e6:.4f} MHz at {vctrl:.4f} V, tap {vlow:.3f} to {vhigh:.3f} V, "
        f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, window delays {open_delay * 1e12:.1f} and "
        f"{close_delay * 1e12:.1f} ps, DTC " + ", ".join(f"{code}: {delay * 1e9:.4f} ns" for code, delay in delays.items()))
    return FitRun(frequency, edges, openings, closings, open_delay, close_delay, vlow, vhigh, rise, fall,
                  win_rise, delays, vctrl, divider_state)


def paired(later, earlier, after):
    """Each crossing in `later` less the last crossing of `earlier` before it."""
    return [edge - earlier[earlier < edge][-1] for edge in later[later > after] if np.any(earlier < edge)]


def dtc_delay(fit, code):
    codes = sorted(fit.dtc)
    shape = np.polyfit(codes, [fit.dtc[c] for c in codes], 2)
    return float(np.polyval(shape, code))


def gain_word(fit):
    lsb = (fit.dtc[127] - fit.dtc[0]) / 127
    if not 5e-12 < lsb < 100e-12:
        raise SimulationFailed(f"DTC step {lsb * 1e12:.1f} ps is not a working DTC")
    return round(T_REF / lsb * 65536), lsb


def presets():
    """Band, vctrl and gain word for the channel. The fit run starts where the last load shift puts the
    channel, and runs again, once, when its own shift moves the preset by more than 10 mV, because the
    oscillator-alone tuning curve is only trusted near where it was measured."""
    kit_extra()
    oscillator = find_oscillator()
    alone = oscillator.vctrl
    for attempt in range(2):
        oscillator.load_shift = LOAD_SHIFT_GUESS if attempt == 0 else oscillator.load_shift
        vctrl = oscillator.solve()
        fit = fit_run(oscillator, vctrl)
        oscillator.load_shift = 0.0
        oscillator.load_shift = fit.frequency / oscillator.frequency(fit.vctrl) - 1
        oscillator.vctrl = oscillator.solve()
        if abs(oscillator.vctrl - vctrl) < 10e-3:
            break
    log(f"every load moves the oscillator {oscillator.load_shift * 1e6:+.0f} ppm against the inv_2 pairs; "
        f"vctrl {alone:.4f} V alone, {oscillator.vctrl:.4f} V with every load")
    gain, lsb = gain_word(fit)
    log(f"DTC step {lsb * 1e12:.2f} ps, gain word {gain / 65536:.2f}")
    return oscillator, fit, gain, lsb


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


def launched_codes(parameters, cycles):
    """(modulus, code) that the logic launches on each of its first falling edges, from the RTL alone."""
    inputs = logic_ports()
    outputs = ["b0", "b1", "b2", "b3", "b4", "b5", "m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6",
               "sampler_en", "helper_en", "preset", "bias_en", "ldo_en"]
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    text = ["`timescale 1ps/1ps", "module codes_tb;", "    reg ref_clk = 1'b0;"]
    text += [f"    wire {name} = 1'b0;" for name in inputs if name != "ref_clk"]
    text += [f"    wire {name};" for name in outputs]
    text += [f"    loop_logic dut ({connections});"]
    text += [f"    defparam dut.{key} = {value};" for key, value in parameters.items()]
    text += ["    integer k;", "    initial begin", "        #1000;",
             f"        for (k = 0; k < {cycles}; k = k + 1) begin",
             "            ref_clk = 1'b1; #10000; ref_clk = 1'b0; #5000;",
             '            $display("launch %0d %0d", 8 + {m2, m1, m0}, {c6, c5, c4, c3, c2, c1, c0});',
             "            #5000;", "        end", "        $finish;", "    end", "endmodule"]
    bench = WORK / "codes_tb.v"
    bench.write_text("\n".join(text) + "\n")
    vvp = build_logic("codes", "codes_tb", [ROOT / "benches" / "cosim" / "loop_logic.v", bench], {})
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    found = [(int(modulus), int(code)) for modulus, code in re.findall(r"launch (\d+) (\d+)", done.stdout)]
    if len(found) != cycles:
        raise SimulationFailed("the RTL code sequence could not be read")
    return found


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


def helper_activity(data, up, dn, dtc):
    active = (data[up] > VDD / 2) | (data[dn] > VDD / 2)
    return np.array([bool(active[(data["time"] >= start) & (data["time"] < stop)].any())
                     for start, stop in zip(dtc[:-1], dtc[1:])])


def modulus_at(data, names, times):
    bits = [np.interp(times, data["time"], data[name]) > VDD / 2 for name in names]
    return 8 + bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def charge(time, current, start, stop):
    """Charge into vctrl from a metered pump output between two times. The meter's current flows from
    the pump into vctrl, so it is the charge delivered."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, grid))


def detector_zero(raw, held):
    """Raw error at which the held difference crosses zero, from a straight line through the samples."""
    slope, intercept = np.polyfit(raw, held, 1)
    if slope <= 0:
        raise SimulationFailed("the held difference does not rise with a late DTC edge")
    return -intercept / slope, slope


# SETTLING RUN

def model_module(name):
    """A module of model/ under a name of its own, since this script is also called loop."""
    if str(ROOT / "model") not in sys.path:
        sys.path.append(str(ROOT / "model"))
    spec = importlib.util.spec_from_file_location(f"model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_settling(oscillator, start_error):
    """Settling time from model/loop.py's linear loop with this run's own oscillator gain, under the
    lock rule of the settling run."""
    if CORNER not in MODEL_LOOP:
        raise SimulationFailed(f"no fitted detector and filter for corner {CORNER}")
    loop_model = model_module("loop")
    gain, r, c1, c2 = MODEL_LOOP[CORNER]
    model = loop_model.Loop(gain, oscillator.slope(oscillator.vctrl), F_VCO, r, c1, c2, T_REF)
    errors = loop_model.simulate(model, 4000, error=start_error * T_VCO) / T_VCO
    for end in range(CHECK_CYCLES, errors.size + 1):
        span = errors[end - CHECK_CYCLES:end]
        drift = span[-CHECK_CYCLES // 2:].mean() - span[:CHECK_CYCLES // 2].mean()
        if np.all(np.abs(span) <= 0.05) and abs(drift) <= 0.005:
            log(f"model/loop.py settles a {start_error:+.3f} start in {end} cycles with "
                f"{oscillator.slope(oscillator.vctrl) / 1e6:.1f} MHz/V")
            return end * T_REF, "model"
    raise SimulationFailed("the linear model does not settle in 4000 cycles")


def settle_run(start_error):
    oscillator, fit, gain, lsb = presets()
    core = Core()
    ring = core.ring_nets()
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    ldo = core.nets("ldo")
    helper = core.find("helper")
    filt = core.find("filter")
    vctrl_net = core.nets("filter")["vctrl"]
    refd = core.nets("dtc")["out"]

    # TIMING
    parameters = logic_parameters(oscillator.band, gain)
    launches = launched_codes(parameters, 2)
    first = FIRST_EDGE + T_REF
    target = first + dtc_delay(fit, launches[0][1]) - start_error * T_VCO
    tap = phase_offset(core, sampler["tap_p"])
    phase0 = (tap - F_VCO * target) % 1.0
    ckp, ckn = phase_offset(core, divider["ckp"]), phase_offset(core, divider["ckn"])
    opening = (math.floor(F_VCO * target + phase0 - ckp) + ckp - phase0) / F_VCO
    if opening + fit.open_delay > target:
        opening -= T_VCO
    arming = opening - T_VCO / 2
    count = int(math.floor(F_VCO * arming + phase0 - ckn + 1e-6)) - int(math.floor(phase0 - ckn)) 
    duration, source = model_settling(oscillator, start_error)
    cycles = int(math.ceil(1.5 * duration / T_REF))
    stop = first + cycles * T_REF + 3e-9
    log(f"settling run: {cycles} cycles ({source} {duration * 1e9:.0f} ns plus half again), "
        f"start {start_error:+.3f} of a period, window armed on ckn edge {count}")

    # BEHAVIOURAL BLOCKS
    rise = 0.693 / math.sin(math.pi * fit.rise / T_VCO)
    fall = 0.693 / math.sin(math.pi * fit.fall / T_VCO)
    x = oscillator.vctrl
    f0 = oscillator.frequency(x)
    slope = oscillator.slope(x) / f0
    curve = oscillator.fit[2] * (1 + oscillator.load_shift) / f0
    dac_rise = fit.win_rise / 0.6
    latency = 2e-12 + dac_rise / 2
    settle_parameters = {**parameters, "FIRST": count,
                         "OPEN_DELAY": max(1, round((fit.open_delay - latency) * 1e12)),
                         "CLOSE_DELAY": max(1, round((fit.close_delay - latency) * 1e12))}
    vvp = build_logic("settle_logic", "settle_logic", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                       ROOT / "benches" / "behavioural" / "settle_logic.v"],
                      settle_parameters)

    # The regulator stays, because the edge flags take their thresholds from vreg. A steady sink
    # stands for the ring and the output buffers that it no longer feeds.
    extra = [vctrl_net] + ring + [divider["win"], divider["out"]]
    additions = [f"iring {ldo['vreg']} 0 {oscillator.current:.5e}"]
    lines = deck_head("settling run, oscillator and divider behavioural")
    meters = [("sampler", "iout", "vmeter_smp"), ("helper", "icp", "vmeter_help"), ("vflags", "vctrl", "vmeter_flags")]
    lines += core.derived("pll_core_settle", {"ring", "divider", "outbuf"}, extra, additions, meters)
    lines += [f".include {ROOT / 'benches' / 'behavioural' / 'ring_model.sp'}"]
    # The output buffers are left out with the ring, so their outputs are tied to ground.
    ports = ["0" if re.fullmatch(r"out\d", port) else port for port in core_ports(core, extra)]
    lines += ["xcore " + " ".join(ports) + " pll_core_settle"]
    lines += [f"xring {vctrl_net} " + " ".join(ring) + f" ring_model fmid={f0:.6e} vmid={x:.5f} slope={slope:.6e} "
              f"curve={curve:.6e} phase0={phase0:.6f} vlow={fit.vlow:.4f} vhigh={fit.vhigh:.4f} rise={rise:.4f} fall={fall:.4f}"]
    edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 2)]
    lines += reference_source(edges)
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    middle = (fit.vlow + fit.vhigh) / 2
    lines += BRIDGES + [
        f".model ring_in adc_bridge(in_low={middle:.4f} in_high={middle:.4f} rise_delay=1p fall_delay=1p)",
        f".model window_out dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise={dac_rise:.3e} t_fall={dac_rise:.3e})",
        f'.model logic d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}"]',
        "abin [ref_logic sign " + " ".join(logic_inputs(core)[1:]) + "] [g_ref g_sign g_hit g_lo g_hi] bridge_in",
        f"abring [{divider['ckp']} {divider['ckn']}] [g_ckp g_ckn] ring_in",
        "alogic [g_ref g_sign g_ckp g_ckn g_hit g_lo g_hi] [" + " ".join(f"g_{name}" for name in LOGIC_OUTPUTS)
        + " g_win g_divout] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] [" + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out",
        f"abwin [g_win g_divout] [{divider['win']} {divider['out']}] window_out"]
    lines += [f".ic v({vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]
    lines += regulator_ic(regulator_state([oscillator.current])[0], "xcore.", core.find("ldo"))
    probes = [probe(core, extra, net) for net in (refd, sampler["tap_p"], sampler["tap_n"], divider["win"],
                                                  sampler["held_p"], sampler["held_n"], vctrl_net)]
    probes += [f"v(xcore.{helper}.up)", f"v(xcore.{helper}.dn)", "v(d_m0)", "v(d_m1)", "v(d_m2)", "i(vdd)",
               "i(v.xcore.vmeter_smp)", "i(v.xcore.vmeter_help)", f"v(xcore.{filt}.zero)", "i(v.xcore.vmeter_flags)"]
    lines += transient(stop) + [".save " + " ".join(probes)] + control("settle", probes)
    ngspice("settle", lines, progress=True)
    data = read("settle", probes)
    return analyse_settle(data, probes, oscillator, fit, gain, lsb, start_error, first, source, duration)


def analyse_settle(data, probes, oscillator, fit, gain, lsb, start_error, first, source, duration):
    t = data["time"]
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9]
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    errors = pllmeas.sampled_errors(dtc, tap, T_VCO)
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data[probes[3]], VDD / 2),
                                   pllmeas.crossings(t, data[probes[3]], VDD / 2, rising=False))
    moduli = modulus_at(data, probes[9:12], dtc)
    helper = helper_activity(data, probes[7], probes[8], dtc)
    held = np.interp(dtc + HELD_DELAY, t, data[probes[4]] - data[probes[5]])
    result = pllmeas.settled_lock(dtc, tap, windows, moduli, helper, errors, F_VCO, CHECK_CYCLES)
    settle = None
    for end in range(CHECK_CYCLES + 1, dtc.size + 1):
        if pllmeas.settled_lock(dtc[:end], tap, windows, moduli[:end], helper[:end - 1], errors[:end],
                                F_VCO, CHECK_CYCLES).locked:
            settle = dtc[end - 1] - dtc[0]
            break
    for reason in result.reasons:
        log(f"lock rule: {reason}")
    zero, held_slope = detector_zero(errors, held)
    last = slice(-CHECK_CYCLES // 2 - 1, -1)

    # CHARGE PER CYCLE
    # Each cycle runs from just before its DTC edge to just before the next. The sampler's whole
    # cycle counts, because its make-before-break steering moves charge between the pulse and
    # the rest of the cycle.
    starts = dtc[:-1] - 0.5e-9
    pulse = np.array([charge(t, data[probes[13]], start, start + T_REF) for start in starts])
    helper_charge = np.array([charge(t, data[probes[14]], start, start + T_REF) for start in starts])
    flags_charge = np.array([charge(t, data[probes[16]], start, start + T_REF) for start in starts])
    charge_slope, charge_intercept = np.polyfit(errors[:-1], pulse, 1)
    charge_zero = -charge_intercept / charge_slope
    settled = slice(-CHECK_CYCLES // 2, None)

    # STATIC OFFSET
    # In lock every cycle's charge into the filter sums to the change of its stored charge. The
    # sampler's share is its slope times the error from its charge zero, so the offset from the
    # detector's zero splits into the charge zero, the other currents and the loop's own drift.
    # The unmetered rest is the preset switches and every other leak onto the two filter nodes.
    _, _, c1, c2 = MODEL_LOOP[CORNER]
    span = starts[settled]
    stored = (c1 * np.diff(np.interp(span[[0, -1]], t, data[probes[15]]))[0]
              + c2 * np.diff(np.interp(span[[0, -1]], t, data[probes[6]]))[0]) / (span.size - 1)
    metered = float(np.mean(pulse[settled] + helper_charge[settled] + flags_charge[settled]))
    unmetered = stored - metered
    leak = float(np.mean(helper_charge[settled] + flags_charge[settled])) + unmetered
    figures = {
        "locked": int(result.locked),
        "static_offset_pct": 100 * (result.mean_error - zero),
        "offset_from_charge_zero_pct": 100 * (charge_zero - zero),
        "offset_from_leakage_pct": -100 * leak / charge_slope,
        "offset_from_drift_pct": 100 * stored / charge_slope,
        "sampled_error_mean_pct": 100 * result.mean_error,
        "static_offset_abs_pct": 100 * abs(result.mean_error),
        "worst_error_pct": 100 * result.worst_error,
        "drift_pct": 100 * result.drift,
        "frequency_ppm": result.frequency_ppm,
        "start_error_pct": 100 * errors[0],
        "window_misses": result.window_misses,
        "count_misses": result.count_misses,
        "helper_cycles": result.helper_cycles,
        "detector_zero_pct": 100 * zero,
        "settled_held_mv": 1e3 * float(np.mean(held[last])),
        "charge_zero_pct": 100 * charge_zero,
        "charge_gain_fc_per_pct": 1e15 * charge_slope / 100,
        "settled_sampler_fc": 1e15 * float(np.mean(pulse[settled])),
        "helper_leak_fc": 1e15 * float(np.mean(helper_charge[settled])),
        "flags_charge_fc": 1e15 * float(np.mean(flags_charge[settled])),
        "unmetered_charge_fc": 1e15 * unmetered,
        "stored_charge_fc": 1e15 * stored,
        "zero_drift_uv_per_cycle": 1e6 * float(np.polyfit(np.arange(CHECK_CYCLES // 2),
                                                           np.interp(starts[settled], t, data[probes[15]]), 1)[0]),
        "held_slope_mv_per_pct": 10 * held_slope,
        "model_settle_ns": duration * 1e9,
        "cycles": dtc.size - 1,
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "vctrl_end_v": float(data[probes[6]][-1]),
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
        "window_open_delay_ps": fit.open_delay * 1e12,
        "window_close_delay_ps": fit.close_delay * 1e12,
    }
    if settle is not None:
        figures["settle_ns"] = settle * 1e9
    np.savez(WORK / "settle.npz", time=t, vctrl=data[probes[6]], dtc=dtc, errors=errors, held=held)
    return figures


# TRANSISTOR RUN

def transistor_run():
    oscillator, fit, gain, lsb = presets()
    core = Core()
    ring = core.nets("ring")
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    helper = core.find("helper")
    filt = core.find("filter")
    vctrl_net = core.nets("filter")["vctrl"]
    refd = core.nets("dtc")["out"]

    # ALIGNMENT
    # The whole top starts from the fit run's ring and regulator state, so its ring runs as in that run,
    # scaled from the fit run's frequency to the channel.
    parameters = logic_parameters(oscillator.band, gain)
    launches = launched_codes(parameters, 2)
    scale = fit.frequency / F_VCO
    moved = lambda times: np.asarray(times) * scale
    edges, openings, closings = moved(fit.edges), moved(fit.openings), moved(fit.closings)
    delay = dtc_delay(fit, launches[0][1])
    for opening, closing in zip(openings, closings[closings > openings[0]]):
        inside = edges[(edges > opening) & (edges < closing)]
        if inside.size != 1:
            raise SimulationFailed(f"{inside.size} sampled edges inside a window of the fit run")
        first = inside[0] + LOOP_START * T_VCO - delay
        if first - T_REF >= FIRST_EDGE:
            break
    else:
        raise SimulationFailed("the fit run shows no window late enough to align to")
    cycles = BEFORE_STEP + AFTER_STEP
    rising = [first + (k - 1) * T_REF + (PHASE_STEP * T_VCO if k > BEFORE_STEP else 0.0) for k in range(cycles + 2)]
    stop = rising[-1] + 3e-9
    log(f"transistor run: first sampled reference edge at {first * 1e9:.3f} ns, window at {opening * 1e9:.3f} ns")

    vvp = build_logic("loop_progress", "loop_progress", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                         ROOT / "benches" / "behavioural" / "loop_progress.v"], parameters)
    lines = deck_head("transistor run") + [f".include {ROOT / 'spice' / 'pll_core.sp'}"]
    lines += ["xcore " + " ".join(core_ports(core)) + " pll_core"]
    lines += [f"cload{k} out{k} 0 100f" for k in range(8)]
    lines += reference_source(rising[:1] + rising[1:])
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    lines += BRIDGES + [
        f'.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}"]',
        "abin [ref_logic sign " + " ".join(logic_inputs(core)) + "] [g_ref g_sign g_in2 g_in3 g_in4 g_in5] bridge_in",
        "alogic [g_ref g_sign g_in2 g_in3 g_in4 g_in5] [" + " ".join(f"g_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] [" + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out"]
    lines += oscillator.snapshot.ic(core, "xcore.")
    lines += [f".ic v(xcore.{vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]

    # The divider's flops have several stable operating points, and the deck's solution picks one.
    # It starts in the fit run's state, so its windows open where the fit run's did.
    terms = [f"v({name})={value:.5f}" for name, value in fit.divider_state.items()]
    lines += [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]
    probes = [f"v(xcore.{net})" for net in (refd, sampler["tap_p"], sampler["tap_n"], divider["ckp"], divider["ckn"],
                                            divider["win"], divider["m0"], divider["m1"], divider["m2"],
                                            sampler["held_p"], sampler["held_n"], vctrl_net)]
    probes += [f"v(xcore.{helper}.up)", f"v(xcore.{helper}.dn)", f"v(xcore.{filt}.zero)", "i(vdd)"]
    probes += [f"v(xcore.{core.nets('dtc')[f'c{bit}']})" for bit in range(7)]
    lines += transient(stop) + [".save " + " ".join(probes)] + control("loop", probes)
    ngspice("loop", lines, progress=True)
    data = read("loop", probes)
    figures, run = analyse_transistor(data, probes, oscillator, fit, gain, lsb, first)
    try:
        figures.update(compare_with_model(run, fitted_parameters(), oscillator.band, gain))
    except SimulationFailed as failure:
        log(f"model comparison not made: {failure}")
    return figures


def analyse_transistor(data, probes, oscillator, fit, gain, lsb, first):
    t = data["time"]
    cycles = BEFORE_STEP + AFTER_STEP
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9][:cycles + 1]
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    raw = pllmeas.sampled_errors(dtc, tap, T_VCO)
    held = np.interp(dtc + HELD_DELAY, t, data[probes[9]] - data[probes[10]])
    zero, held_slope = detector_zero(raw, held)
    errors = raw - zero
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data[probes[5]], VDD / 2),
                                   pllmeas.crossings(t, data[probes[5]], VDD / 2, rising=False))
    moduli = modulus_at(data, probes[6:9], windows[:, 0])
    ring = pllmeas.crossings(t, data[probes[3]] - data[probes[4]], 0.0)
    helper = helper_activity(data, probes[12], probes[13], dtc)

    # The DTC's own quantization, from each code's measured delay against the residue it stands for.
    codes = sum((np.interp(dtc, t, data[probes[16 + bit]]) > VDD / 2).astype(int) << bit for bit in range(7))
    residues = (np.arange(dtc.size) * FRAC % 65536) / 65536.0
    quantization = (np.array([dtc_delay(fit, code) for code in codes]) - dtc_delay(fit, 0)
                    - (1 - residues) * T_VCO) / T_VCO
    result = pllmeas.step_lock(dtc, windows, ring, moduli, helper, errors, cycles, BEFORE_STEP, LINEAR_RANGE,
                               quantization=quantization)
    for reason in result.reasons:
        log(f"transistor rule: {reason}")
    power = pllmeas.average_power(t, data["i(vdd)"], VDD, dtc[0], dtc[-1])
    run = {"raw": raw, "vctrl": float(np.interp(dtc[0], t, data[probes[11]])),
           "vc1": float(np.interp(dtc[0], t, data[probes[14]]))}
    np.savez(WORK / "loop.npz", time=t, vctrl=data[probes[11]], dtc=dtc, errors=errors, raw=raw, held=held)
    np.savetxt(WORK / "transistor_errors.txt", np.column_stack((dtc, raw, errors, held, codes, quantization)),
               header="dtc_edge_s raw_error error_from_detector_zero held_v code dtc_quantization")
    return {
        "locked": int(result.locked),
        "power_mw": power * 1e3,
        "worst_before_step_pct": 100 * result.worst_before_step,
        "worst_last_32_pct": 100 * float(errors[-CHECK_CYCLES - 1:-1][np.argmax(np.abs(errors[-CHECK_CYCLES - 1:-1]))]),
        "end_offset_pct": 100 * float(np.mean(errors[-9:-1])),
        "first_correction_pct": 100 * (errors[BEFORE_STEP + 1] - errors[BEFORE_STEP]),
        "dtc_quantization_pct": 100 * float(np.max(np.abs(quantization))),
        "step_seen_pct": 100 * (errors[BEFORE_STEP] - errors[BEFORE_STEP - 1]),
        "window_misses": result.window_misses,
        "count_misses": result.count_misses,
        "helper_cycles": result.helper_cycles,
        "wrong_corrections": result.wrong_corrections,
        "start_error_pct": 100 * errors[0],
        "detector_zero_pct": 100 * zero,
        "held_slope_mv_per_pct": 10 * held_slope,
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
    }, run


# MODEL COMPARISON

def fitted_parameters():
    """This corner's model parameter set, from model/fit.py run in this bench."""
    script = ROOT / "model" / "fit.py"
    if not script.is_file():
        raise SimulationFailed("model/fit.py is not in this tree")
    parameters = WORK / "model.params"
    log("model/fit.py started")
    started = time.monotonic()
    done = subprocess.run([sys.executable, str(script), "--out", str(parameters)], cwd=ROOT,
                          capture_output=True, text=True)
    (WORK / "model_fit.log").write_text(done.stdout + done.stderr)
    log(f"model/fit.py ended after {(time.monotonic() - started) / 60:.2f} min")
    if done.returncode != 0 or not parameters.is_file():
        raise SimulationFailed(f"model/fit.py failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parameters


def model_errors(parameters, state, tag):
    path = WORK / f"step_{tag}.json"
    path.write_text(json.dumps(state, indent=1))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "step.py"), str(parameters), str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    (WORK / f"step_{tag}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^error_(\d+)\s*=\s*(\S+)", done.stdout))
    if done.returncode != 0 or len(found) != state["cycles"]:
        raise SimulationFailed(f"model/step.py: {(done.stdout + done.stderr).strip()[-300:]}")
    return np.array([float(found[str(k)]) for k in range(state["cycles"])])


def compare_with_model(run, parameters, band, gain):
    """The model from the transistor run's own state at its first sample, with the phase and the
    frequency offset fitted to the cycles before the step, then step_error_pct on the cycles after."""
    agreement = model_module("agreement")
    measured = run["raw"] * T_VCO
    cycles = measured.size
    state = {"band": band, "gain_word": gain, "int_n": INT_N, "frac": FRAC, "vctrl": run["vctrl"],
             "vc1": run["vc1"], "phase_s": float(measured[0]), "frequency_ppm": 0.0,
             "step_period": PHASE_STEP, "step_after": BEFORE_STEP, "cycles": cycles}
    before = slice(0, BEFORE_STEP)

    # The response before the step is close to linear in the start phase and frequency, so two
    # perturbed runs give the least-squares start, and one more run is taken from it.
    base = model_errors(parameters, state, "base")
    columns = []
    for key, delta in (("phase_s", 0.01 * T_VCO), ("frequency_ppm", 50.0)):
        moved = dict(state, **{key: state[key] + delta})
        columns.append((model_errors(parameters, moved, key) - base)[before] / delta)
    shift, *_ = np.linalg.lstsq(np.column_stack(columns), (measured - base)[before], rcond=None)
    state["phase_s"] += float(shift[0])
    state["frequency_ppm"] += float(shift[1])
    model = model_errors(parameters, state, "fitted")
    residual = float(np.sqrt(np.mean((model - measured)[before] ** 2)))
    error = agreement.step_error_pct(measured, model, BEFORE_STEP, AFTER_STEP)
    np.savetxt(WORK / "model_errors.txt", np.column_stack((measured, model)), header="transistor_s model_s")
    return {"step_error_pct": error, "model_phase_ps": state["phase_s"] * 1e12,
            "model_frequency_ppm": state["frequency_ppm"], "model_fit_rms_ps": residual * 1e12}


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["settle", "loop", "model"])
    parser.add_argument("--start-error", type=float, default=SETTLE_START,
                        help="settling run: DTC edge late by this share of a VCO period at the start")
    parser.add_argument("--max-step", type=float, default=None, help="transient maximum step, seconds")
    arguments, rest = parser.parse_known_args()
    if arguments.mode == "model":
        bench = ROOT / "model" / "bench.py"
        if not bench.is_file():
            raise SimulationFailed("model/bench.py is not in this tree")
        return subprocess.run([sys.executable, str(bench), *rest], cwd=ROOT).returncode

    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "progress.log").write_text("")
    # ngspice reads this before each deck. The kit's models are written for HSPICE compatibility,
    # and without it the ring at band 10 runs 2.2% fast at tt.
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    if rest:
        parser.error(f"unknown arguments {rest}")
    global MAX_STEP
    MAX_STEP = arguments.max_step or MAX_STEP
    log(f"{arguments.mode} at {CORNER}, maximum step {MAX_STEP * 1e12:.0f} ps")
    if arguments.mode == "settle":
        figures = settle_run(arguments.start_error)
    else:
        figures = transistor_run()
    figures["run_minutes"] = (time.monotonic() - STARTED) / 60
    figures["ngspice_minutes"] = sum(cost.minutes for cost in COSTS.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["processor_minutes"] = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (WORK / "figures.json").write_text(json.dumps(figures, indent=1))
    (WORK / "costs.json").write_text(json.dumps({name: vars(cost) for name, cost in COSTS.items()}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
