import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import trim_logic

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "trim_logic_run.log"


def test_figures_of_a_finished_run():
    assert trim_logic.figures(CASE.read_text(), "tester") == {"failures": 1, "unknown_outputs": 1}


def test_unequal_figures_are_not_swapped():
    text = CASE.read_text().replace("failures = 1", "failures = 7").replace("unknown_outputs = 1", "unknown_outputs = 2")
    assert trim_logic.figures(text, "tester") == {"failures": 7, "unknown_outputs": 2}


def test_a_run_that_did_not_finish_fails():
    text = CASE.read_text().replace("$finish called", "stopped")
    with pytest.raises(trim_logic.LogicBenchError):
        trim_logic.figures(text, "tester")


@pytest.mark.parametrize("change", [("failures = 1\n", ""), ("failures = 1\n", "failures = 1\nfailures = 0\n"),
                                    ("unknown_outputs = 1", "unknown_outputs = one")])
def test_a_missing_doubled_or_garbled_figure_fails(change):
    with pytest.raises(trim_logic.LogicBenchError):
        trim_logic.figures(CASE.read_text().replace(*change), "tester")


def test_a_tool_that_fails_fails_the_bench(tmp_path):
    with pytest.raises(trim_logic.LogicBenchError):
        trim_logic.run(["false"], tmp_path / "false.log")
    with pytest.raises(trim_logic.LogicBenchError):
        trim_logic.run(["echo", "FATAL: tb/trim_tb.sv:1: no +params=PATH given"], tmp_path / "fatal.log")
    assert trim_logic.run(["echo", "failures = 0"], tmp_path / "echo.log") == "failures = 0\n"
