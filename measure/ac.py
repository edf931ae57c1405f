"""Small-signal figures: band edges and loop phase margin."""

import numpy as np

from .wrdata import MeasureError


def _check(freq, resp):
    freq = np.asarray(freq, dtype=float)
    resp = np.asarray(resp)
    if freq.ndim != 1 or freq.shape != resp.shape or len(freq) < 3:
        raise MeasureError("frequency and response differ in shape or are too short")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency is not positive and increasing")
    return freq, resp


def upper_3db(freq, mag):
    """Upper -3 dB frequency of a low- or band-pass magnitude, taken from its passband maximum."""
    freq, mag = _check(freq, np.abs(np.asarray(mag, dtype=complex)))
    peak = int(np.argmax(mag))
    level = mag[peak] / np.sqrt(2.0)
    above = np.nonzero(mag[peak:] < level)[0]
    if len(above) == 0:
        raise MeasureError("the response never falls 3 dB below its maximum")
    k = peak + int(above[0])
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = 20 * np.log10(mag[k - 1]), 20 * np.log10(mag[k])
    target = 20 * np.log10(level)
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def phase_margin(freq, loop):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain T.

    T is the return ratio with the loop's inversion taken out, so that T is large and near 0 degrees
    at low frequency and the closed loop goes as T/(1+T). The first fall through |T| = 1 is used.
    """
    freq, loop = _check(freq, np.asarray(loop, dtype=complex))
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    k = int(below[0])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(mag[k - 1]), np.log10(mag[k])
    share = (0 - y0) / (y1 - y0)
    f_unity = 10 ** (x0 + share * (x1 - x0))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + np.degrees(phase_unity)), float(f_unity)
