import re

import numpy as np
import pytest

from hubrotor import spice


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    t, values = spice.read_wrdata(path, columns=2)
    assert t[-1] == pytest.approx(2e-9)
    assert values[:, 1].tolist() == [5, 6, 7]


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(bad)
    odd = tmp_path / "odd.txt"
    odd.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(odd)


def test_read_values_requires_each_name():
    text = "fmax = 4.5e9\nother = 1\nfmax = 4.6e9\n"
    assert spice.read_values(text, ["fmax"])["fmax"] == pytest.approx(4.6e9)
    with pytest.raises(spice.SimulationError):
        spice.read_values(text, ["fmin"])


def deck(tmp_path, body):
    path = tmp_path / "divider.sp"
    path.write_text("divider check\n.include params.spice\n" + body + "\n.end\n")
    return path


def test_run_deck_passes_params(tmp_path):
    path = deck(tmp_path, "v1 a 0 {level}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc")
    text = spice.run_deck(path, tmp_path / "run", params={"level": 2.0})
    assert "v(b) = 1.5" in text


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    path = deck(tmp_path, "v1 a 0 1\nr1 a b 1k\nx1 b nosuchcell\n.control\nop\nprint v(b)\n.endc")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(path, tmp_path / "run")


def test_stopped_on_step_reads_the_log(tmp_path):
    log = tmp_path / "run.log"
    assert not spice.stopped_on_step(log)
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 4.5e-09\n")
    assert spice.stopped_on_step(log)
    log.write_text("Error: singular matrix\n")
    assert not spice.stopped_on_step(log)


def test_run_deck_leaves_out_only_the_expected_text(tmp_path):
    body = ("v1 a 0 pulse(0 1 10n 1n 1n 50n 100n)\nr1 a 0 1k\n.tran 1n 100n\n"
            ".control\nstop when v(a) > 0.5\nrun\necho finished = 1\n.endc")
    path = deck(tmp_path, body)
    expected = re.compile(r"^\d+ : condition met: stop\s+when v\(a\) > 0\.5\s*\ndoAnalyses: pause requested$",
                          re.MULTILINE)
    with pytest.raises(spice.SimulationError, match="doAnalyses"):
        spice.run_deck(path, tmp_path / "plain")
    assert "finished = 1" in spice.run_deck(path, tmp_path / "stopped", expected=expected)

    broken = deck(tmp_path, body.replace("r1 a 0 1k", "r1 a 0 1k\nx1 a nosuchcell"))
    with pytest.raises(spice.SimulationError):
        spice.run_deck(broken, tmp_path / "broken", expected=expected)
