import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pllmeas  # noqa: E402

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkdlybuf4s25_1"]
KIT_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK"}
KIT_ACTIVE_LOW = {"RESET_B", "SET_B"}
PHASES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]

T_REF = 20e-9
V_MID = 0.8
LOOP_FREQUENCY = 696.875e6


class SimulationFailed(RuntimeError):
    pass


# Parts may run on threads, so each line goes out whole.
PRINTING = threading.Lock()


def log(message):
    with PRINTING:
        print(f"# {message}", flush=True)


# CORNER AND DECKS

class Setup:
    """The corner that signoff hands to a command bench, and the folder that its decks run in."""

    def __init__(self, corner, vdd, header, netlist, work):
        self.corner = corner
        self.vdd = float(vdd)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.work = pathlib.Path(work).resolve()
        self.seconds = {}
        self.running = set()
        self.stopped = False
        self.lock = threading.Lock()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationFailed(f"{path}: no such file")
        self.work.mkdir(parents=True, exist_ok=True)
        # the settings that signoff gives its own decks; without them the expansion of the ring's
        # loads takes 20 s of every run
        (self.work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                              "set ngbehavior=hsa\n")
        self.cells = self.netlist.read_text()
        self._kit_extra()

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "PDK_ROOT") if not os.environ.get(name)]
        if missing:
            raise SimulationFailed("not run by signoff: " + ", ".join(missing) + " unset")
        # the decks go in a folder of their own, so that their .spiceinit and names stay apart from
        # the decks of the bench that runs the fit
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"]) / "fit")

    def _kit_extra(self):
        """Kit cells that the decks use beyond those that the listed blocks bring along."""
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", self.cells)}
        library = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_LIBRARY)
        if not library.is_file():
            raise SimulationFailed(f"{library}: no such file")
        text = library.read_text()
        found_cells = []
        for cell in KIT_CELLS:
            if cell.lower() in defined:
                continue
            found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
            if not found:
                raise SimulationFailed(f"the kit has no {cell}")
            found_cells.append(found.group(0))
        self.kit_extra = self.work / "kit_extra.sp"
        self.kit_extra.write_text("\n".join(found_cells) + "\n")
        self.all_cells = self.cells + "\n".join(found_cells)

    def head(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", f".include {self.kit_extra}",
                ".options method=trap klu", f"vdd vdd 0 {self.vdd}"]

    def run(self, name, lines, outputs=()):
        """Write and run one deck in batch mode. Any error line, a non-zero exit or a missing
        output file fails the fit."""
        path = self.work / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n.end\n")
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        started = time.monotonic()
        with self.lock:
            if self.stopped:
                raise SimulationFailed(f"{name}: not started, the fit was stopped")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.work, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
            self.running.add(process)
        try:
            stdout, stderr = process.communicate()
        finally:
            with self.lock:
                self.running.discard(process)
        text = stdout + stderr
        (self.work / f"{name}.log").write_text(text)
        problems = [line for line in text.lower().splitlines()
                    if line.startswith("error") or "timestep too small" in line or "fatal" in line
                    or "simulation interrupted" in line or "no such vector" in line
                    or "transient op started" in line]
        if process.returncode != 0 or problems:
            raise SimulationFailed(f"{name}: ngspice exit {process.returncode}: {problems[:3]}")
        for output in outputs:
            if not (self.work / output).is_file():
                raise SimulationFailed(f"{name}: ngspice wrote no {output}")
        seconds = time.monotonic() - started
        group = re.sub(r"[_\d]+$", "", name)
        with self.lock:
            self.seconds[group] = self.seconds.get(group, 0.0) + seconds
        log(f"{name}: {seconds:.1f} s")
        return stdout

    def stop(self):
        """Ends the decks still running, and any deck started later fails at once."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()


def control(analysis, saves, table):
    """Control block that runs one analysis and writes the saved vectors to TABLE.txt."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves), analysis, f"wrdata {table}.txt " + " ".join(saves), ".endc"]


def read_table(setup, table, names):
    return pllmeas.read_wrdata(setup.work / f"{table}.txt", names)


def printed(text, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationFailed(f"ngspice printed no {name}")
    return float(found.group(1))


def pwl(points):
    """A PWL source; a point at the time of the one before is dropped when it holds the same value."""
    kept = []
    for time, value in points:
        if kept and time <= kept[-1][0]:
            if abs(value - kept[-1][1]) > 1e-12:
                raise ValueError(f"two PWL values at {time:.4e} s")
            continue
        kept.append((time, value))
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in kept) + ")"


def steps_of(levels, starts, edge=100e-12):
    """PWL points for a level that holds LEVELS[k] from STARTS[k] on."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + edge, level)]
    return points


def running_integral(time_axis, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * 0.5 * (values[1:] + values[:-1]))])


def mean_between(time_axis, integral, starts, stops):
    """Mean of a waveform from each of STARTS to the matching STOPS, from its running integral."""
    starts, stops = np.asarray(starts), np.asarray(stops)
    return (np.interp(stops, time_axis, integral) - np.interp(starts, time_axis, integral)) / (stops - starts)


# TOP WIRING

def top_text():
    return re.sub(r"\n\+", " ", (ROOT / "spice" / "pll_core.sp").read_text())


def subckt_ports(text, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text)
    if not found:
        raise SimulationFailed(f"no subcircuit {name}")
    words = (found.group(1) + " " + found.group(2).replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def instance_nodes(top, cells, block):
    """Port-to-node map of the one instance of BLOCK in the top."""
    lines = [line.split() for line in top.splitlines()
             if line.lower().startswith("x") and line.split()[-1] == block]
    if len(lines) != 1:
        raise SimulationFailed(f"pll_core holds {len(lines)} instances of {block}, expected 1")
    ports = subckt_ports(cells, block)
    nodes = lines[0][1:-1]
    if len(nodes) != len(ports):
        raise SimulationFailed(f"{block}: {len(nodes)} nodes against {len(ports)} ports")
    return dict(zip(ports, nodes))


def ring_taps(top, cells):
    """The ring phases that clock the divider and that the sampler taps, read from the top."""
    divider = instance_nodes(top, cells, "divider")
    sampler = instance_nodes(top, cells, "sampler")
    taps = {"ckp": divider["ckp"], "ckn": divider["ckn"], "tap_p": sampler["tap_p"], "tap_n": sampler["tap_n"]}
    for port, node in taps.items():
        if node not in PHASES:
            raise SimulationFailed(f"the top ties {port} to {node}, which is no ring phase")
    return taps


def eighths(node, reference):
    """Phase of NODE after REFERENCE in eighths of a period, 0 to 7."""
    return (PHASES.index(node) - PHASES.index(reference)) % 8


def instance(name, ports, nodes, block):
    """An instance with NODES by port name; a port that the deck does not use gets its own node."""
    return " ".join([name] + [nodes.get(port, f"{name}_{port}") for port in ports] + [block])


def input_gates(cells, block, pins, prefix):
    """The kit cells inside BLOCK whose inputs sit on its PINS (a map of port to node), copied
    with their other inputs tied off and a 2 fF load on each output. They stand in for a whole
    block where only its input load matters."""
    body = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", cells)
    if not body:
        raise SimulationFailed(f"no subcircuit {block}")
    lines = []
    for number, line in enumerate(re.sub(r"\n\+", " ", body.group(0)).splitlines()):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not words[-1].startswith("sky130_fd_sc_hd__"):
            continue
        nodes = words[1:-1]
        if not any(node in pins for node in nodes):
            continue
        mapped = []
        for port, node in zip(subckt_ports(cells, words[-1]), nodes):
            if node in pins:
                mapped.append(pins[node])
            elif port in ("VGND", "VNB"):
                mapped.append("0")
            elif port in ("VPWR", "VPB"):
                mapped.append("vdd")
            elif port in KIT_OUTPUTS:
                output = f"{prefix}{number}_{port.lower()}"
                mapped.append(output)
                lines.append(f"c{output} {output} 0 2f")
            else:
                mapped.append("vdd" if port in KIT_ACTIVE_LOW else "0")
        lines.append(" ".join([f"x{prefix}{number}"] + mapped + [words[-1]]))
    if not lines:
        raise SimulationFailed(f"{block} has no kit cell on {', '.join(pins)}")
    return lines


def bias_loads(pins=("ib_ldo", "ib_dtc", "ib_smp", "ib_cp")):
    """Diode loads on the bias outputs in place of the blocks that they feed."""
    devices = {"ib_ldo": "sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58",
               "ib_dtc": "sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58",
               "ib_smp": "sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
               "ib_cp": "sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58"}
    return [f"xl{pin} {pin} {pin} vdd vdd {devices[pin]}" for pin in pins]


BIAS = "xbias vdd 0 vdd ib_ldo ib_dtc ib_smp ib_cp vref vmid bias"


# SOURCES

def clock_source(name, node, rises, high, vdd, edge=100e-12):
    """A clock with EDGE-long edges, high for HIGH from each of RISES, through 50 Ohm."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd),
                   (rise + high + edge / 2, 0.0)]
    return [f"vs{name} s{name} 0 {pwl(points)}", f"rs{name} s{name} {node} 50"]
