import re

import numpy as np

from fit_deck import (BIAS, PHASES, V_MID, SimulationFailed, bias_loads, input_gates, instance, instance_nodes,
                      log, mean_between, pllmeas, printed, pwl, read_table, ring_taps, running_integral, steps_of,
                      subckt_ports, top_text)

# RING DECKS

# The ring runs at the largest step that keeps its waveform, and trap then reads its frequency low
# by STEP_ERROR (step x f)^2: 1700 ppm at 28 ps and 577 MHz, 3400 ppm at 40 ps (tt, against a
# 14 ps run). Each measured frequency is raised by that amount.
STEP_ERROR = 6.4
RING_STEP = 25e-12
PLATE_RATIO = 0.91                # open plate over its node, until the plate run measures it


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


def band_estimate(band, fastest):
    """Frequency of BAND from that of band 0, with the period growing linearly to 3.4 times at
    band 63, as the plan's span puts it, for sizing runs."""
    return fastest / (1 + 2.4 * band / 63)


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


def segment_starts(segments):
    """Start of each segment and the end of the last."""
    return np.cumsum([0.0] + [segment.settle + segment.duration for segment in segments])


HELD = {"p0": 1.4, "p1": 1.4, "p2": 1.4, "p3": 1.4, "n0": 0.1, "n1": 0.1, "n2": 0.1, "n3": 1.0}


def ring_plates(cells):
    """{plate net: (ring node, band bit)} of the band capacitors inside the ring."""
    body = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends", cells)
    if not body:
        raise SimulationFailed("no subcircuit ring")
    caps, switches = {}, {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 3 or not words[0].lower().startswith("x"):
            continue
        if "cap_mim" in line and words[1] in PHASES:
            caps[words[2]] = words[1]
        elif "nfet" in line and re.fullmatch(r"b\d", words[2]):
            switches[words[1]] = int(words[2][1:])
    plates = {plate: (node, switches[plate]) for plate, node in caps.items() if plate in switches}
    if len(plates) != 6 * len(PHASES) or {bit for _, bit in plates.values()} != set(range(6)):
        raise SimulationFailed(f"the ring has {len(plates)} switched band plates, expected {6 * len(PHASES)}")
    return plates


def plate_start(plates, band, ratio):
    """.ic terms that start every plate that BAND leaves open where the running ring keeps it, a
    share RATIO of its node. Left to the operating point, a plate on a high node sits at ground,
    swings 1.4 V below it, clamps on its switch and creeps back over microseconds; its junction
    then slows the ring by up to 2% at ss_cold."""
    return [f"v(xring.{plate})={ratio * HELD[node]:.5f}" for plate, (node, bit) in sorted(plates.items())
            if not (band >> bit) & 1]


def plate_groups(segments):
    """SEGMENTS split into runs in which no segment opens a band bit that the one before had
    closed, because a plate that opens while the ring runs starts at ground whatever its node does."""
    groups = []
    for segment in segments:
        if not groups or groups[-1][-1].band & ~segment.band:
            groups.append([])
        groups[-1].append(segment)
    return groups


def band_chains(bands):
    """BANDS ordered into chains in which every band sets the bits of the one before, so that a
    ring run through a chain only closes plates."""
    chains = []
    for band in sorted(set(bands), key=lambda band: (bin(band).count("1"), band)):
        fitting = [chain for chain in chains if chain[-1] & ~band == 0]
        if fitting:
            fitting[0].append(band)
        else:
            chains.append([band])
    return chains


def ring_deck(setup, segments, tag, step=RING_STEP, currents=None, until=None, ratio=PLATE_RATIO):
    """One transient of the loaded ring through SEGMENTS in turn. The ring starts from a held phase
    that draws less from vreg than the running ring, and a sink that is switched off within 20 ps
    makes up the difference at the operating point, so the regulator starts near its running state.
    The open plates start at RATIO of their node, and no segment may open a plate.
    CURRENTS gives the held and running loads when they are known; otherwise a short first run
    reads them. With UNTIL the same deck stops early, and only the segments that end by then are
    measured."""
    if len(plate_groups(segments)) != 1:
        raise SimulationFailed(f"{tag}: a segment opens a band plate while the ring runs")
    plates = ring_plates(setup.all_cells)
    starts = segment_starts(segments)
    stop = starts[-1] if until is None else until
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
    terms = plate_start(plates, segments[0].band, ratio)
    lines += [".ic " + " ".join(terms[index:index + 8]) for index in range(0, len(terms), 8)]
    # one plate that the first band leaves open gives the share that the next runs start from
    watched = next((plate for plate, (node, bit) in sorted(plates.items())
                    if node == taps["tap_p"] and not (segments[0].band >> bit) & 1), None)
    pair = [f"v({taps[name]})" for name in ("tap_p", "tap_n", "ckp", "ckn")]
    saves = list(dict.fromkeys(pair + ["v(win)", "v(vreg)", "i(vring)", "i(vldo)", "i(vc)"]
                               + ([f"v(xring.{watched})"] if watched else [])))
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
              "save " + " ".join(saves), f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
              f"wrdata {tag}.txt " + " ".join(saves), ".endc"]
    out = setup.run(tag, lines, [f"{tag}.txt"])
    data = read_table(setup, tag, saves)
    data["tap"] = data[pair[0]] - data[pair[1]]
    data["held_current"], data["running_current"] = printed(out, "held_load"), printed(out, "running_load")
    data["plate_ratio"] = plate_share(data, taps, f"v(xring.{watched})", starts[1]) if watched else None
    measured = [segment for segment, end in zip(segments, starts[1:]) if end <= stop]
    return ring_cycles(data, measured, starts, step), data, starts, taps


def plate_share(data, taps, plate, end):
    """Share of its node's swing that an open plate follows, over the last 5 ns up to END."""
    late = (data["time"] > end - 5e-9) & (data["time"] <= end)
    node = data[f"v({taps['tap_p']})"][late]
    if late.sum() < 20 or np.ptp(node) < 0.5:
        raise SimulationFailed("the ring does not swing where the plate share is read")
    ratio = float(np.polyfit(node, data[plate][late], 1)[0])
    if not 0.5 < ratio < 1.0:
        raise SimulationFailed(f"an open plate follows its node by {ratio:.3f}")
    return ratio


def ring_run(setup, segments, tag, step=RING_STEP, currents=None, until=None, ratio=PLATE_RATIO):
    """SEGMENTS through as many decks as plate_groups asks for, each started as ring_deck starts
    it. Returns one row per measured cycle with segments numbered over the whole list, and for
    each segment the data of its deck and its start time there, the taps, and the last plate
    share. The plates of every deck after
    the first start at the share that the last deck with an open plate measured, and with the
    loads that the first deck read when CURRENTS is not given."""
    rows, places, number = [], [], 0
    for index, group in enumerate(plate_groups(segments)):
        name = tag if index == 0 else f"{tag}_{index}"
        group_rows, data, starts, taps = ring_deck(setup, group, name, step, currents, until, ratio)
        # the running ring draws much the same current in every band
        currents = currents or (data["held_current"], data["running_current"])
        if data["plate_ratio"]:
            ratio = data["plate_ratio"]
            log(f"{name}: open plates follow their node by {ratio:.4f}")
        if group_rows.size:
            group_rows[:, 0] += number
            rows.append(group_rows)
        places += [(data, start) for start in starts[:-1]]
        number += len(group)
        if until is not None:
            break
    return np.vstack(rows), places, taps, ratio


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
