import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^\s*[nm]\S*\s.*\b[np]mos_[a-z]+\b", re.IGNORECASE)
LENGTH = re.compile(r"\bl\s*=\s*(\S+)", re.IGNORECASE)


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def wrong_lengths(text):
    """Device lines whose gate length is missing or other than 20 nm."""
    wrong = []
    for line in logical_lines(text):
        if not DEVICE.match(line):
            continue
        lengths = LENGTH.findall(line)
        if lengths != ["20n"]:
            wrong.append(line.strip())
    return wrong


def netlists():
    return sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))


def test_every_device_has_a_20nm_gate():
    files = netlists()
    assert len(files) >= 7
    devices = sum(1 for path in files for line in logical_lines(path.read_text()) if DEVICE.match(line))
    assert devices > 500
    wrong = {path.name: wrong_lengths(path.read_text()) for path in files}
    assert not {name: lines for name, lines in wrong.items() if lines}


@pytest.mark.parametrize("line", [
    "Nbad a b c d nmos_lvt l=50n nfin=2",
    "Nbad a b c d pmos_rvt nfin=2",
    "Nbad a b c d pmos_slvt\n+ l=40n nfin=2",
    "Nbad a b c d nmos_lvt l=20n l=40n nfin=2",
])
def test_other_lengths_are_found(line):
    assert wrong_lengths(line)


def test_continued_20nm_device_passes():
    assert not wrong_lengths("Ngood a b c d nmos_lvt nfin=2\n+ l=20n $ long comment l=50n\n* l=50n in a comment")
