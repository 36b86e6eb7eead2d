"""Reductions of the modulator benches' waveforms to their figures."""

import numpy as np

from .measure import MeasureError, bits_from_levels, sample

PERIOD = 390.625e-9


def edges(time, wave, vdd, rising=True):
    """Times where a phase crosses vdd/2 in one direction, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > vdd / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (vdd / 2 - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def strobes(time, p1, vdd, shortest=100e-9):
    """Rising edges of p1 that start a real phase, leaving out glitches shorter than 'shortest'."""
    rises, falls = edges(time, p1, vdd, rising=True), edges(time, p1, vdd, rising=False)
    return np.array([rise for rise in rises if falls[falls > rise].size == 0 or falls[falls > rise][0] - rise > shortest])


def clocks(data, vdd, count):
    """The first count strobes (p1 rising) and, for each, the end of its p1 and of the p2 after it.

    Phase ends are read 1 ns before the phase falls, ahead of the switches' edges.
    """
    time = data["time"]
    starts = strobes(time, data["p1"], vdd)
    p1_falls = edges(time, data["p1"], vdd, rising=False)
    p2_falls = edges(time, data["p2"], vdd, rising=False)
    if starts.size < count:
        raise MeasureError(f"only {starts.size} strobes in the record, {count} needed")
    starts = starts[:count]
    p1_ends = np.array([_next(p1_falls, t) for t in starts]) - 1e-9
    p2_ends = np.array([_next(p2_falls, t) for t in starts]) - 1e-9
    return starts, p1_ends, p2_ends


def _next(times, after):
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"no phase edge after {after:g} s")
    return later[0]


def decisions(data, strobes, vdd):
    """The bit of each strobe, read in the middle of the following p2."""
    at = strobes + 0.75 * PERIOD
    return bits_from_levels(sample(data["time"], data["d"], at), sample(data["time"], data["db"], at), vdd)


def amp_gain_db(vod, vx):
    """Gain of an inverting amplifier as -d(vod)/d(vx), by least squares over the samples, in dB."""
    vod, vx = np.asarray(vod, float), np.asarray(vx, float)
    if vod.shape != vx.shape or vod.size < 8:
        raise MeasureError("need at least 8 matching samples of vod and vx")
    if np.ptp(vod) < 0.05:
        raise MeasureError(f"vod spans only {np.ptp(vod) * 1e3:.1f} mV, too little to fit a gain")
    slope = np.polyfit(vx, vod, 1)[0]
    if slope >= 0:
        raise MeasureError(f"vod rises with vx (slope {slope:.3g}), so the loop is not inverting")
    return 20 * np.log10(-slope)


def settling_error_mv(levels, step, after=20, settled=10):
    """|level 'after' clocks past the step - mean of the last 'settled' levels|, in mV."""
    levels = np.asarray(levels, float)
    if step + after >= levels.size - settled:
        raise MeasureError(f"{levels.size} levels are too few for a step at {step}, {after} clocks and {settled} settled")
    return abs(levels[step + after] - levels[-settled:].mean()) * 1e3


def startup_clocks(cm1, cm2, v1, v2, decided, cm_limit=0.06, v1_limit=0.44, v2_limit=0.35, target=0.6):
    """First clock from which every later clock holds all conditions; len + 1 if none does."""
    arrays = [np.asarray(values, float) for values in (cm1, cm2, v1, v2)]
    decided = np.asarray(decided, bool)
    if len({array.size for array in arrays} | {decided.size}) != 1 or decided.size == 0:
        raise MeasureError("startup needs one sample of each condition per clock")
    cm1, cm2, v1, v2 = arrays
    good = (np.abs(cm1 - target) < cm_limit) & (np.abs(cm2 - target) < cm_limit) & \
           (np.abs(v1) < v1_limit) & (np.abs(v2) < v2_limit) & decided
    bad = np.nonzero(~good)[0]
    return 1 if bad.size == 0 else int(bad[-1]) + 2
