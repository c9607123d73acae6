import os
import pathlib
import queue
import re
import subprocess
import threading
import time

import loopdeck
from loopdeck import WORK, Cost, SimulationFailed, log

REVERSAL = re.compile(r"error: time reversal \(([-+.e0-9]+)->([-+.e0-9]+)\) in icarus shim vpi!")
PROBLEMS = ("timestep too small", "simulation interrupted", "fatal", "can not be reused")


def problem(line):
    """An error line of ngspice other than the co-simulation's time reversals, which are counted."""
    text = line.strip().lower()
    if REVERSAL.fullmatch(text):
        return False
    return text.startswith("error") or any(word in text for word in PROBLEMS)


def pause_or_problem(line, pausing):
    """(pausing, problem) after one output line. A stop breakpoint pauses the run, and ngspice then
    reports the pause as an interrupted analysis, at times under the wrong reason (too many
    iterations without convergence), so the lines from the breakpoint to the interruption are
    not problems. The bench checks that the saved time reached the breakpoint."""
    text = line.strip().lower()
    if "condition met: stop" in text:
        return True, False
    if pausing and text.startswith("doanalyses:"):
        return True, False
    if pausing and "simulation interrupted" in text:
        return False, False
    return pausing, problem(line)


def reversal_depths(lines):
    """How far back each time reversal of the co-simulation went, in seconds."""
    depths = []
    for line in lines:
        found = REVERSAL.fullmatch(line.strip().lower())
        if found:
            depths.append(float(found.group(1)) - float(found.group(2)))
    return depths


class PipedRun:
    """One ngspice session in pipe mode, driven a command at a time, so the bench can stop the
    transient, read what it has and go on. Each command is followed by an echo of a marker, and
    the output is read up to that marker."""

    def __init__(self, name, lines, progress_every=5):
        self.name = name
        self.path = WORK / f"{name}.sp"
        self.path.write_text("\n".join(lines) + "\n.end\n")
        self.output = []
        self.lines = queue.Queue()
        self.marker = 0
        self.progress_every = progress_every
        self.reported = 0
        self.started = time.monotonic()
        log(f"{name}: ngspice started")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=WORK, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        self.command(f"source {self.path.name}")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send commands and wait until ngspice has done them; fail on any error line."""
        self.marker += 1
        tag = f"piped-run-done-{self.marker}"
        self.process.stdin.write("\n".join(commands) + f"\necho {tag}\n")
        self.process.stdin.flush()
        pausing = False
        while True:
            line = self.lines.get()
            if line is None:
                self._fail(f"ngspice ended during {commands[0]!r}")
            self.output.append(line)
            if line.rstrip().endswith(tag) and "echo" not in line:
                break
            found = re.search(r"reference edge (\d+)", line)
            if found and int(found.group(1)) >= self.reported + self.progress_every:
                self.reported = int(found.group(1))
                log(f"{self.name}: {self.reported} reference cycles")
            pausing, failed = pause_or_problem(line, pausing)
            if failed:
                self._fail(line.strip())

    def processor_seconds(self):
        """Processor time of the running ngspice so far, from the kernel's count."""
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        ticks = os.sysconf("SC_CLK_TCK")
        return (int(fields[11]) + int(fields[12])) / ticks

    def finish(self):
        """Print the run's counts, quit and record its cost as loopdeck.ngspice does."""
        self.command("rusage all")
        seconds = self.processor_seconds()
        self.process.stdin.write("set noaskquit\nquit\n")
        self.process.stdin.close()
        self.process.wait()
        while self.lines.get() is not None:
            pass
        text = "".join(self.output)
        (WORK / f"{self.name}.log").write_text(text)
        minutes = (time.monotonic() - self.started) / 60
        depths = reversal_depths(text.splitlines())
        cost = Cost(minutes, seconds / 60)
        for key, pattern in (("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                             ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                             ("expansion_s", r"Subckt and Param expansion time\s*=\s*([0-9.]+)")):
            found = re.findall(pattern, text)
            if found:
                setattr(cost, key, float(found[-1]))
        for key, value in (("reversals", len(depths)), ("reversal_ps", 1e12 * max(depths, default=0.0))):
            if hasattr(cost, key):
                setattr(cost, key, value)
        loopdeck.COSTS[self.name] = cost
        log(f"{self.name}: ngspice ended after {minutes:.2f} min ({cost.cpu_minutes:.2f} min of processor), "
            f"{cost.timepoints:.0f} time points, {cost.iterations:.0f} iterations, {len(depths)} time reversals")
        return cost, depths

    def _fail(self, reason):
        self.process.kill()
        self.process.wait()
        (WORK / f"{self.name}.log").write_text("".join(self.output))
        raise SimulationFailed(f"{self.name}: {reason}")
