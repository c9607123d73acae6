import numpy as np
from scipy.optimize import least_squares

import loop
from fit_deck import (BIAS, LOOP_FREQUENCY, PHASES, V_MID, SimulationFailed, bias_loads,  # noqa: F401
                      eighths, log, mean_between, pllmeas, printed, running_integral)
from fit_ring_run import (HELD, PLATE_RATIO, RING_STEP, STEP_ERROR, Segment, band_chains, band_estimate,  # noqa: F401
                          plan_frequency, plate_groups, plate_share, plate_start, ring_cycles, ring_deck,
                          ring_loads, ring_plates, ring_run, segment_starts)

# RING

TYPICAL_SUPPLY_GAIN = 1.4         # 1/V, tt
BAND_FIT = [0, 1, 2, 4, 8, 16, 32, 63, 42]
BAND_CHECK = [21, 50]
RAMP = (0.38, 1.22)
TUNE_TARGETS = (450e6, 575e6, 700e6)
TUNE_VOLTAGES = (0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15)
START_SETTLE = 2e-9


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
    """Frequency at ring_v_mid of the fit and check bands in one run a chain, referred to the
    settled regulator by the supply gain that the runs show."""
    # a short run of band 0 reads the share of the node that an open plate follows, the ring's
    # loads and the fastest band
    rows, places, _, ratio = ring_run(setup, [Segment(0, V_MID, 3e-9, 6e-9)], "plates")
    probe = places[0][0]
    fastest = float(np.mean(rows[1:, 2]))
    segments = []
    for chain in band_chains(BAND_FIT + BAND_CHECK):
        for band in chain:
            slow = 0.75 * band_estimate(band, fastest)
            segments.append(Segment(band, V_MID, 3e-9, (START_SETTLE if band == chain[0] else 0.0) + 5 / slow))
    rows, places, _, ratio = ring_run(setup, segments, "bands", ratio=ratio,
                                      currents=(probe["held_current"], probe["running_current"]))
    currents = {segment.band: float(np.mean(rows[rows[:, 0] == index, 5])) for index, segment in enumerate(segments)}
    current = float(np.mean(list(currents.values())))
    vreg_final = regulator_dc(setup, current)
    gain = supply_gain(rows)
    corrected = refer_to_supply(rows, vreg_final, gain)
    measured = {}
    for index, segment in enumerate(segments):
        # the first cycle of a band still carries the charge of the plates that it closed
        cycles = np.flatnonzero(rows[:, 0] == index)[1:]
        measured[segment.band] = float(np.mean(corrected[cycles[-5:]]))
    table, fit_error, check_error = band_table(measured)
    log("ring at {:.2f} V: ".format(V_MID) + ", ".join(f"{b}:{measured[b] / 1e6:.2f}" for b in sorted(measured))
        + f" MHz at vreg {vreg_final:.5f} V; supply gain {gain:.3f}/V; fit within {fit_error * 1e6:.0f} ppm, "
        f"held-out bands {check_error * 1e6:.0f} ppm")
    return {"ring_f_band": table, "ring_measured": measured, "ring_fit_error": fit_error,
            "ring_check_error": check_error, "ring_supply_gain": gain, "ring_current": current,
            "ring_band_current": currents, "ring_held_current": places[0][0]["held_current"],
            "vreg_final": vreg_final, "ring_plate_ratio": ratio}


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


def tuning_segments(bands_result):
    """The bands nearest 450, 575 and 700 MHz, the segments of the tuning run, and the held and
    running loads that it starts from."""
    table = bands_result["ring_f_band"]
    bands = [int(np.argmin(np.abs(np.log(table / target)))) for target in TUNE_TARGETS]
    hold = bands[-1]
    segments = [Segment(hold, V_MID, 3e-9, 17 / (0.97 * table[hold]))]
    for band in reversed(bands):
        segments.append(Segment(band, RAMP[0], 3e-9, 18 / (0.97 * table[band]), RAMP[1]))
    measured = bands_result["ring_band_current"]
    nearest = min(measured, key=lambda band: abs(np.log(table[band] / table[hold])))
    return bands, segments, (bands_result["ring_held_current"], measured[nearest])


def held_stretch(places, taps, segments, vdd):
    """Window timing and tap waveform from the first segment of the tuning run, where the 700 MHz
    band holds ring_v_mid."""
    data, start = places[0]
    begin, end = start + segments[0].settle, start + segments[0].settle + segments[0].duration
    window = window_timing(data, taps, begin, end, vdd)
    edges = pllmeas.crossings(data["time"], data["tap"], 0.0)
    edges = edges[(edges > begin) & (edges < end)]
    tap_times, tap_values = tap_waveform(data, taps, edges, 1 / LOOP_FREQUENCY)
    return {"tap_times": tap_times, "tap_values": tap_values, **window}


def ramp_capacitance(time_axis, current, volts, edges):
    """Capacitance that a source charges as it ramps vctrl, between each pair of neighbouring ring
    cycles from EDGES: the step of the source's charge over the step of vctrl, each averaged over a
    cycle, which takes out the ring's ripple. CURRENT flows into the source's positive terminal.
    Returns the voltage between the two cycles and the capacitance there."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4 or np.any(np.diff(edges) <= 0) or edges[0] < time_axis[0] or edges[-1] > time_axis[-1]:
        raise SimulationFailed("vctrl load: fewer than three ring cycles on the ramp")
    charge = -running_integral(time_axis, current)
    first, last = edges[:-1], edges[1:]
    mean_charge = mean_between(time_axis, running_integral(time_axis, charge), first, last)
    mean_volts = mean_between(time_axis, running_integral(time_axis, volts), first, last)
    if np.any(np.diff(mean_volts) <= 0):
        raise SimulationFailed("vctrl load: vctrl does not rise over the ramp")
    capacitance = np.diff(mean_charge) / np.diff(mean_volts)
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise SimulationFailed("vctrl load: the ramp's source does not charge vctrl")
    return 0.5 * (mean_volts[1:] + mean_volts[:-1]), capacitance


def measure_tuning(setup, bands_result):
    """Tuning curves of the bands nearest 450, 575 and 700 MHz, each from a ramp of vctrl over the
    control window. The 700 MHz band first holds ring_v_mid for a division cycle, which gives the
    window's delays and the tap waveform for the sampler."""
    bands, segments, currents = tuning_segments(bands_result)
    rows, places, taps, _ = ring_run(setup, segments, "tuning", currents=currents,
                                     ratio=bands_result["ring_plate_ratio"])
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

    # The 700 MHz band's ramp also gives the load on vctrl of the ring's tuning devices and of the
    # sampler and flags that hang on it in this run.
    ramp, (data, begin) = segments[1], places[1]
    edges = pllmeas.crossings(data["time"], data["tap"], 0.0, rising=True)
    edges = edges[(edges >= begin + ramp.settle) & (edges <= begin + ramp.settle + ramp.duration)]
    load_volts, load = ramp_capacitance(data["time"], data["i(vc)"], ramp.vctrl(data["time"] - begin), edges)
    log(f"tuning: the ring run's load on vctrl is {local_quadratic(load_volts, load, V_MID) * 1e15:.1f} fF "
        f"at {V_MID:.2f} V, {load.min() * 1e15:.1f} to {load.max() * 1e15:.1f} fF over the ramp")

    return {"ring_tune_band": np.array(bands), "ring_tune_v": np.array(TUNE_VOLTAGES),
            "ring_tune_ratio": np.array(ratios), "ring_tune_scatter": max(scatter),
            "ring_load_v": load_volts, "ring_load": load, **held_stretch(places, taps, segments, setup.vdd)}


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
