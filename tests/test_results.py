from pathlib import Path

import pytest

from hubrotor import results
from hubrotor.study import load_rows, read_values

CASES = Path(__file__).parent / "cases" / "results"


def lines_by_row(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines()[2:]}


def test_every_row_at_its_corners():
    rows = load_rows(CASES / "config.toml")
    table = lines_by_row(results.table(rows, read_values(CASES / "values.csv")))
    assert table["speed"][3:7] == ["at most 10", "4", "12.5 (unmet)", "not measured"]
    assert table["offset"][3:7] == ["-2 to 2", "-0.5", "", ""]
    assert table["speed_goal"][3:5] == ["at most 6 (goal)", "4"]
    assert table["speed"][7] == "ring, schematic"


def test_a_row_missing_from_the_run_is_named():
    rows = load_rows(CASES / "config.toml")
    values = read_values(CASES / "values.csv")
    del values[("offset", "tt")]
    assert lines_by_row(results.table(rows, values))["offset"][4] == "not run"


def test_documents_are_replaced_between_markers(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(f"# Title\n\n{results.BEGIN}\nold table\n{results.END}\n\nmore text\n")
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text((CASES / "values.csv").read_text())
    assert results.main(["--config", str(CASES / "config.toml"), "--run", str(tmp_path / "run"),
                         "--label", "test run", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text and "| speed |" in text and text.endswith("more text\n")
    assert "test run" in text


def test_missing_markers_or_run_fail(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers\n")
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text((CASES / "values.csv").read_text())
    arguments = ["--config", str(CASES / "config.toml"), "--label", "test run", str(document)]
    assert results.main(arguments[:2] + ["--run", str(tmp_path / "run")] + arguments[2:]) == 1
    assert document.read_text() == "no markers\n"
    document.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main(arguments[:2] + ["--run", str(tmp_path / "absent")] + arguments[2:]) == 1
