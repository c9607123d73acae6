import os
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402

# A stand-in for ngspice that burns the processor seconds written in its deck's title, prints
# what the deck's other lines say and exits with the code after "exit".
FAKE = f"""#!{sys.executable}
import sys, time
lines = open(sys.argv[-1]).read().splitlines()
seconds = float(lines[0].split()[1])
while time.process_time() < seconds:
    pass
code = 0
for line in lines[1:]:
    if line.startswith("exit "):
        code = int(line.split()[1])
    elif line != ".end":
        print(line)
print("Transient timepoints = 1234")
sys.exit(code)
"""


@pytest.fixture
def work(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(loopdeck, "WORK", tmp_path)
    monkeypatch.setattr(loopdeck, "COSTS", {})
    return tmp_path


def seconds(name):
    return loopdeck.COSTS[name].cpu_minutes * 60


def side_by_side(decks):
    threads = [threading.Thread(target=loopdeck.ngspice, args=(name, [f"burn {burn}"])) for name, burn in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def test_one_run_counts_its_own_seconds(work):
    loopdeck.ngspice("alone", ["burn 0.6"])
    assert seconds("alone") == pytest.approx(0.6, abs=0.15)
    assert loopdeck.COSTS["alone"].timepoints == 1234


@pytest.mark.parametrize("decks", [[("long", 1.5), ("short", 0.5)], [("short", 0.5), ("long", 1.5)]])
def test_overlapping_runs_count_apart(work, decks):
    side_by_side(decks)
    assert seconds("long") == pytest.approx(1.5, abs=0.25)
    assert seconds("short") == pytest.approx(0.5, abs=0.25)


def test_a_run_that_starts_late_and_ends_early(work):
    long = threading.Thread(target=loopdeck.ngspice, args=("long", ["burn 2.0"]))
    long.start()
    loopdeck.ngspice("short", ["burn 0.4"])
    long.join()
    assert seconds("short") == pytest.approx(0.4, abs=0.2)
    assert seconds("long") == pytest.approx(2.0, abs=0.25)


def test_exit_code_fails(work):
    with pytest.raises(loopdeck.SimulationFailed, match="exit 3"):
        loopdeck.ngspice("broken", ["burn 0.0", "exit 3"])
    assert seconds("broken") < 0.2


def test_error_line_fails(work):
    with pytest.raises(loopdeck.SimulationFailed, match="no such vector"):
        loopdeck.ngspice("garbled", ["burn 0.0", "Error: no such vector v(x)"])


def test_missing_simulator_fails(work, monkeypatch):
    monkeypatch.setenv("PATH", str(work / "empty"))
    with pytest.raises(FileNotFoundError):
        loopdeck.ngspice("nothing", ["burn 0.0"])
