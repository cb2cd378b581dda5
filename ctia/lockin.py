import math

import numpy as np

POINTS_PER_CYCLE = 64


class LockinError(ValueError):
    """The record can't give a reading."""


def tone(t, y, freq, cycles, points_per_cycle=POINTS_PER_CYCLE):
    """Amplitude and phase (radians) of the tone at `freq` over the last `cycles` whole cycles.

    The phase is that of A cos(2 pi f t + phi), with t the record's own time axis.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise LockinError("time and value records differ in shape")
    if not (freq > 0 and cycles >= 1):
        raise LockinError("frequency and cycle count must be positive")
    if t.size < 2 * points_per_cycle // 4:
        raise LockinError(f"record has only {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise LockinError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise LockinError("record time is not strictly increasing")
    period = 1.0 / freq
    span = cycles * period
    t_end = t[-1]
    t_start = t_end - span
    if t_start < t[0] - 1e-3 * period:
        raise LockinError(f"record spans {t_end - t[0]:.3g} s, {span:.3g} s needed")
    n = int(cycles * points_per_cycle)
    tu = t_start + (np.arange(n) + 0.5) * (span / n)
    yu = np.interp(tu, t, y)
    w = 2.0 * math.pi * freq
    i_part = 2.0 * np.mean(yu * np.cos(w * tu))
    q_part = 2.0 * np.mean(yu * np.sin(w * tu))
    return math.hypot(i_part, q_part), math.atan2(-q_part, i_part)


def ratio(t, num, den, freq, cycles):
    """Complex ratio num/den of the tone in two records on the same time axis (e.g. v_od / i_d)."""
    a_num, p_num = tone(t, num, freq, cycles)
    a_den, p_den = tone(t, den, freq, cycles)
    if a_den == 0.0:
        raise LockinError("denominator record carries no tone")
    return (a_num / a_den) * complex(math.cos(p_num - p_den), math.sin(p_num - p_den))
