import re
import shutil
from pathlib import Path

import pytest

from hubrotor import study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"


def rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    return {row.name: row for row in study.load_rows(CASES / "config.toml")}


# CONFIGURATION

def test_rows_come_from_the_configuration_and_its_include(monkeypatch):
    found = rows(monkeypatch)
    assert list(found) == ["speed", "offset", "counts"]
    assert found["speed"].high == 10 and found["speed"].low is None and found["speed"].bench == "ring"
    assert found["offset"].corners == ("tt",) and found["counts"].corners == study.CORNERS


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.load_rows(tmp_path / "none.toml")


# MARGINS

def test_margin_is_the_distance_inside_the_nearest_limit():
    upper = study.Row("a", "b.c", high=10)
    lower = study.Row("a", "b.c", low=2)
    both = study.Row("a", "b.c", low=-2, high=2)
    assert study.margin(4, upper) == 6 and study.margin(12, upper) == -2
    assert study.margin(5, lower) == 3 and study.margin(1, lower) == -1
    assert study.margin(1.5, both) == pytest.approx(0.5) and study.margin(-1.5, both) == pytest.approx(0.5)
    assert study.margin(3, both) == -1 and study.margin(None, both) is None


def test_move_is_the_change_of_margin_in_percent_of_the_first():
    assert study.move_pct(2, 1) == -50
    assert study.move_pct(1, 2) == 100
    assert study.move_pct(-2, -1) == 50
    assert study.move_pct(0, 1) is None and study.move_pct(2, None) is None


def test_worst_move_is_the_largest_loss_in_either_order():
    assert study.worst_move({"a": -10.0, "b": -30.0, "c": None}) == ("b", -30.0)
    assert study.worst_move({"b": -30.0, "a": -10.0}) == ("b", -30.0)
    assert study.worst_move({"a": 5.0, "b": 20.0}) == ("a", 5.0)
    with pytest.raises(study.StudyError):
        study.worst_move({"a": None})


# RUN RESULTS

def test_values_are_read_by_row_and_corner():
    values = study.read_values(CASES / "doubled.csv")
    assert values[("speed", "tt")] == 7.0 and values[("offset", "tt")] == -1.0
    assert values[("counts", "ss")] is None


@pytest.mark.parametrize("name", ["none.csv", "bad_header.csv", "bad_value.csv", "nan_value.csv"])
def test_a_missing_or_garbled_values_file_fails(name):
    with pytest.raises(study.StudyError):
        study.read_values(CASES / name)


def test_cpu_is_user_and_system_and_a_bad_file_fails(tmp_path):
    (tmp_path / "cpu.txt").write_text("12.5 3.5\n")
    assert study.read_cpu(tmp_path) == 16
    (tmp_path / "cpu.txt").write_text("Command exited with non-zero status 1\n")
    with pytest.raises(study.StudyError):
        study.read_cpu(tmp_path)
    with pytest.raises(study.StudyError):
        study.read_cpu(tmp_path / "none")


# REPORTS

def test_wireload_report_names_failing_rows_first_with_their_moves(monkeypatch):
    found = rows(monkeypatch)
    nominal = study.read_values(CASES / "nominal.csv")
    doubled = study.read_values(CASES / "doubled.csv")
    text, table = study.wireload_report(list(found.values()), nominal, doubled, {("ring", "tt"): 60.0},
                                        {"counts": "made-up cause"}, "nominal.csv", "doubled.csv")
    entries = {(entry["row"].name, entry["corner"]): entry for entry in table}
    assert entries[("speed", "tt")]["move"] == pytest.approx(-50)        # margin 6 to 3
    assert entries[("speed", "ss")]["move"] == pytest.approx(-50)        # margin 2 to 1
    assert entries[("offset", "tt")]["move"] == pytest.approx(-33.33, abs=0.01)   # margin 1.5 to 1
    assert entries[("counts", "tt")]["fails"] and entries[("counts", "ss")]["fails"]
    assert not entries[("speed", "tt")]["fails"]
    failing = text.split("## Rows that fail at wfac = 2")[1].split("## Every row")[0]
    assert "`counts` at tt: 0.5 counts against at least 1 (met at wfac = 1). Cause: made-up cause" in failing
    assert "`counts` at ss: no figure" in failing and "speed" not in failing
    assert "Worst margin move: `counts` at tt, -125.0 %" in text
    assert "Total: 1 CPU minutes." in text


def test_crossings_report_misses_a_row_without_figure(monkeypatch):
    found = rows(monkeypatch)
    values = {("ring", "slow_cold"): {("speed", "ss"): 11.0}, ("blocks", "slow_cold"): {("offset", "ss"): 0.2}}
    cpu = {key: 30.0 for key in values}
    commands = {key: f"signoff sim CONFIG {key[0]}" for key in values}
    text, table = study.crossings_report(list(found.values()), values, cpu, commands, {}, "runs")
    missed = text.split("## Rows missed at a crossing")[1].split("## Every figure")[0]
    assert "`speed` at slow_cold: 11 GHz against at most 10. Cause: not analysed yet" in missed
    assert "`counts` at slow_cold: no figure" in missed and "offset" not in missed
    assert {(entry["row"].name, entry["fails"]) for entry in table} == {("speed", True), ("offset", False),
                                                                         ("counts", True)}


def nominal_run(tmp_path):
    """A signoff run folder holding the made-up nominal values."""
    nominal = tmp_path / "nominal" / "spec"
    nominal.mkdir(parents=True)
    shutil.copyfile(CASES / "nominal.csv", nominal / "values.csv")


def test_the_command_fails_on_a_missing_run(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    nominal_run(tmp_path)
    code = study.main(["wireload", "--config", str(CASES / "config.toml"), "--runs", str(tmp_path / "runs"),
                       "--nominal", str(tmp_path / "nominal"), "--out", str(tmp_path / "out.md")])
    assert code == 1 and not (tmp_path / "out.md").exists()


def test_the_makefile_runs_what_the_report_reads():
    makefile = (ROOT / "Makefile").read_text()

    def variable(name):
        return re.search(rf"^{name}\s*:=\s*(.*)$", makefile, re.M).group(1).split()

    assert tuple(variable("WIRELOAD_BENCHES")) == study.WIRELOAD_BENCHES
    assert tuple(variable("CROSSING_BENCHES")) == study.CROSSING_BENCHES
    assert tuple(variable("CROSSINGS")) == tuple(study.CROSSING_ARGS)
    for name, args in study.CROSSING_ARGS.items():
        assert " ".join(variable(f"CROSSING_{name}")) == args


def test_allow_missing_names_the_runs_and_still_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    nominal_run(tmp_path)
    code = study.main(["wireload", "--config", str(CASES / "config.toml"), "--runs", str(tmp_path / "runs"),
                       "--nominal", str(tmp_path / "nominal"), "--out", str(tmp_path / "out.md"), "--allow-missing"])
    text = (tmp_path / "out.md").read_text()
    assert code == 1 and "## Runs missing" in text and "loop-tt" in text


def test_causes_go_from_the_row_and_place_to_the_bench_and_place():
    row = study.Row("speed", "ring.frequency_ghz", high=10)
    causes = {"speed:tt": "at tt", "speed": "any corner", "ring:ss": "the ss run stopped"}
    assert study.cause_of(causes, row, "tt") == "at tt"
    assert study.cause_of(causes, row, "ff") == "any corner"
    assert study.cause_of({"ring:ss": "the ss run stopped"}, row, "ss") == "the ss run stopped"
    assert study.cause_of({}, row, "ss") == "not analysed yet"
