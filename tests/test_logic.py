import subprocess

import pytest

from hubrotor.benches.logic import LogicBenchError, figures, loop_results, run

PASSING = """  tt: lock after 7194 cycles
case cold start to lock, tt line: pass
case calibration that cannot succeed: pass
failures = 0
cases = 2
cal_fail_flagged = 1
hop_lock_losses = 0
hop_phase_error_max_ps = 9.30
hop_run_phase_error_max_ps = 107.26
"""

FAILING = """case cold start to lock, tt line: pass
  miss in forced band hop with spread on: phase error reached 40.0 ps
  miss in forced band hop with spread on: lock lost across the hop
case forced band hop with spread on: fail
failures = 2
cases = 2
cal_fail_flagged = 0
hop_lock_losses = 3
hop_phase_error_max_ps = 2471.04
hop_run_phase_error_max_ps = 3884.18
"""


def test_passing_run():
    assert loop_results(PASSING) == {"failures": 0, "cases": 2, "cal_fail_flagged": 1, "hop_lock_losses": 0,
                                     "hop_phase_error_max_ps": 9.3, "hop_run_phase_error_max_ps": 107.26}


def test_failing_run_keeps_its_count():
    assert loop_results(FAILING, 1) == {"failures": 2, "cases": 2, "cal_fail_flagged": 0, "hop_lock_losses": 3,
                                        "hop_phase_error_max_ps": 2471.04, "hop_run_phase_error_max_ps": 3884.18}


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


def test_hop_figures_missing_or_garbled_fail():
    with pytest.raises(LogicBenchError, match="hop_lock_losses"):
        loop_results(PASSING.replace("hop_lock_losses = 0\n", ""))
    with pytest.raises(LogicBenchError, match="hop_phase_error_max_ps"):
        loop_results(PASSING.replace("hop_phase_error_max_ps = 9.30\n", ""))
    with pytest.raises(LogicBenchError, match="hop_run_phase_error_max_ps"):
        loop_results(PASSING.replace("hop_run_phase_error_max_ps = 107.26\n", ""))
    with pytest.raises(LogicBenchError, match="not a number"):
        loop_results(PASSING.replace("= 9.30", "= nan"))
    with pytest.raises(LogicBenchError, match="not a number"):
        loop_results(PASSING.replace("= 9.30", "= -9.30"))
    with pytest.raises(LogicBenchError, match="twice"):
        loop_results(PASSING + "hop_phase_error_max_ps = 1.0\n")


def test_hop_losses_leave_the_exit_status_alone():
    # Loss-of-lock events in the hop cases are a figure of their own row, not failed checks
    assert loop_results(PASSING.replace("hop_lock_losses = 0", "hop_lock_losses = 4"))["hop_lock_losses"] == 4


def bench_with_tables(folder, tables):
    """Exit status and output of the built logic bench with its band tables taken from folder."""
    from hubrotor.benches.logic import CASES, LOOP_BENCH
    assert LOOP_BENCH.is_file(), "the logic bench is not built (make build)"
    for corner in ("tt", "ss", "ff"):
        text = tables.get(corner, (CASES / f"dco_bands_{corner}.csv").read_text())
        if text is not None:
            (folder / f"dco_bands_{corner}.csv").write_text(text)
    done = subprocess.run([str(LOOP_BENCH), "--cases", str(folder)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("change", ["missing", "header", "value", "extra column", "band order", "short"])
def test_bench_stops_on_a_bad_band_table(tmp_path, change):
    from hubrotor.benches.logic import CASES
    lines = (CASES / "dco_bands_ss.csv").read_text().splitlines()
    data = [index for index, line in enumerate(lines) if line and line[0].isdigit()]
    if change == "missing":
        text = None
    else:
        if change == "header":
            lines[data[0] - 1] = "band,f_low,f_high"
        elif change == "value":
            lines[data[10]] = "10,3.9x,4.0"
        elif change == "extra column":
            lines[data[10]] += ",1.0"
        elif change == "band order":
            lines[data[10]], lines[data[11]] = lines[data[11]], lines[data[10]]
        elif change == "short":
            del lines[data[-1]]
        text = "\n".join(lines) + "\n"
    status, output = bench_with_tables(tmp_path, {"ss": text})
    assert status == 2, output
    assert "dco_bands_ss.csv" in output
