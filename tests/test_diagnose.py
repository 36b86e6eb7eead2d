"""Tests for the tone figures and the deck variants of the diagnostic driver."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import diagnose  # noqa: E402
from pulmira import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
COUNT = 2048
TONE = 2 * diagnose.FS / COUNT


def planted(hd2_dbc=-75.0, hd3_dbc=-60.0, sign=1, count=COUNT, cycles=2, noise=0.0):
    """A 0.5 sine in `cycles` cycles with its second and third harmonics at the given levels."""
    phase = 2 * np.pi * cycles * np.arange(count) / count
    values = (0.5 * np.sin(phase + 0.3) + 0.5 * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 0.7)
              + sign * 0.5 * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1) + 0.02)
    return values + np.random.default_rng(7).normal(0, noise, count) if noise else values


# harmonics

@pytest.mark.parametrize("sign", [1, -1])
def test_planted_third_harmonic_either_sign(sign):
    figures = diagnose.tone_figures(planted(sign=sign), TONE)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-75.0, abs=0.05)


def test_harmonics_in_their_own_order():
    figures = diagnose.tone_figures(planted(hd2_dbc=-50.0, hd3_dbc=-70.0), TONE)
    assert figures["hd2_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_sndr_counts_the_harmonics_and_snr_leaves_them_out():
    figures = diagnose.tone_figures(planted(hd2_dbc=-120.0, hd3_dbc=-50.0, noise=1e-6), TONE)
    assert figures["sndr_db"] == pytest.approx(50.0, abs=0.3)
    assert figures["snr_db"] > 80


def test_snr_of_white_noise():
    # 0.125 of signal power against 1e-6 spread over the whole Nyquist band, a quarter of which is read
    values = planted(hd2_dbc=-200.0, hd3_dbc=-200.0, count=8192, cycles=8, noise=1e-3)
    figures = diagnose.tone_figures(values, 8 * diagnose.FS / 8192, band=diagnose.FS / 8)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(0.125 / (1e-6 / 4)), abs=0.3)


# refusals

@pytest.mark.parametrize("values, tone, reason", [
    (planted()[:1000], TONE, "1024"),
    (planted(), TONE * 1.1, "whole number"),
    (planted(cycles=1), TONE / 2, "outside bins"),
    (np.where(np.arange(COUNT) == 5, np.nan, planted()), TONE, "finite"),
    (planted().reshape(2, -1), TONE, "one-dimensional"),
])
def test_refuses_bad_sequences(values, tone, reason):
    with pytest.raises(MeasureError, match=reason):
        diagnose.tone_figures(values, tone)


@pytest.mark.parametrize("case", ["diagnose_bits_garbled.txt", "diagnose_bits_short.txt"])
def test_refuses_garbled_or_short_bits(case):
    with pytest.raises(MeasureError):
        diagnose.record(CASES / case, TONE, COUNT)


def test_refuses_a_missing_bits_file():
    with pytest.raises(MeasureError, match="missing"):
        diagnose.record(CASES / "diagnose_bits_none.txt", TONE, COUNT)


# deck variants

def test_ideal_amplifier_only_in_its_variants():
    assert "ideal_amp" not in diagnose.deck("baseline")
    first, second = diagnose.deck("ideal1", gain=25), diagnose.deck("ideal2")
    assert "xideal xp xn outp outn ideal_amp gain=25\n.ends integ1\n" in first
    assert "xamp1 xn xp outp outn cm vdd vss amp" in first
    assert "xamp1 xn xp outp outn cm vdd vss amp" not in second
    assert "xamp2 xn xp outp outn cm vdd vss amp" not in second
    assert second.count("xideal xp xn outp outn ideal_amp") == 1


def test_half_clock_doubles_period_and_run():
    base, slow = diagnose.deck("baseline"), diagnose.deck("halfclock")
    assert ".param tper=781.25n\n.control" in slow
    assert "sin({vcm} 0.15 1250)" in slow and "sin({vcm} 0.15 2500)" in base
    stop = [float(line.split()[2]) for deck in (base, slow) for line in deck.split("\n") if line.startswith("tran ")]
    assert stop[1] == pytest.approx(2 * stop[0], rel=1e-5)


def test_unknown_variant_and_missed_substitution_fail():
    with pytest.raises(MeasureError, match="variant"):
        diagnose.deck("ideal3")
    with pytest.raises(MeasureError, match="0 matches"):
        diagnose.substitute("* nothing here\n", r"(?m)^\.ends integ1$", "", 1, "the end of integ1")
