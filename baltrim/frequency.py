"""Figures of a frequency response, shared by the benches and the loop's nodal model (baltrim.sizing):
a transimpedance's value at 1 MHz, its bandwidth and peaking, Tian's loop gain from two injections and its
phase margin. Each raises RuntimeError where the figure does not exist within the sweep."""

import math

import numpy as np


def ac_figures(freq, zt):
    """zt_db at 1 MHz, bw_mhz (first fall 3 dB below it, above 1 MHz) and peak_db (from 1 MHz up)."""
    mag = np.abs(zt)
    at1 = float(np.interp(6.0, np.log10(freq), mag))
    above = freq >= 1e6
    f, m = freq[above], mag[above]
    low = np.nonzero(m < at1 / math.sqrt(2))[0]
    if len(low) == 0 or low[0] == 0:
        raise RuntimeError("the response never falls 3 dB below its 1 MHz value within the sweep")
    k = low[0]
    lf = np.interp(at1 / math.sqrt(2), [m[k], m[k - 1]], [math.log10(f[k]), math.log10(f[k - 1])])
    return 20 * math.log10(at1), 10 ** lf / 1e6, 20 * math.log10(m.max() / at1)


def tian(vx1, ii1, vx2, ii2):
    """Tian's loop gain from the two injections: run 1 a voltage in series (vprobe from out to fb), run 2 a
    current into out (iprobe); vx is v(out), ii the current into vprobe's + pin, in each run."""
    return -1 / (1 - 1 / (2 * (ii1 * vx2 - vx1 * ii2) + vx1 + ii2))


def phase_margin(freq, t):
    """(pm_deg, t0_db, fc_mhz): 180 degrees plus the phase of T where |T| first falls through 1."""
    mag, phase = np.abs(t), np.unwrap(np.angle(t))
    if mag[0] <= 1:
        raise RuntimeError(f"the loop gain at {freq[0]:g} Hz is {mag[0]:.3g}, not above 1")
    if abs(phase[0]) > math.pi / 2:
        raise RuntimeError(f"the loop gain's phase at {freq[0]:g} Hz is {math.degrees(phase[0]):.0f} degrees: "
                           "the feedback is positive there")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise RuntimeError("the loop gain never falls below 1 within the sweep")
    k = below[0]
    w = (0 - math.log10(mag[k - 1])) / (math.log10(mag[k]) - math.log10(mag[k - 1]))
    ph = phase[k - 1] + w * (phase[k] - phase[k - 1])
    fc = 10 ** (math.log10(freq[k - 1]) + w * (math.log10(freq[k]) - math.log10(freq[k - 1])))
    return 180 + math.degrees(ph), 20 * math.log10(mag[0]), fc / 1e6
