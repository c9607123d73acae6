import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

import loopdeck
import pllmeas
import store
from loopdeck import (F_VCO, INT_N, T_REF, T_VCO, VDD, WORK, Core, SimulationFailed, band_levels, control,
                      core_ports, deck_head, kit_extra, log, ngspice, read, static_sources, transient)
from ringstart import RING_NODES, Plates, Snapshot, plates, ring_start_ic

# RUN CHOICES
VMID = 0.8                        # centre of the tuning curve's polynomial
BAND_PROBES = (0, 31, 63)
VCTRL_PROBES = (0.80, 1.00)
PROBE_RUN = 30e-9                 # each oscillator-alone run; frequency from its last 20 ns
SETTLED_RUN = 150e-9              # oscillator alone at the channel, long enough for the regulator
# The fit run ends once the DTC has fired at its third code and a window has opened late enough
# for the transistor run to align its first reference edge to it (22 ns plus a DTC delay).
FIT_RUN = 48e-9
FIT_EDGES = (2e-9, 22e-9, 42e-9)
FIT_CODES = (0, 127, 64)
CURRENT_GUESS = 2.5e-3            # regulator load before the first oscillator run
LOAD_SHIFT_GUESS = 0.00025        # every load of the top against the inv_2 pairs
PRESET_TOLERANCE = 0.5e-3         # snapshot and fit run this close to the preset vctrl


def in_parallel(jobs, processes):
    """Results of independent calls, each its own single-threaded ngspice process, at most
    `processes` at once."""
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]

# REGULATOR PRESET


def regulator_state(currents):
    """Operating points of the bias and regulator with a steady load in place of the running ring,
    one for each current. The transistor runs start their regulator from these, so it needs no
    microseconds of settling."""
    core = Core()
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
        state = {("ldo", node[5:]): value for node, value in values.items() if node.startswith("xldo.")}
        state[("net", ldo["vreg"])], state[("net", ldo["vref"])] = values["vreg"], values["vref"]
        if "vmid" not in values:
            raise SimulationFailed("regulator operating point has no vmid")
        state[("bias", "vmid")] = values["vmid"]
        states.append(state)
    log("regulator state: vreg " + ", ".join(f"{s[('net', ldo['vreg'])]:.5f} V" for s in states)
        + " at " + ", ".join(f"{c * 1e3:.2f} mA" for c in currents))
    return states


def regulator_ic(state, prefix, ldo_instance):
    """.ic values for the regulator's nets, prefix being the path of the nets that hold the ldo."""
    terms = []
    for (kind, node), value in state.items():
        if kind == "bias":
            continue
        path = f"{prefix}{ldo_instance}.{node}" if kind == "ldo" else f"{prefix}{node}"
        terms.append(f"v({path})={value:.6f}")
    return [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]

# OSCILLATOR ALONE


def ring_alone(tag, cases, state, plate_fit, run=PROBE_RUN, saves=(), snapshot=False):
    """Regulator and ring with an inv_2 pair and an output buffer on every node and the edge flags on
    vreg, one run for each (band, vctrl) case in one ngspice session. Returns the frequency and regulator current of each,
    and the last data read."""
    core = Core()
    lines = deck_head(f"oscillator alone {tag}")
    lines += ["xbias vdd 0 vdd ib_ldo ib_dtc ib_smp ib_cp vref vmid bias",
              "xldo vdd 0 vref vdd ib_ldo vreg_ldo ldo", "vldo vreg_ldo vreg 0"]
    lines += [f"xib{k} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25" for k, pin in enumerate(["ib_dtc", "ib_smp", "ib_cp"])]
    lines += [f"vb{bit} sb{bit} 0 0" for bit in range(6)]
    lines += [f"xbb{bit} sb{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2" for bit in range(6)]
    lines += ["vc vctrl 0 0.8", "xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]

    # The edge flags' dividers draw about 1 uA from vreg in the top. Without them here, vreg in
    # every loop deck sagged by 0.09 mV over its first 20 ns, which is 150 ppm of the ring.
    flags = {"vdd": "vdd", "vss": "0", "clk": "0", "vctrl": "vctrl", "vreg": "vreg"}
    lines.append("xflags " + " ".join(flags.get(port, f"flags_{port}") for port in core.cell_ports["vflags"])
                 + " vflags")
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
        vectors += [f"v(xo{node}.{inner})" for node in RING_NODES for inner in core.inner_nets("outbuf")]
        vectors += [f"v(o{node})" for node in RING_NODES]
    lines += [".options method=trap klu", ".save " + " ".join(vectors), ".control", "set num_threads=1"]
    for index, (band, vctrl) in enumerate(cases):
        lines += [f"alter vb{bit} = {VDD if (band >> bit) & 1 else 0}" for bit in range(6)]
        lines += [f"alter vc = {vctrl:.5f}", f"tran {loopdeck.MAX_STEP:.3e} {run:.4e} 0 {loopdeck.MAX_STEP:.3e}",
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
    points: dict = field(default_factory=dict)  # vctrl -> settled frequency alone

    def alone(self, vctrl):
        x = vctrl - VMID
        return self.fit[0] + self.fit[1] * x + self.fit[2] * x * x

    def frequency(self, vctrl):
        return self.alone(vctrl) * (1 + self.load_shift)

    def add_point(self, vctrl, frequency):
        """The curve through every settled point, a line through two and a least-squares quadratic
        through more, moved to pass through the newest."""
        self.points[vctrl] = frequency
        volts = np.array(sorted(self.points))
        shape = np.polyfit(volts - VMID, [self.points[v] for v in volts], min(2, volts.size - 1))[::-1]
        self.fit = np.pad(shape, (0, 3 - shape.size))
        self.fit[0] += frequency - self.alone(vctrl)

    def slope(self, vctrl):
        return (self.fit[1] + 2 * self.fit[2] * (vctrl - VMID)) * (1 + self.load_shift)

    def solve(self, load_shift=None):
        """vctrl at which the fitted oscillator runs on the channel, with its own load shift or the
        one given."""
        shift = self.load_shift if load_shift is None else load_shift
        vctrl = self.vctrl
        for _ in range(20):
            x = vctrl - VMID
            vctrl -= (self.alone(vctrl) - F_VCO / (1 + shift)) / (self.fit[1] + 2 * self.fit[2] * x)
        if not 0.45 <= vctrl <= 1.15:
            raise SimulationFailed(f"the channel needs vctrl {vctrl:.3f} V, outside 0.45 to 1.15 V")
        return vctrl


def find_oscillator(processes):
    """Band and tuning curve from the oscillator alone. The period is interpolated between the bands
    measured so far, which places the channel within a band or two, and the search ends when two
    adjacent bands bracket it at vmid. The slower of the two is then measured at the ends of the
    tuning range, each run long enough to leave the regulator and the band plates settled."""
    core = Core()
    state = regulator_state([CURRENT_GUESS])[0]
    vmid = state[("bias", "vmid")]
    log(f"band search at the bias block's vmid, {vmid:.4f} V")
    plate_fit = Plates()
    open_plate = next(plate for plate, (node, bit) in plates(core).items() if node == "p2")
    measured = {}
    batch = list(BAND_PROBES)
    for round_index in range(5):
        # The open plates are fitted on band 0 while the other probes run beside it on the default
        # fit. Band 31 can take that, because it lies far from the channel and only steers the search.
        saves = [f"v(xring.{open_plate})"] if round_index == 0 else []
        runs = in_parallel([lambda band=band: ring_alone(f"band{band}", [(band, vmid)], state, plate_fit,
                                                          saves=saves if band == 0 else [])
                            for band in batch], processes)
        results = [result[0] for result, _ in runs]
        if round_index == 0:
            data = runs[batch.index(0)][1]
            steady = data["time"] > PROBE_RUN - 10e-9
            ratio, offset = np.polyfit(data["v(p2)"][steady], data[saves[0]][steady], 1)
            plate_fit = Plates(float(ratio), float(offset))
            log(f"open band plates follow their node by {ratio:.4f}, offset {offset * 1e3:+.1f} mV")
        measured.update({band: result for band, result in zip(batch, results)})
        bands = sorted(measured)
        periods = [1 / measured[band][0] for band in bands]
        if not periods[0] <= T_VCO <= periods[-1]:
            raise SimulationFailed(f"no band reaches the channel at vmid ({vmid:.3f} V)")
        upper = int(np.searchsorted(periods, T_VCO))
        low, high = bands[upper - 1], bands[upper]
        if high - low == 1:
            break
        estimate = low + (T_VCO - periods[upper - 1]) / (periods[upper] - periods[upper - 1]) * (high - low)
        # Each probe starts its regulator at the current interpolated at this estimate, and a 30 ns
        # probe still drifts by some 3000 ppm, so the bands near the channel are probed one or two
        # a round, each round from the currents of the last (note on the loop phase's throughput).
        batch = sorted({min(high - 1, max(low + 1, int(math.floor(estimate)))),
                        min(high - 1, max(low + 1, int(math.ceil(estimate))))})
        state = regulator_state([float(np.interp(estimate, bands, [measured[b][1] for b in bands]))])[0]
    else:
        raise SimulationFailed("the band search did not bracket the channel")
    # The logic keeps the fastest band that is not faster than the channel at vmid, so vctrl
    # settles at or above vmid, where the fine tuning has its gain.
    best = high

    # TUNING CURVE
    # Each point runs as long as the settled run, because the regulator starts from the state of
    # the band run's load and recovers over some hundred nanoseconds. In 30 ns runs at tt the
    # points at 0.9 and 1.0 V read 0.15% and 0.39% low, which cut the slope at the channel. The
    # settled runs at the preset add the points that bend the line.
    state = regulator_state([measured[best][1]])[0]
    runs = in_parallel([lambda index=index, vctrl=vctrl: ring_alone(f"tuning{index}", [(best, vctrl)], state, plate_fit,
                                                                    run=SETTLED_RUN)
                        for index, vctrl in enumerate(VCTRL_PROBES)], processes)
    oscillator = Oscillator(best, VMID, plates=plate_fit)
    for vctrl, run in zip(VCTRL_PROBES, runs):
        oscillator.add_point(vctrl, run[0][0][0])
    oscillator.vctrl = oscillator.solve()
    oscillator.current = float(np.interp(oscillator.vctrl, VCTRL_PROBES, [run[0][0][1] for run in runs]))
    oscillator.bands = {band: measured[band][0] for band in sorted(measured)}
    return oscillator


def settled_run(oscillator, vctrl, name):
    """One long oscillator run at vctrl, which adds its point to the tuning curve and leaves the
    snapshot that the fit run and the loop decks start from."""
    core = Core()
    state = regulator_state([oscillator.current])[0]
    [(frequency, current)], data = ring_alone(name, [(oscillator.band, vctrl)], state, oscillator.plates,
                                              run=SETTLED_RUN, snapshot=True)
    oscillator.add_point(vctrl, frequency)
    oscillator.current = current
    values = {("ring_port", node): float(data[f"v({node})"][-1]) for node in RING_NODES}
    values.update({("ring", node): float(data[f"v(xring.{node})"][-1]) for node in core.inner_nets("ring")})
    values.update({("ldo", node): float(data[f"v(xldo.{node})"][-1]) for node in core.inner_nets("ldo")})
    # The first stage of each output buffer runs from vreg. Left to the operating point, the eight
    # of them put about 30 fC on vreg at the start, which raised it by 85 uV within 0.5 ns and set
    # the regulator ringing for some hundred nanoseconds.
    for node in RING_NODES:
        for inner in core.inner_nets("outbuf"):
            values[("outbuf", f"{node}.{inner}")] = float(data[f"v(xo{node}.{inner})"][-1])
        values[("outbuf_out", node)] = float(data[f"v(o{node})"][-1])
    values[("vreg", "vreg")] = float(data["v(vreg)"][-1])
    oscillator.snapshot = Snapshot(float(data["time"][-1]), values, vctrl)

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
    load: float                               # regulator output current after 10 ns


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


def fit_run(oscillator, vctrl, name="fit"):
    """pll_core with the filter left out and vctrl held by a source: the ring with every load of the
    top, the transistor divider counting on N, and the DTC with its real loads at three codes."""
    core = Core()
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    subckt = core.derived("pll_core_fit", {"filter"}, [core.nets("filter")["vctrl"]],
                          meters=[("ldo", "vreg", "vmeter_ldo")])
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
              f"v(xcore.{divider['ckn']})", f"v(xcore.{divider['win']})", "v(ref)", f"v(xcore.{sampler['smp']})",
              "i(v.xcore.vmeter_ldo)"]
    state = [f"v({net})" for net in core.divider_state("xcore.")]
    lines += transient(FIT_RUN) + [".save " + " ".join(probes + state)]
    lines += control(name, probes, [f"wrdata {name}_divider.txt " + " ".join(state)])
    ngspice(name, lines)
    data = read(name, probes)
    start = read(f"{name}_divider", state)
    divider_state = {name[2:-1]: float(start[name][0]) for name in state}
    t = data["time"]
    tap_p, tap_n = data[probes[0]], data[probes[1]]
    ckp, ckn = data[probes[2]], data[probes[3]]
    edges = pllmeas.crossings(t, tap_p - tap_n, 0.0)
    late = edges[edges > 10e-9]
    frequency = pllmeas.mean_frequency(late)
    load = float(np.mean(data[probes[7]][t > 10e-9]))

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
    log(f"{name}: {frequency / 1e6:.4f} MHz at {vctrl:.4f} V, tap {vlow:.3f} to {vhigh:.3f} V, "
        f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, window delays {open_delay * 1e12:.1f} and "
        f"{close_delay * 1e12:.1f} ps, DTC " + ", ".join(f"{code}: {delay * 1e9:.4f} ns" for code, delay in delays.items())
        + f", regulator load {load * 1e3:.4f} mA")
    return FitRun(frequency, edges, openings, closings, open_delay, close_delay, vlow, vhigh, rise, fall,
                  win_rise, delays, vctrl, divider_state, load)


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


def settle_at_preset(oscillator, runs):
    """Settled runs at the preset of the present load shift until that preset, solved again on the
    corrected curve, lies within PRESET_TOLERANCE of the last run."""
    for _ in range(2):
        vctrl = oscillator.solve()
        if oscillator.snapshot is not None and abs(vctrl - oscillator.snapshot.vctrl) <= PRESET_TOLERANCE:
            break
        runs.append(f"settled{len(runs) + 1}")
        settled_run(oscillator, vctrl, runs[-1])
    oscillator.vctrl = oscillator.solve()


def presets(processes):
    """Band, vctrl and gain word for the channel, with at most `processes` ngspice runs at once.
    The snapshot that the loop decks start from and the fit run are taken at the preset, and both
    are taken again, once, when the preset solved from the fit run lies more than PRESET_TOLERANCE
    away."""
    started = time.monotonic()
    kit_extra()
    oscillator = find_oscillator(processes)
    oscillator.load_shift = LOAD_SHIFT_GUESS
    runs = []
    for attempt in range(2):
        settle_at_preset(oscillator, runs)
        fit = fit_run(oscillator, oscillator.snapshot.vctrl, "fit" if attempt == 0 else f"fit{attempt + 1}")
        oscillator.load_shift = fit.frequency / oscillator.alone(fit.vctrl) - 1
        oscillator.vctrl = oscillator.solve()
        if abs(oscillator.vctrl - fit.vctrl) <= PRESET_TOLERANCE:
            break

    # The top's loads draw another current from vreg than the oscillator alone does, and a regulator
    # started at the wrong load rings for some hundred nanoseconds. The snapshot's regulator is
    # therefore moved by the step between the operating points at the two loads.
    alone, top = regulator_state([oscillator.current, fit.load])
    vreg = ("net", Core().nets("ldo")["vreg"])
    step = {key: top[key] - alone[key] for key in alone if key[0] == "ldo"}
    step[("vreg", "vreg")] = top[vreg] - alone[vreg]
    oscillator.snapshot.shift(step)
    log(f"every load moves the oscillator {oscillator.load_shift * 1e6:+.0f} ppm against the inv_2 pairs; "
        f"vctrl {oscillator.solve(0.0):.4f} V alone, {oscillator.vctrl:.4f} V with every load, "
        f"{(oscillator.vctrl - fit.vctrl) * 1e3:+.2f} mV from the snapshot and the fit run")
    log(f"band {oscillator.band}, slope {oscillator.slope(oscillator.vctrl) / 1e6:.1f} MHz/V, "
        f"{oscillator.current * 1e3:.4f} mA alone and {fit.load * 1e3:.4f} mA in the top, {len(runs)} settled runs")
    gain, lsb = gain_word(fit)
    log(f"DTC step {lsb * 1e12:.2f} ps, gain word {gain / 65536:.2f}")
    log(f"presets: {(time.monotonic() - started) / 60:.2f} min")
    return oscillator, fit, gain, lsb


def shared_presets(processes):
    """The presets, from the store when the other bench of this corner that takes them has made
    them (benches/store.py). The decks of this run still include its own kit_extra.sp. The loop
    bench's --max-step changes the presets' decks, so the step is part of the key."""
    kit_extra()
    return store.shared("presets", lambda: presets(processes), log, f"maximum step {loopdeck.MAX_STEP!r}")
