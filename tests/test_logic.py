import pytest

from hubrotor.benches.logic import LogicBenchError, figures, loop_results, run

PASSING = """  tt: lock after 7194 cycles
case cold start to lock, tt line: pass
case calibration that cannot succeed: pass
failures = 0
cases = 2
cal_fail_flagged = 1
"""

FAILING = """case cold start to lock, tt line: pass
  miss in forced band hop with spread on: phase error reached 40.0 ps
  miss in forced band hop with spread on: lock lost across the hop
case forced band hop with spread on: fail
failures = 2
cases = 2
cal_fail_flagged = 0
"""


def test_passing_run():
    assert loop_results(PASSING) == {"failures": 0, "cases": 2, "cal_fail_flagged": 1}


def test_failing_run_keeps_its_count():
    assert loop_results(FAILING, 1) == {"failures": 2, "cases": 2, "cal_fail_flagged": 0}


def test_exit_status_must_match_the_failures():
    with pytest.raises(LogicBenchError, match="exit status"):
        loop_results(FAILING, 0)
    with pytest.raises(LogicBenchError, match="exit status"):
        loop_results(PASSING, 1)


def test_run_takes_status_one_only_as_failed_checks(tmp_path):
    text, status = run(["sh", "-c", "echo failures = 1; exit 1"], tmp_path, failed_checks=True)
    assert status == 1 and "failures = 1" in text
    with pytest.raises(LogicBenchError):
        run(["sh", "-c", "exit 1"], tmp_path)
    with pytest.raises(LogicBenchError):
        run(["sh", "-c", "exit 2"], tmp_path, failed_checks=True)


def test_missing_figure_fails():
    with pytest.raises(LogicBenchError, match="cal_fail_flagged"):
        loop_results(PASSING.replace("cal_fail_flagged = 1\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(LogicBenchError):
        loop_results(PASSING.replace("failures = 0", "failures = none"))
    with pytest.raises(LogicBenchError):
        loop_results(PASSING.replace("cases = 2", "cases = -2"))


def test_figure_printed_twice_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        loop_results(PASSING + "failures = 0\n")


def test_case_lines_must_match_the_count():
    with pytest.raises(LogicBenchError, match="case lines"):
        loop_results(PASSING.replace("cases = 2", "cases = 3"))
    with pytest.raises(LogicBenchError, match="case lines"):
        loop_results(PASSING.replace("case calibration that cannot succeed: pass\n", ""))


def test_failed_case_needs_failures():
    with pytest.raises(LogicBenchError, match="failed cases"):
        loop_results(FAILING.replace("failures = 2", "failures = 0"))
    with pytest.raises(LogicBenchError, match="failed cases"):
        loop_results(PASSING.replace("failures = 0", "failures = 1"), 1)


def test_flag_is_zero_or_one():
    with pytest.raises(LogicBenchError):
        loop_results(PASSING.replace("cal_fail_flagged = 1", "cal_fail_flagged = 2"))


def test_empty_output_fails():
    with pytest.raises(LogicBenchError):
        loop_results("")


def test_reset_figure():
    assert figures("reset_unknown_outputs = 3\n", ("reset_unknown_outputs",)) == {"reset_unknown_outputs": 3}
    with pytest.raises(LogicBenchError):
        figures("reset_unknown_outputs = x\n", ("reset_unknown_outputs",))
