#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
WORK = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
PARAMETERS = ROOT / "tests" / "cases" / "model_nominal.txt"


class BenchFailed(RuntimeError):
    pass


def figures(text, names):
    """The value of each named figure, printed exactly once as 'name = integer'."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchFailed(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchFailed(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchFailed(f"not printed: {', '.join(missing)}")
    return found


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(map(str, command)) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchFailed(f"{command[0]} exit {done.returncode}: " + " | ".join(tail))
    return done.stdout


def icarus(name, top, sources, plusargs=()):
    image = WORK / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], WORK / f"{name}.build.log")
    return run(["vvp", "-n", image, *plusargs], WORK / f"{name}.log")


def verilator(name, top, sources, plusargs=()):
    folder = WORK / name
    run(["verilator", "--binary", "--timing", "--assert", "-j", "1", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "--top-module", top, "--Mdir", folder, "-o", top, *sources], WORK / f"{name}.build.log")
    return run([folder / top, *plusargs], WORK / f"{name}.log")


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchFailed("no RTL in rtl/")
    return sources


def reset_test():
    text = icarus("reset", "tb_reset", [ROOT / "tests" / "logic" / "tb_reset.sv",
                                       ROOT / "benches" / "cosim" / "loop_logic.v", *rtl_sources()])
    return figures(text, ["unknown_outputs"])


def logic_bench():
    package = ROOT / "model" / "model_pkg.sv"
    models = [package] + sorted(set((ROOT / "model").glob("*.sv")) - {package})
    if not package.is_file() or len(models) < 2:
        raise BenchFailed("no block models in model/")
    if not PARAMETERS.is_file():
        raise BenchFailed(f"missing parameter set {PARAMETERS.relative_to(ROOT)}")
    # Verilator stops at the first $error unless told otherwise, and the bench counts
    # every assertion that fires in a case.
    text = verilator("bench", "tb_logic", [*models, *rtl_sources(), ROOT / "tests" / "logic" / "tb_logic.sv"],
                     [f"+model_params={PARAMETERS}", "+verilator+error+limit+1000000"])
    for line in text.splitlines():
        if line.startswith(("case ", "FAIL", "pass", "failed case")):
            print(f"# {line}", flush=True)
    return figures(text, ["cases", "failures"])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        reset = reset_test()
        bench = logic_bench()
    except (BenchFailed, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cases = {bench['cases']}")
    print(f"failures = {bench['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
