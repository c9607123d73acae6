#!/usr/bin/env python3
import argparse
import fcntl
import math
import pathlib
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import spur  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "loop"

ABOUT = """Prints cold_locked once per bring-up case and frac_spur_dbc once per spur channel, each with a
readable line, all from the real-number model under Verilator."""

F_REF = 50e6
GAIN_RESET = 714 << 16             # K at register reset, Q11.16
POLL_CYCLES = 4096
MAX_POLLS = 260                    # 1.06 M cycles, 21 ms, a third more than the slowest bring-up
HOLD_CYCLES = 8192                 # 164 us with LOCKED read every 256 cycles
RECORD_CYCLES = 65536              # 1.31 ms, 763 Hz a bin
SPUR_N = 13

COLD_STARTS = [(13, 61440), (9, 0), (14, 0), (12, 65520), (13, 1024), (13, 64512)]
SPUR_FRACTIONS = [16, 256, 1024, 64512]


class CaseFailed(RuntimeError):
    pass


def channel_name(int_n, frac):
    if frac == 0:
        return f"{int_n}.0"
    whole = math.gcd(frac, 65536)
    return f"{int_n} + {frac // whole}/{65536 // whole}"


def build():
    """Runs at every corner may start together, so one build at a time holds a lock."""
    BINARY.parent.mkdir(parents=True, exist_ok=True)
    with open(BINARY.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "model/Makefile.inc", "model"],
                              capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.is_file():
        raise CaseFailed(f"the model did not build: {done.stderr.strip()[-600:]}")


def run_loop(params, int_n, frac, record=0, trace=None):
    """One bring-up by the C driver, its hold and an optional cycle trace."""
    command = [str(BINARY), f"+model_params={params}", "--int-n", str(int_n), "--frac", str(frac),
               "--gain", str(GAIN_RESET), "--max-polls", str(MAX_POLLS), "--poll-cycles", str(POLL_CYCLES),
               "--hold", str(HOLD_CYCLES), "--record", str(record)]
    if trace is not None:
        command.append(f"+trace={trace}")
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise CaseFailed(f"the loop stopped: {(done.stdout + done.stderr).strip()[-600:]}")
    figures = {}
    notes = []
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            notes.append(line[1:].strip())
        elif "=" in line:
            name, _, value = line.partition("=")
            figures[name.strip()] = float(value)
    for name in ("locked", "held", "lock_cycles", "band", "gain", "assertion_failures"):
        if name not in figures:
            raise CaseFailed(f"the loop printed no {name}")
    return figures, notes


def read_trace(path, int_n, frac):
    """Ring phase at each reference edge less the channel's own advance, and the window hits."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < spur.MIN_SAMPLES or data.shape[1] != 7:
        raise CaseFailed(f"the trace {path} holds {data.shape[0]} cycles")
    cycles = data[:, 0] - data[0, 0]
    phase = data[:, 1] - data[0, 1] - (int_n + frac / 65536) * cycles
    return phase, data[:, 3], data[:, 6]


def cold_start(params, tag, int_n, frac):
    figures, notes = run_loop(params, int_n, frac)
    locked = int(figures["locked"] == 1 and figures["held"] == 1 and figures["assertion_failures"] == 0)
    state = notes[-1] if notes else "no status"
    return [f"# cold start {channel_name(int_n, frac)} from K {GAIN_RESET / 65536:.0f}: "
            f"{'locked' if figures['locked'] else 'not locked'} after {figures['lock_cycles']:.0f} cycles, "
            f"{'held' if figures['held'] else 'not held'} for {HOLD_CYCLES} cycles, {state}, "
            f"{figures['assertion_failures']:.0f} assertion failures (model, {tag})",
            f"cold_locked = {locked}"]


def spur_case(params, tag, int_n, frac, work):
    trace = pathlib.Path(work) / f"trace_{int_n}_{frac}.txt"
    offset = min(frac, 65536 - frac) / 65536 * F_REF
    figures, notes = run_loop(params, int_n, frac, record=RECORD_CYCLES, trace=trace)
    if not (figures["locked"] == 1 and figures["held"] == 1):
        return [f"# spur {channel_name(int_n, frac)}: not measured, the loop did not hold lock "
                f"({notes[-1] if notes else 'no status'}); printed as 0 dBc so that the row fails (model, {tag})",
                "frac_spur_dbc = 0"]
    phase, hits, locked = read_trace(trace, int_n, frac)
    result = spur.scan(phase, F_REF)
    misses = int(np.sum(hits == 0))
    close = "none" if result.close is None else f"{result.close.dbc:.1f} dBc at {result.close.frequency / 1e3:.2f} kHz"
    return [f"# spur {channel_name(int_n, frac)} ({offset / 1e3:.1f} kHz fractional offset), K from "
            f"{GAIN_RESET / 65536:.0f} calibrated to {figures['gain']:.2f}: worst {result.worst.dbc:.1f} dBc at "
            f"{result.worst.frequency / 1e3:.1f} kHz from 10 kHz to 25 MHz; closer than 10 kHz: {close}; "
            f"record {result.samples} cycles ({result.resolution:.0f} Hz a bin, Blackman-Harris), "
            f"{misses} window misses, LOCKED on {int(np.sum(locked))} cycles (model, {tag})",
            f"frac_spur_dbc = {result.worst.dbc:.2f}"]


def peaking_fraction(p):
    """The fraction whose offset sits on the linear loop model's peaking frequency at N = 13."""
    target = SPUR_N * F_REF
    peak = loop.peaking_frequency(p, target=target)
    frac = int(round(peak / F_REF * 65536))
    return peak, max(frac, 1)


def print_in_order(cases, jobs):
    """Runs CASES (functions that return their lines) on up to JOBS threads and prints each case's
    lines in the order of CASES. A failure is raised once the cases before it are printed, and the
    cases not yet started are dropped."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(case) for case in cases]
        try:
            for future in futures:
                print("\n".join(future.result()), flush=True)
        finally:
            pool.shutdown(cancel_futures=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="model/cases.py", description=ABOUT)
    parser.add_argument("params")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at a time (default 1)")
    arguments = parser.parse_args(argv[1:])
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    started = time.monotonic()
    params = pathlib.Path(arguments.params).resolve()
    try:
        p = loop.read_parameters(params)
    except (loop.ParameterError, OSError) as failure:
        print(f"model cases: {failure}", file=sys.stderr)
        return 1
    tag = f"parameter set {params.name}, corner {p['corner']}"

    try:
        build()
        peak, peak_frac = peaking_fraction(p)
        peaking = (f"# peaking frequency {peak / 1e3:.1f} kHz at {SPUR_N * F_REF / 1e6:.0f} MHz from the linear loop "
                   f"model (model/loop.py), so the peaking channel is {channel_name(SPUR_N, peak_frac)}")
        fractions = SPUR_FRACTIONS + [peak_frac]
        with tempfile.TemporaryDirectory(prefix="cases-") as work:
            # Each spur case gets a folder of its own, because the peaking channel can be one of the
            # others and its trace would then be written by two runs at once.
            folders = [pathlib.Path(work) / str(index) for index in range(len(fractions))]
            for folder in folders:
                folder.mkdir()
            cases = [partial(cold_start, params, tag, int_n, frac) for int_n, frac in COLD_STARTS]
            cases.append(lambda: [peaking])
            cases += [partial(spur_case, params, tag, SPUR_N, frac, folder) for frac, folder in zip(fractions, folders)]
            print_in_order(cases, arguments.jobs)
    except CaseFailed as failure:
        print(f"model cases failed: {failure}", file=sys.stderr)
        return 1

    print(f"cases_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
