"""Tests for the waveform measurements."""

from pathlib import Path

import numpy as np
import pytest

from pulmira import (
    MeasureError,
    average_power,
    bits_from_levels,
    read_wrdata,
    sample,
    worst_common_mode,
)

CASES = Path(__file__).parent / "cases"


# read_wrdata

def test_read_wrdata_rc_step():
    waves = read_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "V(B)", "i(v1)"])

    assert set(waves) == {"time", "v(a)", "V(B)", "i(v1)"}
    assert waves["time"].size == 9
    assert waves["time"][0] == pytest.approx(1.00338033e-08, rel=1e-9)
    assert waves["V(B)"][-1] == pytest.approx(0.9704954, rel=1e-9)

    # The source delivers current, so ngspice reports it negative through 1 kOhm.
    expected = -(waves["v(a)"] - waves["V(B)"]) / 1e3
    assert np.allclose(waves["i(v1)"], expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("case, reason", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_time_repeat.txt", "strictly increasing"),
    ("wrdata_no_singlescale.txt", "wr_singlescale"),
])
def test_read_wrdata_rejects_bad_file(case, reason):
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(CASES / case, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    assert issubclass(MeasureError, ValueError)


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError, match=r"v\(c\)"):
        read_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "v(c)"])


def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "wrdata_rc.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path, ["v(a)"])


# sample

def test_sample_interpolates():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 10.0, 40.0]

    assert np.allclose(sample(time, values, [0.5, 1.5, 2.0]), [5.0, 25.0, 40.0])
    assert sample(time, values, 0.25) == pytest.approx(2.5)


@pytest.mark.parametrize("instant", [-0.1, 2.0001, float("nan")])
def test_sample_outside_record(instant):
    with pytest.raises(MeasureError, match="outside"):
        sample([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [1.0, instant])


# bits_from_levels

def test_bits_from_levels():
    bits = bits_from_levels([1.2, 0.0, 1.15], [0.0, 1.2, 0.02], vdd=1.2)
    assert bits.tolist() == [1, -1, 1]


def test_bits_from_levels_undecided():
    with pytest.raises(MeasureError, match="undecided"):
        bits_from_levels([1.2, 0.9], [0.0, 0.4], vdd=1.2)


def test_bits_from_levels_not_complementary():
    with pytest.raises(MeasureError, match="complementary"):
        bits_from_levels([1.2, 2.0], [0.0, 1.3], vdd=1.2)
    with pytest.raises(MeasureError):
        bits_from_levels([1.2, 0.0], [0.0], vdd=1.2)


# worst_common_mode

def _pair(common_mode):
    swing = 0.1 * np.sin(np.linspace(0, 6, common_mode.size))
    return 0.6 + swing + common_mode, 0.6 - swing + common_mode


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_common_mode_both_orders(sign):
    small = np.zeros(50)
    small[-1] = 0.008
    large = np.zeros(50)
    large[0] = sign * 0.015
    first = _pair(small)
    second = _pair(large)

    forward = worst_common_mode([first[0], second[0]], [first[1], second[1]])
    backward = worst_common_mode([second[0], first[0]], [second[1], first[1]])
    assert forward == pytest.approx(15.0, abs=1e-9)
    assert backward == pytest.approx(15.0, abs=1e-9)
    assert worst_common_mode(*first) == pytest.approx(8.0, abs=1e-9)
    assert worst_common_mode(*first, target=0.61) == pytest.approx(10.0, abs=1e-9)


def test_worst_common_mode_bad_input():
    with pytest.raises(MeasureError):
        worst_common_mode([], [])
    with pytest.raises(MeasureError):
        worst_common_mode(np.full(10, 0.6), np.full(9, 0.6))
    with pytest.raises(MeasureError):
        worst_common_mode([np.full(10, 0.6)] * 2, [np.full(10, 0.6)])


# average_power

def test_average_power_constant_supply():
    time = np.linspace(0, 1e-6, 101)
    supply = (np.full(101, 1.2), np.full(101, -10e-6))
    reference = (np.full(101, 0.9), np.full(101, 1e-6))

    assert average_power(time, [supply], 0.2e-6, 0.8e-6) == pytest.approx(12e-6, rel=1e-12)
    assert average_power(time, [supply, reference], 0, 1e-6) == pytest.approx(12.9e-6, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_average_power_absorbing_source_adds(order):
    time = np.linspace(0, 1e-6, 101)
    supply = (np.full(101, 1.2), np.full(101, -30e-6))
    # vrefn sinks 2 uA at 0.3 V
    sink = (np.full(101, 0.3), np.full(101, 2e-6))

    assert average_power(time, [supply, sink][::order], 0, 1e-6) == pytest.approx(36.6e-6, rel=1e-12)
    assert average_power(time, [sink], 0, 1e-6) == pytest.approx(0.6e-6, rel=1e-12)


def test_average_power_takes_each_source_over_the_window_first():
    # a reference that delivers for half a period and sinks as much for the other half averages to nothing
    time = np.linspace(0, 1e-6, 101)
    reference = (np.full(101, 0.9), 1e-6 * np.sin(2 * np.pi * time / 1e-6))
    supply = (np.full(101, 1.2), np.full(101, -10e-6))
    assert abs(average_power(time, [reference], 0, 1e-6)) < 1e-15
    assert average_power(time, [reference, supply], 0, 1e-6) == pytest.approx(12e-6, rel=1e-9)


def test_average_power_bad_source():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="pair"):
        average_power(time, [(np.ones(11),)], 0, 1e-6)
    with pytest.raises(MeasureError, match="NaN"):
        average_power(time, [(np.ones(11), np.full(11, np.nan))], 0, 1e-6)
    with pytest.raises(MeasureError, match="time points"):
        average_power(time, [(np.ones(11), np.ones(7))], 0, 1e-6)
    with pytest.raises(MeasureError, match="no sources"):
        average_power(time, [], 0, 1e-6)


def test_average_power_ramp_window_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    current = -2.0 * time
    start, stop = 0.5, 6.0

    # Power 2t in W, so its average over the window is start + stop.
    power = average_power(time, [(np.ones(5), current)], start, stop)
    assert power == pytest.approx(start + stop, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1), (0.5, 0.5), (0.6, 0.4)])
def test_average_power_bad_window(start, stop):
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="window"):
        average_power(time, [(np.ones(11), np.ones(11))], start, stop)
