import numpy as np

import pllmeas


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty series")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# LOCK AS THE RUN GOES

def lock_end(dtc, tap, windows, moduli, helper, errors, frequency, cycles):
    """Number of DTC edges up to the end of the first span of `cycles` reference cycles that meets
    the settling rule (pllmeas.settled_lock), or None while no span does."""
    dtc = _finite(dtc, "dtc")
    errors = _finite(errors, "errors")
    if errors.size != dtc.size or np.asarray(moduli).size < dtc.size or np.asarray(helper).size < dtc.size - 1:
        raise ValueError("errors, moduli and helper must cover every DTC edge")
    for end in range(cycles + 1, dtc.size + 1):
        result = pllmeas.settled_lock(dtc[:end], tap, windows, moduli[:end], helper[:end - 1], errors[:end],
                                      frequency, cycles)
        if result.locked:
            return end
    return None


# MODEL AGAINST THE RUN

def model_distance(run, model):
    """Largest and rms difference between the run's sampled errors and the model's, cycle by cycle,
    in the unit they are given in."""
    run = _finite(run, "run errors")
    model = _finite(model, "model errors")
    if run.size != model.size:
        raise ValueError(f"{run.size} run errors against {model.size} model errors")
    difference = model - run
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), float(np.sqrt(np.mean(difference ** 2)))


def model_errors(loop_model, loop, first_error, cycles):
    """The model's sampled errors, as a share of the period, over `cycles` samples from the run's
    first sampled error (a share of the period as well)."""
    if not np.isfinite(first_error):
        raise ValueError("the first sampled error is not finite")
    period = 1.0 / loop.frequency
    return loop_model.simulate(loop, cycles, error=first_error * period) / period


def dtc_quantization(codes, residues, delays, zero_delay, period):
    """The DTC's own quantization at each sample, as a share of the period: the delay that its code
    gave less the delay that its residue stands for, (1 - r) periods over the code 0 delay."""
    codes = _finite(codes, "codes")
    residues = _finite(residues, "residues")
    delays = _finite(delays, "delays")
    if not codes.size == residues.size == delays.size:
        raise ValueError("codes, residues and delays differ in length")
    if np.any((residues < 0) | (residues >= 1)):
        raise ValueError("a residue lies outside 0 to 1")
    if not period > 0:
        raise ValueError("period must be positive")
    return (delays - zero_delay - (1 - residues) * period) / period


# WINDOW CHECK

def window_delays(ckp_rise, ckp_fall, openings, closings):
    """Median delay of the window's openings after the last rising ckp crossing before each, and
    of its closings after the last falling crossing."""
    ckp_rise = _finite(ckp_rise, "ckp rising edges")
    ckp_fall = _finite(ckp_fall, "ckp falling edges")
    openings = _finite(openings, "openings")
    closings = _finite(closings, "closings")
    opened = [opening - ckp_rise[ckp_rise < opening][-1] for opening in openings if np.any(ckp_rise < opening)]
    closed = [closing - ckp_fall[ckp_fall < closing][-1] for closing in closings if np.any(ckp_fall < closing)]
    if not opened or not closed:
        raise ValueError("no window edge follows a ckp edge")
    return float(np.median(opened)), float(np.median(closed))
