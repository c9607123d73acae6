import pathlib
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit_deck  # noqa: E402

CELLS = """
.subckt divider vdd vss ckp ckn m0 m1 m2 out win
.ends divider
.subckt sampler vdd vss tap_p tap_n smp win en ibias iout held_p held_n hit wramp=5.2
xs1 smp vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2
xwin smp win vss vss vdd vdd wq sky130_fd_sc_hd__dfxtp_1
xother s1 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt helper vdd vss refd win en ibias icp
xff refd vdd rb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
.ends
"""
TOP = """xdiv vdd vss p0 n0 m0 m1 m2 divout win divider
xsmp vdd vss p2 n2 refd win smp_en ib_smp vctrl held_p held_n hit_logic sampler
"""



# TOP WIRING

def test_ring_taps_follow_the_top():
    assert fit_deck.ring_taps(TOP, CELLS) == {"ckp": "p0", "ckn": "n0", "tap_p": "p2", "tap_n": "n2"}
    moved = TOP.replace("p2 n2 refd", "p3 n3 refd")
    assert fit_deck.ring_taps(moved, CELLS)["tap_p"] == "p3"


@pytest.mark.parametrize("top", [TOP.replace("p2 n2", "q2 n2"), TOP + TOP.splitlines()[0] + "\n",
                                 TOP.replace(" hit_logic", "")])
def test_garbled_top_fails(top):
    with pytest.raises(fit_deck.SimulationFailed):
        fit_deck.ring_taps(top, CELLS)


def test_eighths():
    assert fit_deck.eighths("p2", "p0") == 2
    assert fit_deck.eighths("p0", "p2") == 6
    assert fit_deck.eighths("n0", "p0") == 4


def test_input_gates_copy_only_gates_on_the_pins():
    lines = fit_deck.input_gates(CELLS, "sampler", {"smp": "refd", "win": "win"}, "ls")
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 2
    assert instances[0].split()[1] == "refd" and instances[0].split()[-1] == "sky130_fd_sc_hd__inv_2"
    assert instances[1].split()[1:3] == ["refd", "win"]
    helper = [line for line in fit_deck.input_gates(CELLS, "helper", {"refd": "refd"}, "lh") if line.startswith("x")][0]
    assert helper.split()[1:4] == ["refd", "0", "vdd"]          # D tied low, RESET_B held high
    with pytest.raises(fit_deck.SimulationFailed):
        fit_deck.input_gates(CELLS, "sampler", {"tap_p": "p2"}, "ls")



def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(fit_deck.SimulationFailed):
        fit_deck.Setup.from_environment()



# DECK RUNS

@pytest.fixture
def setup(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / fit_deck.KIT_LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("".join(f".subckt {cell} A X\nr1 A X 1k\n.ends\n" for cell in fit_deck.KIT_CELLS))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return fit_deck.Setup("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "fit")


def divider(setup):
    return ["divider", "vdd vdd 0 1.8", "r1 vdd mid 1k", "r2 mid 0 3k", ".control", "set num_threads=1", "op",
            "let mid_op = v(mid)", "print mid_op", ".endc"]


def test_run_gives_the_printed_value(setup):
    assert fit_deck.printed(setup.run("divider", divider(setup)), "mid_op") == pytest.approx(1.35, rel=1e-9)
    assert (setup.work / "divider.log").is_file() and "divider" in setup.seconds


def test_run_fails_on_an_error_or_a_missing_output(setup):
    with pytest.raises(fit_deck.SimulationFailed):
        setup.run("garbled", divider(setup) + ["x1 vdd mid nocell"])
    with pytest.raises(fit_deck.SimulationFailed):
        setup.run("divider", divider(setup), ["divider.txt"])


def test_stop_ends_a_running_deck_and_refuses_new_ones(setup):
    endless = ["endless", "vdd vdd 0 sin(0 1 1g)", "r1 vdd 0 1k", ".control", "set num_threads=1",
               "tran 1p 1", ".endc"]
    failures = []

    def run():
        try:
            setup.run("endless", endless)
        except fit_deck.SimulationFailed as failure:
            failures.append(failure)

    thread = threading.Thread(target=run)
    started = time.monotonic()
    thread.start()
    while not setup.running and time.monotonic() - started < 10:
        time.sleep(0.01)
    setup.stop()
    thread.join(20)
    assert not thread.is_alive() and len(failures) == 1
    assert time.monotonic() - started < 20
    with pytest.raises(fit_deck.SimulationFailed, match="not started"):
        setup.run("divider", divider(setup))
    assert not (setup.work / "divider.log").exists()
