"""Amplitude and phase of known tones by a least-squares fit over a window."""

import numpy as np

from .wrdata import MeasureError, waveform


# Worst condition number of the fit's columns, each scaled to unit length, that a short window may give.
# A noiseless record is fitted exactly whatever the conditioning, but what the tones leave out (a
# settling tail, a harmonic) grows with it: 50 ns holding 5, 700, 705 and 1400 MHz and DC gives about 21.
MAX_CONDITION = 100


def _solve(time, value, freqs, start, stop, whole_periods=True):
    """Least-squares coefficients [c, a_1, b_1, ...] of c + sum(a_k cos(w_k t) + b_k sin(w_k t)).

    whole_periods=False lets the window hold less than a period of the lowest tone, or less than a beat of
    two tones, as long as the fit stays well conditioned (MAX_CONDITION): the frequencies are known.
    """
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
    if ordered[0] <= 0:
        raise MeasureError("a tone's frequency is not positive")
    if whole_periods and span * ordered[0] < 0.999:
        raise MeasureError("window shorter than one period of the lowest tone")
    for low, high in zip(ordered, ordered[1:]):
        if whole_periods and span * (high - low) < 0.999:
            raise MeasureError(f"tones {low:g} and {high:g} Hz are not resolved by a {span:g} s window")
        if high - low <= 1e-9 * high:
            raise MeasureError(f"tone {low:g} Hz is named twice")
    step = np.max(np.diff(t))
    if step * ordered[-1] > 0.25:
        raise MeasureError("samples too sparse for the highest tone")
    columns = [np.ones_like(t)]
    for f in freqs:
        w = 2 * np.pi * f
        columns += [np.cos(w * t), np.sin(w * t)]
    matrix = np.stack(columns, axis=1)
    condition = np.linalg.cond(matrix / np.linalg.norm(matrix, axis=0))
    if not condition <= MAX_CONDITION:
        raise MeasureError(f"the tones are not separable in a {span:g} s window (condition {condition:.3g})")
    coef, *_ = np.linalg.lstsq(matrix, v, rcond=None)
    return coef


def fit(time, value, freqs, start=None, stop=None, whole_periods=True):
    """Fit value = c + sum(a_k cos(w_k t) + b_k sin(w_k t)); return [(amplitude, phase_rad)] per frequency.

    The window [start, stop] should hold whole periods of every tone; the fit stays exact
    for tones that are resolved (window longer than 1/spacing) even when it does not, and for a
    shorter window (whole_periods=False) when every tone present is named.
    """
    coef = _solve(time, value, freqs, start, stop, whole_periods)
    result = []
    for k in range(len(freqs)):
        a, b = coef[1 + 2 * k], coef[2 + 2 * k]
        result.append((float(np.hypot(a, b)), float(np.arctan2(-b, a))))
    return result


def level(time, value, freqs, start=None, stop=None, whole_periods=True):
    """The constant c of the same fit: the mean level with the named tones taken out."""
    return float(_solve(time, value, freqs, start, stop, whole_periods)[0])


def amplitude(time, value, freq, others=(), start=None, stop=None):
    """Amplitude of one tone, fitted together with the other tones named."""
    return fit(time, value, [freq, *others], start, stop)[0][0]
