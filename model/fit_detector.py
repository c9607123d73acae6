import numpy as np

import loop
from fit_deck import (BIAS, LOOP_FREQUENCY, T_REF, SimulationFailed, bias_loads, clock_source,
                      control, input_gates, instance, log, pllmeas, pwl, read_table, running_integral,
                      steps_of, subckt_ports)

# DTC

DTC_FIT_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 95, 63, 31, 42, 85]
DTC_CHECK_CODES = [21, 106]
DTC_WARMUP = 1
REFERENCE_PATH = ["xbref ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_4",
                  "xblog refb 0 0 vdd vdd ref_logic sky130_fd_sc_hd__buf_2", "cwref refb 0 15f",
                  "xdtc vdd 0 refb c0 c1 c2 c3 c4 c5 c6 ib_dtc refd dtc", "cwrefd refd 0 20f"]


def code_sources(setup, codes, falls):
    """Code bits through the top's kit buffers, code k set on the falling edge FALLS[k - 1]."""
    lines = []
    for bit in range(7):
        levels = [setup.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        lines += [f"vsc{bit} sc{bit} 0 {pwl(steps_of(levels, [0.0] + list(falls)))}",
                  f"xbc{bit} sc{bit} 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_2"]
    return lines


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
    lines += REFERENCE_PATH + ["vwin win 0 0"]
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
SAMPLER_PARTS = 3                  # decks that share the offsets, each with its own warm-up
SAMPLER_CODE = 32                  # DTC code of every cycle
SAMPLER_STEP = 28e-12              # maximum step; twice the transistor loop's, see measure_sampler
SAMPLER_BURST = (2, 1)             # ring periods of tap edges before and after each sampled edge
SAMPLER_FINE = (-48e-12, 48e-12, 6e-12)
SAMPLER_COARSE = 50e-12
SAMPLER_REACH = 150e-12            # window edge to a DTC edge that lies near or beyond it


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


def window_points(sampled, offsets, window_open, window_close, edge, vdd):
    """PWL points of the window about each SAMPLED edge, where the divider put it, except that it
    opens or closes SAMPLER_REACH beyond a DTC edge (the sampled edge plus its offset) that lies near
    or beyond one of its edges."""
    points = [(0.0, 0.0)]
    for centre, offset in zip(sampled, offsets):
        opening = min(window_open, offset - SAMPLER_REACH)
        closing = max(window_close, offset + SAMPLER_REACH)
        for at, level in ((centre + opening, vdd), (centre + closing, 0.0)):
            points += [(at - edge / 2, points[-1][1]), (at + edge / 2, level)]
    return points


def sampler_share(offsets, part):
    """The run of ascending offsets that deck PART places, so that neighbouring cycles differ little."""
    if not 0 <= part < SAMPLER_PARTS:
        raise ValueError(f"sampler part {part} is outside 0 to {SAMPLER_PARTS - 1}")
    return np.array_split(np.sort(offsets), SAMPLER_PARTS)[part]


def loop_vctrl(values):
    """vctrl at which the model locks on the loop channel, by its own band rule, from the band
    table, the tuning curves and the preset level."""
    names = ("ring_f_band", "ring_tune_band", "ring_tune_v", "ring_tune_ratio", "filter_vmid")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationFailed("the sampler's vctrl needs " + ", ".join(missing))
    return loop.ring_setting({name: values[name] for name in names}, LOOP_FREQUENCY)[1]


def sampler_cycles(data, sampled, cycle, vdd, warmup=SAMPLER_WARMUP):
    """Per cycle after the warm-up: offset of the DTC edge from the sampled tap crossing, charge
    into vctrl over the cycle, held difference at the comparator's decision, the sign it gave, the
    held common mode and the first moment of the charge in time from the DTC edge. SAMPLED holds
    the tap crossings as placed, one a cycle."""
    time_axis, half = data["time"], vdd / 2
    refd = pllmeas.crossings(time_axis, data["v(refd)"], half)
    taps = pllmeas.crossings(time_axis, data["v(tap_p)"] - data["v(tap_n)"], 0.0)
    decide = pllmeas.crossings(time_axis, data["v(xcmp.cke)"], half)
    if refd.size != len(sampled) or decide.size < len(sampled):
        raise SimulationFailed(f"sampler: {refd.size} DTC edges and {decide.size} decisions for {len(sampled)} cycles")
    charge = running_integral(time_axis, data["i(vout)"])
    moment = running_integral(time_axis, time_axis * data["i(vout)"])
    rows = []
    for k in range(warmup, len(sampled)):
        edge = refd[k]
        sampled_edge = taps[np.argmin(np.abs(taps - sampled[k]))]
        if abs(sampled_edge - sampled[k]) > 1 / (8 * LOOP_FREQUENCY):
            raise SimulationFailed("sampler: the tap crossing is not where the source put it")
        decision = decide[decide > edge][0]
        span = [edge - 0.5e-9, edge + cycle - 0.5e-9]
        delivered = float(np.diff(np.interp(span, time_axis, charge))[0])
        first_moment = float(np.diff(np.interp(span, time_axis, moment))[0]) - edge * delivered
        held = np.interp(decision, time_axis, data["v(held_p)"] - data["v(held_n)"])
        common = np.interp(decision, time_axis, 0.5 * (data["v(held_p)"] + data["v(held_n)"]))
        sign = int(np.interp(edge + cycle - 1e-9, time_axis, data["v(sign)"]) > half)
        rows.append((edge - sampled_edge, delivered, held, sign, common, first_moment))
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


def measure_sampler(setup, ring, dtc, vctrl, part):
    """Charge into vctrl, held difference and sign against the DTC edge's offset from the sampled
    ring edge, for the offsets of one PART. The taps replay the loaded ring's own waveform at the
    loop channel in bursts about each sampled edge, and the window sits where the divider put it
    in the same ring run. Returns the rows of sampler_cycles and the vctrl they were taken at."""
    period = 1 / LOOP_FREQUENCY
    window_open, window_close = ring["window_rise"], ring["window_fall"]
    offsets = np.concatenate([np.zeros(SAMPLER_WARMUP),
                              sampler_share(sampler_offsets(window_open, window_close, period), part)])
    sampled = (np.arange(offsets.size) + 1) * T_REF
    launch = dtc["dtc_input_delay"] + dtc["dtc_delay"][SAMPLER_CODE]
    name = f"sampler_{part}"

    # The DTC itself drives smp, from a reference of the loop's own period. A kit buf_4 gave refd a
    # 20-80% rise of 110 to 160 ps against the DTC's 55 to 75 ps, and the smp inverters switch at
    # their own threshold rather than at half supply, which moved the zero by 0.3 to 1.4% of a
    # period. Cycles of six ring periods left the transconductor's tail bias and the follower off
    # their settled levels by up to 0.8 mV and moved the zero by another 0.1 to 0.2%.
    lines = setup.head(f"sampler and comparator against the DTC edge offset, part {part}")
    lines += [f".param vctrl={vctrl:.5f}", BIAS] + bias_loads(["ib_ldo", "ib_cp"])
    lines += clock_source("ref", "ref", sampled + offsets - launch, T_REF / 2, setup.vdd)
    lines += code_sources(setup, [SAMPLER_CODE], []) + REFERENCE_PATH
    lines += ["cwwin win 0 10f", f"vsen sen 0 {setup.vdd}", "xbse sen 0 0 vdd vdd smp_en sky130_fd_sc_hd__buf_2",
              "vout iout 0 {vctrl}"]
    sampler = {"vdd": "vdd", "vss": "0", "tap_p": "tap_p", "tap_n": "tap_n", "smp": "refd", "win": "win",
               "en": "smp_en", "ibias": "ib_smp", "iout": "iout", "held_p": "held_p", "held_n": "held_n"}
    strongarm = {"vdd": "vdd", "vss": "0", "clk": "refd", "inp": "held_p", "inn": "held_n", "out": "sign"}
    lines += [instance("xsmp", subckt_ports(setup.all_cells, "sampler"), sampler, "sampler"),
              instance("xcmp", subckt_ports(setup.all_cells, "strongarm"), strongarm, "strongarm")]
    lines += input_gates(setup.all_cells, "helper", {"refd": "refd", "win": "win"}, "lh")
    bursts = tap_bursts(ring["tap_times"], ring["tap_values"], sampled, period)
    for column, node in enumerate(("tap_p", "tap_n")):
        lines += [f"vs{node} s{node} 0 {pwl(bursts[column])}", f"rs{node} s{node} {node} 100"]

    # The model applies its own window, which is wider in time at the lower channels, so the curve
    # beyond the window of the loop channel must hold the detector's charge and not the window's
    # cut. A DTC edge near or beyond a window edge therefore gets a window that takes it in.
    points = window_points(sampled, offsets, window_open, window_close, ring["window_edge"], setup.vdd)
    lines += [f"vswin swin 0 {pwl(points)}", "rswin swin win 200"]

    # At a 50 ps maximum step the DTC edge came 14 ps late and the charge jumped by up to 0.5 fC
    # between neighbouring offsets. At 28 ps, twice the loop's own step, the charge lies within
    # 0.026 fC rms of the 14 ps curve at the same offset, the zero within 0.6 ps and every sign
    # the same, for 30% less processor time; in the whole fit the gain reads 0.7 to 4.1% lower
    # (note on the loop phase's throughput). At the default
    # reltol a deck at ff_hot stopped with a time step too small just after a falling reference
    # edge. Ten times tighter it ran through, within 0.031 fC of the same deck with those edges
    # 3 ps later.
    lines += [".options reltol=1e-4"]
    saves = ["v(tap_p)", "v(tap_n)", "v(refd)", "v(win)", "v(held_p)", "v(held_n)", "v(sign)", "v(xcmp.cke)",
             "i(vout)"]
    lines += [f".tran 10p {sampled[-1] + T_REF:.5e} 0 {SAMPLER_STEP:.3e}"] + control("run", saves, name)
    setup.run(name, lines, [f"{name}.txt"])
    return {"rows": sampler_cycles(read_table(setup, name, saves), sampled, T_REF, setup.vdd), "vctrl": vctrl}


def pulse_delay(charges, moments):
    """Time from the DTC edge to the middle of the charge that follows the error: the slope of each
    cycle's first moment against its charge. A charge that is the same in every cycle, such as the
    injection at the clock edges or a leakage, moves the intercept and not the slope."""
    charges, moments = np.asarray(charges, dtype=float), np.asarray(moments, dtype=float)
    if charges.size < 4 or charges.shape != moments.shape or not np.all(np.isfinite(charges * moments)):
        raise SimulationFailed("pulse delay: fewer than four cycles, or cycles that are not finite")
    if np.ptp(charges) <= 0:
        raise SimulationFailed("pulse delay: every cycle gave the same charge")
    delay = float(np.polyfit(charges, moments, 1)[0])
    if not 0 < delay < T_REF / 2:
        raise SimulationFailed(f"pulse delay: the charge lands {delay * 1e9:.2f} ns after the DTC edge")
    return delay


def merge_sampler(parts, ring):
    """The sampler curves from the rows of every part, checked for polarity inside the window."""
    vctrl = parts[0]["vctrl"]
    if any(part["vctrl"] != vctrl for part in parts):
        raise SimulationFailed("sampler: the parts ran at different vctrl")
    rows = np.concatenate([part["rows"] for part in parts])
    rows = rows[np.argsort(rows[:, 0])]
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SimulationFailed("sampler: two cycles landed on the same offset")
    zero = check_sampler(rows, ring["window_rise"], ring["window_fall"])

    # The fine offsets lie in the detector's linear range, where the pulse keeps its shape.
    fine = np.abs(rows[:, 0]) <= SAMPLER_FINE[1] + SAMPLER_FINE[2] / 2
    delay = pulse_delay(rows[fine, 1], rows[fine, 5])
    log(f"sampler: {rows.shape[0]} offsets from {rows[0, 0] * 1e12:.0f} to {rows[-1, 0] * 1e12:.0f} ps at "
        f"{vctrl:.4f} V and code {SAMPLER_CODE}, zero at {zero * 1e12:.1f} ps, pulse {delay * 1e9:.3f} ns "
        "after the DTC edge")
    return {"smp_offset": rows[:, 0], "smp_charge": rows[:, 1], "smp_held": rows[:, 2],
            "smp_sign": rows[:, 3].astype(int), "held_common": float(np.median(rows[:, 4])), "pulse_delay": delay}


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
