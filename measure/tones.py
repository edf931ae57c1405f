"""Amplitude and phase of known tones by a least-squares fit over a window."""

import numpy as np

from .wrdata import MeasureError, waveform


def _solve(time, value, freqs, start, stop):
    """Least-squares coefficients [c, a_1, b_1, ...] of c + sum(a_k cos(w_k t) + b_k sin(w_k t))."""
    time, value = waveform(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    freqs = [float(f) for f in freqs]
    if len(t) < 4 * len(freqs) + 2:
        raise MeasureError("too few samples in the window")
    span = t[-1] - t[0] + float(np.median(np.diff(t)))
    ordered = sorted(freqs)
    if ordered[0] <= 0 or span * ordered[0] < 0.999:
        raise MeasureError("window shorter than one period of the lowest tone")
    for low, high in zip(ordered, ordered[1:]):
        if span * (high - low) < 0.999:
            raise MeasureError(f"tones {low:g} and {high:g} Hz are not resolved by a {span:g} s window")
    step = np.max(np.diff(t))
    if step * ordered[-1] > 0.25:
        raise MeasureError("samples too sparse for the highest tone")
    columns = [np.ones_like(t)]
    for f in freqs:
        w = 2 * np.pi * f
        columns += [np.cos(w * t), np.sin(w * t)]
    matrix = np.stack(columns, axis=1)
    coef, *_ = np.linalg.lstsq(matrix, v, rcond=None)
    return coef


def fit(time, value, freqs, start=None, stop=None):
    """Fit value = c + sum(a_k cos(w_k t) + b_k sin(w_k t)); return [(amplitude, phase_rad)] per frequency.

    The window [start, stop] should hold whole periods of every tone; the fit stays exact
    for tones that are resolved (window longer than 1/spacing) even when it does not.
    """
    coef = _solve(time, value, freqs, start, stop)
    result = []
    for k in range(len(freqs)):
        a, b = coef[1 + 2 * k], coef[2 + 2 * k]
        result.append((float(np.hypot(a, b)), float(np.arctan2(-b, a))))
    return result


def level(time, value, freqs, start=None, stop=None):
    """The constant c of the same fit: the mean level with the named tones taken out."""
    return float(_solve(time, value, freqs, start, stop)[0])


def amplitude(time, value, freq, others=(), start=None, stop=None):
    """Amplitude of one tone, fitted together with the other tones named."""
    return fit(time, value, [freq, *others], start, stop)[0][0]
