import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

CHANNEL_TARGETS = (450e6, 575e6, 700e6)
BANDS = 64
DTC_CODES = 128
V_LOW, V_HIGH = 0.45, 1.15
PULSE_DELAY = 1.5e-9              # s, for a loop built without a parameter set

SCALARS = ["vdd", "t_ref", "ring_v_mid", "win_open_eighths", "win_close_eighths", "win_open_delay",
           "win_close_delay", "cmp_offset_v", "pulse_delay", "cp_up_a", "cp_dn_a", "filter_r", "filter_c1",
           "filter_c2", "vctrl_load_capacitance", "filter_vmid", "bias_settle", "flag_low_v", "flag_high_v"]
COUNTS = ["ring_tune_count", "ring_tune_points", "smp_points"]
CORNERS = ("tt", "ss_cold", "ff_hot", "nominal")


class ParameterError(ValueError):
    pass


# PARAMETER FILE

def parse_parameters(text, source="parameters"):
    """name value pairs, one a line, # starts a comment; every name once."""
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{source}:{number}: expected 'name value', got {raw.strip()!r}")
        name, value = fields
        if name in values:
            raise ParameterError(f"{source}:{number}: {name} given twice")
        values[name] = value
    return values


def _number(values, name, source):
    if name not in values:
        raise ParameterError(f"{source}: {name} missing")
    try:
        number = float(values[name])
    except ValueError:
        raise ParameterError(f"{source}: {name} = {values[name]!r} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"{source}: {name} is not finite")
    return number


def _count(values, name, source):
    number = _number(values, name, source)
    if number != int(number) or number < 1:
        raise ParameterError(f"{source}: {name} must be a positive whole number")
    return int(number)


def _array(values, name, size, source, used):
    for index in range(size):
        used.add(f"{name}_{index}")
    return np.array([_number(values, f"{name}_{index}", source) for index in range(size)])


def read_parameters(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    return load_parameters(path.read_text(), str(path))


def load_parameters(text, source="parameters"):
    """The parameter set as a dict of floats and numpy arrays. Fails on a missing, unknown,
    repeated or unparsable name, and on values that no working loop could have."""
    values = parse_parameters(text, source)
    used = {"corner"}
    if values.get("corner") not in CORNERS:
        raise ParameterError(f"{source}: corner {values.get('corner')!r} is not one of {', '.join(CORNERS)}")
    p = {"corner": values["corner"]}
    for name in SCALARS:
        p[name] = _number(values, name, source)
        used.add(name)
    for name in COUNTS:
        p[name] = _count(values, name, source)
        used.add(name)

    p["ring_f_band"] = _array(values, "ring_f_band", BANDS, source, used)
    tunes, points = p["ring_tune_count"], p["ring_tune_points"]
    p["ring_tune_band"] = _array(values, "ring_tune_band", tunes, source, used).astype(int)
    p["ring_tune_v"] = _array(values, "ring_tune_v", points, source, used)
    p["ring_tune_ratio"] = np.array([_array(values, f"ring_tune_ratio_{curve}", points, source, used)
                                     for curve in range(tunes)])
    p["dtc_delay"] = _array(values, "dtc_delay", DTC_CODES, source, used)
    samples = p["smp_points"]
    for name in ("smp_offset", "smp_charge", "smp_held"):
        p[name] = _array(values, name, samples, source, used)

    unknown = sorted(set(values) - used)
    if unknown:
        raise ParameterError(f"{source}: unknown names {', '.join(unknown[:5])}")
    check_parameters(p, source)
    return p


def check_parameters(p, source="parameters"):
    def fail(message):
        raise ParameterError(f"{source}: {message}")

    for name in ("vdd", "t_ref", "filter_r", "filter_c1", "filter_c2", "cp_up_a", "cp_dn_a", "bias_settle"):
        if p[name] <= 0:
            fail(f"{name} must be positive")
    if np.any(p["ring_f_band"] <= 0):
        fail("a band frequency is not positive")
    if np.any(np.diff(p["ring_tune_v"]) <= 0):
        fail("ring_tune_v must ascend")
    if p["ring_tune_v"][0] > V_LOW + 1e-9 or p["ring_tune_v"][-1] < V_HIGH - 1e-9:
        fail(f"the tuning points must cover {V_LOW} to {V_HIGH} V")
    if np.any(p["ring_tune_ratio"] <= 0):
        fail("a tuning ratio is not positive")
    if np.any((p["ring_tune_band"] < 0) | (p["ring_tune_band"] >= BANDS)):
        fail("a tuning curve names a band outside 0 to 63")
    if np.any(np.diff(p["smp_offset"]) <= 0):
        fail("smp_offset must ascend")
    if p["smp_points"] < 5:
        fail("the sampler curve needs at least 5 points")
    if not 0 < p["pulse_delay"] < p["t_ref"] / 2:
        fail("pulse_delay must lie between zero and half a reference period")
    if p["vctrl_load_capacitance"] < 0:
        fail("vctrl_load_capacitance must not be negative")
    if not p["flag_low_v"] < p["flag_high_v"]:
        fail("flag_low_v must lie below flag_high_v")
    if p["win_close_eighths"] <= p["win_open_eighths"]:
        fail("the window must close after it opens")


def format_parameters(p):
    """The text of a parameter file for the dict P, in the layout that read_parameters takes."""
    lines = [f"corner {p['corner']}"]
    for name in SCALARS[:3]:
        lines.append(f"{name} {p[name]:.10g}")
    lines += [f"ring_f_band_{band} {value:.10g}" for band, value in enumerate(p["ring_f_band"])]
    lines.append(f"ring_tune_count {len(p['ring_tune_band'])}")
    lines += [f"ring_tune_band_{curve} {int(band)}" for curve, band in enumerate(p["ring_tune_band"])]
    lines.append(f"ring_tune_points {len(p['ring_tune_v'])}")
    lines += [f"ring_tune_v_{index} {value:.10g}" for index, value in enumerate(p["ring_tune_v"])]
    for curve, ratios in enumerate(p["ring_tune_ratio"]):
        lines += [f"ring_tune_ratio_{curve}_{index} {value:.10g}" for index, value in enumerate(ratios)]
    lines += [f"dtc_delay_{code} {value:.10g}" for code, value in enumerate(p["dtc_delay"])]
    lines.append(f"smp_points {len(p['smp_offset'])}")
    for name in ("smp_offset", "smp_charge", "smp_held"):
        lines += [f"{name}_{index} {value:.10g}" for index, value in enumerate(p[name])]
    for name in SCALARS[3:]:
        value = p[name]
        lines.append(f"{name} {int(value)}" if name.endswith("eighths") else f"{name} {value:.10g}")
    return "\n".join(lines) + "\n"


def vctrl_capacitance(p):
    """Capacitance from vctrl to ground beside the R-C1 branch: the filter's C2 and the blocks that
    hang on vctrl in the top."""
    return p["filter_c2"] + p["vctrl_load_capacitance"]


# RING

def tuning_ratio(p, frequency):
    """Tuning curve f(v)/f(ring_v_mid) for a band centred near FREQUENCY, interpolated between the
    measured curves in log frequency and held at the end curves outside them."""
    centres = np.log(p["ring_f_band"][p["ring_tune_band"]])
    order = np.argsort(centres)
    centres, curves = centres[order], p["ring_tune_ratio"][order]
    where = math.log(frequency)
    if where <= centres[0]:
        return curves[0]
    if where >= centres[-1]:
        return curves[-1]
    upper = int(np.searchsorted(centres, where))
    share = (where - centres[upper - 1]) / (centres[upper] - centres[upper - 1])
    return (1 - share) * curves[upper - 1] + share * curves[upper]


def ring_curve(p, band):
    """Frequency against vctrl in BAND."""
    frequency = p["ring_f_band"][band]
    return PchipInterpolator(p["ring_tune_v"], frequency * tuning_ratio(p, frequency))


def ring_setting(p, target):
    """Band, vctrl and oscillator gain (Hz/V) at which the loop locks on TARGET. The band is the
    fastest one whose frequency with vctrl preset to filter_vmid is not above the target, as the
    band search counts at the preset level and keeps that band."""
    preset = np.array([ring_curve(p, band)(p["filter_vmid"]) for band in range(BANDS)])
    slower = np.flatnonzero(preset <= target)
    kept = int(slower[0]) if slower.size else BANDS - 1
    for band in (kept,):
        curve = ring_curve(p, band)
        grid = np.linspace(V_LOW, V_HIGH, 701)
        values = curve(grid) - target
        crossings = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
        if crossings.size == 0:
            continue
        low, high = grid[crossings[0]], grid[crossings[0] + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if np.sign(curve(middle) - target) == np.sign(curve(low) - target):
                low = middle
            else:
                high = middle
        vctrl = 0.5 * (low + high)
        return int(band), float(vctrl), float(curve.derivative()(vctrl))
    raise ParameterError(f"no band reaches {target / 1e6:.1f} MHz inside {V_LOW} to {V_HIGH} V")


# DETECTOR

def detector_zero(p):
    """Offset where the sampler's charge crosses zero from positive to negative inside the window."""
    offset, charge = p["smp_offset"], p["smp_charge"]
    falling = np.flatnonzero((charge[:-1] > 0) & (charge[1:] <= 0))
    if falling.size == 0:
        raise ParameterError("the sampler charge never falls through zero")
    best = falling[np.argmin(np.abs(offset[falling]))]
    share = charge[best] / (charge[best] - charge[best + 1])
    return float(offset[best] + share * (offset[best + 1] - offset[best]))


def detector_gain(p, span=None):
    """Charge per cycle per second of DTC lateness at the zero (positive), from a straight line
    through the points within SPAN of the zero (default 2% of a 700 MHz period)."""
    span = span if span is not None else 0.02 / 700e6
    zero = detector_zero(p)
    near = np.abs(p["smp_offset"] - zero) <= span
    if np.count_nonzero(near) < 2:
        nearest = np.argsort(np.abs(p["smp_offset"] - zero))[:2]
        near = np.zeros_like(near)
        near[nearest] = True
    slope = np.polyfit(p["smp_offset"][near], p["smp_charge"][near], 1)[0]
    if slope >= 0:
        raise ParameterError("the sampler charge does not fall with a late DTC edge")
    return float(-slope)


# LOOP

class Loop:
    """Linear phase-domain loop on the timing error e (DTC edge minus VCO edge, seconds), sampled
    once a reference cycle. The charge -gain x e lands on the filter DELAY after the sample, and
    the oscillator integrates vctrl into e at (kvco / frequency) seconds per volt-second."""

    def __init__(self, gain, kvco, frequency, r, c1, c2, t_ref, delay=PULSE_DELAY):
        self.gain, self.kvco, self.frequency = gain, kvco, frequency
        self.r, self.c1, self.c2, self.t_ref, self.delay = r, c1, c2, t_ref, delay
        self.tau = r * c1 * c2 / (c1 + c2)
        self.scale = kvco / frequency

    @classmethod
    def at(cls, p, target, gain=None):
        band, vctrl, kvco = ring_setting(p, target)
        loop = cls(gain if gain is not None else detector_gain(p), kvco, target,
                   p["filter_r"], p["filter_c1"], vctrl_capacitance(p), p["t_ref"], p["pulse_delay"])
        loop.band, loop.vctrl = band, vctrl
        return loop

    def open_loop(self, frequency):
        """Open-loop gain at FREQUENCY (Hz), exact for an impulse of charge once a cycle."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * self.t_ref)
        t, d, tau = self.t_ref, self.delay, self.tau
        settled = 1.0 / (self.c1 + self.c2)
        excess = 1.0 / self.c2 - settled
        decay = math.exp(-t / tau)
        first = settled * (t - d) + excess * tau * (1 - math.exp(-(t - d) / tau))
        later_step = settled * t / (z - 1)
        later_decay = excess * tau * (1 - decay) * math.exp(-(t - d) / tau) / (z - decay)
        return self.scale * self.gain * (first + later_step + later_decay) / (z - 1)

    def open_loop_continuous(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        impedance = 1 / (s * self.c2 + 1 / (self.r + 1 / (s * self.c1)))
        return self.scale * self.gain * impedance / (self.t_ref * s)

    def closed_loop(self, frequency, continuous=False):
        gain = self.open_loop_continuous(frequency) if continuous else self.open_loop(frequency)
        return gain / (1 + gain)

    def response(self, continuous=False, points=4000):
        top = 0.5 / self.t_ref
        grid = np.geomspace(1e3, top * (1 - 1e-6), points)
        return grid, np.abs(self.closed_loop(grid, continuous))

    def figures(self, continuous=False):
        """-3 dB bandwidth, peaking (dB), peaking frequency, crossover and phase margin (degrees)."""
        grid, magnitude = self.response(continuous)
        peak = int(np.argmax(magnitude))
        below = np.flatnonzero(magnitude[peak:] < 1 / math.sqrt(2))
        if below.size == 0:
            raise ParameterError("the closed loop stays above -3 dB up to half the reference")
        edge = peak + int(below[0])
        bandwidth = _crossing(grid[edge - 1], grid[edge], magnitude[edge - 1], magnitude[edge], 1 / math.sqrt(2))
        gain = np.abs(self.open_loop_continuous(grid) if continuous else self.open_loop(grid))
        cross = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
        if cross.size == 0:
            raise ParameterError("the open-loop gain never crosses unity")
        crossover = _crossing(grid[cross[0]], grid[cross[0] + 1], gain[cross[0]], gain[cross[0] + 1], 1.0)
        at_cross = self.open_loop_continuous(crossover) if continuous else self.open_loop(crossover)
        return {"bandwidth": bandwidth, "peaking_db": 20 * math.log10(max(magnitude[peak], 1.0)),
                "peak_frequency": float(grid[peak]), "crossover": crossover,
                "phase_margin": 180.0 + math.degrees(np.angle(at_cross))}


def _crossing(f1, f2, m1, m2, level):
    share = (math.log(m1) - math.log(level)) / (math.log(m1) - math.log(m2))
    return float(math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1))))


# TIME DOMAIN

def simulate(loop, cycles, error=0.0, frequency_error=0.0, charge=None, step_at=None, step=0.0):
    """Timing error at each of CYCLES samples. ERROR is the first sample's error (s), FREQUENCY_ERROR
    the oscillator's fractional offset held by the filter at the start, CHARGE an optional function
    from error to charge (default linear), and the reference moves late by STEP from sample STEP_AT on."""
    charge = charge if charge is not None else (lambda value: -loop.gain * value)
    t, d, tau = loop.t_ref, loop.delay, loop.tau
    c1, c2 = loop.c1, loop.c2
    v1 = v2 = frequency_error / loop.scale
    errors = np.empty(cycles)
    e = error
    for k in range(cycles):
        if step_at is not None and k == step_at:
            e += step
        errors[k] = e
        area = 0.0
        for span, injected in ((d, 0.0), (t - d, charge(e))):
            v2 += injected / c2
            final = (c1 * v1 + c2 * v2) / (c1 + c2)
            fade = math.exp(-span / tau)
            area += final * span + (v2 - final) * tau * (1 - fade)
            v2 = final + (v2 - final) * fade
            v1 = final + (v1 - final) * fade if c1 > 0 else v1
        e += loop.scale * area
    return errors


def charge_curve(p):
    """Charge against timing error from the sampler's measured curve, zero outside it."""
    offset, charge = p["smp_offset"], p["smp_charge"]
    return lambda value: float(np.interp(value, offset, charge, left=0.0, right=0.0))


def settling_time(p, target=700e6, start=0.05, cycles=4000, window=32):
    """Time from the start with the reference START of a period late until the lock rule holds over
    the last WINDOW cycles: every error within 5% of the period, the mean of the last 16 within 0.5%
    of the period of the 16 before, and the mean frequency within 200 ppm."""
    loop = Loop.at(p, target)
    period = 1.0 / target
    zero = detector_zero(p)
    errors = simulate(loop, cycles, error=zero + start * period, charge=charge_curve(p)) - zero
    for end in range(window, cycles + 1):
        span = errors[end - window:end] / period
        recent, before = span[-16:].mean(), span[-32:-16].mean()
        drift_ppm = abs(span[-1] - span[0]) * period / ((window - 1) * p["t_ref"]) * 1e6
        if np.all(np.abs(span) <= 0.05) and abs(recent - before) <= 0.005 and drift_ppm <= 200:
            return end * p["t_ref"]
    raise ParameterError(f"the model does not settle in {cycles} cycles")


def peaking_frequency(p, target=700e6):
    return Loop.at(p, target).figures()["peak_frequency"]


# REPORT

def report(p, out=sys.stdout):
    results = []
    for target in CHANNEL_TARGETS:
        loop = Loop.at(p, target)
        figures = loop.figures()
        smooth = loop.figures(continuous=True)
        mhz = round(target / 1e6)
        print(f"# {mhz} MHz: band {loop.band}, vctrl {loop.vctrl:.3f} V, kvco {loop.kvco / 1e6:.1f} MHz/V, "
              f"detector {loop.gain * 1e6:.2f} fC/ns, continuous approximation "
              f"{smooth['bandwidth'] / 1e6:.3f} MHz and {smooth['peaking_db']:.2f} dB", file=out)
        print(f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.4f}", file=out)
        print(f"peaking_db = {figures['peaking_db']:.4f}", file=out)
        print(f"crossover_{mhz}_mhz = {figures['crossover'] / 1e6:.4f}", file=out)
        print(f"phase_margin_{mhz}_deg = {figures['phase_margin']:.2f}", file=out)
        print(f"peak_frequency_{mhz}_mhz = {figures['peak_frequency'] / 1e6:.4f}", file=out)
        results.append((target, loop, figures))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linear loop model on one corner's parameter set")
    parser.add_argument("parameters")
    parser.add_argument("--settling", action="store_true", help="also print the 5% start settling time")
    arguments = parser.parse_args(argv)
    try:
        p = read_parameters(arguments.parameters)
        report(p)
        if arguments.settling:
            print(f"settle_model_ns = {settling_time(p) * 1e9:.1f}")
    except ParameterError as failure:
        print(f"loop model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
