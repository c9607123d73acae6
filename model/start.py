#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import step  # noqa: E402

INT_N, FRAC = 13, 61440
STARTS = {"early": -0.05, "late": 0.05}
MARGIN = 4                         # run length against the linear model's settling estimate
MIN_CYCLES = 64
MAX_CYCLES = 1000                  # the step run's own bound
SPAN = 32
ERROR_LIMIT = 0.05
DRIFT_LIMIT = 0.005
UNSETTLED = 99999                  # cycles printed for a start that never meets the lock rule


class StartFailed(RuntimeError):
    pass


def channel():
    return INT_N + FRAC / 65536


def preset_state(p, start_error, cycles):
    """The logic's preset at 13.9375: band and vctrl from the band rule, vc1 at vctrl, and the
    gain word from the DTC step of the set, with the first DTC edge START_ERROR of a period late."""
    frequency = channel() / p["t_ref"]
    band, vctrl, _ = loop.ring_setting(p, frequency)
    lsb = (p["dtc_delay"][-1] - p["dtc_delay"][0]) / (loop.DTC_CODES - 1)
    return {"band": band, "gain_word": round(p["t_ref"] / lsb * 65536), "int_n": INT_N, "frac": FRAC,
            "vctrl": vctrl, "vc1": vctrl, "phase_s": start_error / frequency, "frequency_ppm": 0.0,
            "step_period": 0.0, "step_after": 0, "cycles": cycles}


def run_length(p, start_error):
    """Cycles for one start, and the linear model's estimate they were taken from (None when the
    linear model does not settle, in which case the run takes the bound)."""
    try:
        estimate = loop.settling_time(p, target=channel() / p["t_ref"], start=start_error) / p["t_ref"]
    except loop.ParameterError:
        return MAX_CYCLES, None
    return min(MAX_CYCLES, max(MIN_CYCLES, math.ceil(MARGIN * estimate))), round(estimate)


def settled_at(errors, outside, helper):
    """Sample count at the end of the first span of SPAN samples that meets the lock rule, or None."""
    for end in range(SPAN, errors.size + 1):
        span = errors[end - SPAN:end]
        drift = span[SPAN // 2:].mean() - span[:SPAN // 2].mean()
        if (np.all(np.abs(span) <= ERROR_LIMIT) and abs(drift) <= DRIFT_LIMIT
                and not np.any(outside[end - SPAN:end]) and not np.any(helper[end - SPAN:end])):
            return end
    return None


def judge(samples, t_vco):
    """Lock over the last SPAN cycles of the run and the cycles taken to settle. Errors are raw,
    the DTC edge minus the sampled ring edge, as in the transistor settling run."""
    errors = np.array(samples["errors"]) / t_vco
    outside = np.array(samples["outside"])
    helper = np.array(samples["helper"])
    end = settled_at(errors, outside, helper)
    # A run that stopped short of its cycles lost samples to DTC edges outside the window. It
    # still counts as locked when those came before its last span and none came after it.
    tail = 0 if samples["complete"] else samples["tail"]
    locked = tail == 0 and settled_at(errors[-SPAN:], outside[-SPAN:], helper[-SPAN:]) == SPAN
    # A DTC edge outside the window is a reference cycle without a sample.
    settle = UNSETTLED if end is None else end + int(outside[:end].sum())
    return {"locked": bool(locked), "cycles": settle, "worst": float(np.max(np.abs(errors[-SPAN:]))),
            "drift": float(errors[-SPAN // 2:].mean() - errors[-SPAN:-SPAN // 2].mean()),
            "misses": int(outside.sum()) + tail, "helper": int(helper.sum()), "samples": errors.size,
            "first": float(errors[0])}


def start_lines(params, name, start_error, tag):
    """One start from the preset state: the result, and a readable line and the two figures to
    print. A run that cannot be judged raises StartFailed."""
    p = loop.read_parameters(params)
    cycles, estimate = run_length(p, start_error)
    state = preset_state(p, start_error, cycles)
    t_vco = p["t_ref"] / channel()
    try:
        samples = step.run_samples(params, state)
    except step.StepFailed as failure:
        raise StartFailed(f"{name} start: {failure}") from None
    result = judge(samples, t_vco)
    guide = "no linear estimate" if estimate is None else f"{MARGIN} x the linear estimate of {estimate}"
    settled = "never settled" if result["cycles"] == UNSETTLED else f"settled after {result['cycles']} cycles"
    lines = [f"# {name} start {start_error * 100:+.1f}% at 13.9375 (band {state['band']}, vctrl {state['vctrl']:.4f} V, "
             f"K {state['gain_word'] / 65536:.2f}): first sampled error {result['first'] * 100:+.2f}%, {settled}; over "
             f"the last {SPAN} of {result['samples']} samples ({guide}) worst {result['worst'] * 100:.3f}%, drift "
             f"{result['drift'] * 100:+.4f}%, {result['misses']} DTC edges outside the window, helper on in "
             f"{result['helper']} samples (model, {tag})",
             f"start_{name}_locked = {int(result['locked'])}",
             f"start_{name}_cycles = {result['cycles']}"]
    return result, lines


def start_run(params, name, start_error, tag):
    """One start, printed as it ends."""
    result, lines = start_lines(params, name, start_error, tag)
    print("\n".join(lines))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Early and late starts of the loop model at 13.9375")
    parser.add_argument("parameters")
    parser.add_argument("--start-error", type=float, action="append",
                        help="DTC edge late by this share of a VCO period at the start (both 5%% starts if not given)")
    arguments = parser.parse_args(argv)
    params = pathlib.Path(arguments.parameters).resolve()
    started = time.monotonic()
    try:
        p = loop.read_parameters(params)
        tag = f"parameter set {params.name}, corner {p['corner']}"
        chosen = list(STARTS.items())
        if arguments.start_error:
            chosen = [("early" if value < 0 else "late", value) for value in arguments.start_error]
            if len({name for name, _ in chosen}) != len(chosen):
                raise StartFailed("give at most one early and one late start")
        for name, value in chosen:
            if not 0 < abs(value) < 0.25:
                raise StartFailed(f"a start error of {value} is not inside the window")
            start_run(params, name, value, tag)
    except (StartFailed, loop.ParameterError) as failure:
        print(f"model starts failed: {failure}", file=sys.stderr)
        return 1
    print(f"start_minutes = {(time.monotonic() - started) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
