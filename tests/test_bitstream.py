"""Tests for the decoder, the SNDR and the ideal loop."""

import math

import numpy as np
import pytest

from pulmira import MeasureError, ideal_modulator, sinc2_decode, sndr

FS = 2.56e6
CLOCKS = 65536
TONE = 2.1875e3


def _sine(amplitude, bin_number, count=CLOCKS):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count)


# sndr

def test_sndr_tone_in_white_noise():
    rng = np.random.default_rng(20)
    amplitude = 0.5
    sigma = 1e-3
    band = FS / 4
    signal = _sine(amplitude, 56) + rng.normal(0.0, sigma, CLOCKS)

    # A band of 16384 bins holds the estimate within about 0.05 dB of its mean,
    # so 0.3 dB catches a doubled noise power. Noise bins run from 4 to the
    # edge, less the tone's seven.
    noise_bins = int(band * CLOCKS / FS) - 4 + 1 - 7
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * noise_bins / CLOCKS))
    assert sndr(signal, band=band, tone=TONE) == pytest.approx(expected, abs=0.3)
    assert sndr(signal, band=band) == pytest.approx(expected, abs=0.3)


def test_sndr_counts_bins_four_to_band_edge():
    signal = (0.2 + _sine(0.5, 56) + _sine(0.5e-3, 112) + _sine(0.5e-3, 255)
              + _sine(0.1, 2) + _sine(0.1, 258))

    # Only the spurs at 112 and 255 are in band, each 60 dB below the tone. The
    # lobe of 255 ends on the edge bin and the lobe of 258 starts just past it.
    expected = 10 * math.log10(0.5**2 / (2 * 0.5e-3**2))
    assert sndr(signal) == pytest.approx(expected, abs=0.01)
    assert sndr(signal, tone=TONE) == pytest.approx(expected, abs=0.01)


def test_sndr_signal_takes_three_bins_either_side():
    signal = _sine(0.5, 56) + _sine(0.5e-3, 52) + _sine(0.5e-3, 60)

    # A coherent Hann lobe holds 1/6, 4/6 and 1/6 of its power in three bins,
    # so the signal takes bin 53 of one spur and bin 59 of the other.
    spur = 0.5e-3**2
    expected = 10 * math.log10((0.5**2 + 2 * spur / 6) / (2 * spur * 5 / 6))
    assert sndr(signal, tone=TONE) == pytest.approx(expected, abs=0.01)


def test_sndr_rejects_short_sequence():
    rng = np.random.default_rng(21)
    signal = _sine(0.5, 4, 1024) + rng.normal(0.0, 1e-3, 1024)
    assert sndr(signal, band=FS / 4) > 40
    with pytest.raises(MeasureError, match="1024"):
        sndr(signal[:1023], band=FS / 4)


@pytest.mark.parametrize("tone", [20e3, 78.125, -TONE])
def test_sndr_rejects_tone_outside_band(tone):
    with pytest.raises(MeasureError, match="outside the band"):
        sndr(_sine(0.5, 56), tone=tone)


def test_sndr_rejects_tone_between_bins():
    with pytest.raises(MeasureError, match="whole number"):
        sndr(_sine(0.5, 56), tone=TONE + 10.0)


# ideal_modulator

def test_ideal_modulator_sqnr_at_minus_6_dbfs():
    bits = ideal_modulator(_sine(0.5, 56))

    assert set(np.unique(bits).tolist()) == {-1, 1}
    assert 75 < sndr(bits, tone=TONE) < 80


# sinc2_decode

@pytest.mark.parametrize("level", [0.3, -0.3])
def test_sinc2_decodes_dc(level):
    bits = ideal_modulator(np.full(64 + 128, level))
    assert sinc2_decode(bits) == pytest.approx(level, abs=0.005)


@pytest.mark.parametrize("position, weight", [
    (-1, 0), (0, 0), (1, 1), (64, 64), (65, 63), (127, 1), (128, 0),
])
def test_sinc2_window_weights(position, weight):
    bits = np.ones(64 + 129, dtype=int)
    bits[64 + position] = -1

    # The triangle sums to 64 * 64, and one flipped bit moves it by twice its weight.
    assert sinc2_decode(bits) == pytest.approx(1 - 2 * weight / 4096, abs=1e-12)


def test_sinc2_truncated_bitstream():
    bits = ideal_modulator(np.full(64 + 128, 0.3))
    sinc2_decode(bits)
    with pytest.raises(MeasureError, match="shorter"):
        sinc2_decode(bits[:-1])


@pytest.mark.parametrize("bad", [0, 2, 0.5])
def test_sinc2_rejects_non_bit(bad):
    bits = np.ones(64 + 128)
    bits[100] = bad
    with pytest.raises(MeasureError, match="must be"):
        sinc2_decode(bits)
    with pytest.raises(MeasureError, match="must be"):
        sinc2_decode(np.ones(64 + 128, dtype=bool))
