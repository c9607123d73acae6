import argparse
import pathlib
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import pllmeas  # noqa: E402, F401
import store  # noqa: E402
from fit_blocks import (filter_admittance, fit_filter, flag_inputs, measure_bias, measure_filter,  # noqa: E402, F401
                        measure_flags, measure_helper, measure_vctrl_load, settle_time, trip_point,
                        vctrl_neighbours)
from fit_deck import (BIAS, KIT_ACTIVE_LOW, KIT_CELLS, KIT_LIBRARY, KIT_OUTPUTS, LOOP_FREQUENCY,  # noqa: E402, F401
                      PHASES, T_REF, V_MID, Setup, SimulationFailed, bias_loads, clock_source, control,
                      eighths, input_gates, instance, instance_nodes, log, mean_between, printed, pwl,
                      read_table, ring_taps, running_integral, steps_of, subckt_ports, top_text)
from fit_detector import (DTC_CHECK_CODES, DTC_FIT_CODES, DTC_WARMUP, SAMPLER_BURST,  # noqa: E402, F401
                          SAMPLER_CODE, SAMPLER_COARSE, SAMPLER_FINE, SAMPLER_PARTS, SAMPLER_STEP, SAMPLER_WARMUP,
                          check_sampler, code_sources, dtc_basis, dtc_table, edge_delays, loop_vctrl,
                          measure_comparator, measure_dtc, measure_sampler, merge_sampler, sampler_cycles,
                          sampler_offsets, sampler_share, staircase_turn, tap_bursts)
from fit_ring import (BAND_CHECK, BAND_FIT, HELD, RAMP, RING_STEP, START_SETTLE, STEP_ERROR,  # noqa: E402, F401
                      TUNE_TARGETS, TUNE_VOLTAGES, TYPICAL_SUPPLY_GAIN, Segment, band_periods, band_table,
                      fit_bands, held_stretch, local_quadratic, measure_bands, measure_tuning,
                      plan_frequency, ramp_capacitance, refer_to_supply, regulator_dc, ring_cycles,
                      ring_frequency, ring_loads,
                      ring_run, ring_setting, segment_starts, simplify, supply_gain, tap_waveform,
                      tuning_curve, tuning_segments, window_timing)

# PARTS

PARTS = ["ring", "dtc", "filter", "sampler", "comparator", "load", "helper", "bias", "flags"]
NEEDS = {"load": ["ring", "filter"], "sampler": ["ring", "dtc", "filter"], "comparator": ["sampler"],
         "bias": ["ring"], "flags": ["ring"]}


def parts_to_run(parts):
    wanted = []

    def add(part):
        if part not in PARTS:
            raise ValueError(f"unknown part {part}; the parts are {', '.join(PARTS)}")
        for need in NEEDS.get(part, []):
            add(need)
        if part not in wanted:
            wanted.append(part)

    for part in parts:
        add(part)
    return [part for part in PARTS if part in wanted]


# STEPS

class Step:
    """One measurement of the fit: the steps whose results it takes, and a function of the setup
    and those results (a dict by step name)."""

    def __init__(self, needs, function):
        self.needs, self.function = needs, function


def sampler_step(part):
    """One deck of the sampler at the vctrl where the model locks on the loop channel."""
    # The output's level moved the detector's zero by 0.4 to 0.6% of a period between 0.8 V and the
    # loop's own vctrl, so the decks hold it where the model locks.
    def function(setup, found):
        vctrl = loop_vctrl({**found["bands"], **found["tuning"], **found["filter"]})
        return measure_sampler(setup, found["tuning"], found["dtc"], vctrl, part)
    return Step(["bands", "tuning", "dtc", "filter"], function)


def load_step():
    """The load on vctrl beside the filter, at the vctrl where the model locks on the loop channel."""
    def function(setup, found):
        vctrl = loop_vctrl({**found["bands"], **found["tuning"], **found["filter"]})
        return measure_vctrl_load(setup, found["tuning"], vctrl)
    return Step(["bands", "tuning", "filter"], function)


def merge_step():
    names = [f"sampler_{part}" for part in range(SAMPLER_PARTS)]
    return Step(["tuning"] + names,
                lambda setup, found: merge_sampler([found[name] for name in names], found["tuning"]))


def fit_steps(parts):
    """The steps behind PARTS, in the order in which they start when more than one could. The
    sampler's decks share its offsets and run side by side where there are jobs for them."""
    chosen = parts_to_run(parts)
    steps = {
        "bands": Step([], lambda setup, found: measure_bands(setup)),
        "tuning": Step(["bands"], lambda setup, found: measure_tuning(setup, found["bands"])),
        "dtc": Step([], lambda setup, found: measure_dtc(setup)),
        "filter": Step([], lambda setup, found: measure_filter(setup)),
        "load": load_step(),
        **{f"sampler_{part}": sampler_step(part) for part in range(SAMPLER_PARTS)},
        "sampler": merge_step(),
        "comparator": Step(["sampler"],
                           lambda setup, found: measure_comparator(setup, found["sampler"]["held_common"])),
        "helper": Step([], lambda setup, found: measure_helper(setup)),
        "bias": Step(["bands"], lambda setup, found: measure_bias(setup, found["bands"]["ring_current"])),
        "flags": Step(["bands"], lambda setup, found: measure_flags(setup, found["bands"]["vreg_final"])),
    }
    wanted = []
    for part in chosen:
        if part == "ring":
            wanted += ["bands", "tuning"]
        elif part == "sampler":
            wanted += [f"sampler_{share}" for share in range(SAMPLER_PARTS)] + ["sampler"]
        else:
            wanted.append(part)
    return {name: steps[name] for name in wanted}


def run_steps(setup, steps, jobs, found=None):
    """Runs STEPS on up to JOBS threads, each as soon as the steps that it needs are done, and
    returns every result by step name. FOUND holds results known beforehand. The first failure
    ends the decks still running and is raised once their threads have returned."""
    found = dict(found or {})
    waiting = [name for name in steps if name not in found]
    running = {}
    failure = None
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        while running or (waiting and failure is None):
            ready = [name for name in waiting if all(need in found for need in steps[name].needs)]
            for name in ready[:max(1, jobs) - len(running)] if failure is None else []:
                waiting.remove(name)
                taken = {need: found[need] for need in steps[name].needs}
                running[pool.submit(steps[name].function, setup, taken)] = name
            if not running:
                raise ValueError("steps " + ", ".join(waiting) + " wait for results that no step gives")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    found[name] = future.result()
                except Exception as error:
                    if failure is None:
                        failure = error
                        setup.stop()
    if failure is not None:
        raise failure
    return found


# WHOLE FIT

def measure(setup, parts=PARTS, jobs=1):
    """Run the requested parts and those that they need on up to JOBS parallel ngspice runs, and
    return every value found. The values are merged in the order of PARTS, as a run on one job
    gives them."""
    steps = fit_steps(parts)
    found = run_steps(setup, steps, jobs)

    values = {"corner": setup.corner, "vdd": setup.vdd, "t_ref": T_REF, "ring_v_mid": V_MID}
    for name in steps:
        if not name.startswith("sampler_"):
            values.update(found[name])
    if "smp_offset" in values:
        values["smp_points"] = len(values["smp_offset"])
    if "ring_tune_band" in values:
        values["ring_tune_count"] = len(values["ring_tune_band"])
        values["ring_tune_points"] = len(values["ring_tune_v"])
    return values


def shared_measure(setup, jobs=1):
    """measure() of every part, from the store when the other bench of this corner that takes the
    fit has made it (benches/store.py)."""
    return store.shared("fit", lambda: measure(setup, PARTS, jobs), log)


def write_parameters(path, values):
    """The parameter file, after reading it back as the models will."""
    text = f"# model parameters at {values['corner']}, measured by model/fit.py\n" + loop.format_parameters(values)
    loop.load_parameters(text, str(path))
    pathlib.Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block fits at the corner that signoff hands to a command bench")
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated, of " + ", ".join(PARTS))
    parser.add_argument("--out", help="parameter file, written only by a whole fit (default: params.txt in the run folder)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    started = time.monotonic()
    try:
        setup = Setup.from_environment()
        parts = [part for part in arguments.parts.split(",") if part]
        whole = parts_to_run(parts) == PARTS
        values = shared_measure(setup, arguments.jobs) if whole else measure(setup, parts, arguments.jobs)
        if whole:
            write_parameters(arguments.out or setup.work.parent / "params.txt", values)
        else:
            log("a partial fit writes no parameter file")
    except (SimulationFailed, ValueError, loop.ParameterError) as failure:
        print(f"fit failed: {failure}", file=sys.stderr)
        return 1
    log(f"fit: {(time.monotonic() - started) / 60:.2f} minutes; " +
        ", ".join(f"{name} {seconds:.0f} s" for name, seconds in setup.seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
