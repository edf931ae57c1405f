"""Figures of the transistor records: two-tone IM3 of the branch, and the IF response in RF mode."""

import math

import numpy as np

from . import tones
from .wrdata import MeasureError


def twotone_figures(data, f_lo, f_1, f_2, window=None):
    """Pin level, IF level, gain and IM3 of a two-tone RF run, over the last period of the tone spacing.

    The pins and the IF output are fitted with every line the switching puts there (the LO, both RF tones,
    twice the LO), so that none leaks into the tones. Levels are each tone's differential amplitude (the
    lower tone's for the pins and the IF); IM3 is the worse third-order product against the tone next to it.
    """
    low, high = sorted((f_1, f_2))
    spacing = high - low
    if spacing <= 0 or low <= f_lo:
        raise MeasureError("the two RF tones must be apart and above the LO")
    window = 1 / spacing if window is None else window
    t = data["time"]
    stop = t[-1]
    start = stop - window
    if start < t[0]:
        raise MeasureError("the run is shorter than one period of the tone spacing")
    if_low, if_high = low - f_lo, high - f_lo
    feed = [f_lo, low, high, 2 * f_lo]
    pins = tones.fit(t, data["v(rfp)"] - data["v(rfn)"], [low, high, if_low, if_high], start, stop)
    lines = [if_low, if_high, 2 * if_low - if_high, 2 * if_high - if_low, 3 * if_low, 3 * if_high]
    out = tones.fit(t, data["v(ifp)"] - data["v(ifn)"], lines + feed, start, stop)
    (a_low, _), (a_high, _), (a_3low, _), (a_3high, _) = out[:4]
    if min(pins[0][0], pins[1][0], a_low, a_high) <= 0:
        raise MeasureError("a tone is missing at the pins or at the IF")
    return {"pins": pins[0][0], "out": a_low, "vcg_db": 20 * math.log10(a_low / pins[0][0]),
            "im3_dbc": 20 * math.log10(max(a_3low / a_low, a_3high / a_high, 1e-300))}


def parked_db(freq, mag, at):
    """Magnitude of an .ac record at one frequency in dB, interpolated linearly in dB against log frequency."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(mag, dtype=complex))
    if freq.ndim != 1 or freq.shape != mag.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the .ac record is not one increasing sweep")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the .ac record")
    if np.any(mag <= 0):
        raise MeasureError("the .ac record has a zero magnitude")
    return float(np.interp(np.log10(at), np.log10(freq), 20 * np.log10(mag)))


def corner_3db(freq, gain_db):
    """Upper -3 dB frequency of gains at a few frequencies, from their largest, interpolated linearly in dB
    against log frequency between the points around it; None when the last point is still within 3 dB."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0) \
            or freq[0] <= 0 or not np.all(np.isfinite(gain)):
        raise MeasureError("the IF points are not positive, increasing and finite")
    peak = int(np.argmax(gain))
    target = gain[peak] - 3
    below = np.nonzero(gain[peak:] < target)[0]
    if len(below) == 0:
        return None
    k = peak + int(below[0])
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    return float(10 ** (x0 + (target - gain[k - 1]) * (x1 - x0) / (gain[k] - gain[k - 1])))
