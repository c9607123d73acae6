#!/usr/bin/env python3
import json
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

USAGE = """usage: python3 model/step.py PARAMS STATE [--window]

STATE is a JSON file with band, gain_word (Q11.16), int_n, frac (Q0.16), vctrl and vc1 (V),
phase_s (sampled error of cycle 0, s, positive late), frequency_ppm (ring against the channel
at the start), step_period (reference step as a share of the VCO period, positive delays the
reference), step_after (first cycle whose reference edge is stepped) and cycles.
Prints error_K = seconds for K from 0, the DTC edge minus the sampled ring edge. With --window,
each sample also prints outside_K, the DTC edges outside the window since the sample before, and
helper_K, 1 when the helper pumped in that time."""

KEYS = {"band": int, "gain_word": int, "int_n": int, "frac": int, "vctrl": float, "vc1": float,
        "phase_s": float, "frequency_ppm": float, "step_period": float, "step_after": int, "cycles": int}


class StepFailed(RuntimeError):
    pass


def model_sources():
    """The package first, then every block model and the loop top."""
    blocks = sorted(path for path in MODEL.glob("*.sv") if path.name != "model_pkg.sv")
    return [MODEL / "model_pkg.sv"] + blocks


def read_state(path):
    try:
        state = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise StepFailed(f"cannot read the state {path}: {problem}")
    values = {}
    for key, kind in KEYS.items():
        if key not in state:
            raise StepFailed(f"the state has no {key}")
        value = state[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StepFailed(f"{key} = {value!r} is not a number")
        if kind is int and value != int(value):
            raise StepFailed(f"{key} = {value} is not a whole number")
        values[key] = kind(value)
    if not 0 <= values["band"] <= 63:
        raise StepFailed("band must be 0 to 63")
    if not 9 <= values["int_n"] + values["frac"] / 65536 <= 15 or not 0 <= values["frac"] < 65536:
        raise StepFailed("int_n and frac must give a channel from 9 to 15")
    if not 0 <= values["step_after"] < values["cycles"] <= 1000:
        raise StepFailed("step_after must lie inside 0 to cycles, and cycles at most 1000")
    return values


def run(params, state):
    samples = run_samples(params, state)
    if samples["complete"]:
        return samples["errors"]
    raise StepFailed(samples["problem"])


def run_samples(params, state):
    """Error, DTC edges outside the window and helper activity of each sample. A run whose
    window went unpaired for so long that the bench stopped early is returned with complete
    False, the samples it took and the DTC edges outside the window after the last of them
    (tail), and one that gave no samples at all fails."""
    channel = state["int_n"] + state["frac"] / 65536.0
    recip = round(2 ** 19 / channel)
    with tempfile.TemporaryDirectory(prefix="step-") as work:
        image = pathlib.Path(work) / "step.vvp"
        command = ["iverilog", "-g2012", "-s", "step_bench", "-o", str(image)]
        command += [f"-Pstep_bench.{name}={value}" for name, value in [
            ("INT_N", state["int_n"]), ("FRAC", state["frac"]), ("RECIP", recip),
            ("GAIN_INIT", state["gain_word"]), ("BAND", state["band"]),
            ("CYCLES", state["cycles"]), ("STEP_AFTER", state["step_after"])]]
        command += [str(path) for path in model_sources()]
        command += [str(MODEL / "harness" / "step_bench.sv"), str(ROOT / "benches" / "cosim" / "loop_logic.v")]
        command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
        built = subprocess.run(command, capture_output=True, text=True)
        if built.returncode != 0:
            raise StepFailed(f"iverilog: {built.stderr.strip()[:800]}")

        plusargs = [f"+model_params={pathlib.Path(params).resolve()}"]
        plusargs += [f"+{name}={state[name]:.12g}" for name in ["vctrl", "vc1", "phase_s", "frequency_ppm", "step_period"]]
        done = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True, cwd=work)

    found = {"error": {}, "outside": {}, "helper": {}}
    tail = 0
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        kind, _, index = name.strip().partition("_")
        if kind in found and index.isdigit():
            found[kind][int(index)] = float(value)
        elif name.strip() == "outside_tail":
            tail = int(value)
    count = len(found["error"])
    problem = f"the step run gave {count} of {state['cycles']} cycles: " + \
        " / ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
    if any(sorted(series) != list(range(count)) for series in found.values()):
        raise StepFailed(problem)
    stopped = "cycles sampled inside the window" in done.stdout + done.stderr
    if count == 0 or (done.returncode != 0 and not stopped) or count > state["cycles"]:
        raise StepFailed(problem)
    return {"errors": [found["error"][k] for k in range(count)],
            "outside": [int(found["outside"][k]) for k in range(count)],
            "helper": [int(found["helper"][k]) for k in range(count)], "tail": tail,
            "complete": count == state["cycles"] and done.returncode == 0, "problem": problem}


def main(argv):
    window = "--window" in argv[1:]
    argv = [argv[0]] + [word for word in argv[1:] if word != "--window"]
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        params = pathlib.Path(argv[1])
        if not params.is_file():
            raise StepFailed(f"no parameter set {params}")
        state = read_state(argv[2])
        samples = run_samples(params, state) if window else {"errors": run(params, state)}
    except StepFailed as failure:
        print(f"step run failed: {failure}", file=sys.stderr)
        return 1
    for index, value in enumerate(samples["errors"]):
        print(f"error_{index} = {value:.6e}")
        if window:
            print(f"outside_{index} = {samples['outside'][index]}")
            print(f"helper_{index} = {samples['helper'][index]}")
    if window and not samples["complete"]:
        print(f"step run stopped early: {samples['problem']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
