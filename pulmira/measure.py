"""Waveform, bitstream and spectrum measurements for the Pulmira benches."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement whose input is missing, malformed or out of range."""


_NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_NUMBER_ROW = re.compile(rf"\s*(?:{_NUMBER}\s+)*{_NUMBER}\s*")
_NOT_FINITE = {"nan", "inf", "infinity"}

_FIRST_BIN = 4
_GUARD_BINS = 3


def _finite_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def _record(time, what="time"):
    time = _finite_array(time, what)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{what} must be one-dimensional with at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return time


def _waveform(values, time, what):
    values = _finite_array(values, what)
    if values.shape != time.shape:
        raise MeasureError(f"{what} has {values.size} samples, time has {time.size}")
    return values


# ngspice wrdata files

def read_wrdata(path, names, scale="time"):
    """Read the named vectors and 'time' from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header line of vector names and one shared time column.
    Names are matched without regard to case, since ngspice lowercases them.
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    header_number, header_line = lines[0]
    header = header_line.lower().split()
    if header[0] != scale:
        raise MeasureError(f"{path}:{header_number}: first column is {header[0]!r}, not {scale}")
    if header.count(scale) > 1:
        raise MeasureError(f"{path}: several {scale} columns, so wr_singlescale was not set")
    columns = {}
    for name in [scale, *names]:
        key = name.lower()
        if header.count(key) != 1:
            found = "missing" if key not in header else "repeated"
            raise MeasureError(f"{path}: column {name!r} is {found} (header: {' '.join(header)})")
        columns[name] = header.index(key)

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        if not _NUMBER_ROW.fullmatch(line):
            if any(field.lower().lstrip("+-") in _NOT_FINITE for field in fields):
                raise MeasureError(f"{path}:{number}: NaN or infinity in the data")
            raise MeasureError(f"{path}:{number}: a field is not a number: {line.strip()!r}")
        rows.append(fields)
    if not rows:
        raise MeasureError(f"{path} has a header but no data")
    data = np.array(rows, dtype=float)

    if np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 1
        raise MeasureError(f"{path}:{lines[bad + 1][0]}: {scale} is not strictly increasing")
    return {name: data[:, index].copy() for name, index in columns.items()}


# waveforms

def sample(time, values, at):
    """Linear interpolation of a waveform at the instants `at`."""
    time = _record(time)
    values = _waveform(values, time, "values")
    instants = np.asarray(at, dtype=float)
    inside = (instants >= time[0]) & (instants <= time[-1])
    if not np.all(inside):
        outside = instants[~inside].ravel()[0]
        raise MeasureError(f"instant {outside:g} s is outside the record {time[0]:g} s to {time[-1]:g} s")
    result = np.interp(instants, time, values)
    return float(result) if result.ndim == 0 else result


def bits_from_levels(d, db, vdd):
    """One-bit decisions (+1 where d is high, -1 where db is high) from sampled levels."""
    d = np.atleast_1d(_finite_array(d, "d"))
    db = np.atleast_1d(_finite_array(db, "db"))
    if d.shape != db.shape or d.ndim != 1 or d.size == 0:
        raise MeasureError(f"d and db must be equal, non-empty sequences ({d.shape} and {db.shape})")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")

    undecided = np.abs(d - db) < 0.5 * vdd
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise MeasureError(f"sample {index} is undecided: d = {d[index]:.3f} V, db = {db[index]:.3f} V")

    # Both levels on one side of vdd/2 means a level outside the rails or a wrong vdd.
    one_high = (d > 0.5 * vdd) != (db > 0.5 * vdd)
    if not np.all(one_high):
        index = int(np.argmin(one_high))
        raise MeasureError(f"sample {index} is not complementary: d = {d[index]:.3f} V, db = {db[index]:.3f} V")
    return np.where(d > db, 1, -1)


def worst_common_mode(outp, outn, target=0.6):
    """Largest |(outp + outn)/2 - target| in mV over every sample of every pair.

    outp and outn are one waveform each, or lists of waveforms paired in order.
    """
    positives = _waveform_list(outp, "outp")
    negatives = _waveform_list(outn, "outn")
    if len(positives) != len(negatives):
        raise MeasureError(f"{len(positives)} outp waveforms against {len(negatives)} outn")

    worst = 0.0
    for index, (positive, negative) in enumerate(zip(positives, negatives)):
        if positive.size == 0 or positive.shape != negative.shape:
            raise MeasureError(f"pair {index}: outp has {positive.size} samples, outn has {negative.size}")
        error = np.abs(0.5 * (positive + negative) - target)
        worst = max(worst, float(np.max(error)))
    return 1e3 * worst


def _waveform_list(waves, what):
    if isinstance(waves, (list, tuple)) and waves and all(np.ndim(wave) >= 1 for wave in waves):
        arrays = [_finite_array(wave, what) for wave in waves]
    else:
        array = _finite_array(waves, what)
        if array.ndim not in (1, 2):
            raise MeasureError(f"{what} must be a waveform or a list of waveforms")
        arrays = [array] if array.ndim == 1 else list(array)
    if not arrays or any(array.ndim != 1 for array in arrays):
        raise MeasureError(f"{what} is empty or not a list of waveforms")
    return arrays


def average_power(time, terms, start, stop):
    """Average power in W over [start, stop] of sources given as (v, i) pairs, each source's
    average counted by its magnitude.

    Currents follow ngspice, positive into the source's positive terminal, so a source delivers
    -v*i. A reference that sinks current absorbs power, and the buffer that holds it in a real
    system dissipates that power, so it adds to the total and never offsets the supply.
    """
    time = _record(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty or outside the record "
                           f"{time[0]:g} s to {time[-1]:g} s")
    terms = list(terms)
    if not terms:
        raise MeasureError("no sources given")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for index, term in enumerate(terms):
        try:
            voltage, current = term
        except (TypeError, ValueError):
            raise MeasureError(f"source {index} is not a (voltage, current) pair") from None
        voltage = _finite_array(voltage, f"source {index} voltage")
        current = _finite_array(current, f"source {index} current")
        try:
            power = -np.broadcast_to(voltage, time.shape) * np.broadcast_to(current, time.shape)
        except ValueError:
            raise MeasureError(f"source {index} does not match the {time.size} time points") from None
        values = np.interp(grid, time, power)
        energy = 0.5 * np.sum((values[1:] + values[:-1]) * np.diff(grid))
        total += abs(energy)
    return float(total / (stop - start))


# bitstreams

def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasureError("the bitstream must be one-dimensional")
    if bits.dtype.kind not in "iuf" or not np.all((bits == 1) | (bits == -1)):
        raise MeasureError("every bit must be +1 or -1")
    return bits.astype(float)


def sinc2_decode(bits, settle=64, taps=128):
    """Decode a DC level in full-scale units from a +1/-1 bitstream.

    After `settle` clocks, the next `taps` bits are weighted by two boxcars of
    taps/2 clocks in cascade. The triangle (1, 2, ..., taps/2, ..., 2, 1) is
    one tap short of the window, so it is the causal filter read on the
    window's last clock, and the window's first bit has weight zero.
    """
    if not all(isinstance(count, (int, np.integer)) for count in (settle, taps)) \
            or settle < 0 or taps < 2 or taps % 2:
        raise MeasureError(f"settle must be >= 0 and taps even and >= 2, not {settle} and {taps}")
    bits = _bits(bits)
    if bits.size < settle + taps:
        raise MeasureError(f"bitstream of {bits.size} clocks is shorter than {settle} + {taps}")

    boxcar = np.ones(taps // 2)
    weights = np.concatenate(([0.0], np.convolve(boxcar, boxcar)))
    window = bits[settle:settle + taps]
    return float(np.dot(weights, window) / np.sum(weights))


def ideal_modulator(u, a=(0.2, 0.4)):
    """Bitstream of the ideal second-order CIFB loop for an input u in full-scale units.

    `a` holds the integrator gains (c1, c2). Both states start at zero and
    sgn(0) is taken as +1. This is a reference for tests, not the circuit model.
    """
    c1, c2 = (float(gain) for gain in a)
    u = _finite_array(u, "u")
    if u.ndim != 1:
        raise MeasureError("u must be one-dimensional")

    v1 = v2 = 0.0
    bits = np.empty(u.size, dtype=int)
    for n, x in enumerate(u.tolist()):
        y = 1 if v2 >= 0 else -1
        bits[n] = y
        v1, v2 = v1 + c1 * (x - y), v2 + c2 * (v1 - y)
    return bits


# spectrum

def sndr(bits, fs=2.56e6, band=10e3, tone=None):
    """SNDR in dB of a sequence with a Hann window.

    The signal is the tone's bin (tone in Hz, or the largest in-band bin when
    None) and three bins either side. Noise and distortion are every other
    bin from bin 4, clear of the DC leakage, up to the band edge, which is included.

    The tone must fit a whole number of cycles in the record. Half a bin off,
    the Hann skirt beyond three bins already limits a clean tone to about 42 dB.
    """
    values = _finite_array(bits, "sequence")
    if values.ndim != 1 or values.size < 1024:
        raise MeasureError(f"sequence of {values.size} samples is shorter than 1024")
    count = values.size
    edge = int(math.floor(band * count / fs + 1e-9))
    if not _FIRST_BIN <= edge <= count // 2:
        raise MeasureError(f"band {band:g} Hz holds no bins from {_FIRST_BIN} at {count} samples")

    # Periodic Hann, so a coherent tone falls in exactly three bins.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(values * window)) ** 2

    if tone is None:
        peak = _FIRST_BIN + int(np.argmax(power[_FIRST_BIN:edge + 1]))
    else:
        position = tone * count / fs if math.isfinite(tone) else -1.0
        peak = round(position)
        if not _FIRST_BIN <= peak <= edge:
            raise MeasureError(f"tone {tone:g} Hz is outside the band, bins {_FIRST_BIN} to {edge}")
        if abs(position - peak) > 1e-6:
            raise MeasureError(f"tone {tone:g} Hz is not a whole number of cycles in {count} samples")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[_FIRST_BIN:edge + 1] = True
    signal_bins = np.zeros(power.size, dtype=bool)
    signal_bins[max(peak - _GUARD_BINS, 0):peak + _GUARD_BINS + 1] = True
    signal = float(np.sum(power[signal_bins]))
    noise = float(np.sum(power[in_band & ~signal_bins]))
    if signal <= 0 or noise <= 0:
        raise MeasureError(f"no {'signal' if signal <= 0 else 'noise'} power in the band")
    return 10 * math.log10(signal / noise)
