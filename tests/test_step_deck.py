"""Tests for the step deck's choice of the worse direction, run in ngspice on the deck's own lines."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/step.sp"


def worse(tmp_path, down, up):
    """residual_pct and peak_ratio that the deck's last block picks from (residual, ratio) pairs."""
    text = DECK.read_text()
    block = text[text.index("* worse direction"):text.index(".endc")]
    lines = ["step worse-direction test", "r1 a 0 1k", ".control", "set num_threads=1",
             f"set down_residual = \"{down[0]}\"", f"set down_ratio = \"{down[1]}\"",
             f"let residual_up_pct = {up[0]}", f"let peak_ratio_up = {up[1]}", block, "quit 0", ".endc", ".end", ""]
    (tmp_path / "worse.sp").write_text("\n".join(lines))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the deck's lines"
    result = subprocess.run([ngspice, "-b", "worse.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(residual_pct|peak_ratio) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0 and len(figures) == 2, result.stdout + result.stderr
    return float(figures["residual_pct"]), float(figures["peak_ratio"])


def test_worse_direction_in_both_orders(tmp_path):
    assert worse(tmp_path, (3.89, 2.48), (4.0, 1.9)) == pytest.approx((4.0, 1.9))
    assert worse(tmp_path, (4.0, 1.9), (3.89, 2.48)) == pytest.approx((4.0, 1.9))
    assert worse(tmp_path, (0.2, 1.9), (3.89, 2.48)) == pytest.approx((3.89, 1.9))
    assert worse(tmp_path, (3.89, 2.48), (0.2, 1.9)) == pytest.approx((3.89, 1.9))


def test_a_missing_direction_fails(tmp_path):
    with pytest.raises(AssertionError):
        worse(tmp_path, ("", ""), (4.0, 1.9))
