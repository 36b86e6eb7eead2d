"""Tests for the step deck's own lines, run in ngspice with the measures replaced by known values."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/step.sp"
NAME = r"[a-z0-9_]+"

# a +0.5 FS run as the deck sees it at slow: 180 mV step, 3 % left, peak 3 times the quiescent current
LARGE = {"large_rise": 9.387e-6, "large_edge": 9.391e-6, "large_prev": 9.181e-6, "large_p1": 9.376e-6,
         "large_start": 0.27, "large_end": 0.4446, "large_final": 0.45, "large_peak": 42e-6, "large_quiet": 14e-6}
SMALL = {"small_rise": 9.387e-6, "small_prev": 9.181e-6, "small_p1": 9.376e-6,
         "small_start": 0.39, "small_end": 0.4488, "small_final": 0.45}
KICK = {"kick_rise": 9.582e-6, "kick_prev": 9.376e-6, "kick_before": -0.6, "kick_after": 0.44,
        "kick_sum_end": -0.016, "kick_sum_final": -0.0032, "kick_out_end": 0.4392, "kick_out_final": 0.4538}


def section(first, last):
    """The deck's control lines from the line that starts with first up to the one that starts with last."""
    lines = DECK.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return lines[start:end]


def emulate(lines, measured):
    """The lines with each measure replaced by its value from measured, or dropped when it is not
    there, as ngspice leaves a failed measure, and without the lines that read waveforms."""
    out = []
    for line in lines:
        if line.startswith(("tran ", "reset", "alterparam ")) or re.match(r"let (half|vod|vsum|vcs2) =", line):
            continue
        found = re.match(rf"meas tran ({NAME}) ", line)
        if found:
            if found.group(1) in measured:
                out.append(f"let {found.group(1)} = {measured[found.group(1)]}")
            continue
        out.append(line)
    return out


def run(tmp_path, lines, names):
    """Runs control lines in ngspice and returns the printed figures among names."""
    text = ["step deck test", "r1 a 0 1k", ".control", "set num_threads=1", *lines, "quit 0", ".endc", ".end", ""]
    (tmp_path / "lines.sp").write_text("\n".join(text))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the deck's lines"
    result = subprocess.run([ngspice, "-b", "lines.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(rf"^({NAME}) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0 and set(names) <= set(figures), result.stdout + result.stderr
    return {name: float(figures[name]) for name in names}


def large(tmp_path, **changes):
    measured = {name: value for name, value in (LARGE | changes).items() if value is not None}
    lines = emulate(section("* larger step, +0.5 FS", "* smaller step"), measured)
    return run(tmp_path, lines, ["residual_large_pct", "peak_ratio_large", "step_large_mv", "top_large_mv"])


def small(tmp_path, **changes):
    measured = {name: value for name, value in (SMALL | changes).items() if value is not None}
    lines = emulate(section("* smaller step, -0.5 FS", "* largest Cs2 kick"), measured)
    return run(tmp_path, lines, ["residual_small_pct", "step_small_mv", "top_small_mv"])


def kick(tmp_path, **changes):
    measured = {name: value for name, value in (KICK | changes).items() if value is not None}
    lines = emulate(section("* largest Cs2 kick", "* larger step's residual"), measured)
    return run(tmp_path, lines, ["p1_residual_uv", "p1_output_uv", "kick_mv"])


def last_block(tmp_path, large_run, small_run):
    """The figures that the deck's last lines print from (ok, share, ratio, step mV, top mV) of the
    larger step's run and (ok, share, step mV, top mV) of the smaller one's."""
    names = ["large_ok", "large_share", "large_ratio", "large_step", "large_top",
             "small_ok", "small_share", "small_step", "small_top"]
    values = [*large_run, *small_run]
    lines = [f'set {name} = "{value}"' for name, value in zip(names, values)]
    lines += section("* larger step's residual", ".endc")
    return run(tmp_path, lines, ["residual_pct", "nonlinear_pct", "peak_ratio"])


# larger step's run

def test_large_step_known_answer(tmp_path):
    figures = large(tmp_path)
    assert figures["step_large_mv"] == pytest.approx(180, rel=1e-6)
    assert figures["top_large_mv"] == pytest.approx(450, rel=1e-6)
    assert figures["residual_large_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["peak_ratio_large"] == pytest.approx(3.0, rel=1e-6)


def test_large_step_overshoot_reads_its_magnitude(tmp_path):
    assert large(tmp_path, large_end=0.4554)["residual_large_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("name", sorted(LARGE))
def test_large_step_failed_measure_fails(tmp_path, name):
    figures = large(tmp_path, **{name: None})
    if name in ("large_peak", "large_quiet"):
        assert figures["peak_ratio_large"] < 0.01
    else:
        assert figures["residual_large_pct"] == 100 and figures["peak_ratio_large"] == 0


@pytest.mark.parametrize("changes", [
    {"large_rise": 9.42e-6, "large_edge": 9.424e-6,   # held for 1.18 us, which leaves no time to average
     "large_prev": 9.214e-6, "large_p1": 9.409e-6},
    {"large_edge": 9.38e-6},                          # p2d ahead of p2, a swapped edge
    {"large_p1": 9.39e-6},                            # p1 falling after p2 rises
    {"large_start": 0.45, "large_final": 0.27},       # a step of the wrong sign
    {"large_start": 0.33},                            # a 120 mV step, not the tone's largest
    {"large_start": 0.15, "large_final": 0.33},       # ending 120 mV below the tone's largest output
])
def test_large_step_outside_its_conditions_fails(tmp_path, changes):
    figures = large(tmp_path, **changes)
    assert figures["residual_large_pct"] == 100 and figures["peak_ratio_large"] == 0


# smaller step's run

def test_small_step_known_answer(tmp_path):
    figures = small(tmp_path)
    assert figures["step_small_mv"] == pytest.approx(60, rel=1e-6)
    assert figures["residual_small_pct"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("name", sorted(SMALL))
def test_small_step_failed_measure_fails(tmp_path, name):
    assert small(tmp_path, **{name: None})["residual_small_pct"] == 100


# largest Cs2 kick

def test_kick_known_answer(tmp_path):
    figures = kick(tmp_path)
    assert figures["kick_mv"] == pytest.approx(1040, rel=1e-6)
    assert figures["p1_residual_uv"] == pytest.approx(12800, rel=1e-6)
    assert figures["p1_output_uv"] == pytest.approx(14600, rel=1e-6)


def test_kick_reads_magnitudes(tmp_path):
    figures = kick(tmp_path, kick_sum_end=0.0096, kick_out_end=0.4684)
    assert figures["p1_residual_uv"] == pytest.approx(12800, rel=1e-6)
    assert figures["p1_output_uv"] == pytest.approx(14600, rel=1e-6)


@pytest.mark.parametrize("name", sorted(KICK))
def test_kick_failed_measure_fails(tmp_path, name):
    figures = kick(tmp_path, **{name: None})
    assert figures["p1_residual_uv"] == 1e6 and figures["p1_output_uv"] == 1e6


@pytest.mark.parametrize("changes", [
    {"kick_rise": 9.62e-6, "kick_prev": 9.414e-6},    # held for 1.18 us, which leaves no time to average
    {"kick_prev": 9.48e-6},                           # p1 rising 100 ns after the last p1 fell
    {"kick_before": 0.6},                             # a kick of 0.16 V from the other DAC level
])
def test_kick_outside_its_conditions_fails(tmp_path, changes):
    figures = kick(tmp_path, **changes)
    assert figures["p1_residual_uv"] == 1e6 and figures["p1_output_uv"] == 1e6


# residual and its share that grows with the step

def test_residual_and_peak_are_the_larger_steps(tmp_path):
    figures = last_block(tmp_path, (1, 0.032, 3.1, 180, 450), (1, 0.045, 60, 440))
    assert figures["residual_pct"] == pytest.approx(3.2, rel=1e-6)
    assert figures["peak_ratio"] == pytest.approx(3.1, rel=1e-6)


def test_nonlinear_share_known_answer(tmp_path):
    # share 1 % + 0.02 %/mV times the step: 4.6 % at 180 mV and 2.2 % at 60 mV, so b|s| = 3.6 %
    assert last_block(tmp_path, (1, 0.046, 3, 180, 450), (1, 0.022, 60, 440))["nonlinear_pct"] == pytest.approx(3.6, rel=1e-6)
    assert last_block(tmp_path, (1, 0.022, 3, 180, 450), (1, 0.046, 60, 440))["nonlinear_pct"] == pytest.approx(3.6, rel=1e-6)
    assert last_block(tmp_path, (1, 0.046, 3, -180, -450), (1, 0.022, -60, -440))["nonlinear_pct"] == pytest.approx(3.6, rel=1e-6)


def test_nonlinear_share_of_a_linear_residual_is_zero(tmp_path):
    assert last_block(tmp_path, (1, 0.042, 3, 180, 450), (1, 0.042, 60, 440))["nonlinear_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("large_run, small_run", [
    ((1, 0.046, 3, 180, 450), (1, 0.022, -60, 440)),  # steps of opposite sign
    ((1, 0.046, 3, 180, 450), (1, 0.022, 100, 440)),  # steps too close
    ((1, 0.046, 3, 180, 450), (1, 0.022, 60, 390)),   # steps ending 60 mV apart
    ((1, 0.046, 3, 180, 450), (0, 0.022, 60, 440)),   # smaller step's run failed
])
def test_nonlinear_share_outside_its_conditions_fails(tmp_path, large_run, small_run):
    figures = last_block(tmp_path, large_run, small_run)
    assert figures["nonlinear_pct"] == 100
    assert figures["residual_pct"] == pytest.approx(4.6, rel=1e-6)


def test_failed_larger_step_fails_every_figure(tmp_path):
    figures = last_block(tmp_path, (0, 0.046, 3, 180, 450), (1, 0.022, 60, 440))
    assert figures == {"residual_pct": 100, "nonlinear_pct": 100, "peak_ratio": 0}


def test_a_missing_run_fails(tmp_path):
    try:
        figures = last_block(tmp_path, ("", "", "", "", ""), (1, 0.022, 60, 440))
    except AssertionError:
        return
    assert figures == {"residual_pct": 100, "nonlinear_pct": 100, "peak_ratio": 0}
