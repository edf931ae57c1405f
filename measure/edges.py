"""Switch-gate overlap and gap of the quad from a transient of its two gate voltages."""

import numpy as np

from .wrdata import MeasureError, waveform


def crossings(time, value, level):
    """Times at which value crosses level, either way, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    d = np.asarray(value, dtype=float) - level
    i = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    return time[i] - d[i] * (time[i + 1] - time[i]) / (d[i + 1] - d[i])


def intervals(time, value):
    """(start, end) of each stretch where value > 0, the ends interpolated."""
    time, value = waveform(time, value)
    edges = list(crossings(time, value, 0.0))
    above = value[0] > 0
    start = time[0] if above else None
    found = []
    for t in edges:
        if above:
            found.append((start, t))
        else:
            start = t
        above = not above
    if above:
        found.append((start, time[-1]))
    return found


def overlap_at(time, gate_a, gate_b, threshold, lo_crossings, half_period):
    """Time both gates spend above threshold after each LO crossing, within half an LO period."""
    both = np.minimum(gate_a, gate_b) - threshold
    spans = intervals(time, both)
    result = []
    for t in lo_crossings:
        result.append(sum(end - start for start, end in spans if t <= (start + end) / 2 < t + half_period))
    return result


def gap_at(time, gate_a, gate_b, threshold, control_edges, span):
    """Longest time both gates spend below threshold within span after each control edge."""
    neither = threshold - np.maximum(gate_a, gate_b)
    spans = intervals(time, neither)
    result = []
    for t in control_edges:
        inside = [min(end, t + span) - max(start, t) for start, end in spans if end > t and start < t + span]
        result.append(max(inside, default=0.0))
    return result


def running_overlap(time, gate_a, gate_b, lo_diff, threshold, period, settle, least):
    """overlap_at for each LO crossing after settle that leaves a whole period of record after it."""
    time, lo_diff = waveform(time, lo_diff)
    found = [c for c in crossings(time, lo_diff, 0.0) if settle <= c <= time[-1] - period]
    if len(found) < least:
        raise MeasureError(f"{len(found)} LO crossings after {settle * 1e9:.3g} ns, not {least}")
    return overlap_at(time, gate_a, gate_b, threshold, found, 0.5 * period)
