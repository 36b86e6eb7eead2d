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


def amp_gain_db(vod, vx, step=None, spread_db=1.0):
    """Gain of an inverting amplifier as -d(vod)/d(vx), by least squares over the samples, in dB.

    vx is fitted as a*vod + c, or with step (the output's move in the same phase) as
    a*vod + b*step + c, and the gain is -1/a. The b*step term takes up what is left of the phase's
    settling at the summing node, which would otherwise read as a lower gain. A fit whose standard
    error on the gain exceeds spread_db fails, because then settling, not gain, sets vx.
    """
    vod, vx = np.asarray(vod, float), np.asarray(vx, float)
    if vod.shape != vx.shape or vod.size < 8:
        raise MeasureError("need at least 8 matching samples of vod and vx")
    if np.ptp(vod) < 0.05:
        raise MeasureError(f"vod spans only {np.ptp(vod) * 1e3:.1f} mV, too little to fit a gain")
    columns = [vod, np.ones_like(vod)]
    if step is not None:
        step = np.asarray(step, float)
        if step.shape != vod.shape:
            raise MeasureError("step needs one sample for each sample of vod")
        columns.append(step)
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("vod and step move together, so the gain cannot be told from the settling")
    coefficients, *_ = np.linalg.lstsq(design, vx, rcond=None)
    inverse = coefficients[0]
    if inverse >= 0:
        raise MeasureError(f"vx rises with vod (slope {inverse:.3g}), so the loop is not inverting")
    residual = vx - design @ coefficients
    variance = residual @ residual / (vod.size - design.shape[1])
    spread = 20 / np.log(10) * np.sqrt(variance * np.linalg.inv(design.T @ design)[0, 0]) / -inverse
    gain = 20 * np.log10(-1 / inverse)
    if spread > spread_db:
        raise MeasureError(f"gain {gain:.1f} dB is known only to {spread:.1f} dB, since the summing node "
                           f"is still settling at the end of the phase ({residual.std() * 1e3:.2f} mV rms unexplained)")
    return gain


def static_gain_db(vx, vo, swing=None):
    """Gain of an inverting amplifier from a DC sweep of its input vx, in dB: the incremental
    gain -dvo/dvx where vo crosses zero or, given a swing, the lowest one over |vo| <= swing.

    The slope is taken at every point of the sweep to second order, and linearly between points,
    so the ends of the swing count even where they fall between points. The sweep must cover the
    swing on both sides and fall steadily across it and the points next to it.
    """
    vx, vo = np.asarray(vx, float), np.asarray(vo, float)
    if vx.ndim != 1 or vx.shape != vo.shape or vx.size < 5:
        raise MeasureError("need at least 5 matching points of vx and vo")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vo))):
        raise MeasureError("the sweep holds NaN or infinity")
    order = np.argsort(vx)
    vx, vo = vx[order], vo[order]
    if np.any(np.diff(vx) <= 0):
        raise MeasureError("the sweep repeats an input")
    reach = 0.0 if swing is None else float(swing)
    if not reach >= 0:
        raise MeasureError(f"swing of {swing} V")
    if vo.max() < reach or vo.min() > -reach or (reach == 0 and not vo.min() < 0 < vo.max()):
        raise MeasureError(f"the output spans {vo.min():+.3f} to {vo.max():+.3f} V, "
                           f"which does not reach +-{reach:.3f} V")

    # the points across the swing and one beyond each end
    inside = np.nonzero(np.abs(vo) <= reach)[0]
    if inside.size:
        first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, vo.size - 1)
    else:
        falling = np.nonzero((vo[:-1] > 0) & (vo[1:] < 0))[0]
        if falling.size == 0:
            raise MeasureError("the output never falls through zero, so the amplifier is not inverting")
        first, last = int(falling[0]), int(falling[0]) + 1
    if np.any(np.diff(vo[first:last + 1]) >= 0):
        raise MeasureError("the output does not fall steadily with the input across the swing, "
                           "so the amplifier is not inverting there")
    slope = -np.gradient(vo, vx)[first:last + 1]
    span = vo[first:last + 1]
    if swing is None:
        gain = float(np.interp(0.0, span[::-1], slope[::-1]))
    else:
        ends = np.interp([-reach, reach], span[::-1], slope[::-1])
        gain = float(min(ends.min(), slope[np.abs(span) <= reach].min(initial=np.inf)))
    if not gain > 0:
        raise MeasureError(f"the incremental gain is {gain:.3g}, so the amplifier is not inverting")
    return 20 * np.log10(gain)


def wrong_decisions(v2, bits, margin=0.05):
    """Clocks whose bit disagrees with the sign of v2 at the strobe, where |v2| exceeds margin."""
    v2, bits = np.asarray(v2, float), np.asarray(bits)
    if v2.shape != bits.shape:
        raise MeasureError("need one v2 sample for each bit")
    return np.nonzero((np.abs(v2) > margin) & (np.sign(v2) != bits))[0]


def settling_error_mv(levels, step, after=20, settled=10):
    """|level 'after' clocks past the step - mean of the last 'settled' levels|, in mV."""
    levels = np.asarray(levels, float)
    if step + after >= levels.size - settled:
        raise MeasureError(f"{levels.size} levels are too few for a step at {step}, {after} clocks and {settled} settled")
    return abs(levels[step + after] - levels[-settled:].mean()) * 1e3


def asymptote(levels, first, spacing=8, width=4):
    """Level that a geometric settling tends to, from three windows of 'width' levels starting at
    'first', 'first + spacing' and 'first + 2 spacing' (Aitken's extrapolation). A tail that has
    stopped moving gives its last window's mean; one that does not decay raises."""
    levels = np.asarray(levels, float)
    if first < 0 or first + 2 * spacing + width > levels.size:
        raise MeasureError(f"{levels.size} levels are too few for three windows from {first} spaced {spacing}")
    x0, x1, x2 = (levels[first + k * spacing:first + k * spacing + width].mean() for k in range(3))
    if abs(x2 - x1) < 1e-5:
        return x2
    curve = (x2 - x1) - (x1 - x0)
    if (x2 - x1) * (x1 - x0) <= 0 or abs(x2 - x1) >= abs(x1 - x0):
        raise MeasureError(f"the levels do not decay towards a settled value ({x0:.4f}, {x1:.4f}, {x2:.4f} V)")
    return x2 - (x2 - x1) ** 2 / curve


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
