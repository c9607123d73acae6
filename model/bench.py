import argparse
import pathlib
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import start  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def fit_figures(values):
    """A few figures of the fit itself, so that each run shows what the model was built on."""
    return {
        "fit_ring_check_ppm": values["ring_check_error"] * 1e6,
        "fit_ring_supply_gain_per_v": values["ring_supply_gain"],
        "fit_dtc_lsb_ps": values["dtc_lsb"] * 1e12,
        "fit_dtc_check_ps": values["dtc_check_error"] * 1e12,
        "fit_detector_fc_per_ps": loop.detector_gain(values) * 1e3,
        "fit_detector_zero_ps": loop.detector_zero(values) * 1e12,
        "fit_pulse_delay_ns": values["pulse_delay"] * 1e9,
        "fit_vctrl_load_ff": values["vctrl_load_capacitance"] * 1e15,
        "fit_cmp_offset_mv": values["cmp_offset_v"] * 1e3,
        "fit_cmp_span_mv": values["cmp_span_v"] * 1e3,
        "fit_filter_c1_pf": values["filter_c1"] * 1e12,
        "fit_bias_settle_us": values["bias_settle"] * 1e6,
    }


def case_lines(parameters, work, jobs=1):
    """The model cases on the same parameter set: whether they ran, and their figure and comment
    lines."""
    cases = ROOT / "model" / "cases.py"
    if not cases.is_file():
        print("model bench: model/cases.py is not in this tree, so cold_locked and frac_spur_dbc cannot be measured",
              file=sys.stderr)
        return False, []
    done = subprocess.run([sys.executable, str(cases), str(parameters), "--jobs", str(jobs)], cwd=ROOT,
                          capture_output=True, text=True)
    (work / "cases.log").write_text(done.stdout + done.stderr)
    lines = [line.rstrip() for line in done.stdout.splitlines() if FIGURE.match(line) or line.startswith("#")]
    if done.returncode != 0:
        print(f"model bench: model/cases.py exited {done.returncode}", file=sys.stderr)
        return False, lines
    return True, lines


def start_lines(parameters, jobs=1):
    """The early and late starts at 13.9375 from the preset state, on the fitted set: whether both
    could be judged, and their lines in that order."""
    tag = f"fitted set, corner {loop.read_parameters(parameters)['corner']}"
    lines = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(start.start_lines, parameters, name, value, tag) for name, value in start.STARTS.items()]
        try:
            for run in runs:
                lines += run.result()[1]
        except (start.StartFailed, loop.ParameterError) as failure:
            print(f"model bench: {failure}", file=sys.stderr)
            return False, lines
        finally:
            pool.shutdown(cancel_futures=True)
    return True, lines


def run_cases(parameters, work, jobs=1):
    ok, lines = case_lines(parameters, work, jobs)
    for line in lines:
        print(line, flush=True)
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block fit, loop model, starts and model cases at one corner")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time, one thread each (default 3)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    started = time.monotonic()
    try:
        setup = fit.Setup.from_environment()
        values = fit.shared_measure(setup, jobs=arguments.jobs)
        parameters = setup.work.parent / "params.txt"
        fit.write_parameters(parameters, values)
        model = loop.read_parameters(parameters)
        loop.report(model)
        for name, value in fit_figures(model | values).items():
            print(f"{name} = {value:.6g}")
    except (fit.SimulationFailed, loop.ParameterError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    fit_minutes = (time.monotonic() - started) / 60
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fit_minutes = {fit_minutes:.3f}")
    print(f"fit_cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.3f}", flush=True)

    started_ok, lines = start_lines(parameters, min(2, arguments.jobs))
    for line in lines:
        print(line, flush=True)
    ok = run_cases(parameters, setup.work.parent, arguments.jobs) and started_ok
    print(f"run_minutes = {(time.monotonic() - started) / 60:.3f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
