# logic bench figure tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

FINISH = "benches/trim_sar_tb.sv:200: $finish called at 3881001000 (1ps)"


def test_figures_read_known_values():
    print("checking that checks and failures are read as printed")
    text = "\n".join(["logic: reset", "part at +0.30% untrimmed: code 14", "checks = 852",
                      "failures = 3", FINISH])
    assert logic.figures(text, ["checks", "failures"]) == {"checks": 852, "failures": 3}


def test_figures_keep_each_name_apart():
    print("checking that two figures are not swapped")
    text = "\n".join(["failures = 0", "checks = 17", FINISH])
    assert logic.figures(text, ["checks", "failures"]) == {"checks": 17, "failures": 0}


def test_missing_figure_fails():
    print("checking that a missing failures line fails")
    with pytest.raises(logic.BenchError, match="no failures"):
        logic.figures("checks = 852\n" + FINISH, ["checks", "failures"])


def test_garbled_figure_fails():
    print("checking that a garbled figure fails")
    for line in ("failures = x", "failures = -1", "failures = 2.5", "unknown_outputs = "):
        with pytest.raises(logic.BenchError):
            logic.figures(f"checks = 4\n{line}\n{FINISH}", ["checks", "failures", "unknown_outputs"])


def test_repeated_figure_fails():
    print("checking that a figure printed twice fails")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures(f"failures = 0\nfailures = 2\n{FINISH}", ["failures"])


def test_unfinished_run_fails():
    print("checking that a run without $finish fails")
    with pytest.raises(logic.BenchError, match="finish"):
        logic.figures("checks = 4\nfailures = 0\n", ["checks", "failures"])


def test_counts_accept_a_full_run():
    print("checking that 984 checks with 131 of power-down pass the counts")
    logic.check_counts({"checks": 984, "powerdown_checks": 131, "failures": 0})


def test_counts_fail_without_power_down_checks():
    print("checking that a run with no power-down checks, or none at all, fails")
    with pytest.raises(logic.BenchError, match="power-down"):
        logic.check_counts({"checks": 853, "powerdown_checks": 0, "failures": 0})
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.check_counts({"checks": 0, "powerdown_checks": 0, "failures": 0})


def test_counts_fail_when_swapped():
    print("checking that power-down checks above the total fail, as swapped figures would")
    with pytest.raises(logic.BenchError):
        logic.check_counts({"checks": 131, "powerdown_checks": 984, "failures": 0})


def test_figures_read_power_down_checks():
    print("checking that powerdown_checks is read apart from checks")
    text = "\n".join(["logic: start during power-down", "powerdown_checks = 131", "checks = 984",
                      "failures = 0", FINISH])
    found = logic.figures(text, ["checks", "powerdown_checks", "failures"])
    assert found == {"checks": 984, "powerdown_checks": 131, "failures": 0}
    with pytest.raises(logic.BenchError, match="no powerdown_checks"):
        logic.figures("checks = 984\nfailures = 0\n" + FINISH, ["checks", "powerdown_checks", "failures"])
