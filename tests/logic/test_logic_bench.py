import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import logic_bench  # noqa: E402


def test_figures_read_from_bench_output():
    text = "pass  case one\nFAIL  case two\ncases = 7\nfailures = 1\n"
    assert logic_bench.figures(text, ["cases", "failures"]) == {"cases": 7, "failures": 1}


def test_figures_ignore_other_names_and_order():
    text = "failures = 0\nsamples = 31516\ncases = 12\n"
    assert logic_bench.figures(text, ["cases", "failures"]) == {"cases": 12, "failures": 0}


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchFailed, match="failures"):
        logic_bench.figures("cases = 7\n", ["cases", "failures"])


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchFailed, match="not a count"):
        logic_bench.figures("unknown_outputs = x\n", ["unknown_outputs"])
    with pytest.raises(logic_bench.BenchFailed, match="not a count"):
        logic_bench.figures("cases = -1\n", ["cases"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic_bench.BenchFailed, match="twice"):
        logic_bench.figures("cases = 7\ncases = 6\n", ["cases"])


def test_failed_command_fails(tmp_path):
    with pytest.raises(logic_bench.BenchFailed, match="exit 1"):
        logic_bench.run(["false"], tmp_path / "false.log")
