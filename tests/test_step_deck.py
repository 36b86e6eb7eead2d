"""Tests for the step deck's choice of the worse direction, run in ngspice on the deck's own lines."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/step.sp"


def last_block(tmp_path, down, up, steps=(130, -70)):
    """The figures that the deck's last lines print from (residual, ratio) pairs and the two steps in mV."""
    text = DECK.read_text()
    block = text[text.index("* worse direction"):text.index(".endc")]
    lines = ["step last-block test", "r1 a 0 1k", ".control", "set num_threads=1",
             f"set down_residual = \"{down[0]}\"", f"set down_ratio = \"{down[1]}\"",
             f"let residual_up_pct = {up[0]}", f"let peak_ratio_up = {up[1]}",
             f"set down_step = \"{steps[0]}\"", f"let step_up_mv = {steps[1]}", block, "quit 0", ".endc", ".end", ""]
    (tmp_path / "worse.sp").write_text("\n".join(lines))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the deck's lines"
    result = subprocess.run([ngspice, "-b", "worse.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(residual_pct|peak_ratio|nonlinear_pct) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0 and len(figures) == 3, result.stdout + result.stderr
    return {name: float(value) for name, value in figures.items()}


def worse(tmp_path, down, up):
    """residual_pct and peak_ratio that the deck's last block picks from (residual, ratio) pairs."""
    figures = last_block(tmp_path, down, up)
    return figures["residual_pct"], figures["peak_ratio"]


def test_worse_direction_in_both_orders(tmp_path):
    assert worse(tmp_path, (3.89, 2.48), (4.0, 1.9)) == pytest.approx((4.0, 1.9))
    assert worse(tmp_path, (4.0, 1.9), (3.89, 2.48)) == pytest.approx((4.0, 1.9))
    assert worse(tmp_path, (0.2, 1.9), (3.89, 2.48)) == pytest.approx((3.89, 1.9))
    assert worse(tmp_path, (3.89, 2.48), (0.2, 1.9)) == pytest.approx((3.89, 1.9))


def test_a_missing_direction_fails(tmp_path):
    with pytest.raises(AssertionError):
        worse(tmp_path, ("", ""), (4.0, 1.9))


def test_nonlinear_share_known_answer(tmp_path):
    # residual 1 % + 0.02 %/mV times the step: 3.6 % at 130 mV and 2.4 % at 70 mV, so b|s| = 2.6 %
    assert last_block(tmp_path, (3.6, 2.0), (2.4, 2.0))["nonlinear_pct"] == pytest.approx(2.6, rel=1e-6)
    assert last_block(tmp_path, (2.4, 2.0), (3.6, 2.0))["nonlinear_pct"] == pytest.approx(2.6, rel=1e-6)


def test_nonlinear_share_of_a_linear_residual_is_zero(tmp_path):
    assert last_block(tmp_path, (4.2, 2.0), (4.2, 2.0))["nonlinear_pct"] == pytest.approx(0, abs=1e-9)


def test_steps_too_close_fail(tmp_path):
    assert last_block(tmp_path, (3.6, 2.0), (2.4, 2.0), steps=(100, -95))["nonlinear_pct"] == 100
