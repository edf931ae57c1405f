"""Settling time of a waveform into a band around its final value."""

import numpy as np

from .wrdata import MeasureError


class NotSettled(MeasureError):
    """The waveform is still outside its band at the end of the record."""


def settle_time(time, value, start, band, final_window=None):
    """Time from start until value last enters final +- band; final is the mean of the last final_window seconds."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and value are not a waveform")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the waveform")
    if band <= 0:
        raise MeasureError("band must be positive")
    window = final_window if final_window is not None else 0.05 * (time[-1] - start)
    tail = time >= time[-1] - window
    final = float(np.mean(value[tail]))
    if np.max(np.abs(value[tail] - final)) > band:
        raise NotSettled("the waveform has not settled by its end")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    return float(time[outside[-1] + 1] - start) if outside[-1] + 1 < len(time) else float(time[-1] - start), final
