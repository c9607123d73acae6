import re

import numpy as np
from scipy.optimize import least_squares

from fit_deck import (BIAS, V_MID, SimulationFailed, bias_loads, clock_source, control, instance, instance_nodes,
                      log, mean_between, pllmeas, printed, read_table, running_integral, subckt_ports, top_text)
from fit_ring import local_quadratic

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


# LOAD ON VCTRL

RING_RUN_BLOCKS = {"ring", "sampler", "vflags"}   # on vctrl in the fit's ring run
LOAD_FREQUENCY = 20e6


def vctrl_neighbours(top, cells):
    """The blocks other than the filter, and the capacitors, on the filter's vctrl net in the top."""
    net = instance_nodes(top, cells, "filter")["vctrl"]
    blocks, capacitors = [], []
    for line in top.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or net not in words[1:]:
            continue
        if words[0].lower().startswith("x"):
            if words[-1] != "filter":
                blocks.append(words[-1])
        elif words[0].lower().startswith("c") and len(words) == 4:
            capacitors.append(words[3])
        else:
            raise SimulationFailed(f"vctrl load: {words[0]} on {net} is neither a block nor a capacitor")
    unknown = sorted(set(blocks) - RING_RUN_BLOCKS - {"helper"})
    if unknown:
        raise SimulationFailed("vctrl load: the fit measures no load of " + ", ".join(unknown))
    return net, blocks, capacitors


def measure_vctrl_load(setup, tuning, vctrl):
    """Capacitance on vctrl beside the filter at VCTRL: the ring run's load from the tuning ramp
    (ring, sampler and flags) and an AC run of the rest that the top hangs on vctrl (the helper,
    enabled and idle, and the wiring capacitors)."""
    top, cells = top_text(), setup.all_cells
    net, blocks, capacitors = vctrl_neighbours(top, cells)
    lines = setup.head("load on vctrl beside the ring run") + [BIAS] + bias_loads(["ib_ldo", "ib_dtc", "ib_smp"])
    if "helper" in blocks:
        port = next(port for port, node in instance_nodes(top, cells, "helper").items() if node == net)
        nodes = {"vdd": "vdd", "vss": "0", "refd": "0", "win": "0", "en": "help_en", "ibias": "ib_cp", port: "vctrl"}
        lines += [f"vhen hen 0 {setup.vdd}", "xbhe hen 0 0 vdd vdd help_en sky130_fd_sc_hd__buf_2",
                  instance("xhelp", subckt_ports(cells, "helper"), nodes, "helper")]
    lines += [f"cw{index} vctrl 0 {value}" for index, value in enumerate(capacitors)]
    lines += [f"vac vctrl 0 dc {vctrl:.5f} ac 1", ".control", "set num_threads=1", "op",
              f"ac lin 1 {LOAD_FREQUENCY:.3e} {LOAD_FREQUENCY:.3e}",
              f"let static_load = -imag(i(vac)) / {2 * np.pi * LOAD_FREQUENCY:.6e}", "print static_load", ".endc"]
    static = printed(setup.run("vctrl_load", lines), "static_load")
    ring = local_quadratic(tuning["ring_load_v"], tuning["ring_load"], vctrl)
    if not static > 0 or not ring > 0:
        raise SimulationFailed("vctrl load: a load that is not positive")
    log(f"vctrl load: {(ring + static) * 1e15:.1f} fF at {vctrl:.4f} V, {ring * 1e15:.1f} fF from the ring run "
        f"and {static * 1e15:.1f} fF from {', '.join(sorted(set(blocks) - RING_RUN_BLOCKS) + ['wiring'])}")
    return {"vctrl_load_capacitance": ring + static}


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
