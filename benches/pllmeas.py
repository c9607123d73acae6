from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _edges(values, name, minimum=0):
    array = _series(values, name)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line names the columns, starting with time. Returns a dict of
    numpy arrays for 'time' and each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    if header[0] != "time":
        raise ValueError(f"{path}: first line is not a header starting with time")
    columns = {}
    for name in names:
        if name not in header[1:]:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = header.index(name, 1)

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            table[number - 2] = [float(text) for text in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: field is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")

    result = {"time": table[:, 0]}
    for name, column in columns.items():
        result[name] = table[:, column]
    return result


# EDGES AND FREQUENCY

def crossings(time, value, level, rising=True):
    """Times where value crosses level in the given direction, linearly interpolated."""
    time = _series(time, "time")
    value = _series(value, "value")
    if time.size != value.size:
        raise ValueError("time and value differ in length")
    if time.size < 2:
        raise ValueError("need at least 2 samples")

    before, after = value[:-1], value[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - value[hits]) / (value[hits + 1] - value[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def mean_frequency(edge_times):
    edges = _edges(edge_times, "edge_times", minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def vco_edges_between(dtc_edges, vco_edges):
    """Count of VCO edges in [dtc_k, dtc_k+1) for each consecutive pair of DTC edges."""
    dtc = _edges(dtc_edges, "dtc_edges", minimum=2)
    vco = _edges(vco_edges, "vco_edges")
    return np.diff(np.searchsorted(vco, dtc, side="left"))


def sampled_errors(dtc_edges, vco_edges, period):
    """(DTC edge - nearest VCO edge) / period for each DTC edge, positive when the DTC edge is late."""
    dtc = _edges(dtc_edges, "dtc_edges", minimum=1)
    vco = _edges(vco_edges, "vco_edges", minimum=1)
    if not period > 0:
        raise ValueError("period must be positive")

    after = np.clip(np.searchsorted(vco, dtc), 0, vco.size - 1)
    before = np.clip(after - 1, 0, vco.size - 1)
    nearer = np.where(np.abs(dtc - vco[before]) < np.abs(dtc - vco[after]), before, after)
    return (dtc - vco[nearer]) / period


# LOCK

@dataclass
class LockResult:
    locked: bool
    reasons: list = field(default_factory=list)
    worst_error: float = 0.0
    frequency_ppm: float = 0.0
    count_misses: int = 0
    helper_cycles: int = 0


def lock_check(dtc_edges, vco_edges, moduli, helper_on, f_target, cycles=32,
               error_limit=0.05, ppm_limit=200.0):
    """Judge lock over the last `cycles` DTC intervals.

    vco_edges are the rising crossings of the sampled ring phase.
    moduli[k] and helper_on[k] belong to the interval from DTC edge k to k + 1,
    and may carry one extra entry for the last edge, which is ignored.
    """
    dtc = _edges(dtc_edges, "dtc_edges")
    vco = _edges(vco_edges, "vco_edges", minimum=2)
    if dtc.size < cycles + 1:
        raise ValueError(f"{dtc.size} DTC edges, lock needs at least {cycles + 1}")
    moduli = np.asarray(moduli)
    helper_on = np.asarray(helper_on, dtype=bool)
    for name, array in (("moduli", moduli), ("helper_on", helper_on)):
        if array.ndim != 1 or array.size not in (dtc.size - 1, dtc.size):
            raise ValueError(f"{name} must have one entry per DTC interval")
    if not f_target > 0:
        raise ValueError("f_target must be positive")

    first = dtc.size - 1 - cycles
    span = dtc[first:]
    intervals = slice(first, dtc.size - 1)

    # Count the VCO edges moved by half a period, as if from the opposite ring
    # phase. A DTC edge that sits on its sampled edge would otherwise land on
    # either side of it with jitter and put the count one off.
    period = 1.0 / f_target
    counts = vco_edges_between(span, vco + period / 2)
    count_misses = int(np.count_nonzero(counts != moduli[intervals]))

    # The closing DTC edge is left out, because the VCO edge nearest to it
    # may lie past the end of the run.
    errors = sampled_errors(span[:-1], vco, period)
    worst_error = float(errors[np.argmax(np.abs(errors))])

    helper_cycles = int(np.count_nonzero(helper_on[intervals]))

    inside = vco[(vco >= span[0]) & (vco <= span[-1])]
    frequency_ppm = float((mean_frequency(inside) / f_target - 1.0) * 1e6)

    reasons = []
    if count_misses:
        reasons.append(f"VCO edge count differs from the modulus in {count_misses} of {cycles} cycles")
    if abs(worst_error) > error_limit:
        reasons.append(f"sampled error {worst_error:+.4f} of a period exceeds {error_limit}")
    if helper_cycles:
        reasons.append(f"helper pumped in {helper_cycles} of {cycles} cycles")
    if abs(frequency_ppm) > ppm_limit:
        reasons.append(f"mean frequency {frequency_ppm:+.1f} ppm from target exceeds {ppm_limit}")
    return LockResult(not reasons, reasons, worst_error, frequency_ppm, count_misses, helper_cycles)


# WINDOWS

def pair_windows(opens, closes):
    """(open, close) pairs from the window's rising and falling crossings.

    A closing before the first opening, and an opening still open at the end
    of the data, are dropped. Openings and closings must alternate.
    """
    opens = _edges(opens, "opens", minimum=1)
    closes = _edges(closes, "closes")
    closes = closes[closes > opens[0]]
    if closes.size == 0:
        raise ValueError("no window closes")
    times = np.concatenate((opens, closes))
    kinds = np.concatenate((np.zeros(opens.size), np.ones(closes.size)))[np.argsort(times, kind="stable")]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("window openings and closings do not alternate")
    return np.column_stack((opens[:closes.size], closes))


def window_of(dtc_edges, windows):
    """Index of the window that holds each DTC edge, or -1 where none does."""
    dtc = _edges(dtc_edges, "dtc_edges", minimum=1)
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0:
        raise ValueError("windows must be (open, close) pairs")
    candidate = np.searchsorted(windows[:, 0], dtc, side="right") - 1
    found = (candidate >= 0) & (dtc <= windows[np.clip(candidate, 0, None), 1])
    return np.where(found, candidate, -1)


def drift(errors, length=16):
    """Mean of the last `length` errors less the mean of the `length` before."""
    errors = _series(errors, "errors")
    if errors.size < 2 * length:
        raise ValueError(f"drift needs {2 * length} errors, got {errors.size}")
    return float(errors[-length:].mean() - errors[-2 * length:-length].mean())


# SETTLED LOCK

@dataclass
class SettleResult:
    locked: bool
    reasons: list = field(default_factory=list)
    worst_error: float = 0.0
    mean_error: float = 0.0
    drift: float = 0.0
    frequency_ppm: float = 0.0
    window_misses: int = 0
    count_misses: int = 0
    helper_cycles: int = 0


def settled_lock(dtc_edges, vco_edges, windows, moduli, helper_on, errors, f_target, cycles=32,
                 error_limit=0.05, drift_limit=0.005, ppm_limit=200.0):
    """The settling run's lock rule over the last `cycles` reference cycles.

    errors[k] is the sampled error of DTC edge k as a fraction of a period.
    moduli[k] and helper_on[k] belong to the interval from DTC edge k to k + 1,
    and may carry one extra entry for the last edge. The mean error of the
    last half of the span must lie within drift_limit of the first half.
    """
    dtc = _edges(dtc_edges, "dtc_edges")
    errors = _series(errors, "errors")
    if errors.size != dtc.size:
        raise ValueError("errors must have one entry per DTC edge")
    if cycles % 2:
        raise ValueError("cycles must be even")
    basic = lock_check(dtc, vco_edges, moduli, helper_on, f_target, cycles, error_limit, ppm_limit)

    first = dtc.size - 1 - cycles
    span = errors[first:-1]
    held = window_of(dtc[first:-1], windows)
    window_misses = int(np.count_nonzero(held < 0))
    worst = float(span[np.argmax(np.abs(span))])
    shift = drift(span, cycles // 2)

    reasons = [reason for reason in basic.reasons if not reason.startswith("sampled error")]
    if window_misses:
        reasons.append(f"DTC edge outside the window in {window_misses} of {cycles} cycles")
    if abs(worst) > error_limit:
        reasons.append(f"sampled error {worst:+.4f} of a period exceeds {error_limit}")
    if abs(shift) > drift_limit:
        reasons.append(f"mean error drifts {shift:+.4f} of a period between the two halves, over {drift_limit}")
    return SettleResult(not reasons, reasons, worst, float(span[cycles // 2:].mean()), shift,
                        basic.frequency_ppm, window_misses, basic.count_misses, basic.helper_cycles)


# TRANSISTOR RUN

@dataclass
class LoopLockResult:
    locked: bool
    reasons: list = field(default_factory=list)
    window_misses: int = 0
    count_misses: int = 0
    helper_cycles: int = 0
    detector_zero: float = 0.0     # share of a period
    charge_slope: float = 0.0      # V per share of a period
    wrong_sign: int = 0
    first_response_ppm: float = 0.0
    first_error: float = 0.0       # from the zero
    last_three: float = 0.0        # from the zero


def loop_lock(dtc_edges, windows, ring_edges, moduli, helper_on, errors, charges,
              frequency_before, frequency_after, floor=0.01):
    """The transistor run's lock rule over its n sampled DTC edges, cycle k running from edge k
    to edge k + 1 and the last one to the end of the run.

    windows are (open, close) pairs and moduli[j] the modulus present at opening j. ring_edges
    are the divider clock's rising edges. errors are the raw sampled errors as shares of the VCO
    period (positive for a late DTC edge), charges the step of vctrl across each sample's pulse
    (V), and the two frequencies the ring's over the cycle before the first pulse and the first
    cycle after it. Errors are judged from the detector's zero, where a straight line through
    charge against error crosses zero. A charge that does not vary leaves the zero NaN, and the
    errors are then judged from 0.
    """
    dtc = _edges(dtc_edges, "dtc_edges", minimum=5)
    cycles = dtc.size
    windows = np.asarray(windows, dtype=float)
    ring = _edges(ring_edges, "ring_edges", minimum=2)
    moduli = _series(moduli, "moduli")
    helper_on = np.asarray(helper_on)
    errors = _series(errors, "errors")
    charges = _series(charges, "charges")
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0 or not np.all(np.isfinite(windows)):
        raise ValueError("windows must be finite (open, close) pairs")
    if np.any(windows[:, 1] <= windows[:, 0]) or np.any(windows[1:, 0] <= windows[:-1, 1]):
        raise ValueError("the windows do not pair: each must close after it opens and before the next opens")
    if moduli.size != windows.shape[0] or np.any(moduli != np.round(moduli)) or np.any(moduli < 1):
        raise ValueError("moduli must be one whole, positive number per window")
    for name, array in (("helper_on", helper_on), ("errors", errors), ("charges", charges)):
        if array.ndim != 1 or array.size != cycles:
            raise ValueError(f"{name} must have one entry per DTC edge ({cycles})")
    if not np.all((helper_on == 0) | (helper_on == 1)):
        raise ValueError("helper_on must hold booleans")
    helper_on = helper_on.astype(bool)
    for name, value in (("frequency_before", frequency_before), ("frequency_after", frequency_after)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency")
    if not (np.isfinite(floor) and floor >= 0):
        raise ValueError("floor must be a share of a period, zero or more")
    if np.ptp(errors) == 0:
        raise ValueError("the sampled errors do not vary, so the detector's zero cannot be placed")

    # WINDOW, COUNT AND HELPER
    # A cycle misses when its DTC edge lies outside every window, or in any window but the one
    # after its predecessor's. The ring edges are counted from the last opening at or before the
    # first DTC edge to the last opening that the ring edges cover.
    held = window_of(dtc, windows)
    follows = np.concatenate(([True], (held[:-1] < 0) | (held[1:] == held[:-1] + 1)))
    window_misses = int(np.count_nonzero((held < 0) | ~follows))
    first = max(int(np.searchsorted(windows[:, 0], dtc[0], side="right")) - 1, 0)
    last = int(np.searchsorted(windows[:, 0], ring[-1], side="right")) - 1
    count_misses, counted = 0, max(last - first, 0)
    if counted:
        counts = vco_edges_between(windows[first:last + 1, 0], ring)
        count_misses = int(np.count_nonzero(counts != moduli[first:last]))
    helper_cycles = int(np.count_nonzero(helper_on))

    # DETECTOR ZERO AND CHARGE SIGN
    slope, intercept = np.polyfit(errors, charges, 1)
    zero = -intercept / slope if slope != 0 else np.nan
    origin = zero if slope != 0 else 0.0
    offsets = errors - origin
    judged = np.abs(offsets) > floor
    wrong_sign = int(np.count_nonzero(judged & (charges * offsets >= 0)))

    # FIRST RESPONSE AND END
    response = frequency_after - frequency_before
    first_response_ppm = float((frequency_after / frequency_before - 1) * 1e6)
    first_error = float(offsets[0])
    last_three = float(np.mean(errors[-3:]) - origin)

    reasons = []
    if window_misses:
        reasons.append(f"The DTC edge lay outside a window of its own on {window_misses} of {cycles} cycles.")
    if count_misses:
        reasons.append(f"The ring edges between window openings differed from the modulus after "
                       f"{count_misses} of {counted} openings.")
    if helper_cycles:
        reasons.append(f"The helper pumped on {helper_cycles} of {cycles} cycles.")
    if not slope < 0:
        reasons.append(f"The charge does not fall as the DTC edge comes later (slope {slope:+.4g} V per period).")
    if wrong_sign:
        reasons.append(f"{wrong_sign} of {np.count_nonzero(judged)} pulses beyond {floor} of a period from the "
                       f"zero charged the filter the wrong way.")
    if not response * first_error < 0:
        reasons.append(f"The ring moved {first_response_ppm:+.1f} ppm after the first pulse, which does not "
                       f"reduce the first error of {first_error:+.4f} of a period.")
    if not abs(last_three) < abs(first_error):
        reasons.append(f"The last three errors average {last_three:+.4f} of a period from the zero, no closer "
                       f"than the first at {first_error:+.4f}.")
    return LoopLockResult(not reasons, reasons, window_misses, count_misses, helper_cycles, float(zero),
                          float(slope), wrong_sign, first_response_ppm, first_error, last_three)


# SETTLING AND POWER

def settling_time(edge_times, errors, limit):
    """Time of the first edge from which every |error| stays within limit.

    Raises ValueError when the last error is outside the limit, so a run that
    never settles can't read as zero.
    """
    edges = _edges(edge_times, "edge_times", minimum=1)
    errors = _series(errors, "errors")
    if errors.size != edges.size:
        raise ValueError("edge_times and errors differ in length")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return float(edges[0])
    if outside[-1] == edges.size - 1:
        raise ValueError("error does not settle within the data")
    return float(edges[outside[-1] + 1])


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop], in watts.

    current is the ngspice source current, which flows into the positive
    terminal and is negative while the source delivers power. The result is
    positive for a supply that feeds the circuit. volts is a number or an
    array on the same time grid.
    """
    time = _edges(time, "time", minimum=2)
    current = _series(current, "current")
    if current.size != time.size:
        raise ValueError("time and current differ in length")
    power = -np.broadcast_to(np.asarray(volts, dtype=float), time.shape) * current
    grid, values = _window(time, power, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def _window(time, values, start, stop):
    """The samples inside [start, stop], with the values at both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window [{start}, {stop}] is empty or outside the data")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inner],
                              [np.interp(stop, time, values)]))
    return grid, samples


# SUPPLY RIPPLE

def time_interval_error(edge_times):
    """Residuals of the edges about a straight-line fit, the ideal clock at the mean period."""
    edges = _edges(edge_times, "edge_times", minimum=3)
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges - edges[0], 1)
    return edges - edges[0] - (offset + slope * index)


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component of value at frequency over [start, stop].

    The window should hold whole periods of the tone. The samples may be
    spaced unevenly, as an ngspice transient writes them.
    """
    time = _edges(time, "time", minimum=2)
    value = _series(value, "value")
    if value.size != time.size:
        raise ValueError("time and value differ in length")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    grid, samples = _window(time, value, start, stop)
    angle = 2 * np.pi * frequency * grid
    span = stop - start
    cosine = 2 * np.trapezoid(samples * np.cos(angle), grid) / span
    sine = 2 * np.trapezoid(samples * np.sin(angle), grid) / span
    return float(np.hypot(cosine, sine))


# LOOP RUN MEASUREMENTS

def helper_activity(data, up, dn, dtc, vdd):
    active = (data[up] > vdd / 2) | (data[dn] > vdd / 2)
    return np.array([bool(active[(data["time"] >= start) & (data["time"] < stop)].any())
                     for start, stop in zip(dtc[:-1], dtc[1:])])


def modulus_at(data, names, times, vdd):
    bits = [np.interp(times, data["time"], data[name]) > vdd / 2 for name in names]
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
        raise ValueError("the held difference does not rise with a late DTC edge")
    return -intercept / slope, slope

