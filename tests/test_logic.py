"""Logic bench parsing and early stops."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
STOPS = CASES / "logic_stop.sv"


def read(name):
    return (CASES / name).read_text()


def test_counts_of_finished_runs():
    assert logic.parse_count(read("logic_pass.log"), "failures") == 0
    assert logic.parse_count(read("logic_fail.log"), "failures") == 33
    assert logic.parse_count(read("logic_reset_x.log"), "x_outputs") == 4


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_twice.log", "logic_garbled.log"])
def test_bad_logs_are_refused(name):
    with pytest.raises(logic.LogicError):
        logic.parse_count(read(name), "failures")


def test_reset_log_has_no_failures_line():
    with pytest.raises(logic.LogicError, match="found 0"):
        logic.parse_count(read("logic_reset_x.log"), "failures")


def test_bench_passes_on_the_register(tmp_path):
    output = logic.run_bench("trim_reg_tb", tmp_path)
    assert logic.parse_count(output, "checks") == 13920
    assert logic.parse_count(output, "failures") == 0


@pytest.mark.parametrize("stop", ["stop_at_start", "stop_midway"])
def test_bench_fails_when_stopped_early(tmp_path, stop):
    output = logic.run_bench("trim_reg_tb", tmp_path, [STOPS], [stop])
    assert logic.parse_count(output, "failures") >= 1
    assert "the sequence did not finish" in output


def test_bench_with_nothing_checked(tmp_path):
    output = logic.run_bench("trim_reg_tb", tmp_path, [STOPS], ["stop_at_start"])
    assert logic.parse_count(output, "checks") == 0
    assert logic.parse_count(output, "failures") == 2


def test_reset_test_counts_missed_checkpoints(tmp_path):
    output = logic.run_bench("trim_reg_reset_tb", tmp_path, [STOPS], ["stop_at_start"])
    assert logic.parse_count(output, "x_outputs") == 56


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not installed" in captured.err
    assert captured.out == ""
