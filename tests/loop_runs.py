import math
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402

loop = agreement.loop

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
F_REF = 50e6
INT_N, FRAC = 13, 61440
F_CHANNEL = F_REF * (INT_N + FRAC / 65536)
T_VCO = 1 / F_CHANNEL
RESIDUE_START = 11                 # puts the one cycle in 16 with modulus 13 at cycle 5


def nominal():
    return loop.read_parameters(NOMINAL)


def codes_and_moduli(cycles, lsb):
    """DTC codes with first-order error feedback and the moduli issued, with the gain word."""
    gain = 1 / (F_REF * lsb)
    gain_word = round(gain * 65536)
    channel = INT_N + FRAC / 65536
    codes, moduli = [], []
    feedback = 0.0
    for k in range(RESIDUE_START, RESIDUE_START + cycles):
        residue = (k * FRAC % 65536) / 65536
        wanted = (1 - residue) * (gain_word / 65536) / channel + feedback
        code = int(math.floor(wanted + 0.5))
        feedback = wanted - code
        codes.append(code)
        moduli.append(INT_N + ((k + 1) * FRAC // 65536 - k * FRAC // 65536))
    return np.array(codes), np.array(moduli), gain_word


def loop_run(p=None, start=0.05, ppm=0.0, cycles=10, detector=1.0, ring=1.0, r=1.0, c2=1.0, unsettled=0.0,
             first_edge=22e-9):
    """A transistor run as the model's loop would give it, on channel 13.9375 from START of a
    period late, the ring PPM off the channel and vctrl UNSETTLED volts above the zero node at the
    first DTC edge. The factors scale the detector's charge, the ring's tuning slope, R and C2
    against the parameter set's."""
    p = nominal() if p is None else p
    band, vctrl, kvco = loop.ring_setting(p, F_CHANNEL)
    kvco *= ring
    capacitance = loop.vctrl_capacitance(p) * c2
    c1 = p["filter_c1"]
    tau = p["filter_r"] * r * c1 * capacitance / (c1 + capacitance)
    curve = loop.charge_curve(p)
    f_start = F_CHANNEL * (1 + ppm * 1e-6)

    lsb = (p["dtc_delay"][-1] - p["dtc_delay"][0]) / (loop.DTC_CODES - 1)
    codes, moduli, gain_word = codes_and_moduli(cycles, lsb)
    reference = first_edge + np.arange(cycles) / F_REF
    dtc = reference + p["dtc_delay"][codes]

    # RING PHASE
    # Segments between kicks, each (time, phase, v1, v2) at its start. The first starts at the
    # first DTC edge and is also followed back in time to the sampled edge and the ring edges
    # before it.
    def phase_in(segment, t):
        begin, phase, v1, v2 = segment
        final = (c1 * v1 + capacitance * v2) / (c1 + capacitance)
        span = t - begin
        area = (final - vctrl) * span + (v2 - final) * tau * (1 - math.exp(-span / tau))
        return phase + f_start * span + kvco * area

    def advance(segment, t):
        begin, phase, v1, v2 = segment
        final = (c1 * v1 + capacitance * v2) / (c1 + capacitance)
        fade = math.exp(-(t - begin) / tau)
        return (t, phase_in(segment, t), final + (v1 - final) * fade, final + (v2 - final) * fade)

    first_index = 1000
    anchor = dtc[0] - start * T_VCO
    unanchored = (dtc[0], 0.0, vctrl - unsettled, vctrl)
    segments = [(dtc[0], first_index - phase_in(unanchored, anchor), vctrl - unsettled, vctrl)]

    errors, charges, sampled = [], [], []
    index = first_index
    for k in range(cycles):
        kick = dtc[k] + p["pulse_delay"]
        segment = segments[-1]
        edge = brentq(lambda t: phase_in(segment, t) - index, dtc[k] - T_VCO / 2, kick, xtol=1e-18)
        sampled.append(edge)
        error = dtc[k] - edge
        errors.append(error)
        step = detector * curve(error) / capacitance
        charges.append(step)
        begin, phase, v1, v2 = advance(segment, kick)
        segments.append((begin, phase, v1, v2 + step))
        index += moduli[k]

    # Every ring edge to a few ns past the last DTC edge
    bounds = [dtc[0] - 2 / F_REF] + [segment[0] for segment in segments[1:]] + [dtc[-1] + 3e-9]
    ring_edges = []
    for segment, begin, stop in zip(segments, bounds[:-1], bounds[1:]):
        low, high = math.floor(phase_in(segment, begin)) + 1, phase_in(segment, stop)
        for count in range(low, math.floor(high) + 1):
            ring_edges.append(brentq(lambda t: phase_in(segment, t) - count, begin, stop, xtol=1e-18))
    ring_edges = np.array(ring_edges)

    sampled = np.array(sampled)
    errors = np.array(errors)
    frequencies = moduli[:-1] / np.diff(sampled)
    windows = np.column_stack((sampled - T_VCO / 4, sampled + T_VCO / 4))
    samples = [{"reference_edge": reference[k], "dtc_edge": dtc[k], "error": errors[k], "code": int(codes[k]),
                "modulus": int(moduli[k]), "charge": charges[k],
                "frequency": frequencies[k] if k < cycles - 1 else None} for k in range(cycles)]
    run = {"corner": p["corner"], "int_n": INT_N, "frac": FRAC, "f_ref": F_REF, "band": band,
           "gain_word": gain_word, "vctrl": vctrl, "vzero": vctrl - unsettled, "frequency_before": f_start,
           "samples": samples}
    lock = {"dtc_edges": dtc, "windows": windows, "ring_edges": ring_edges, "moduli": moduli,
            "helper_on": np.zeros(cycles, dtype=bool), "errors": errors / T_VCO, "charges": np.array(charges),
            "frequency_before": f_start, "frequency_after": frequencies[0]}
    return run, lock
