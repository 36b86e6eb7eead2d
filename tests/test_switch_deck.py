"""Tests for the switch deck's on-resistance figure, run in ngspice on the deck's own lines."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/switch.sp"


def ron_kohm(tmp_path, switch):
    """ron_kohm that the deck's fixture and measure lines print with each switch replaced by the
    given subcircuit body."""
    text = DECK.read_text()
    fixture = text[text.index("* on-resistance of the sampling path"):text.index("xbias")]
    start = re.search(r"^\.ic v\(ronmid\).*$", text, re.M).group(0)
    measure = text[text.index("meas tran ronhi"):text.index("print ron_kohm")] + "print ron_kohm"
    lines = ["switch on-resistance test", ".param vdd=1.14 vcm=0.6", "vdd vdd 0 {vdd}",
             ".subckt tgate_wide a b en enb vdd vss", switch, ".ends", fixture, start,
             ".control", "set num_threads=1", "tran 1n 100n uic", "let tsample = 90e-9", measure,
             "quit 0", ".endc", ".end", ""]
    (tmp_path / "ron.sp").write_text("\n".join(lines))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the deck's lines"
    result = subprocess.run([ngspice, "-b", "ron.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figure = re.search(r"^ron_kohm = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and figure, result.stdout + result.stderr
    return float(figure.group(1))


def test_two_switches_in_series(tmp_path):
    assert ron_kohm(tmp_path, "r1 a b 2.75k") == pytest.approx(5.5, rel=1e-3)


def test_an_open_switch_fails(tmp_path):
    with pytest.raises(AssertionError):
        ron_kohm(tmp_path, "r1 a vss 1k")
