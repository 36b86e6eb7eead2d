"""Tests for the tone figures, the ideal loop beside each record and the deck variants of the diagnostic driver."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import diagnose  # noqa: E402
import tone  # noqa: E402
from pulmira import MeasureError, measure, model  # noqa: E402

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
    frequency = diagnose.CYCLES * diagnose.FS / diagnose.CLOCKS
    assert ".param tper=781.25n\n.control" in slow
    assert f"sin({{vcm}} 0.15 {frequency / 2:.9g})" in slow and f"sin({{vcm}} 0.15 {frequency:.9g})" in base
    stop = [float(line.split()[2]) for deck in (base, slow) for line in deck.split("\n") if line.startswith("tran ")]
    assert stop[1] == pytest.approx(2 * stop[0], rel=1e-5)


def test_unknown_variant_and_missed_substitution_fail():
    with pytest.raises(MeasureError, match="variant"):
        diagnose.deck("ideal3")
    with pytest.raises(MeasureError, match="0 matches"):
        diagnose.substitute("* nothing here\n", r"(?m)^\.ends integ1$", "", 1, "the end of integ1")


# ideal loop on a record

DEFAULT_TONE = diagnose.CYCLES * diagnose.FS / diagnose.CLOCKS


def test_ideal_loop_on_the_tone_record():
    # python3 benches/diagnose.py ideal --clocks 8192 --cycles 7
    figures = diagnose.ideal_figures(tone.CLOCKS, tone.FREQUENCY, tone.AMPLITUDE, tone.SETTLE)
    assert figures["sndr_db"] == pytest.approx(79.75, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-81.94, abs=0.01)


def test_round_record_misses_the_bounds_at_either_instant():
    # python3 benches/diagnose.py ideal --clocks 4096 --cycles 4 (--delay 0)
    fixture = diagnose.ideal_figures(4096, 2500.0)
    assert fixture["sndr_db"] == pytest.approx(73.15, abs=0.01)
    assert fixture["hd3_dbc"] == pytest.approx(-75.12, abs=0.01)
    at_model = diagnose.ideal_bits(4096, 2500.0, delay=0)
    assert measure.sndr(at_model, diagnose.FS, diagnose.BAND, tone=2500.0) == pytest.approx(71.37, abs=0.01)
    for figures in (fixture, diagnose.tone_figures(at_model, 2500.0)):
        with pytest.raises(MeasureError, match="ideal loop reads 7"):
            diagnose.check_ideal(figures, "4096 clocks")


def test_suggested_record_passes_only_at_the_model_instants_and_by_measure():
    # python3 benches/diagnose.py ideal --clocks 4480 --cycles 4 --delay 0, then without --delay
    frequency = 4 * diagnose.FS / 4480
    at_model = diagnose.ideal_bits(4480, frequency, delay=0)
    assert measure.sndr(at_model, diagnose.FS, diagnose.BAND, tone=frequency) == pytest.approx(80.32, abs=0.01)
    assert diagnose.tone_figures(at_model, frequency)["sndr_db"] == pytest.approx(79.90, abs=0.01)
    with pytest.raises(MeasureError, match="78.77 dB and -82.45 dBc"):
        diagnose.check_ideal(diagnose.ideal_figures(4480, frequency), "4480 clocks")


def test_default_record_passes():
    # python3 benches/diagnose.py ideal
    figures = diagnose.ideal_figures(diagnose.CLOCKS, DEFAULT_TONE)
    assert (diagnose.CLOCKS, diagnose.CYCLES) == (4320, 3)
    assert figures["sndr_db"] == pytest.approx(83.20, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-90.19, abs=0.01)
    diagnose.check_ideal(figures, "the default record")


def test_ideal_input_is_the_model_tone_one_clock_later():
    count = tone.SETTLE + 2048
    assert np.array_equal(diagnose.ideal_bits(2048, 2500.0, delay=0),
                          measure.ideal_modulator(model.tone(count, 0.5, 2500.0))[tone.SETTLE:])
    assert np.array_equal(diagnose.ideal_bits(2048, 2500.0),
                          measure.ideal_modulator(model.tone(count + 1, 0.5, 2500.0)[1:])[tone.SETTLE:])


@pytest.mark.parametrize("ideal, reason", [
    ({"sndr_db": 79.9, "hd3_dbc": -90.0}, "79.90 dB"),
    ({"sndr_db": 85.0, "hd3_dbc": -84.9}, "-84.90 dBc"),
    ({"sndr_db": 85.0}, "outside the band"),
])
def test_each_bound_refuses_alone(ideal, reason):
    with pytest.raises(MeasureError, match=reason):
        diagnose.check_ideal(ideal, "record")


def test_differences_are_record_minus_reference_in_both_orders():
    low, high = {"sndr_db": 70.0, "hd3_dbc": -70.0}, {"sndr_db": 80.0, "hd3_dbc": -90.0}
    assert "record - ideal sndr_db = -10.00, hd3_dbc = 20.00" in diagnose.comparison(low, high)
    assert "record - ideal sndr_db = 10.00, hd3_dbc = -20.00" in diagnose.comparison(high, low)
    line = diagnose.comparison(low, high, {"sndr_db": 66.0, "hd3_dbc": -67.5})
    assert line.endswith("model sndr_db = 66.00, hd3_dbc = -67.50; record - model sndr_db = 4.00, hd3_dbc = -2.50")


def test_spread_holds_the_single_instant():
    spread = diagnose.ideal_spread(diagnose.CLOCKS, DEFAULT_TONE)
    low, high = spread["sndr_db"]
    assert low < 80 < 83.19 < high
    assert spread["hd3_dbc"][0] < -90.19 < spread["hd3_dbc"][1]


# ideal loop beside bits files and runs

def _bits_file(path, clocks, tone_hz, delay=diagnose.DELAY):
    tone.write_bits(path, diagnose.ideal_bits(clocks, tone_hz, delay=delay), f"{clocks} ideal decisions")
    return path


def test_bits_beside_the_ideal_and_the_model(tmp_path, capsys):
    record = _bits_file(tmp_path / "record.txt", diagnose.CLOCKS, DEFAULT_TONE)
    other = _bits_file(tmp_path / "model.txt", diagnose.CLOCKS, DEFAULT_TONE, delay=0.5)
    record_sndr, model_sndr = (diagnose.tone_figures(tone.read_bits(path, diagnose.CLOCKS), DEFAULT_TONE)["sndr_db"]
                               for path in (record, other))
    assert abs(model_sndr - record_sndr) > 1

    diagnose.reduce(record, DEFAULT_TONE, diagnose.CLOCKS, model_path=other)
    line = capsys.readouterr().out.splitlines()[0]
    assert "sndr_db = 83.20" in line and "ideal sndr_db = 83.20, hd3_dbc = -90.19" in line
    assert "record - ideal sndr_db = 0.00, hd3_dbc = 0.00" in line
    assert f"model sndr_db = {model_sndr:.2f}" in line
    assert f"record - model sndr_db = {record_sndr - model_sndr:.2f}" in line


def test_bits_of_a_record_below_the_bounds_say_that_its_sndr_ranks_nothing(tmp_path, capsys):
    record = _bits_file(tmp_path / "round.txt", 4096, 2500.0)
    diagnose.reduce(record, 2500.0, 4096)
    lines = capsys.readouterr().out.splitlines()
    assert "record - ideal sndr_db = 0.00" in lines[0]
    assert "73.15 dB and -75.12 dBc" in lines[2] and "only its third harmonic" in lines[2]


@pytest.mark.parametrize("case, reason", [("diagnose_bits_garbled.txt", "garbled"),
                                          ("diagnose_bits_none.txt", "missing")])
def test_garbled_or_missing_model_bits_fail(tmp_path, case, reason):
    record = _bits_file(tmp_path / "record.txt", diagnose.CLOCKS, DEFAULT_TONE)
    with pytest.raises(MeasureError, match=reason):
        diagnose.reduce(record, DEFAULT_TONE, diagnose.CLOCKS, model_path=CASES / case)


def test_command_exits_non_zero_on_a_refused_record(tmp_path):
    script = Path(diagnose.__file__)
    record = _bits_file(tmp_path / "round.txt", 4096, 2500.0)
    read = subprocess.run([sys.executable, script, "bits", record, "--tone", "2500", "--clocks", "4096"],
                          capture_output=True, text=True)
    assert read.returncode == 0 and "ideal loop reads 73.15 dB" in read.stdout
    refused = subprocess.run([sys.executable, script, "ideal", "--clocks", "4096", "--cycles", "4"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "ideal loop reads 73.15 dB" in refused.stderr
    missing = subprocess.run([sys.executable, script, "bits", tmp_path / "none.txt", "--clocks", "4096"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "missing" in missing.stderr
    passed = subprocess.run([sys.executable, script, "ideal"], capture_output=True, text=True)
    assert passed.returncode == 0 and "sndr_db = 83.20" in passed.stdout


def test_run_refuses_a_record_before_simulating(tmp_path, monkeypatch):
    def watch(*arguments):
        raise AssertionError("a refused record was simulated")

    monkeypatch.setattr(diagnose.convert, "watch", watch)
    with pytest.raises(MeasureError, match="73.15 dB"):
        diagnose.run("baseline", tmp_path, 4096, 1e4, 1, cycles=4)


def test_run_prints_the_ideal_beside_the_record(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    instants = (np.arange(tone.SETTLE + diagnose.CLOCKS) + 1) / diagnose.FS
    bits = measure.ideal_modulator(0.5 * np.sin(2 * np.pi * DEFAULT_TONE * instants))
    monkeypatch.setattr(diagnose.convert, "watch", lambda *arguments: 1.0)
    monkeypatch.setattr(diagnose.measure, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(diagnose.tone, "decisions", lambda data, clocks, vdd: bits[:clocks])

    diagnose.run("halfclock", tmp_path, diagnose.CLOCKS, 1e4, 1)
    figures = tone.read_figures(tmp_path / "figures.txt")
    assert figures["sndr_db"] == figures["ideal_sndr_db"] == "83.20"
    assert figures["frequency_hz"] == f"{DEFAULT_TONE / 2:.6g}"
    assert "record - ideal sndr_db = 0.00, hd3_dbc = 0.00" in capsys.readouterr().out
