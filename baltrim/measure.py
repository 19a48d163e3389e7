"""Waveform measurements of the benches: settling, crossings, means, excursions and the vertical eye.

Every function takes sampled waveforms (time in seconds, strictly increasing, with the same length as the
values) and raises ValueError on anything it cannot measure: unequal lengths, NaN, a window outside the
record, a non-positive band. A measurement that can't be made is never returned as 0.
"""

import math

import numpy as np


def _checked(t, y):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("a waveform needs equal-length time and value records of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("a waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, y


def _inside(t, at, what):
    if not (t[0] <= at <= t[-1]):
        raise ValueError(f"{what} {at:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")


def value_at(t, y, at):
    """The value at a time, interpolated linearly."""
    t, y = _checked(t, y)
    _inside(t, at, "time")
    return float(np.interp(at, t, y))


def mean_between(t, y, start, stop):
    """The time-weighted mean of y over [start, stop] (trapezoids, with the ends interpolated)."""
    t, y = _checked(t, y)
    if not stop > start:
        raise ValueError("a mean needs stop after start")
    _inside(t, start, "start")
    _inside(t, stop, "stop")
    keep = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[keep], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[keep], [np.interp(stop, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (stop - start))


def crossing(t, y, level, rising, after=None):
    """The first time after `after` at which y crosses `level` upward (rising) or downward; interpolated."""
    t, y = _checked(t, y)
    start = t[0] if after is None else after
    _inside(t, start, "start")
    above = y > level
    for k in range(np.searchsorted(t, start, side="right"), len(t)):
        if above[k] == rising and above[k - 1] != rising and t[k] > start:
            return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))
    raise ValueError(f"y never crosses {level:g} {'upward' if rising else 'downward'} after {start:g} s")


def settle_time(t, y, final, band, start, stop=None):
    """Time from `start` until y stays within final +- band up to `stop` (default: the record's end).

    The answer is the last moment in the window at which y comes back inside the band, less `start`;
    0 when y is inside the band all through the window. band is an absolute amount (> 0).
    """
    t, y = _checked(t, y)
    stop = t[-1] if stop is None else stop
    if not (band > 0 and math.isfinite(band) and math.isfinite(final)):
        raise ValueError("settling needs a finite final value and a positive band")
    _inside(t, start, "start")
    _inside(t, stop, "stop")
    if not stop > start:
        raise ValueError("settling needs stop after start")
    keep = (t >= start) & (t <= stop)
    tt, err = t[keep], np.abs(y[keep] - final) - band
    if err[-1] > 0:
        raise ValueError("the waveform is outside the band at the end of the window: it has not settled")
    outside = np.nonzero(err > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    # err goes from > 0 at k to <= 0 at k + 1: interpolate the moment it re-enters the band
    when = tt[k] + err[k] * (tt[k + 1] - tt[k]) / (err[k] - err[k + 1])
    return float(when - start)


def greatest(t, y, start, stop):
    """The greatest value of y over [start, stop], the ends interpolated."""
    t, y = _checked(t, y)
    _inside(t, start, "start")
    _inside(t, stop, "stop")
    if not stop > start:
        raise ValueError("a greatest value needs stop after start")
    keep = (t > start) & (t < stop)
    return float(np.max(np.concatenate(([np.interp(start, t, y), np.interp(stop, t, y)], y[keep]))))


def excursion(t, y, level_a, level_b, start, stop):
    """The greatest distance by which y leaves the band between two levels (in either order) over
    [start, stop], the ends interpolated; 0 when y stays inside. Always >= 0."""
    t, y = _checked(t, y)
    if not (math.isfinite(level_a) and math.isfinite(level_b)):
        raise ValueError("an excursion needs finite levels")
    _inside(t, start, "start")
    _inside(t, stop, "stop")
    if not stop > start:
        raise ValueError("an excursion needs stop after start")
    low, high = min(level_a, level_b), max(level_a, level_b)
    keep = (t > start) & (t < stop)
    yy = np.concatenate(([np.interp(start, t, y)], y[keep], [np.interp(stop, t, y)]))
    return float(max(0.0, np.max(yy - high), np.max(low - yy)))


def eye(t, y, bits, first_centre, bit_s):
    """The vertical eye at the bit centres first_centre + k * bit_s of a known pattern.

    Returns (eye_pct, mean_one, mean_zero): eye_pct = (least '1' - greatest '0') / (mean '1' - mean '0')
    * 100. It is negative when the eye is closed.
    """
    t, y = _checked(t, y)
    bits = list(bits)
    if not bits or any(b not in (0, 1) for b in bits) or 0 not in bits or 1 not in bits:
        raise ValueError("an eye needs a pattern of 0s and 1s holding both")
    if not bit_s > 0:
        raise ValueError("the bit period must be positive")
    centres = first_centre + bit_s * np.arange(len(bits))
    _inside(t, centres[0], "first bit centre")
    _inside(t, centres[-1], "last bit centre")
    samples = np.interp(centres, t, y)
    ones = samples[np.array(bits) == 1]
    zeros = samples[np.array(bits) == 0]
    swing = ones.mean() - zeros.mean()
    if not swing > 0:
        raise ValueError("the mean '1' is not above the mean '0': no eye to measure")
    return float((ones.min() - zeros.max()) / swing * 100), float(ones.mean()), float(zeros.mean())


def read_wrdata(path, columns):
    """An ngspice `wrdata` file of `columns` vectors: returns time and the list of value columns.

    wrdata writes each vector beside its own copy of the scale (time v1 time v2 ...); every copy of the
    scale must agree with the first.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]}") from None
            if len(values) != 2 * columns:
                raise ValueError(f"{path}:{number}: {len(values)} numbers where {2 * columns} were expected")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if not np.allclose(data[:, 0::2], time[:, None], rtol=0, atol=1e-18):
        raise ValueError(f"{path}: the copies of the time scale disagree")
    # ngspice can repeat a time point at a breakpoint; keep the last value of each
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [data[keep, 2 * k + 1] for k in range(columns)]
