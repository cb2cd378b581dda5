import math
import random

import pytest

from ctia import trim
from ctia.trim import Reading

ZIN = -2.07e3j     # capacitive input impedance: 0.65 % of the source current stays in the sensor


class Part:
    """A part whose Zt follows 1/G(code) from its untrimmed Zt at code 16.

    swap:   the trim bits reach the array in reversed order (a swapped bus).
    stale:  from the given request on, the instrument repeats the previous reading.
    garble: the reading at this request is not a number.
    noise:  relative rms error of each reading (tester noise), drawn from `rng`.
    zin:    the input impedance that each reading carries.
    ratio:  Zt at RANGE = 0 over Zt at RANGE = 1 (3 by the unit counts).
    stuck:  the range the part's array stays in, whatever its pin is driven to.
    """

    def __init__(self, zt16, swap=False, stale=None, garble=None, noise=0.0, rng=None,
                 integration_s=2e-3, noiseless=False, missing=None, zin=ZIN, ratio=3.0, stuck=None):
        self.zt16 = zt16
        self.ratio = ratio
        self.stuck = stuck
        self.zin = zin
        self.swap = swap
        self.stale = stale
        self.garble = garble
        self.noise = noise
        self.rng = rng or random.Random(1)
        self.integration_s = integration_s
        self.noiseless = noiseless
        self.missing = missing
        self.last = None
        self.codes = []

    def zt(self, code):
        applied = int(f"{code:05b}"[::-1], 2) if self.swap else code
        return self.zt16 * trim.conductance(16) / trim.conductance(applied)

    def measure(self, code, seq, gain_range=0):
        self.codes.append(code)
        if self.missing is not None and seq >= self.missing:
            return None
        if self.stale is not None and seq >= self.stale and self.last is not None:
            return self.last
        applied = gain_range if self.stuck is None else self.stuck
        zt = self.zt(code) / (self.ratio if applied else 1.0)
        zt *= 1.0 + self.rng.gauss(0.0, self.noise)
        if self.garble == seq:
            zt = float("nan")
        # the pin reads back what the tester drives; a stuck range shows only in Zt
        self.last = Reading(seq, code, zt, self.integration_s, self.noiseless, self.zin, gain_range=gain_range)
        return self.last


def test_gain_3pct_high_selects_lower_code():
    result = trim.trim(Part(309e3))
    assert result.passed, result.reason
    assert result.code < 16
    assert result.code == 14            # 80 (1.2 - 309 x 0.99677/300) = 13.86
    assert abs(result.zt_ohm / 300e3 - 1) < 0.01


def test_gain_3pct_low_selects_higher_code():
    result = trim.trim(Part(291e3))
    assert result.passed, result.reason
    assert result.code > 16
    assert result.code == 19            # 80 (1.2 - 291 x 0.99677/300) = 18.65
    assert abs(result.zt_ohm / 300e3 - 1) < 0.01


def test_usual_part_takes_two_measurements():
    part = Part(303e3)                  # 80 (1.2 - 1.01) = 15.2, far from a half step
    trim.trim(part)
    assert part.codes == [16, 15, 15]  # the last at RANGE = 1


def test_near_half_step_measures_the_neighbour():
    part = Part(310.4e3)                # 13.495: 13 and 14 are both measured, the closer kept
    result = trim.trim(part)
    assert part.codes == [16, 13, 14, 13]
    assert result.code == 13


def test_garbled_reading_fails_the_part():
    result = trim.trim(Part(309e3, garble=2))
    assert not result.passed
    assert "garbled" in result.reason


def test_garbled_first_reading_fails_the_part():
    result = trim.trim(Part(300e3, garble=1))
    assert not result.passed and "garbled" in result.reason


def test_missing_reading_fails_the_part():
    result = trim.trim(Part(309e3, missing=2))
    assert not result.passed and "missing" in result.reason


def test_instrument_error_fails_the_part():
    class Broken:
        def measure(self, code, seq):
            raise RuntimeError("ngspice exited with status 1")
    result = trim.trim(Broken())
    assert not result.passed and "no reading" in result.reason


def test_prediction_beyond_31_is_clamped_and_judged_by_measurement():
    # Zt16 = 240 kOhm predicts 80 (1.2 - 0.8) = 32: clamped to 31, where Zt = 240/0.8125 = 295.4 kOhm.
    part = Part(240e3)
    result = trim.trim(part)
    assert result.predicted > 31
    assert result.passed, result.reason
    assert result.code == 31
    assert part.codes[-1] == 31


def test_clamped_part_out_of_reach_fails_on_its_measurement():
    # Zt16 = 225 kOhm: code 31 gives 276.9 kOhm, outside the guard band.
    result = trim.trim(Part(225e3))
    assert not result.passed and "verification" in result.reason


def test_stale_reading_fails_the_part():
    result = trim.trim(Part(309e3, stale=2))
    assert not result.passed and "stale" in result.reason


def test_swapped_trim_bit_order_fails_the_part():
    # The tester sets 16 (10000) but the array sees 1 (00001), so the first reading is Zt(1); the
    # predicted code then reaches the array reversed too, and only the ratio check can see it.
    part = Part(291e3, swap=True)
    result = trim.trim(part)
    assert not result.passed
    assert "ratio" in result.reason


def test_pin_readback_mismatch_fails_the_part():
    class WrongPins(Part):
        def measure(self, code, seq):
            r = super().measure(code, seq)
            return Reading(r.seq, code ^ 1, r.zt_ohm, r.integration_s, zin_ohm=r.zin_ohm)
    result = trim.trim(WrongPins(300e3))
    assert not result.passed and "read back" in result.reason


def test_range1_read_once_at_the_trimmed_code():
    part = Part(309e3)
    result = trim.trim(part)
    assert result.passed, result.reason
    assert part.codes == [16, 14, 14]   # the trim, then one RANGE = 1 reading at its code
    assert result.zt_range1_ohm == pytest.approx(result.zt_ohm / 3, rel=1e-9)
    assert abs(result.zt_range1_ohm / 100e3 - 1) < 0.01


def test_range_stuck_at_0_fails_the_part():
    # the RANGE = 1 reading gives about 300 kOhm, beyond the second range's plausible reach
    result = trim.trim(Part(300e3, stuck=0))
    assert not result.passed and "RANGE = 1" in result.reason


def test_range_stuck_at_1_fails_the_part():
    # the trim's first reading is about 100 kOhm at RANGE = 0
    part = Part(300e3, stuck=1)
    result = trim.trim(part)
    assert not result.passed and "implausible" in result.reason
    assert part.codes == [16]


def test_garbled_range1_reading_fails_the_part():
    result = trim.trim(Part(303e3, garble=3))   # readings 1 and 2 trim; 3 is RANGE = 1
    assert not result.passed and "garbled" in result.reason


def test_range1_outside_2p5pct_fails_and_inside_passes():
    # ratio 3 x 0.97 puts RANGE = 1 3.1 % high; 3 x 1.015 puts it 1.5 % low on the pin and 2.1 % low
    # against the source (0.65 % stays in the sensor)
    high = trim.trim(Part(300e3, ratio=3 * 0.97))
    assert not high.passed and "RANGE = 1 verification" in high.reason
    low = trim.trim(Part(300e3, ratio=3 * 1.015))
    assert low.passed, low.reason
    assert low.zt_range1_ohm < 100e3


def test_range_readback_mismatch_fails_the_part():
    class DeadRangePin(Part):
        def measure(self, code, seq, gain_range=0):
            r = super().measure(code, seq, gain_range)
            return Reading(r.seq, code, r.zt_ohm, r.integration_s, zin_ohm=r.zin_ohm, gain_range=0)
    result = trim.trim(DeadRangePin(300e3))
    assert not result.passed and "RANGE pin reads back 0" in result.reason


def test_source_loss_known_answer():
    # Y_s at 1 MHz is 1e-7 + j 3.1416e-6 S; -2.07 kOhm j gives 1 + 0.006503 - j 0.000207
    assert trim.source_loss(ZIN) == pytest.approx(1 / 1.006503, rel=1e-5)
    assert trim.source_loss(0) == 1.0


def test_trim_centres_pin_and_source_referred_zt():
    # 2 % of the source current lost: the pin figure ends about 1 % high and the source figure 1 % low
    zin = -6.5e3j
    loss = trim.source_loss(zin)
    assert loss == pytest.approx(0.980, abs=1e-3)
    result = trim.trim(Part(300e3, zin=zin))
    assert result.passed, result.reason
    assert result.code == 17            # 80 (1.2 - sqrt(0.98)) = 16.8
    assert result.zt_ohm * math.sqrt(loss) == pytest.approx(300e3, rel=0.008)
    assert result.zt_ohm > 300e3 > result.zt_ohm * loss


def test_loss_too_large_for_both_bands_fails_the_part():
    # 6 % lost: the pin and source figures can't both lie within 2.5 %
    result = trim.trim(Part(300e3, zin=-19.7e3j))
    assert not result.passed and "verification" in result.reason


def test_missing_input_impedance_fails_the_part():
    result = trim.trim(Part(309e3, zin=None))
    assert not result.passed and "missing input-impedance" in result.reason


def test_garbled_input_impedance_fails_the_part():
    result = trim.trim(Part(309e3, zin=complex("nan")))
    assert not result.passed and "garbled input-impedance" in result.reason


def test_input_impedance_of_the_wrong_sign_fails_the_part():
    # an inductive reading would gain current from the sensor: a sign slip, not a part
    result = trim.trim(Part(309e3, zin=2.07e3j))
    assert not result.passed and "implausible input impedance" in result.reason


def test_implausible_reading_fails_the_part():
    result = trim.trim(Part(30e3))
    assert not result.passed and "implausible" in result.reason


def test_short_production_reading_fails_the_part():
    result = trim.trim(Part(309e3, integration_s=10e-6))
    assert not result.passed and "integrated" in result.reason


def test_short_reading_allowed_only_when_noiseless():
    result = trim.trim(Part(309e3, integration_s=10e-6, noiseless=True))
    assert result.passed, result.reason


def reading_noise(integration_s, density=0.41e-12, tone=10e-9):
    """Relative rms amplitude error of a lock-in reading: density / sqrt(T) / tone."""
    return density / math.sqrt(integration_s) / tone


def test_noise_at_1ms_keeps_good_parts():
    # Parts spread over the trim's reach; 1 ms readings (0.13% rms) must not reject good parts.
    rng = random.Random(7)
    sigma = reading_noise(1e-3)
    assert sigma == pytest.approx(1.3e-3, rel=0.02)
    rejected = 0
    for _ in range(400):
        zt16 = rng.uniform(255e3, 355e3)
        if trim.trim(Part(zt16, noise=sigma, rng=rng, integration_s=1e-3)).passed is False:
            rejected += 1
    assert rejected <= 4               # at most 1% of good parts


def test_noise_at_10us_would_reject_good_parts():
    # The same parts read over 10 cycles on silicon (1.3% rms): the procedure refuses the reading,
    # and the arithmetic shows why: the ratio check alone would reject many good parts.
    rng = random.Random(11)
    sigma = reading_noise(10e-6)
    assert sigma == pytest.approx(1.3e-2, rel=0.02)
    rejected = 0
    n = 400
    for _ in range(n):
        zt16 = rng.uniform(255e3, 355e3)
        part = Part(zt16, noise=sigma, rng=rng, integration_s=10e-6, noiseless=True)
        if not trim.trim(part).passed:
            rejected += 1
    assert rejected > n // 10
    assert not trim.trim(Part(309e3, integration_s=10e-6)).passed
