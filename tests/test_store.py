import multiprocessing
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import store  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text("* The cells of bench loop\n.subckt a x\n.ends\n")
    for name in [name for name in list(store.os.environ) if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run1"))
    monkeypatch.setattr(store, "STORE", tmp_path / "shared")
    return netlist


def test_the_second_bench_reads_what_the_first_made(corner, monkeypatch):
    made, lines = [], []
    assert store.shared("presets", lambda: made.append(1) or {"band": 7}, lines.append) == {"band": 7}
    # another bench of the corner: its own run folder, and its cells under another comment line
    monkeypatch.setenv("SIGNOFF_DIR", "elsewhere")
    corner.write_text("* The cells of bench settle\n.subckt a x\n.ends\n")
    assert store.shared("presets", lambda: made.append(2) or {"band": 8}, lines.append) == {"band": 7}
    assert made == [1]
    assert "made here" in lines[0] and "taken from" in lines[1]


def test_other_cells_or_corner_make_their_own(corner, monkeypatch):
    made = []
    store.shared("fit", lambda: made.append("first"), print)
    corner.write_text("* The cells of bench loop\n.subckt a x y\n.ends\n")
    store.shared("fit", lambda: made.append("cells"), print)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    store.shared("fit", lambda: made.append("temperature"), print)
    store.shared("presets", lambda: made.append("kind"), print)
    assert made == ["first", "cells", "temperature", "kind"]


def test_a_failed_run_stores_nothing(corner):
    def broken():
        raise RuntimeError("ngspice exit 1")
    with pytest.raises(RuntimeError):
        store.shared("fit", broken, print)
    assert store.shared("fit", lambda: "made again", print) == "made again"


def slow_maker(queue):
    queue.put(store.shared("fit", lambda: time.sleep(1.0) or "slow", print))


def test_a_later_bench_waits_for_the_one_making_it(corner):
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    first = context.Process(target=slow_maker, args=(queue,))
    first.start()
    time.sleep(0.3)
    started = time.monotonic()
    assert store.shared("fit", lambda: "second", print) == "slow"
    assert time.monotonic() - started > 0.4
    first.join()
    assert queue.get() == "slow"


def test_setting_is_part_of_the_key(corner):
    made = []
    store.shared("presets", lambda: made.append("14 ps"), print, "maximum step 1.4e-11")
    store.shared("presets", lambda: made.append("again"), print, "maximum step 1.4e-11")
    store.shared("presets", lambda: made.append("20 ps"), print, "maximum step 2e-11")
    assert made == ["14 ps", "20 ps"]
