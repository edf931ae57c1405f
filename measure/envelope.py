"""Gain of a known tone through time, by a sliding sine fit, and its settling after control edges."""

import math

import numpy as np

from .wrdata import MeasureError, waveform


class NotSettled(MeasureError):
    """The gain still moves at the end of the interval: its settling time is at least the interval."""


class NotWorking(MeasureError):
    """The gain settled, but not on a value that the branch gives when it works."""


def tone_track(time, value, freq, window, step):
    """Amplitude of one tone in windows of the given length, centred every step seconds.

    Each window is fitted with an offset, a slope and the tone, so that a drifting DC level does not
    leak into the amplitude. Returns (centres, amplitudes).
    """
    time, value = waveform(time, value, min_points=8)
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    if freq <= 0 or window * freq < 0.999 or step <= 0:
        raise MeasureError("the window must hold at least one period of the tone")
    if np.max(np.diff(time)) * freq > 0.25:
        raise MeasureError("samples too sparse for the tone")
    centres = np.arange(time[0] + window / 2, time[-1] - window / 2 + 0.5 * step, step)
    if len(centres) == 0:
        raise MeasureError("record shorter than one window")
    w = 2 * np.pi * freq
    amplitudes = np.empty(len(centres))
    for k, centre in enumerate(centres):
        first, last = np.searchsorted(time, [centre - window / 2, centre + window / 2])
        t = time[first:last]
        if len(t) < 8:
            raise MeasureError(f"too few samples in the window at {centre:g} s")
        matrix = np.stack([np.ones_like(t), t - centre, np.cos(w * t), np.sin(w * t)], axis=1)
        coef, *_ = np.linalg.lstsq(matrix, value[first:last], rcond=None)
        amplitudes[k] = math.hypot(coef[2], coef[3])
    return centres, amplitudes


def gain_track_db(time, source, output, freq, window, step):
    """Output over source amplitude of the tone, in dB, through time."""
    centres, a_in = tone_track(time, source, freq, window, step)
    _, a_out = tone_track(time, output, freq, window, step)
    if np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasureError("the tone is missing from a window")
    return centres, 20 * np.log10(a_out / a_in)


def edges(time, wave, threshold):
    """Times at which wave crosses threshold, with +1 for rising and -1 for falling."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    high = wave > threshold
    found = []
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        v0, v1 = wave[k], wave[k + 1]
        when = time[k] + (threshold - v0) / (v1 - v0) * (time[k + 1] - time[k])
        found.append((float(when), 1 if high[k + 1] else -1))
    return found


def settle_after(centres, gain_db, start, stop, band_db, final_window):
    """Time from start until gain_db stays within band_db of its final value, inside [start, stop].

    The final value is the mean over the last final_window seconds before stop; it must itself hold
    within half the band there, or the record is too short to tell.
    """
    centres = np.asarray(centres, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if band_db <= 0 or final_window <= 0 or stop - start <= final_window:
        raise MeasureError("settling interval shorter than its final window")
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no gain samples between {start:g} and {stop:g} s")
    t, g = centres[inside], gain_db[inside]
    tail = t >= stop - final_window
    final = float(np.mean(g[tail]))
    if np.max(np.abs(g[tail] - final)) > band_db / 2:
        raise NotSettled(f"the gain has not settled by {stop:g} s")
    outside = np.nonzero(np.abs(g - final) > band_db)[0]
    if len(outside) == 0:
        return 0.0, final
    return float(t[outside[-1] + 1] - start), final


def working(final_db, nominal_db, tolerance_db):
    """Raise unless a settled gain lies within tolerance_db of the gain plan's value.

    A dead branch settles too, on whatever leaks through it, so a settling time alone proves nothing.
    """
    if not math.isfinite(final_db) or abs(final_db - nominal_db) > tolerance_db:
        raise NotWorking(f"settled gain {final_db:.2f} dB is not within {tolerance_db:g} dB of {nominal_db:.2f} dB")


def worst(values):
    """The largest of several settling times."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no settling times to compare")
    return max(values)
