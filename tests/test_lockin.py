import math

import numpy as np
import pytest

from ctia import lockin


def uneven_record(amp, phase, freq=1e6, cycles=12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(cycles * 80)) / (80 * freq)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t, amp * np.cos(2 * math.pi * freq * t + phase)


def test_known_amplitude_and_phase():
    t, y = uneven_record(3.0e-3, 0.7)
    a, p = lockin.tone(t, y, 1e6, 8)
    assert a == pytest.approx(3.0e-3, rel=2e-3)       # a factor of 2 is far outside
    assert p == pytest.approx(0.7, abs=5e-3)


def test_sign_flip_shows_as_pi_phase():
    t, y = uneven_record(1.0, 0.2)
    _, p_pos = lockin.tone(t, y, 1e6, 8)
    _, p_neg = lockin.tone(t, -y, 1e6, 8)
    assert abs(abs(p_pos - p_neg) - math.pi) < 1e-2


def test_phase_slip_of_a_quarter_cycle_is_seen():
    t, y = uneven_record(1.0, 0.0)
    t2, y2 = uneven_record(1.0, math.pi / 2)
    _, p1 = lockin.tone(t, y, 1e6, 8)
    _, p2 = lockin.tone(t2, y2, 1e6, 8)
    assert p2 - p1 == pytest.approx(math.pi / 2, abs=1e-2)


def test_ratio_of_two_tones():
    t, v = uneven_record(0.6, 0.3)
    i = 2e-6 * np.cos(2 * math.pi * 1e6 * t + 0.1)
    z = lockin.ratio(t, v, i, 1e6, 8)
    assert abs(z) == pytest.approx(3e5, rel=2e-3)
    assert math.atan2(z.imag, z.real) == pytest.approx(0.2, abs=5e-3)


def test_offset_and_other_tone_are_rejected():
    t, y = uneven_record(1.0, 0.0)
    y = y + 0.5 + 0.3 * np.cos(2 * math.pi * 3e6 * t)
    a, _ = lockin.tone(t, y, 1e6, 8)
    assert a == pytest.approx(1.0, rel=5e-3)


def test_short_record_is_refused():
    t, y = uneven_record(1.0, 0.0, cycles=4)
    with pytest.raises(lockin.LockinError):
        lockin.tone(t, y, 1e6, 8)


def test_non_finite_record_is_refused():
    t, y = uneven_record(1.0, 0.0)
    y[100] = np.nan
    with pytest.raises(lockin.LockinError):
        lockin.tone(t, y, 1e6, 8)


def test_unordered_time_is_refused():
    t, y = uneven_record(1.0, 0.0)
    t[50], t[51] = t[51], t[50]
    with pytest.raises(lockin.LockinError):
        lockin.tone(t, y, 1e6, 8)
