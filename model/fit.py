import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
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
TUNE_TARGETS = (450e6, 575e6, 700e6)
TUNE_VOLTAGES = (0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15)


class SimulationFailed(RuntimeError):
    pass


def log(message):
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
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.work, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.work / f"{name}.log").write_text(text)
        problems = [line for line in text.lower().splitlines()
                    if line.startswith("error") or "timestep too small" in line or "fatal" in line
                    or "simulation interrupted" in line or "no such vector" in line
                    or "transient op started" in line]
        if done.returncode != 0 or problems:
            raise SimulationFailed(f"{name}: ngspice exit {done.returncode}: {problems[:3]}")
        for output in outputs:
            if not (self.work / output).is_file():
                raise SimulationFailed(f"{name}: ngspice wrote no {output}")
        seconds = time.monotonic() - started
        group = re.sub(r"[_\d]+$", "", name)
        self.seconds[group] = self.seconds.get(group, 0.0) + seconds
        log(f"{name}: {seconds:.1f} s")
        return done.stdout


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


# RING

# The ring runs at the largest step that keeps its waveform, and trap then reads its frequency low
# by STEP_ERROR (step x f)^2: 1700 ppm at 28 ps and 577 MHz, 3400 ppm at 40 ps (tt, against a
# 14 ps run). Each measured frequency is raised by that amount.
STEP_ERROR = 6.4
RING_STEP = 25e-12
TYPICAL_SUPPLY_GAIN = 1.4         # 1/V, tt
BAND_FIT = [0, 1, 2, 4, 8, 16, 32, 63, 42]
BAND_CHECK = [21, 50]
RAMP = (0.38, 1.22)
START_SETTLE = 12e-9


class Segment:
    """Band and vctrl for one stretch of a ring run: vctrl steps to START, holds for SETTLE, then
    runs linearly to STOP over DURATION, during which every cycle is measured."""

    def __init__(self, band, start, settle, duration, stop=None):
        self.band, self.start, self.settle, self.duration = band, start, settle, duration
        self.stop = start if stop is None else stop

    def vctrl(self, time):
        share = np.clip((time - self.settle) / self.duration, 0.0, 1.0)
        return self.start + share * (self.stop - self.start)


def plan_frequency(band, vctrl=V_MID):
    """The plan's band span at tt, 1020 down to 300 MHz, for sizing runs before anything is measured."""
    return 1020e6 * (300 / 1020) ** (band / 63) * (1 + 0.2 * (vctrl - V_MID))


def ring_loads(setup):
    """The real next stages of every ring node, as the top places them: the divider and the sampler
    themselves, the kit dummies and the output buffers with 100 fF each. The helper only loads
    the window, so its input gates stand in for it."""
    top, cells = top_text(), setup.all_cells
    taps = ring_taps(top, cells)
    lines = [BIAS, "xldo vdd 0 vref vdd ib_ldo vreg_ldo ldo", "vldo vreg_ldo vreg 0", "vring vreg vreg_ring 0",
             "xring vreg_ring 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"] + bias_loads(["ib_dtc", "ib_cp"])

    # divider at modulus 13, and the sampler idle
    divider = {"vdd": "vdd", "vss": "0", "ckp": taps["ckp"], "ckn": taps["ckn"], "m0": "vdd", "m1": "0",
               "m2": "vdd", "out": "divout", "win": "win"}
    sampler = {"vdd": "vdd", "vss": "0", "tap_p": taps["tap_p"], "tap_n": taps["tap_n"], "smp": "0", "win": "win",
               "en": "0", "ibias": "ib_smp", "iout": "vctrl"}
    lines += [instance("xdiv", subckt_ports(cells, "divider"), divider, "divider"),
              instance("xsmp", subckt_ports(cells, "sampler"), sampler, "sampler"),
              "cwwin win 0 10f", "cdivout divout 0 10f"]
    lines += input_gates(cells, "helper", {"win": "win"}, "lh")

    # kit dummies on the other phases, and the cells that they drive
    driven = set(PHASES)
    for depth in range(2):
        found = set()
        for line in top.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1].startswith("sky130_fd_sc_hd__") \
                    and words[1] in driven:
                nodes = ["0" if word == "vss" else word for word in words[1:-1]]
                lines.append(" ".join([f"{words[0]}_{depth}"] + nodes + [words[-1]]))
                found.add(nodes[-1])
        driven = found

    # the edge flags load vreg and vctrl; their clock stays low
    if re.search(r"(?m)^x\S+ .* vflags$", top):
        instance_nodes(top, cells, "vflags")
        nodes = {"vdd": "vdd", "vss": "0", "clk": "0", "vctrl": "vctrl", "vreg": "vreg"}
        lines.append(instance("xflags", subckt_ports(cells, "vflags"), nodes, "vflags"))

    for line in top.splitlines():
        words = line.split()
        if words and words[-1] == "outbuf" and words[4] in PHASES:
            lines += [f"{words[0]} vdd vreg 0 {words[4]} {words[5]} outbuf", f"c{words[5]} {words[5]} 0 100f"]
    return lines, taps


HELD = {"p0": 1.4, "p1": 1.4, "p2": 1.4, "p3": 1.4, "n0": 0.1, "n1": 0.1, "n2": 0.1, "n3": 1.0}


def ring_run(setup, segments, tag, step=RING_STEP, currents=None):
    """One transient of the loaded ring through SEGMENTS in turn. The ring starts from a held phase
    that draws less from vreg than the running ring, and a sink that is switched off within 20 ps
    makes up the difference at the operating point, so the regulator starts near its running state.
    CURRENTS gives the held and running loads when they are known; otherwise a short first run
    reads them."""
    starts = np.cumsum([0.0] + [segment.settle + segment.duration for segment in segments])
    lines = setup.head(f"ring through {len(segments)} settings")
    for bit in range(6):
        levels = [setup.vdd if (segment.band >> bit) & 1 else 0.0 for segment in segments]
        lines.append(f"vb{bit} b{bit} 0 {pwl(steps_of(levels, starts[:-1]))}")
    points = [(0.0, segments[0].start)]
    for segment, start in zip(segments, starts[:-1]):
        points += [(start, points[-1][1]), (start + 0.5e-9, segment.start), (start + segment.settle, segment.start),
                   (start + segment.settle + segment.duration, segment.stop)]
    lines.append(f"vc vctrl 0 {pwl(points)}")
    loads, taps = ring_loads(setup)
    lines += loads + [".ic " + " ".join(f"v({node})={level}" for node, level in HELD.items())]
    pair = [f"v({taps[name]})" for name in ("tap_p", "tap_n", "ckp", "ckn")]
    saves = list(dict.fromkeys(pair + ["v(win)", "v(vreg)", "i(vring)", "i(vldo)"]))
    lines += [f"vsg sg 0 pwl(0 {setup.vdd} 20p 0)", "rsink vreg sink_r 1e9", "vsink sink_r sink_d 0",
              "xsink sink_d sg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.03 as=2.9 pd=16.32 ps=22.32"]
    if currents:
        trim = [f"let held_load = {currents[0]:.6e}", f"let running_load = {currents[1]:.6e}"]
    else:
        # a first short run reads the held load at the operating point and the running load
        trim = ["save i(vldo)", f"tran {step:.4e} 4n 0 {step:.4e}", "let held_load = i(vldo)[0]",
                "meas tran running_load avg i(vldo) from=2n to=4n"]
    trim += ["let sink = running_load - held_load", "if sink > 20e-6", "  alter rsink = 1.5 / sink", "end",
             "print held_load running_load"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *trim,
              "save " + " ".join(saves), f"tran {step:.4e} {starts[-1]:.5e} 0 {step:.4e}",
              f"wrdata {tag}.txt " + " ".join(saves), ".endc"]
    out = setup.run(tag, lines, [f"{tag}.txt"])
    data = read_table(setup, tag, saves)
    data["tap"] = data[pair[0]] - data[pair[1]]
    data["held_current"] = printed(out, "held_load")
    return ring_cycles(data, segments, starts, step), data, starts, taps


def ring_cycles(data, segments, starts, step):
    """One row per ring cycle measured in each segment: segment, band, frequency (raised by the
    step error), mean vreg, vctrl at the middle of the cycle, and the regulator's mean load."""
    time_axis = data["time"]
    edges = pllmeas.crossings(time_axis, data["tap"], 0.0, rising=True)
    vreg = running_integral(time_axis, data["v(vreg)"])
    current = running_integral(time_axis, data["i(vldo)"])
    rows = []
    for index, (segment, start) in enumerate(zip(segments, starts[:-1])):
        begin = start + segment.settle
        inside = edges[(edges >= begin) & (edges <= begin + segment.duration)]
        if inside.size < 4:
            raise SimulationFailed(f"band {segment.band} gave {inside.size} ring edges in its "
                                   f"{segment.duration * 1e9:.1f} ns")
        first, last = inside[:-1], inside[1:]
        frequency = 1 / (last - first)
        frequency *= 1 + STEP_ERROR * (step * frequency) ** 2
        supply = mean_between(time_axis, vreg, first, last)
        load = mean_between(time_axis, current, first, last)
        volts = segment.vctrl(0.5 * (first + last) - start)
        rows += [(index, segment.band, *values) for values in zip(frequency, supply, volts, load)]
    rows = np.array(rows)
    if np.any(rows[:, 5] <= 0):
        raise SimulationFailed("the regulator delivers no current to the ring")
    return rows


def supply_gain(rows):
    """Supply gain (1/V) of the ring from every cycle of segments that hold vctrl: log f = a_segment
    + g vreg, with one g for the run."""
    held = np.array([abs(row[4] - rows[rows[:, 0] == row[0], 4][0]) < 1e-9 for row in rows])
    use = rows[held]
    segments = use[:, 0].astype(int)
    names = np.unique(segments)
    design = np.zeros((use.shape[0], names.size + 1))
    for column, name in enumerate(names):
        design[segments == name, column] = 1.0
    design[:, -1] = use[:, 3]
    if np.ptp(use[:, 3]) < 1e-3:
        raise SimulationFailed("vreg moves too little in the ring run to read the supply gain")
    solution, *_ = np.linalg.lstsq(design, np.log(use[:, 2]), rcond=None)
    return float(solution[-1])


def refer_to_supply(rows, vreg_final, gain):
    """Each cycle's frequency moved along the supply gain GAIN to the settled regulator VREG_FINAL."""
    return rows[:, 2] * np.exp(gain * (vreg_final - rows[:, 3]))


def regulator_dc(setup, current):
    """vreg at the operating point with a resistor drawing CURRENT at 1.5 V."""
    if not 0.2e-3 < current < 5e-3:
        raise SimulationFailed(f"regulator: a ring current of {current * 1e3:.3f} mA is no running ring")
    lines = setup.head("regulator operating point") + [BIAS] + bias_loads(["ib_dtc", "ib_smp", "ib_cp"])
    lines += ["xldo vdd 0 vref vdd ib_ldo vreg ldo", f"rring vreg 0 {1.5 / current:.3f}",
              ".control", "set num_threads=1", "op", "let vreg_op = v(vreg)", "print vreg_op", ".endc"]
    vreg = printed(setup.run("regulator", lines), "vreg_op")
    if not 1.3 < vreg < 1.7:
        raise SimulationFailed(f"regulator: vreg {vreg:.3f} V at {current * 1e3:.3f} mA")
    return vreg


def band_periods(parameters, bands):
    """Period against band: T0 + D + k D^2, with D the sum of the set bits' weights."""
    bands = np.asarray(bands)
    bits = np.column_stack([(bands >> bit) & 1 for bit in range(6)])
    load = bits @ parameters[1:7]
    return parameters[0] + load + parameters[7] * load ** 2


def fit_bands(bands, frequencies):
    """Parameters of band_periods from measured bands; at least eight bands, every bit among them."""
    bands, periods = np.asarray(bands), 1 / np.asarray(frequencies, dtype=float)
    if bands.size < 8 or len(set(bands.tolist())) != bands.size:
        raise ValueError("the band fit needs eight different bands")
    bits = np.column_stack([np.ones(bands.size)] + [(bands >> bit) & 1 for bit in range(6)])
    if np.linalg.matrix_rank(bits) < 7:
        raise ValueError("the fit bands must set every bit on its own")
    # in nanoseconds, so that the parameters are of one size
    nanoseconds = periods * 1e9
    linear, *_ = np.linalg.lstsq(bits, nanoseconds, rcond=None)
    solution = least_squares(lambda x: (band_periods(x, bands) - nanoseconds) / nanoseconds,
                             np.concatenate([linear, [0.0]]), xtol=1e-15, ftol=1e-15, gtol=1e-15)
    return np.concatenate([solution.x[:7] * 1e-9, [solution.x[7] * 1e9]])


def band_table(measured):
    """All 64 band frequencies from the measured ones (band: Hz), with the fit's largest error on
    the fit bands and on the held-out bands."""
    fitted = [band for band in BAND_FIT if band in measured]
    parameters = fit_bands(fitted, [measured[band] for band in fitted])
    table = 1 / band_periods(parameters, np.arange(64))
    if np.any(np.diff(table) >= 0):
        raise SimulationFailed("the band fit does not fall from band 0 to band 63")
    error = {band: measured[band] / table[band] - 1 for band in measured}
    fit_error = max(abs(error[band]) for band in fitted)
    held = [abs(error[band]) for band in measured if band not in fitted]
    return table, fit_error, (max(held) if held else None)


def measure_bands(setup):
    """Frequency at ring_v_mid of the fit and check bands in one run, referred to the settled
    regulator by the supply gain that the start of the run shows."""
    segments = []
    # from band 63 down, so that no plate floats while the regulator recovers from the start
    for band in sorted(BAND_FIT + BAND_CHECK, reverse=True):
        slow = 0.75 * plan_frequency(band)
        segments.append(Segment(band, V_MID, 3e-9, (START_SETTLE if not segments else 0.0) + 5 / slow))
    rows, data, _, _ = ring_run(setup, segments, "bands")
    currents = {segment.band: float(np.mean(rows[rows[:, 0] == index, 5])) for index, segment in enumerate(segments)}
    current = float(np.mean(list(currents.values())))
    vreg_final = regulator_dc(setup, current)
    gain = supply_gain(rows)
    corrected = refer_to_supply(rows, vreg_final, gain)
    measured = {}
    for index, segment in enumerate(segments):
        # the first cycle of a band still carries its plates' charge from the last band
        cycles = np.flatnonzero(rows[:, 0] == index)[1:]
        measured[segment.band] = float(np.mean(corrected[cycles[-5:]]))
    table, fit_error, check_error = band_table(measured)
    log("ring at {:.2f} V: ".format(V_MID) + ", ".join(f"{b}:{measured[b] / 1e6:.2f}" for b in sorted(measured))
        + f" MHz; supply gain {gain:.3f}/V; fit within {fit_error * 1e6:.0f} ppm, held-out bands "
        f"{check_error * 1e6:.0f} ppm")
    return {"ring_f_band": table, "ring_measured": measured, "ring_fit_error": fit_error,
            "ring_check_error": check_error, "ring_supply_gain": gain, "ring_current": current,
            "ring_band_current": currents, "ring_held_current": data["held_current"], "vreg_final": vreg_final}


def local_quadratic(x, y, at, width=0.1):
    near = np.abs(x - at) <= width
    if np.count_nonzero(near) < 4:
        near = np.argsort(np.abs(x - at))[:4]
    return float(np.polyval(np.polyfit(x[near] - at, y[near], 2), 0.0))


def tuning_curve(volts, frequency):
    """f(v)/f(ring_v_mid) at TUNE_VOLTAGES from the cycles of one ramp, and the largest scatter
    of a cycle about the smoothed curve."""
    volts, frequency = np.asarray(volts), np.asarray(frequency)
    if volts.min() > TUNE_VOLTAGES[0] or volts.max() < TUNE_VOLTAGES[-1]:
        raise SimulationFailed("the vctrl ramp does not span the control window")
    middle = local_quadratic(volts, frequency, V_MID)
    ratios = np.array([local_quadratic(volts, frequency, v) for v in TUNE_VOLTAGES]) / middle
    smooth = np.array([local_quadratic(volts, frequency, v) for v in volts])
    if np.any(np.diff(ratios) <= 0):
        raise SimulationFailed("the ring does not speed up with vctrl over the whole window")
    return ratios, float(np.abs(frequency / smooth - 1).max())


def measure_tuning(setup, bands_result):
    """Tuning curves of the bands nearest 450, 575 and 700 MHz, each from a ramp of vctrl over the
    control window. The 700 MHz band first holds ring_v_mid for a division cycle, which gives the
    window's delays and the tap waveform for the sampler."""
    table = bands_result["ring_f_band"]
    bands = [int(np.argmin(np.abs(np.log(table / target)))) for target in TUNE_TARGETS]
    hold = bands[-1]
    segments = [Segment(hold, V_MID, 3e-9, 17 / (0.97 * table[hold]))]
    for band in reversed(bands):
        segments.append(Segment(band, RAMP[0], 3e-9, 18 / (0.97 * table[band]), RAMP[1]))
    measured = bands_result["ring_band_current"]
    nearest = min(measured, key=lambda band: abs(np.log(table[band] / table[hold])))
    rows, data, starts, taps = ring_run(setup, segments, "tuning",
                                        currents=(bands_result["ring_held_current"], measured[nearest]))
    corrected = refer_to_supply(rows, bands_result["vreg_final"], bands_result["ring_supply_gain"])

    ratios, scatter = [], []
    for number in range(len(bands)):
        cycles = rows[:, 0] == len(bands) - number
        curve, spread = tuning_curve(rows[cycles, 4], corrected[cycles])
        ratios.append(curve)
        scatter.append(spread)
    log("tuning bands " + ", ".join(str(b) for b in bands) + ", f/f(0.8 V) at 0.45 and 1.15 V: "
        + ", ".join(f"{r[0]:.4f}/{r[-1]:.4f}" for r in ratios) + f"; cycles within {max(scatter) * 1e6:.0f} ppm "
        "of the smoothed curves")

    begin, end = starts[0] + segments[0].settle, starts[1]
    window = window_timing(data, taps, begin, end, setup.vdd)
    edges = pllmeas.crossings(data["time"], data["tap"], 0.0)
    edges = edges[(edges > begin) & (edges < end)]
    tap_times, tap_values = tap_waveform(data, taps, edges, 1 / LOOP_FREQUENCY)
    return {"ring_tune_band": np.array(bands), "ring_tune_v": np.array(TUNE_VOLTAGES),
            "ring_tune_ratio": np.array(ratios), "ring_tune_scatter": max(scatter),
            "tap_times": tap_times, "tap_values": tap_values, **window}


def window_timing(data, taps, begin, end, vdd):
    """The divider's window in the loaded ring: the ring edges that open and close it in eighths of
    a period from the sampled edge, its delays from them, and its edges against the sampled edge."""
    span = (data["time"] >= begin) & (data["time"] <= end)
    time_axis = data["time"][span]

    def crossings(node, partner):
        return pllmeas.crossings(time_axis, data[f"v({node})"][span] - data[f"v({partner})"][span], 0.0)

    sampled = crossings(taps["tap_p"], taps["tap_n"])
    opening, closing = crossings(taps["ckp"], taps["ckn"]), crossings(taps["ckn"], taps["ckp"])
    window = data["v(win)"][span]
    rises = pllmeas.crossings(time_axis, window, vdd / 2, rising=True)
    falls = pllmeas.crossings(time_axis, window, vdd / 2, rising=False)
    if sampled.size < 4 or rises.size == 0 or falls[falls > rises[0]].size == 0:
        raise SimulationFailed("window: the divider opened and closed no window while the ring was held")
    period = float(np.mean(np.diff(sampled)))
    rise, fall = rises[0], falls[falls > rises[0]][0]
    if not (opening < rise).any() or not (closing < fall).any():
        raise SimulationFailed("window: no ring edge before the window")
    open_edge, close_edge = opening[opening < rise][-1], closing[closing < fall][-1]
    if not (0 < rise - open_edge < period / 2 and 0 < fall - close_edge < period / 2):
        raise SimulationFailed("window: an edge trails its ring edge by half a period or more")

    # the opening edge is the ckp edge before the sampled edge, as the top's phases put it
    open_eighths = -eighths(taps["tap_p"], taps["ckp"]) or -8
    close_eighths = open_eighths + eighths(taps["ckn"], taps["ckp"])
    sampled_edge = sampled[np.argmin(np.abs(sampled - (open_edge - open_eighths * period / 8)))]
    if abs(close_edge - sampled_edge - close_eighths * period / 8) > period / 16 \
            or abs(open_edge - sampled_edge - open_eighths * period / 8) > period / 16:
        raise SimulationFailed("window: the ring edges before the window edges are not those that the top names")
    low = pllmeas.crossings(time_axis, window, 0.1 * vdd, rising=True)
    high = pllmeas.crossings(time_axis, window, 0.9 * vdd, rising=True)
    edge = float(high[high > rise][0] - low[low <= rise][-1])
    log(f"window: opens {open_eighths}/8 + {(rise - open_edge) * 1e12:.1f} ps, closes {close_eighths}/8 + "
        f"{(fall - close_edge) * 1e12:.1f} ps, from {(rise - sampled_edge) * 1e12:.0f} to "
        f"{(fall - sampled_edge) * 1e12:.0f} ps about the sampled edge")
    return {"win_open_eighths": open_eighths, "win_close_eighths": close_eighths,
            "win_open_delay": float(rise - open_edge), "win_close_delay": float(fall - close_edge),
            "window_rise": float(rise - sampled_edge), "window_fall": float(fall - sampled_edge),
            "window_edge": edge}


def simplify(times, values, tolerance):
    """Indices of a PWL through the samples that follows every column of VALUES within TOLERANCE."""
    keep = {0, len(times) - 1}
    while True:
        chosen = sorted(keep)
        worst, where = 0.0, None
        for left, right in zip(chosen[:-1], chosen[1:]):
            if right - left < 2:
                continue
            span = slice(left, right + 1)
            share = (times[span] - times[left]) / (times[right] - times[left])
            line = values[left] + np.outer(share, values[right] - values[left])
            error = np.abs(values[span] - line).max(axis=1)
            index = int(np.argmax(error))
            if error[index] > worst:
                worst, where = error[index], left + index
        if worst <= tolerance or where is None:
            return chosen
        keep.add(where)


def tap_waveform(data, taps, edges, period):
    """One period of the sampled pair from the loaded ring, from one rising crossing to the next,
    stretched to PERIOD and cut to a short PWL within 5 mV."""
    if edges.size < 3:
        raise SimulationFailed("too few ring cycles for the tap waveform")
    start, stop = edges[-3], edges[-2]
    grid = np.linspace(start, stop, 201)
    values = np.column_stack([np.interp(grid, data["time"], data[f"v({taps['tap_p']})"]),
                              np.interp(grid, data["time"], data[f"v({taps['tap_n']})"])])
    values[-1] = values[0]
    times = (grid - start) * period / (stop - start)
    chosen = simplify(times, values, 0.005)
    return times[chosen], values[chosen]


# RING API

def ring_frequency(setup, band, vctrl, duration=40e-9, tag=None, seen_at=None, gain=None, vreg_final=None):
    """Frequency (Hz) of the ring with every load of the top at BAND and VCTRL, with the regulator
    settled: one run measures the cycles of DURATION after the start and refers each to the settled
    regulator by the supply gain seen as vreg recovers from the start (or GAIN), and to a vanishing
    time step. With SEEN_AT, the frequency is the one that a run at that maximum step shows instead."""
    tag = tag or f"ring_{band}_{round(vctrl * 1e4)}"
    rows, _, _, _ = ring_run(setup, [Segment(band, vctrl, 3e-9, duration)], tag)
    vreg_final = vreg_final or regulator_dc(setup, float(np.mean(rows[:, 5])))
    if gain is None:
        try:
            gain = supply_gain(rows)
        except SimulationFailed:
            # vreg held within 1 mV, where the supply gain hardly matters
            gain = TYPICAL_SUPPLY_GAIN
    corrected = refer_to_supply(rows, vreg_final, gain)
    frequency = float(np.mean(corrected[-8:]))
    if seen_at:
        frequency /= 1 + STEP_ERROR * (seen_at * frequency) ** 2
    return frequency


def ring_setting(setup, values, target, tolerance=30e-6, runs=4, seen_at=None):
    """Band and vctrl that put the loaded ring on TARGET (Hz): the band and vctrl that the parameter
    set VALUES predicts, then a secant search on vctrl with ring_frequency until within TOLERANCE.
    Returns band, vctrl, the measured frequency and the local gain (Hz/V)."""
    band, vctrl, kvco = loop.ring_setting(values, target)
    points = []
    for run in range(runs):
        frequency = ring_frequency(setup, band, vctrl, tag=f"setting_{run}", seen_at=seen_at)
        points.append((vctrl, frequency))
        log(f"setting {run}: band {band}, vctrl {vctrl:.5f} V, {(frequency / target - 1) * 1e6:+.0f} ppm")
        if abs(frequency / target - 1) < tolerance:
            break
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v1, f1), (v2, f2) = points[-2:]
            kvco = (f2 - f1) / (v2 - v1)
        vctrl = float(np.clip(vctrl + (target - frequency) / kvco, loop.V_LOW, loop.V_HIGH))
    vctrl, frequency = min(points, key=lambda point: abs(point[1] - target))
    return band, vctrl, frequency, kvco


# DETECTOR

def code_sources(setup, codes, falls):
    """Code bits through the top's kit buffers, code k set on the falling edge FALLS[k - 1]."""
    lines = []
    for bit in range(7):
        levels = [setup.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        lines += [f"vsc{bit} sc{bit} 0 {pwl(steps_of(levels, [0.0] + list(falls)))}",
                  f"xbc{bit} sc{bit} 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_2"]
    return lines


def clock_source(name, node, rises, high, vdd, edge=100e-12):
    """A clock with EDGE-long edges, high for HIGH from each of RISES, through 50 Ohm."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd),
                   (rise + high + edge / 2, 0.0)]
    return [f"vs{name} s{name} 0 {pwl(points)}", f"rs{name} s{name} {node} 50"]


# DTC

DTC_FIT_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 95, 63, 31, 42, 85]
DTC_CHECK_CODES = [21, 106]
DTC_WARMUP = 1


def dtc_basis(codes):
    """Columns of the DTC fit: offset, one weight per code bit, and a bow over the range."""
    codes = np.asarray(codes)
    share = codes / 127.0
    return np.column_stack([np.ones(codes.size)] + [(codes >> bit) & 1 for bit in range(7)] + [share * (1 - share)])


def dtc_table(measured):
    """Delay of all 128 codes from the measured ones (code: s): measured codes as measured, the
    others from a fit on the bit weights and a bow. Returns the table and the fit's largest error
    on the fit codes and on the held-out codes."""
    fitted = [code for code in DTC_FIT_CODES if code in measured]
    if len(fitted) < 10:
        raise ValueError("the DTC fit needs ten codes")
    weights, *_ = np.linalg.lstsq(dtc_basis(fitted), np.array([measured[c] for c in fitted]), rcond=None)
    table = dtc_basis(np.arange(128)) @ weights
    error = {code: measured[code] - table[code] for code in measured}
    for code in measured:
        table[code] = measured[code]
    if np.any(np.diff(table) <= 0):
        raise SimulationFailed("the DTC delay does not rise with the code")
    held = [abs(error[code]) for code in measured if code not in fitted]
    return table, max(abs(error[code]) for code in fitted), (max(held) if held else None)


def edge_delays(time_axis, before, after, level, count):
    """Delay from each rising crossing of BEFORE to the next one of AFTER, for COUNT edges."""
    starts = pllmeas.crossings(time_axis, before, level)
    stops = pllmeas.crossings(time_axis, after, level)
    if starts.size != count or stops.size != count:
        raise SimulationFailed(f"{starts.size} and {stops.size} edges where {count} were sent")
    delays = stops - starts
    if np.any(delays <= 0) or np.any(delays > T_REF / 2):
        raise SimulationFailed("an edge does not follow the one that launched it")
    return delays


def measure_dtc(setup):
    """Delay from the reference at the DTC input to its output for a subset of codes, with the
    top's bias and reference buffer and the input gates of the blocks on its output."""
    codes = [0] * DTC_WARMUP + DTC_FIT_CODES + DTC_CHECK_CODES
    rises = [5e-9 + k * T_REF for k in range(len(codes))]
    lines = setup.head("dtc codes on the detector's loads") + [BIAS] + bias_loads(["ib_ldo", "ib_smp", "ib_cp"])
    lines += clock_source("ref", "ref", rises, T_REF / 2, setup.vdd)
    lines += code_sources(setup, codes, [rise + T_REF / 2 for rise in rises[:-1]])
    lines += ["xbref ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_4", "xblog refb 0 0 vdd vdd ref_logic sky130_fd_sc_hd__buf_2",
              "cwref refb 0 15f", "xdtc vdd 0 refb c0 c1 c2 c3 c4 c5 c6 ib_dtc refd dtc", "cwrefd refd 0 20f",
              "vwin win 0 0"]
    for block, pins, prefix in (("sampler", {"smp": "refd", "win": "win"}, "ls"), ("strongarm", {"clk": "refd"}, "lc"),
                                ("helper", {"refd": "refd", "win": "win"}, "lh")):
        lines += input_gates(setup.all_cells, block, pins, prefix)
    # the dtc bench found up to 8 ps of edge error at the default trtol with a 100 ps step
    lines += [".options trtol=0.2"]
    saves = ["v(ref)", "v(refb)", "v(refd)"]
    lines += [f".tran 100p {rises[-1] + T_REF:.5e} 0 100p"] + control("run", saves, "dtc")
    setup.run("dtc", lines, ["dtc.txt"])
    data = read_table(setup, "dtc", saves)
    half = setup.vdd / 2
    delay = edge_delays(data["time"], data["v(refb)"], data["v(refd)"], half, len(codes))
    buffer = edge_delays(data["time"], data["v(ref)"], data["v(refb)"], half, len(codes))
    measured = dict(zip(codes[DTC_WARMUP:], delay[DTC_WARMUP:]))
    table, fit_error, check_error = dtc_table(measured)
    lsb = (table[127] - table[0]) / 127
    log(f"dtc: t0 {table[0] * 1e9:.4f} ns, step {lsb * 1e12:.3f} ps, fit within {fit_error * 1e12:.2f} ps, "
        f"held-out codes {check_error * 1e12:.2f} ps")
    return {"dtc_delay": table, "dtc_lsb": lsb, "dtc_fit_error": fit_error, "dtc_check_error": check_error,
            "dtc_input_delay": float(np.mean(buffer))}


# SAMPLER AND COMPARATOR

SAMPLER_WARMUP = 2
SAMPLER_PERIODS = 6
SAMPLER_BURST = (2, 1)             # ring periods of tap edges before and after each sampled edge
SAMPLER_DRIVE_DELAY = 150e-12      # source edge to refd through the buf_4 and its load, tt
SAMPLER_FINE = (-30e-12, 30e-12, 6e-12)
SAMPLER_COARSE = 50e-12


def tap_bursts(times, values, sampled, period):
    """PWL points of both taps: the ring's waveform (one period from a rising crossing, TIMES and
    the two columns of VALUES) over SAMPLER_BURST periods about each SAMPLED crossing, held between
    bursts at the low plateau of tap_p. The sampler's tap path holds no state beyond the last two
    edges, and the quiet stretches let the run take long steps."""
    before, after = SAMPLER_BURST
    plateau = times[int(np.argmin(values[:, 0]))]
    level = values[int(np.argmin(values[:, 0]))]
    points = [[(0.0, level[0])], [(0.0, level[1])]]
    for edge in sampled:
        start, stop = edge + plateau - before * period, edge + plateau + (after - 1) * period
        for turn in range(-before, after + 1):
            for time, value in zip(times[:-1], values[:-1]):
                at = edge + turn * period + time
                if start <= at <= stop:
                    for column in range(2):
                        points[column].append((at, value[column]))
        for column in range(2):
            points[column].append((stop + 1e-12, level[column]))
    return points


def sampler_offsets(window_open, window_close, period):
    """Offsets to place: fine steps about zero for the gain, coarse steps across the window and a
    little beyond each of its edges."""
    fine = np.arange(SAMPLER_FINE[0], SAMPLER_FINE[1] + 1e-15, SAMPLER_FINE[2])
    coarse = np.arange(window_open - 0.08 * period, window_close + 0.08 * period + SAMPLER_COARSE, SAMPLER_COARSE)
    coarse = coarse[(coarse < fine[0] - SAMPLER_FINE[2]) | (coarse > fine[-1] + SAMPLER_FINE[2])]
    return np.sort(np.concatenate([fine, coarse]))


def sampler_cycles(data, sampled, cycle, vdd, warmup=SAMPLER_WARMUP):
    """Per cycle after the warm-up: offset of the DTC edge from the sampled tap crossing, charge
    into vctrl over the cycle, held difference at the comparator's decision, the sign it gave and
    the held common mode. SAMPLED holds the tap crossings as placed, one a cycle."""
    time_axis, half = data["time"], vdd / 2
    refd = pllmeas.crossings(time_axis, data["v(refd)"], half)
    taps = pllmeas.crossings(time_axis, data["v(tap_p)"] - data["v(tap_n)"], 0.0)
    decide = pllmeas.crossings(time_axis, data["v(xcmp.cke)"], half)
    if refd.size != len(sampled) or decide.size < len(sampled):
        raise SimulationFailed(f"sampler: {refd.size} DTC edges and {decide.size} decisions for {len(sampled)} cycles")
    charge = running_integral(time_axis, data["i(vout)"])
    rows = []
    for k in range(warmup, len(sampled)):
        edge = refd[k]
        sampled_edge = taps[np.argmin(np.abs(taps - sampled[k]))]
        if abs(sampled_edge - sampled[k]) > 0.02 * cycle:
            raise SimulationFailed("sampler: the tap crossing is not where the source put it")
        decision = decide[decide > edge][0]
        delivered = float(np.diff(np.interp([edge - 0.5e-9, edge + cycle - 0.5e-9], time_axis, charge))[0])
        held = np.interp(decision, time_axis, data["v(held_p)"] - data["v(held_n)"])
        common = np.interp(decision, time_axis, 0.5 * (data["v(held_p)"] + data["v(held_n)"]))
        sign = int(np.interp(edge + cycle - 1e-9, time_axis, data["v(sign)"]) > half)
        rows.append((edge - sampled_edge, delivered, held, sign, common))
    rows = np.array(sorted(rows))
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SimulationFailed("sampler: two cycles landed on the same offset")
    return rows


def check_sampler(rows, window_open, window_close):
    """The detector's polarity inside the window: early edges source charge and give sign 0, late
    edges sink it and give sign 1, away from the zero by a tenth of the window."""
    zero = loop.detector_zero({"smp_offset": rows[:, 0], "smp_charge": rows[:, 1]})
    margin = 0.1 * (window_close - window_open)
    early = (rows[:, 0] > window_open + margin) & (rows[:, 0] < zero - margin)
    late = (rows[:, 0] > zero + margin) & (rows[:, 0] < window_close - margin)
    wrong = np.count_nonzero(rows[early, 1] <= 0) + np.count_nonzero(rows[late, 1] >= 0) \
        + np.count_nonzero(rows[early, 3] != 0) + np.count_nonzero(rows[late, 3] != 1)
    if wrong:
        raise SimulationFailed(f"sampler: {wrong} charges or signs of the wrong polarity inside the window")
    return zero


def measure_sampler(setup, ring, vctrl=V_MID):
    """Charge into vctrl, held difference and sign against the DTC edge's offset from the sampled
    ring edge. The taps replay the loaded ring's own waveform at the loop channel in bursts about
    each sampled edge, and the window sits where the divider put it in the same ring run. A kit
    buf_4 gives the DTC edge, so that a cycle lasts six ring periods in place of a reference period."""
    period = 1 / LOOP_FREQUENCY
    window_open, window_close = ring["window_rise"], ring["window_fall"]
    offsets = np.concatenate([np.zeros(SAMPLER_WARMUP), sampler_offsets(window_open, window_close, period)])
    cycle = SAMPLER_PERIODS * period
    sampled = (np.arange(offsets.size) + 1) * cycle

    lines = setup.head("sampler and comparator against the DTC edge offset") + [f".param vctrl={vctrl}", BIAS]
    lines += bias_loads(["ib_ldo", "ib_dtc", "ib_cp"])
    lines += clock_source("refd", "drefd", sampled + offsets - SAMPLER_DRIVE_DELAY, cycle / 2, setup.vdd)
    lines += ["xdrive drefd 0 0 vdd vdd refd sky130_fd_sc_hd__buf_4", "cwrefd refd 0 20f", "cwwin win 0 10f",
              f"vsen sen 0 {setup.vdd}", "xbse sen 0 0 vdd vdd smp_en sky130_fd_sc_hd__buf_2", "vout iout 0 {vctrl}"]
    sampler = {"vdd": "vdd", "vss": "0", "tap_p": "tap_p", "tap_n": "tap_n", "smp": "refd", "win": "win",
               "en": "smp_en", "ibias": "ib_smp", "iout": "iout", "held_p": "held_p", "held_n": "held_n"}
    strongarm = {"vdd": "vdd", "vss": "0", "clk": "refd", "inp": "held_p", "inn": "held_n", "out": "sign"}
    lines += [instance("xsmp", subckt_ports(setup.all_cells, "sampler"), sampler, "sampler"),
              instance("xcmp", subckt_ports(setup.all_cells, "strongarm"), strongarm, "strongarm")]
    lines += input_gates(setup.all_cells, "helper", {"refd": "refd", "win": "win"}, "lh")
    bursts = tap_bursts(ring["tap_times"], ring["tap_values"], sampled, period)
    for column, node in enumerate(("tap_p", "tap_n")):
        lines += [f"vs{node} s{node} 0 {pwl(bursts[column])}", f"rs{node} s{node} {node} 100"]
    edge = ring["window_edge"]
    points = [(0.0, 0.0)]
    for centre in sampled:
        for at, level in ((centre + window_open, setup.vdd), (centre + window_close, 0.0)):
            points += [(at - edge / 2, points[-1][1]), (at + edge / 2, level)]
    lines += [f"vswin swin 0 {pwl(points)}", "rswin swin win 200"]
    saves = ["v(tap_p)", "v(tap_n)", "v(refd)", "v(win)", "v(held_p)", "v(held_n)", "v(sign)", "v(xcmp.cke)",
             "i(vout)"]
    lines += [f".tran 20p {sampled[-1] + cycle:.5e} 0 50p"] + control("run", saves, "sampler")
    setup.run("sampler", lines, ["sampler.txt"])
    rows = sampler_cycles(read_table(setup, "sampler", saves), sampled, cycle, setup.vdd)
    zero = check_sampler(rows, window_open, window_close)
    log(f"sampler: {rows.shape[0]} offsets from {rows[0, 0] * 1e12:.0f} to {rows[-1, 0] * 1e12:.0f} ps, "
        f"zero at {zero * 1e12:.1f} ps")
    return {"smp_offset": rows[:, 0], "smp_charge": rows[:, 1], "smp_held": rows[:, 2],
            "smp_sign": rows[:, 3].astype(int), "held_common": float(np.median(rows[:, 4]))}


def staircase_turn(decisions, differences):
    """Input difference at which the decisions turn from 0 to 1 over an ascending staircase, and the
    width of the span over which they go both ways (zero for a clean turn). The turn is the middle
    of that span, each end halfway between two steps."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.size < 3 or decisions[0] or not decisions[-1]:
        raise SimulationFailed("the decisions do not run from 0 at the bottom of the staircase to 1 at its top")
    first_one = int(np.argmax(decisions))
    last_zero = int(decisions.size - 1 - np.argmax(~decisions[::-1]))
    lower = 0.5 * (differences[first_one - 1] + differences[first_one])
    upper = 0.5 * (differences[last_zero] + differences[last_zero + 1])
    return 0.5 * (lower + upper), upper - lower


def measure_comparator(setup, common):
    """Input-referred offset of the StrongARM at the held nodes' common mode, from a staircase of
    input differences, one a decision, first 1 mV steps and then 0.05 mV steps about the turn. Where
    the decisions go both ways over more than a step, the coarse staircase gives the middle."""
    start, step, count = -30e-3, 1e-3, 61
    clock = 5e-9
    for run in range(2):
        tag = f"comparator_{run}"
        differences = start + step * np.arange(count)
        changes = [0.0] + [clock * (k + 0.5) for k in range(1, count)]
        lines = setup.head("comparator offset") + clock_source("clk", "dclk", clock * (1 + np.arange(count + 1)),
                                                               clock / 2, setup.vdd)
        lines += ["xbclk dclk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
                  f"vsp sp 0 {pwl(steps_of([common + d / 2 for d in differences], changes))}",
                  f"vsn sn 0 {pwl(steps_of([common - d / 2 for d in differences], changes))}",
                  "rsp sp inp 2k", "rsn sn inn 2k", "cinp inp 0 50f", "cinn inn 0 50f",
                  "xcmp vdd 0 clk inp inn out strongarm"]
        saves = ["v(out)"]
        lines += [f".tran 20p {clock * (count + 1.5):.4e} 0 50p"] + control("run", saves, tag)
        setup.run(tag, lines, [f"{tag}.txt"])
        data = read_table(setup, tag, saves)
        # decision k is taken on the clock edge at (k + 1) clock and read just before the next one
        reads = np.interp(clock * (np.arange(count) + 2) - 0.3e-9, data["time"], data["v(out)"]) > setup.vdd / 2
        turn, width = staircase_turn(reads, differences)
        if width > 0:
            log(f"comparator: decides both ways over {width * 1e3:.1f} mV at {common:.3f} V common mode")
            break
        start, step, count = turn - 1e-3, 0.05e-3, 41
    log(f"comparator: offset {turn * 1e3:.3f} mV at {common:.3f} V common mode")
    return {"cmp_offset_v": round(float(turn), 7), "cmp_span_v": round(float(width), 7)}


# FILTER

def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of the series R-C1 with C2 across, from admittance against frequency, and the
    largest relative misfit."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(admittance)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the filter fit needs at least ten ascending, finite points")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1 / admittance[-1].real if admittance[-1].real > 0 else 1e4
    if not total > c2 > 0:
        raise ValueError("the admittance is not that of an RC filter to ground")

    def misfit(x):
        error = np.log(filter_admittance(frequency, *np.exp(x)) / admittance)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(misfit, np.log([r, total - c2, c2]), xtol=1e-14, ftol=1e-14)
    values = np.exp(solution.x)
    worst = float(np.max(np.abs(filter_admittance(frequency, *values) / admittance - 1)))
    return (*values, worst)


def measure_filter(setup, vctrl=V_MID):
    """R, C1 and C2 from the filter's admittance at vctrl in an AC run from 1 kHz to 100 MHz at the
    corner, and the preset level vmid from the bias block's operating point."""
    lines = setup.head("filter admittance and preset level") + [BIAS] + bias_loads()
    lines += ["vpre spre 0 0", "xbpre spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
              "xfilt vdd 0 vctrl preset vmid filter", f"vac vctrl 0 dc {vctrl} ac 1",
              ".control", "set num_threads=1", "op", "let vmid_op = v(vmid)", "print vmid_op",
              "ac dec 10 1k 100meg", "set wr_singlescale", "set wr_vecnames", "set wr_complex",
              "wrdata filter.txt i(vac)", ".endc"]
    vmid = printed(setup.run("filter", lines, ["filter.txt"]), "vmid_op")
    try:
        table = np.loadtxt(setup.work / "filter.txt", skiprows=1, ndmin=2)
    except ValueError:
        raise SimulationFailed("filter: unreadable AC table") from None
    r, c1, c2, worst = fit_filter(table[:, 0], -(table[:, 1] + 1j * table[:, 2]))
    log(f"filter: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, vmid {vmid:.4f} V, "
        f"admittance within {worst * 100:.3f}%")
    if worst > 0.02:
        raise SimulationFailed(f"filter: R, C1 and C2 miss the AC run by {worst * 100:.1f}%")
    return {"filter_r": float(r), "filter_c1": float(c1), "filter_c2": float(c2), "filter_vmid": vmid,
            "filter_fit_error": worst}


# HELPER PUMP

def measure_helper(setup, vctrl=V_MID):
    """Up and down currents of the helper pump into vctrl, each the mean over the middle of a long
    pulse: after an edge inside the window, which clears the flops from whatever state the
    operating point left, a DTC edge 6 ns before the window, one 6 ns after it, and one inside it,
    which must leave the pump silent."""
    window = 717e-12
    opens = [10e-9, 30e-9, 50e-9, 70e-9]
    edges = [opens[0] + window / 2, opens[1] - 6e-9, opens[2] + window + 6e-9, opens[3] + window / 2]
    lines = setup.head("helper pump currents") + [f".param vctrl={vctrl}", BIAS]
    lines += bias_loads(["ib_ldo", "ib_dtc", "ib_smp"])
    lines += clock_source("refd", "drefd", edges, 10e-9, setup.vdd)
    lines += clock_source("win", "dwin", opens, window, setup.vdd, edge=60e-12)
    lines += ["xbrefd drefd 0 0 vdd vdd refd sky130_fd_sc_hd__buf_2", "cwrefd refd 0 20f",
              "xbwin dwin 0 0 vdd vdd win sky130_fd_sc_hd__buf_2", "cwwin win 0 10f",
              f"vhen hen 0 {setup.vdd}", "xbhe hen 0 0 vdd vdd help_en sky130_fd_sc_hd__buf_2",
              "xhelp vdd 0 refd win help_en ib_cp icp helper", "vicp icp 0 {vctrl}"]
    saves = ["i(vicp)"]
    lines += [".tran 20p 82n 0 100p"] + control("run", saves, "helper")
    setup.run("helper", lines, ["helper.txt"])
    data = read_table(setup, "helper", saves)
    charge = running_integral(data["time"], data["i(vicp)"])
    up = float(mean_between(data["time"], charge, edges[1] + 2e-9, opens[1] - 1e-9))
    down = float(mean_between(data["time"], charge, opens[2] + window + 2e-9, edges[2] - 1e-9))
    quiet = float(np.diff(np.interp([opens[3] - 1e-9, opens[3] + 10e-9], data["time"], charge))[0])
    log(f"helper: up {up * 1e6:.3f} uA, down {-down * 1e6:.3f} uA, {quiet * 1e15:.3f} fC for an edge in the window")
    if not up > 0 > down:
        raise SimulationFailed("helper: the pump does not source for an early edge and sink for a late one")
    if abs(quiet) > 0.05 * up * 6e-9:
        raise SimulationFailed("helper: the pump is not silent for an edge inside the window")
    return {"cp_up_a": up, "cp_dn_a": -down}


# BIAS AND REGULATOR START

def settle_time(time_axis, values, tolerance):
    """Time after which VALUES stay within TOLERANCE of their last value; fails on a waveform that
    still moves over its last fifth."""
    time_axis, values = np.asarray(time_axis), np.asarray(values)
    late = time_axis >= time_axis[0] + 0.8 * (time_axis[-1] - time_axis[0])
    if np.ptp(values[late]) > tolerance / 2:
        raise SimulationFailed("a node still moves at the end of the start run")
    outside = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
    return float(time_axis[outside[-1] + 1]) if outside.size else float(time_axis[0])


def measure_bias(setup, ring_current, tolerance=1e-3):
    """Time from the enables until vreg, with the ring's running current, and vctrl, preset to vmid,
    stay within TOLERANCE of their final values."""
    enable = 10e-9
    lines = setup.head("bias and regulator start")
    lines += [f"vsen sen 0 pwl(0 0 {enable:.3e} 0 {enable + 100e-12:.4e} {setup.vdd})",
              "xben sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
              f"vpre spre 0 {setup.vdd}", "xbpre spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
              "xbias vdd 0 en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias"] + bias_loads(["ib_dtc", "ib_smp", "ib_cp"])
    lines += ["xldo vdd 0 vref en ib_ldo vreg ldo", f"rring vreg 0 {1.5 / ring_current:.2f}",
              "xfilt vdd 0 vctrl preset vmid filter"]
    saves = ["v(vreg)", "v(vctrl)"]
    lines += [".tran 1n 40u 0 10n"] + control("run", saves, "bias")
    setup.run("bias", lines, ["bias.txt"])
    data = read_table(setup, "bias", saves)
    times = {name: settle_time(data["time"], data[f"v({name})"], tolerance) - enable for name in ("vreg", "vctrl")}
    log(f"bias: vreg within 1 mV {times['vreg'] * 1e6:.2f} us and the preset vctrl {times['vctrl'] * 1e6:.2f} us "
        f"after the enables")
    return {"bias_settle": max(times.values()), "vreg_settle": times["vreg"]}


# EDGE FLAGS

def flag_inputs(cells):
    """The nodes inside vflags that the edge_lo and edge_hi flops sample."""
    body = re.search(r"(?ims)^\.subckt\s+vflags\s.*?^\.ends", cells)
    if not body:
        raise SimulationFailed("no subcircuit vflags")
    inputs = {}
    for line in re.sub(r"\n\+", " ", body.group(0)).splitlines():
        words = line.split()
        if len(words) > 3 and words[-1].startswith("sky130_fd_sc_hd__df") and words[-2] in ("edge_lo", "edge_hi"):
            inputs[words[-2]] = words[2]
    if set(inputs) != {"edge_lo", "edge_hi"}:
        raise SimulationFailed("vflags: no flop drives edge_lo and edge_hi")
    return inputs


def trip_point(volts, values, level, rising):
    """The one control voltage at which VALUES cross LEVEL in the given direction."""
    hits = pllmeas.crossings(volts, values, level, rising=rising)
    if hits.size != 1:
        raise SimulationFailed(f"a flag input crosses {hits.size} times over the sweep, once expected")
    return float(hits[0])


def measure_flags(setup, vreg):
    """vctrl thresholds of the edge flags from DC sweeps of vctrl about each, read at the nodes
    that the flag flops sample, with the flag block on vreg at the regulator's operating point."""
    inputs = flag_inputs(setup.all_cells)
    lines = setup.head("edge flag thresholds")
    lines += [f"vreg vreg 0 {vreg:.6f}", "vc vctrl 0 0.8", "xflags vdd 0 0 vctrl vreg flag_lo flag_hi vflags"]
    nodes = {"edge_lo": f"v(xflags.{inputs['edge_lo']})", "edge_hi": f"v(xflags.{inputs['edge_hi']})"}
    sweeps = {"edge_lo": (0.3, 0.6), "edge_hi": (1.0, 1.3)}
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for flag, (low, high) in sweeps.items():
        lines += [f"dc vc {low} {high} 2m", f"wrdata flags_{flag}.txt {nodes[flag]}"]
    lines += [".endc"]
    setup.run("flags", lines, [f"flags_{flag}.txt" for flag in sweeps])
    half = setup.vdd / 2
    trips = {}
    for flag in sweeps:
        table = np.loadtxt(setup.work / f"flags_{flag}.txt", skiprows=1, ndmin=2)
        # edge_lo is asserted below its threshold and edge_hi above its own
        rising = flag == "edge_hi"
        if (table[0, 1] > half) == rising or (table[-1, 1] > half) != rising:
            raise SimulationFailed(f"flags: {flag} is not asserted on the {'high' if rising else 'low'} side")
        trips[flag] = trip_point(table[:, 0], table[:, 1], half, rising)
    log(f"flags: edge_lo below {trips['edge_lo']:.4f} V, edge_hi above {trips['edge_hi']:.4f} V, vreg {vreg:.4f} V")
    return {"flag_low_v": trips["edge_lo"], "flag_high_v": trips["edge_hi"]}


# WHOLE FIT

PARTS = ["ring", "dtc", "sampler", "comparator", "filter", "helper", "bias", "flags"]
NEEDS = {"sampler": ["ring"], "comparator": ["sampler"], "bias": ["ring"], "flags": ["ring"]}


def parts_to_run(parts):
    wanted = []

    def add(part):
        if part not in PARTS:
            raise ValueError(f"unknown part {part}; the parts are {', '.join(PARTS)}")
        for need in NEEDS.get(part, []):
            add(need)
        if part not in wanted:
            wanted.append(part)

    for part in parts:
        add(part)
    return [part for part in PARTS if part in wanted]


def measure(setup, parts=PARTS):
    """Run the requested parts and those that they need, in order; returns every value found."""
    values = {"corner": setup.corner, "vdd": setup.vdd, "t_ref": T_REF, "ring_v_mid": V_MID}
    for part in parts_to_run(parts):
        if part == "ring":
            values.update(measure_bands(setup))
            values.update(measure_tuning(setup, values))
        elif part == "dtc":
            values.update(measure_dtc(setup))
        elif part == "sampler":
            values.update(measure_sampler(setup, values))
        elif part == "comparator":
            values.update(measure_comparator(setup, values["held_common"]))
        elif part == "filter":
            values.update(measure_filter(setup))
        elif part == "helper":
            values.update(measure_helper(setup))
        elif part == "bias":
            values.update(measure_bias(setup, values["ring_current"]))
        elif part == "flags":
            values.update(measure_flags(setup, values["vreg_final"]))
    if "smp_offset" in values:
        values["smp_points"] = len(values["smp_offset"])
    if "ring_tune_band" in values:
        values["ring_tune_count"] = len(values["ring_tune_band"])
        values["ring_tune_points"] = len(values["ring_tune_v"])
    return values


def write_parameters(path, values):
    """The parameter file, after reading it back as the models will."""
    text = f"# model parameters at {values['corner']}, measured by model/fit.py\n" + loop.format_parameters(values)
    loop.load_parameters(text, str(path))
    pathlib.Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block fits at the corner that signoff hands to a command bench")
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated, of " + ", ".join(PARTS))
    parser.add_argument("--out", help="parameter file, written only by a whole fit (default: params.txt in the run folder)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        setup = Setup.from_environment()
        parts = [part for part in arguments.parts.split(",") if part]
        values = measure(setup, parts)
        if parts_to_run(parts) == PARTS:
            write_parameters(arguments.out or setup.work.parent / "params.txt", values)
        else:
            log("a partial fit writes no parameter file")
    except (SimulationFailed, ValueError, loop.ParameterError) as failure:
        print(f"fit failed: {failure}", file=sys.stderr)
        return 1
    log(f"fit: {(time.monotonic() - started) / 60:.2f} minutes; " +
        ", ".join(f"{name} {seconds:.0f} s" for name, seconds in setup.seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
