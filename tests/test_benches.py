"""Tests for the reductions of the modulator benches."""

import re
from pathlib import Path

import numpy as np
import pytest

from pulmira import MeasureError, post
from pulmira.benches import PERIOD, amp_gain_db, asymptote, static_gain_db, wrong_decisions

VDD = 1.2


def _record(v2, bits, cm1=None):
    """A 1 ns record of len(bits) clocks, in which v2[k] and cm1[k] hold through the p2 that ends
    just before strobe k, and bits[k] is the decision of strobe k on d and db."""
    count = len(bits)
    time = np.arange(0, (count + 1) * PERIOD, 1e-9)
    phase = (time / PERIOD) % 1
    clock = np.floor(time / PERIOD).astype(int)
    p1 = np.where((phase > 0.51) & (phase < 0.99), VDD, 0.0)
    p2 = np.where((phase > 0.01) & (phase < 0.49) & (clock > 0), VDD, 0.0)

    level = np.asarray(v2, float)[np.clip(clock, 0, count)]
    common = 0.6 if cm1 is None else np.asarray(cm1, float)[np.clip(clock, 0, count)]
    decided = np.clip(np.floor(time / PERIOD - 0.53).astype(int), -1, count - 1)
    d = np.where((decided < 0) | (np.asarray(bits)[decided] > 0), VDD, 0.0)
    return {"time": time, "p1": p1, "p2": p2, "d": d, "db": VDD - d,
            "o1p": common + 0.0 * time, "o1n": common + 0.0 * time,
            "o2p": 0.6 + level / 2, "o2n": 0.6 - level / 2}


# amp_gain_db

def test_amp_gain_without_settling():
    rng = np.random.default_rng(30)
    vod = rng.uniform(-0.3, 0.3, 40)
    vx = -vod / 60 + 0.4e-3

    assert amp_gain_db(vod, vx) == pytest.approx(20 * np.log10(60), abs=1e-9)
    assert amp_gain_db(vod, vx, step=rng.uniform(-0.2, 0.2, 40)) == pytest.approx(20 * np.log10(60), abs=1e-9)


def test_amp_gain_separates_settling():
    rng = np.random.default_rng(31)
    vod = rng.uniform(-0.25, 0.25, 40)
    step = 0.6 * vod + rng.uniform(-0.15, 0.15, 40)
    vx = -vod / 80 - 0.02 * step

    # Two percent of the step left at the summing node costs 6 dB without the step term.
    assert amp_gain_db(vod, vx) < 33
    assert amp_gain_db(vod, vx, step) == pytest.approx(20 * np.log10(80), abs=1e-9)


def test_amp_gain_fails_when_settling_hides_it():
    rng = np.random.default_rng(33)
    vod = rng.uniform(-0.25, 0.25, 40)
    step = 0.6 * vod + rng.uniform(-0.15, 0.15, 40)
    vx = -vod / 80 - 0.1 * step * np.abs(step) / 0.2 + rng.normal(0, 2e-3, 40)

    with pytest.raises(MeasureError, match="still settling"):
        amp_gain_db(vod, vx, step)


def test_amp_gain_rejects_step_that_follows_vod():
    vod = np.linspace(-0.2, 0.2, 20)
    with pytest.raises(MeasureError, match="settling"):
        amp_gain_db(vod, -vod / 50, step=0.5 * vod)
    with pytest.raises(MeasureError, match="step"):
        amp_gain_db(vod, -vod / 50, step=vod[:-1])


# static_gain_db

SWEEP = np.arange(-12e-3, 12.001e-3, 0.25e-3)


def _tanh_sweep(gain=100.0, limit=0.55, sign=-1.0):
    """vo = sign * limit * tanh(gain vx / limit): slope gain at zero, gain (1 - (vo/limit)^2) at vo."""
    return SWEEP, sign * limit * np.tanh(gain * SWEEP / limit)


def _polynomial_sweep(inverse=0.01, bend=0.02, droop=0.1, mirrored=False):
    """vx = -(inverse vo + bend vo^2 + droop vo^3), so the gain at vo is 1 / (inverse + 2 bend vo
    + 3 droop vo^2), lower at +vo than at -vo for a positive bend, and the reverse when mirrored."""
    vo = np.linspace(-0.6, 0.6, 97)
    vx = -(inverse * vo + bend * vo ** 2 + droop * vo ** 3)
    return (-vx, -vo) if mirrored else (vx, vo)


def _polynomial_gain_db(vo, inverse=0.01, bend=0.02, droop=0.1):
    return -20 * np.log10(inverse + 2 * bend * vo + 3 * droop * vo ** 2)


def test_static_gain_at_zero_and_over_the_swing():
    vx, vo = _tanh_sweep()
    assert static_gain_db(vx, vo) == pytest.approx(40.0, abs=0.01)
    # 100 (1 - 0.8^2) = 36 at 0.44 V
    assert static_gain_db(vx, vo, 0.44) == pytest.approx(20 * np.log10(36), abs=0.05)
    assert static_gain_db(vx, vo, 0.35) == pytest.approx(20 * np.log10(100 * (1 - (0.35 / 0.55) ** 2)), abs=0.05)


def test_static_gain_ignores_the_order_of_the_points():
    vx, vo = _tanh_sweep()
    assert static_gain_db(vx[::-1], vo[::-1], 0.44) == pytest.approx(static_gain_db(vx, vo, 0.44), abs=1e-9)


@pytest.mark.parametrize("mirrored", [False, True])
def test_static_gain_takes_the_worse_end_of_the_swing(mirrored):
    vx, vo = _polynomial_sweep(mirrored=mirrored)
    worst, other = _polynomial_gain_db(0.44), _polynomial_gain_db(-0.44)
    assert worst < other - 1
    assert static_gain_db(vx, vo, 0.44) == pytest.approx(worst, abs=0.02)
    assert static_gain_db(vx, vo) == pytest.approx(40.0, abs=0.01)


def test_static_gain_finds_a_dip_inside_the_swing():
    vx, vo = _polynomial_sweep(bend=0.0, droop=0.0)
    vx = vx - 2e-4 * np.exp(-((vo - 0.2) / 0.03) ** 2)
    found = static_gain_db(vx, vo, 0.44)
    assert found < 40 - 3
    assert static_gain_db(vx, vo, 0.1) == pytest.approx(40.0, abs=0.1)


def test_static_gain_refuses_a_non_inverting_sweep():
    vx, vo = _tanh_sweep(sign=1.0)
    with pytest.raises(MeasureError, match="not inverting"):
        static_gain_db(vx, vo)
    with pytest.raises(MeasureError, match="not inverting"):
        static_gain_db(vx, vo, 0.44)


def test_static_gain_refuses_a_sweep_short_of_the_swing():
    vx, vo = _tanh_sweep(limit=0.43)
    with pytest.raises(MeasureError, match="does not reach"):
        static_gain_db(vx, vo, 0.44)
    inside = SWEEP >= -2e-3
    with pytest.raises(MeasureError, match="does not reach"):
        static_gain_db(vx[inside], _tanh_sweep()[1][inside], 0.44)


@pytest.mark.parametrize("vx, vo, message", [
    (SWEEP[:4], -SWEEP[:4], "at least 5"),
    (SWEEP, -SWEEP[:-1], "at least 5"),
    (np.where(SWEEP > 0.005, np.nan, SWEEP), -100 * SWEEP, "NaN"),
    (np.concatenate((SWEEP, SWEEP[:1])), np.concatenate((-SWEEP, -SWEEP[:1])), "repeats"),
])
def test_static_gain_refuses_a_garbled_sweep(vx, vo, message):
    with pytest.raises(MeasureError, match=message):
        static_gain_db(vx, vo, 0.44)


def test_static_gain_refuses_a_sweep_that_folds_back():
    vx, vo = _tanh_sweep()
    folded = vo + 0.3 * np.exp(-((SWEEP - 2e-3) / 0.5e-3) ** 2)
    with pytest.raises(MeasureError, match="not inverting"):
        static_gain_db(vx, folded, 0.44)


# decisions

def test_wrong_decisions_beyond_margin():
    v2 = np.array([0.2, -0.2, 0.01, -0.03, 0.3])
    bits = np.array([1, 1, -1, 1, -1])
    assert wrong_decisions(v2, bits).tolist() == [1, 4]
    assert wrong_decisions(v2, bits, margin=0.02).tolist() == [1, 3, 4]


def test_cmfb_fails_on_a_wrong_decision():
    rng = np.random.default_rng(32)
    count = post.CLOCKS["cmfb"]
    v2 = rng.choice([-0.2, -0.1, 0.1, 0.2], count + 1)
    bits = np.sign(v2[:count]).astype(int)
    cm1 = np.where(np.arange(count + 1) > post.STEP_CLOCK, 0.7, 0.6)

    assert post.cmfb(_record(v2, bits, cm1), VDD)["err_mv"] == pytest.approx(0, abs=1e-9)
    bits[40] = -bits[40]
    with pytest.raises(MeasureError, match=f"1 of {count} strobes decide against v2"):
        post.cmfb(_record(v2, bits, cm1), VDD)


# cmfb

def _kicked(step, decay=0.8, drift=0.0):
    """Levels of cm1 for a step that builds up over the kick's clocks and then decays by 'decay' a
    clock, on top of a start-up that still falls by 'drift' volts a clock before the kick."""
    count = post.CLOCKS["cmfb"]
    # p2 of clock k ends before strobe k + 1, so the kick of clock 64 is level 65
    after = np.arange(count + 1) - (post.STEP_CLOCK + 1)
    ramp = np.clip((after + 1) / post.KICK_CLOCKS, 0, 1)
    fall = decay ** np.maximum(after - post.KICK_CLOCKS + 1, 0)
    start = drift * np.minimum(after, 0)
    return 0.601 + start + step * ramp * fall


@pytest.mark.parametrize("step", [0.1, -0.095, 0.108])
def test_cmfb_error_unscaled(step):
    rng = np.random.default_rng(34)
    count = post.CLOCKS["cmfb"]
    v2 = rng.choice([-0.2, 0.2], count + 1)
    bits = np.sign(v2[:count]).astype(int)
    figures = post.cmfb(_record(v2, bits, _kicked(step)), VDD)

    assert figures["step_mv"] == pytest.approx(abs(step) * 1e3, rel=1e-6)
    assert figures["err_mv"] == pytest.approx(abs(step) * 1e3 * 0.8**20, rel=1e-3)
    assert figures["decay"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("decay", [0.9, 0.83])
def test_cmfb_decay_known(decay):
    count = post.CLOCKS["cmfb"]
    v2 = np.resize([0.2, -0.2], count + 1)
    figures = post.cmfb(_record(v2, np.sign(v2[:count]).astype(int), _kicked(-0.1, decay)), VDD)
    assert figures["decay"] == pytest.approx(decay, rel=1e-3)
    assert figures["err_mv"] == pytest.approx(100 * decay**20, rel=2e-3)


def test_cmfb_rejects_an_unsettled_start():
    count = post.CLOCKS["cmfb"]
    v2 = np.resize([0.2, -0.2], count + 1)
    bits = np.sign(v2[:count]).astype(int)
    assert post.cmfb(_record(v2, bits, _kicked(0.1, drift=2e-4)), VDD)["step_mv"] == pytest.approx(100, abs=1)
    with pytest.raises(MeasureError, match="start-up had not settled"):
        post.cmfb(_record(v2, bits, _kicked(0.1, drift=4e-4)), VDD)


@pytest.mark.parametrize("step", [0.085, -0.089, 0.115, 0.2])
def test_cmfb_rejects_a_step_off_100_mv(step):
    count = post.CLOCKS["cmfb"]
    v2 = np.resize([0.2, -0.2], count + 1)
    with pytest.raises(MeasureError, match=r"not 100 \+- 10 mV"):
        post.cmfb(_record(v2, np.sign(v2[:count]).astype(int), _kicked(step)), VDD)


def test_cmfb_rejects_a_missing_kick():
    count = post.CLOCKS["cmfb"]
    v2 = np.resize([0.2, -0.2], count + 1)
    with pytest.raises(MeasureError, match="moved the common mode by 0.0 mV"):
        post.cmfb(_record(v2, np.sign(v2[:count]).astype(int)), VDD)


@pytest.mark.parametrize("decay", [0.93, 0.7])
@pytest.mark.parametrize("sign", [1, -1])
def test_asymptote_of_a_geometric_tail(decay, sign):
    levels = 0.6 + sign * 0.05 * decay ** np.arange(40)
    assert asymptote(levels, 5) == pytest.approx(0.6, abs=1e-9)


def test_asymptote_refuses_what_does_not_settle():
    with pytest.raises(MeasureError, match="do not decay"):
        asymptote(0.6 + 0.001 * np.arange(40), 5)
    with pytest.raises(MeasureError, match="too few"):
        asymptote(np.full(20, 0.6), 5)
    assert asymptote(np.full(40, 0.6), 5) == 0.6


# startup

def test_startup_checks_decisions_once_started():
    rng = np.random.default_rng(35)
    count = post.CLOCKS["startup"]
    v2 = rng.choice([-0.2, 0.2], count + 1)
    bits = np.sign(v2[:count]).astype(int)

    assert post.startup(_record(v2, bits), VDD) == {"clocks": 1}
    bits[100] = -bits[100]
    with pytest.raises(MeasureError, match="decide against v2"):
        post.startup(_record(v2, bits), VDD)


def test_startup_known_answers():
    rng = np.random.default_rng(36)
    count = post.CLOCKS["startup"]
    v2 = rng.choice([-0.2, 0.2], count + 1)
    bits = np.sign(v2[:count]).astype(int)

    # common mode 100 mV high until the p1 of the tenth clock ends, so the eleventh is the first good one
    late = np.where(np.arange(count + 1) < 10, 0.7, 0.6)
    assert post.startup(_record(v2, bits, late), VDD) == {"clocks": 11}

    # a run that never gets there reads its length plus one
    never = np.where(np.arange(count + 1) >= count - 1, 0.7, 0.6)
    assert post.startup(_record(v2, bits, never), VDD) == {"clocks": count + 1}


def test_startup_fails_on_a_short_record():
    count = post.CLOCKS["startup"]
    v2 = np.resize([0.2, -0.2], count - 9)
    bits = np.sign(v2[:count - 10]).astype(int)
    with pytest.raises(MeasureError, match="strobes"):
        post.startup(_record(v2, bits), VDD)


def test_startup_deck_runs_the_reduced_clocks():
    deck = (Path(__file__).resolve().parent.parent / "benches/startup.sp").read_text()
    stop = float(re.search(r"(?m)^tran\s+\S+\s+([\d.]+)u\b", deck).group(1)) * 1e-6
    count = post.CLOCKS["startup"]
    assert count == 128
    # the last strobe's p2 must end inside the run, and the run must not go a clock further
    assert (count + 0.75) * PERIOD < stop < (count + 1.5) * PERIOD
