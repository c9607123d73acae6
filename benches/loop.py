#!/usr/bin/env python3
import argparse
import json
import resource
import subprocess
import sys
import time

import loopdeck
from loopdeck import COSTS, CORNER, ROOT, STARTED, WORK, SimulationFailed, log
from settle import SETTLE_START, SETTLE_STEP, settle_run
from transistor import transistor_run

# MAIN


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["settle", "loop", "model"])
    parser.add_argument("--start-error", type=float, default=SETTLE_START,
                        help="settling run: DTC edge late by this share of a VCO period at the start")
    parser.add_argument("--max-step", type=float, default=None,
                        help="maximum step of the presets and the transistor deck, seconds")
    arguments, rest = parser.parse_known_args()
    if arguments.mode == "model":
        bench = ROOT / "model" / "bench.py"
        if not bench.is_file():
            raise SimulationFailed("model/bench.py is not in this tree")
        return subprocess.run([sys.executable, str(bench), *rest], cwd=ROOT).returncode

    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "progress.log").write_text("")
    # ngspice reads this before each deck. The kit's models are written for HSPICE compatibility,
    # and without it the ring at band 10 runs 2.2% fast at tt. ngspice lowers trtol from 7 to 1 in a
    # deck with XSPICE devices (the logic and its bridges); xtrtol keeps the 7 of the oscillator decks
    # that set the presets, so the loop decks step the ring as those decks did.
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset xtrtol=7\n")
    if rest:
        parser.error(f"unknown arguments {rest}")
    loopdeck.MAX_STEP = arguments.max_step or loopdeck.MAX_STEP
    log(f"{arguments.mode} at {CORNER}, maximum step {loopdeck.MAX_STEP * 1e12:.0f} ps"
        + (f" in the presets and {SETTLE_STEP * 1e12:.0f} ps in the settling deck" if arguments.mode == "settle" else ""))
    problems = []
    if arguments.mode == "settle":
        figures = settle_run(arguments.start_error)
    else:
        figures, problems = transistor_run()
    figures["run_minutes"] = (time.monotonic() - STARTED) / 60
    figures["ngspice_minutes"] = sum(cost.minutes for cost in COSTS.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["processor_minutes"] = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (WORK / "figures.json").write_text(json.dumps(figures, indent=1))
    (WORK / "costs.json").write_text(json.dumps({name: vars(cost) for name, cost in COSTS.items()}, indent=1))
    if problems:
        print("loop bench failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
