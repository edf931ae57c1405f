"""Parameters of the baseband model from block runs, and the figures of its two-tone run."""

import math

import numpy as np

from . import tones
from .noise import phasor
from .wrdata import MeasureError

CODES = ("00", "01", "10", "11")


def third_order(time, v_in, i_out, freq, start, stop):
    """Cubic coefficient g3 of i = g1 v + g3 v^3 from one tone: the third harmonic is g3 A^3 / 4.

    The harmonic is projected on the cube of the input's phase, so a compressive g3 is negative.
    """
    (a_in, p_in), = tones.fit(time, v_in, [freq], start, stop)
    (_, _), (a_3, p_3) = tones.fit(time, i_out, [freq, 3 * freq], start, stop)
    if a_in <= 0:
        raise MeasureError("no input tone for the third-order fit")
    return 4 * a_3 * math.cos(p_3 - 3 * p_in) / a_in ** 3


def third_order_two_tone(time, v_in, i_out, f_1, f_2, start, stop):
    """Cubic coefficient g3 of i = g1 v + g3 v^3 from two tones: each third-order product is
    (3/4) g3 A_1^2 A_2 (and A_1 A_2^2), projected on the phase 2 phi_1 - phi_2 (and 2 phi_2 - phi_1) of the
    inputs, so a compressive g3 is negative. The two products are averaged. The difference tone then sees
    the circuit's impedances at the spacing, as in a two-tone test, which a one-tone harmonic does not.
    """
    (a_1, p_1), (a_2, p_2) = tones.fit(time, v_in, [f_1, f_2], start, stop)
    lines = tones.fit(time, i_out, [f_1, f_2, 2 * f_1 - f_2, 2 * f_2 - f_1], start, stop)
    (a_12, p_12), (a_21, p_21) = lines[2], lines[3]
    if min(a_1, a_2) <= 0:
        raise MeasureError("an input tone for the third-order fit is missing")
    g_12 = 4 / 3 * a_12 * math.cos(p_12 - (2 * p_1 - p_2)) / (a_1 * a_1 * a_2)
    g_21 = 4 / 3 * a_21 * math.cos(p_21 - (2 * p_2 - p_1)) / (a_1 * a_2 * a_2)
    return 0.5 * (g_12 + g_21)


def transimpedance_fit(freq, z, f_max=20e6):
    """R_F, C_F and the second pole of Z = R_F / ((1 + s R_F C_F)(1 + s / w_2)), fitted up to f_max.

    1/Z = (1 + a1 s + a2 s^2) / R_F is linear in its real coefficients. With two real poles the larger time
    constant is R_F C_F. The OTA's finite gain can pull the two poles into a pair (damping under 1); the
    model then takes a double real pole with the same sum of time constants, a1/2 each, which keeps the
    phase and, within 0.02 dB for a damping over 0.8, the magnitude at the IF.
    Returns (R_F in Ohm, C_F in F, second pole in Hz, damping of the fitted pair).
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.shape != z.shape:
        raise MeasureError("frequency and transimpedance differ in shape")
    keep = (freq > 0) & (freq <= f_max)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few transimpedance points for the fit")
    if not np.all(np.isfinite(z[keep])) or np.any(np.abs(z[keep]) <= 0):
        raise MeasureError("a transimpedance point is zero or not finite")
    scale = 2 * np.pi * f_max
    s = 2j * np.pi * freq[keep] / scale
    y = 1 / z[keep]
    matrix = np.stack([np.ones_like(s), s, s * s], axis=1)
    rows = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([y.real, y.imag])
    (b0, b1, b2), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if b0 <= 0:
        raise MeasureError("transimpedance fit gives no positive DC resistance")
    r_f = 1 / b0
    a1, a2 = b1 / b0 / scale, b2 / b0 / scale ** 2
    if a1 <= 0 or a2 <= 0:
        raise MeasureError("transimpedance fit gives no two stable poles")
    damping = a1 / (2 * math.sqrt(a2))
    if damping >= 1:
        root = math.sqrt(a1 * a1 - 4 * a2)
        tau_f, tau_2 = (a1 + root) / 2, (a1 - root) / 2
    else:
        tau_f = tau_2 = a1 / 2
    return r_f, tau_f / r_f, 1 / (2 * math.pi * tau_2), damping


def output_limit(current, v_out, share=0.99):
    """Output limit of a DC transfer: the largest |v_out| reached, and the knee, the largest |v_out| still
    within 1 - share of the line through the origin with the small-signal slope. Returns (limit, knee)."""
    current = np.asarray(current, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if current.shape != v_out.shape or len(current) < 5 or np.any(np.diff(current) <= 0):
        raise MeasureError("the DC transfer is not one increasing sweep")
    if not (current[0] < 0 < current[-1]):
        raise MeasureError("the DC sweep does not span zero")
    centre = int(np.argmin(np.abs(current)))
    slope = (v_out[centre + 1] - v_out[centre - 1]) / (current[centre + 1] - current[centre - 1])
    if slope == 0:
        raise MeasureError("the DC transfer has no slope at zero")
    linear = slope * current
    inside = np.abs(v_out - v_out[centre] - linear) <= (1 - share) * np.abs(linear)
    inside[centre] = True
    knee = np.inf
    for side in (slice(centre, None), slice(centre, None, -1)):
        run = inside[side]
        out = np.nonzero(~run)[0]
        if len(out) == 0:
            raise MeasureError("the DC sweep never reaches the output limit")
        knee = min(knee, float(np.max(np.abs(v_out[side][:out[0]] - v_out[centre]))))
    limit = float(np.max(np.abs(v_out - v_out[centre])))
    return limit, knee


def eta(time, i_if, i_rf, f_if, start, stop):
    """Conversion efficiency of the quad: IF current over (2/pi) times the RF current, both differential.

    The current into the TIA carries a spike at every LO edge, where the simulator crowds its time points,
    so a least-squares tone fit weights the spikes and misreads the IF; the trapezoid Fourier integral
    over whole periods does not.
    """
    if i_rf <= 0:
        raise MeasureError("no RF current for the conversion")
    return abs(phasor(time, i_if, f_if, start, stop)) / (2 / math.pi * i_rf)


def gain_db(time, v_in, v_out, freq, start, stop):
    """Gain at one tone, in dB."""
    a_in = tones.fit(time, v_in, [freq], start, stop)[0][0]
    a_out = tones.fit(time, v_out, [freq, 3 * freq], start, stop)[0][0]
    if a_in <= 0 or a_out <= 0:
        raise MeasureError("a tone for the gain is missing")
    return 20 * math.log10(a_out / a_in)


def im3_dbc(time, v_out, f_1, f_2, start, stop):
    """Worse third-order product of two tones, against the tone next to it, in dBc."""
    low, high = sorted((f_1, f_2))
    spacing = high - low
    freqs = [low, high, low - spacing, high + spacing, 3 * low, 3 * high]
    (a_low, _), (a_high, _), (a_3low, _), (a_3high, _), *_ = tones.fit(time, v_out, freqs, start, stop)
    if min(a_low, a_high) <= 0:
        raise MeasureError("a fundamental tone is missing")
    return 20 * math.log10(max(a_3low / a_low, a_3high / a_high, 1e-300))


def block_gain_db(g1, r_f):
    """The model's gain with eta and the input divider aside, (2/pi) g1 R_F, in dB."""
    try:
        g1, r_f = float(g1), float(r_f)
    except (TypeError, ValueError):
        raise MeasureError(f"g1 {g1!r} or R_F {r_f!r} is not a number") from None
    if not (math.isfinite(g1) and math.isfinite(r_f)) or g1 <= 0 or r_f <= 0:
        raise MeasureError(f"g1 {g1:.4g} S and R_F {r_f:.4g} Ohm give no gain")
    return 20 * math.log10(2 / math.pi * g1 * r_f)


def block_gains_db(g1, r_f):
    """Block gain of each code G1 G0 from g1 by G1 and R_F by G0 ("0" and "1" each), in code order."""
    for name, values in (("g1", g1), ("R_F", r_f)):
        if set(values) != {"0", "1"}:
            raise MeasureError(f"{name} is given for {sorted(values)}, not for 0 and 1")
    return {code: block_gain_db(g1[code[0]], r_f[code[1]]) for code in CODES}


def code_steps_db(gains):
    """The three steps between adjacent codes in code order 00 01 10 11, each the higher code less the lower."""
    if set(gains) != set(CODES):
        raise MeasureError(f"gains for {sorted(gains)}, not for the four codes")
    values = [gains[code] for code in CODES]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"a gain is not a finite number: {values}")
    return [high - low for low, high in zip(values, values[1:])]
