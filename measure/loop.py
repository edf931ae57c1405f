"""Loop gain from a two-run injection at a break point (voltage probe in series, current into its far side)."""

import numpy as np

from .wrdata import MeasureError


def return_ratio(v_far, i_probe):
    """Return ratio T from the two runs.

    v_far: far-side node voltage with 1 V injected by the series probe (current injection off).
    i_probe: current that flows from the near side into the far side through the probe with 1 A
    injected into the far side (voltage injection off).
    With a near side of output impedance Zo driving a far side of impedance ZL, T = A*beta*ZL/(ZL+Zo).
    """
    v_far = np.asarray(v_far, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if v_far.shape != i_probe.shape:
        raise MeasureError("the two injection runs differ in length")
    total = v_far + i_probe
    if np.any(np.abs(1 + total) < 1e-15):
        raise MeasureError("the injection runs are degenerate")
    return -total / (1 + total)
