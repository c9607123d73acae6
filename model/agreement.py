#!/usr/bin/env python3
import argparse
import importlib.util
import json
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

# The bench that calls this file is itself named loop, so the model's loop.py is loaded by path.
_spec = importlib.util.spec_from_file_location("model_loop", pathlib.Path(__file__).resolve().parent / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

RUN_NUMBERS = ("int_n", "frac", "f_ref", "band", "gain_word", "vctrl", "vzero", "frequency_before")
RUN_WHOLE = ("int_n", "frac", "band", "gain_word")
SAMPLE_NUMBERS = ("reference_edge", "dtc_edge", "error", "code", "modulus", "charge")
MIN_SAMPLES = 5
FACTOR_RANGE = (0.05, 20.0)


# RUN FILE

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def check_run(data, source="run"):
    """The run as scalars and per-sample arrays; frequency holds one entry per cycle, the last
    sample's being dropped."""
    if not isinstance(data, dict):
        raise ValueError(f"{source}: the run is not a JSON object")
    run = {"corner": str(data.get("corner", ""))}
    for name in RUN_NUMBERS:
        if name not in data:
            raise ValueError(f"{source}: {name} missing")
        run[name] = _number(data[name], f"{source}: {name}")
    for name in RUN_WHOLE:
        if run[name] != int(run[name]):
            raise ValueError(f"{source}: {name} is not a whole number")
        run[name] = int(run[name])
    if not 0 <= run["frac"] < 65536 or not 9 <= run["int_n"] + run["frac"] / 65536 <= 15:
        raise ValueError(f"{source}: int_n and frac do not give a channel from 9 to 15")
    if not 0 <= run["band"] < loop.BANDS:
        raise ValueError(f"{source}: band {run['band']} is outside 0 to {loop.BANDS - 1}")
    if run["f_ref"] <= 0 or run["frequency_before"] <= 0:
        raise ValueError(f"{source}: f_ref and frequency_before must be positive")

    samples = data.get("samples")
    if not isinstance(samples, list) or len(samples) < MIN_SAMPLES:
        raise ValueError(f"{source}: the run needs a list of at least {MIN_SAMPLES} samples")
    columns = {name: [] for name in SAMPLE_NUMBERS + ("frequency",)}
    for index, sample in enumerate(samples):
        if not isinstance(sample, dict):
            raise ValueError(f"{source}: sample {index} is not an object")
        for name in SAMPLE_NUMBERS:
            if name not in sample:
                raise ValueError(f"{source}: sample {index} has no {name}")
            columns[name].append(_number(sample[name], f"{source}: sample {index} {name}"))
        if index < len(samples) - 1:
            if sample.get("frequency") is None:
                raise ValueError(f"{source}: sample {index} has no frequency")
            columns["frequency"].append(_number(sample["frequency"], f"{source}: sample {index} frequency"))
    for name, values in columns.items():
        run[name] = np.array(values)

    if np.any(run["modulus"] != np.round(run["modulus"])) or np.any(run["modulus"] < 1):
        raise ValueError(f"{source}: a modulus is not a positive whole number")
    if np.any(run["code"] != np.round(run["code"])) or np.any((run["code"] < 0) | (run["code"] >= loop.DTC_CODES)):
        raise ValueError(f"{source}: a code is outside 0 to {loop.DTC_CODES - 1}")
    if np.any(np.diff(run["dtc_edge"]) <= 0.5 / run["f_ref"]):
        raise ValueError(f"{source}: the DTC edges are not half a reference period or more apart")
    if np.any(run["frequency"] <= 0):
        raise ValueError(f"{source}: a frequency is not positive")
    return run


def read_run(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as problem:
        raise ValueError(f"{path}: not readable as JSON ({problem})") from None
    return check_run(data, str(path))


# MODEL CYCLES

def channel_frequency(run):
    return run["f_ref"] * (run["int_n"] + run["frac"] / 65536.0)


def model_cycles(p, run, gain_factor=1.0, tau_factor=1.0):
    """Sampled errors (s) and the frequency of each cycle (Hz) of the model started from the run's
    state, on the run's own DTC edges and moduli. The factors set R to gain_factor x R and the
    capacitance on vctrl to tau_factor x C2 / gain_factor, where C2 takes in the blocks' load."""
    if not gain_factor > 0 or not tau_factor > 0:
        raise ValueError("the factors must be positive")
    f_channel = channel_frequency(run)
    kvco = float(loop.ring_curve(p, run["band"]).derivative()(run["vctrl"]))
    charge = loop.charge_curve(p)
    c1 = p["filter_c1"]
    c2 = tau_factor * loop.vctrl_capacitance(p) / gain_factor
    delay = p["pulse_delay"]
    tau = gain_factor * p["filter_r"] * c1 * c2 / (c1 + c2)
    offset = run["frequency_before"] / f_channel - 1.0

    # The cycles run on the ring's phase lag, in seconds at the channel frequency, and each sample
    # divides it by the ring's own frequency at its DTC edge. Taken as a time throughout, the error
    # of a ring 400 ppm off the channel would drift by a few fs a cycle.
    dtc, moduli = run["dtc_edge"], run["modulus"]
    start = run["vctrl"]
    v1, v2 = run["vzero"], run["vctrl"]
    errors = np.empty(dtc.size)
    frequencies = np.empty(dtc.size - 1)
    error = errors[0] = run["error"][0]
    lag = error * (1 + offset)
    for k in range(dtc.size - 1):
        span = dtc[k + 1] - dtc[k]

        # Filter over the cycle, the kick landing a pulse delay after the sample
        area = 0.0
        for length, injected in ((delay, 0.0), (span - delay, charge(error))):
            v2 += injected / c2
            final = (c1 * v1 + c2 * v2) / (c1 + c2)
            fade = math.exp(-length / tau)
            area += (final - start) * length + (v2 - final) * tau * (1 - fade)
            v1 = final + (v1 - final) * fade
            v2 = final + (v2 - final) * fade

        lag += span - moduli[k] / f_channel + offset * span + kvco * area / f_channel
        following = lag / (1 + offset + kvco * (v2 - start) / f_channel)
        frequencies[k] = moduli[k] / (span - following + error)
        error = errors[k + 1] = following
    return errors, frequencies


# FIT

def _residuals(run, errors, frequencies):
    phase = (errors - run["error"])[1:]
    frequency = (frequencies - run["frequency"]) / channel_frequency(run)
    return phase, frequency


def fit_step(p, run):
    """Proportional gain and kick time constant of the model that best fit the run's errors and
    cycle frequencies, as factors on the model's own values."""

    # Frequency misses are weighted as the phase they build over one reference cycle.
    def misfit(logs):
        phase, frequency = _residuals(run, *model_cycles(p, run, *np.exp(logs)))
        return np.concatenate((phase, frequency / run["f_ref"])) * 1e12

    bounds = np.log(FACTOR_RANGE)
    found = least_squares(misfit, np.zeros(2), bounds=(np.full(2, bounds[0]), np.full(2, bounds[1])),
                          x_scale=0.1, xtol=1e-10, ftol=1e-12, gtol=1e-12)
    if not found.success or not np.all(np.isfinite(found.x)):
        raise ValueError(f"the fit did not converge: {found.message}")
    gain_factor, tau_factor = (float(value) for value in np.exp(found.x))
    if np.any(np.isclose(found.x, bounds[0])) or np.any(np.isclose(found.x, bounds[1])):
        raise ValueError(f"the fit ran to the edge of its range ({gain_factor:.3g}, {tau_factor:.3g})")

    errors, frequencies = model_cycles(p, run, gain_factor, tau_factor)
    phase, frequency = _residuals(run, errors, frequencies)
    return {"gain_factor": gain_factor, "tau_factor": tau_factor,
            "step_error_pct": 100 * max(abs(gain_factor - 1), abs(tau_factor - 1)),
            "fit_residual_ps": float(np.sqrt(np.mean(phase ** 2)) * 1e12),
            "fit_residual_ppm": float(np.sqrt(np.mean(frequency ** 2)) * 1e6),
            "errors": errors, "frequencies": frequencies}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model's loop to a transistor run")
    parser.add_argument("parameters")
    parser.add_argument("run")
    arguments = parser.parse_args(argv)
    try:
        p = loop.read_parameters(arguments.parameters)
        result = fit_step(p, read_run(arguments.run))
    except ValueError as failure:
        print(f"model agreement: {failure}", file=sys.stderr)
        return 1
    for name in ("gain_factor", "tau_factor", "step_error_pct", "fit_residual_ps", "fit_residual_ppm"):
        print(f"{name} = {result[name]:.6g}")
    for index, error in enumerate(result["errors"]):
        print(f"model_error_{index}_ps = {error * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
