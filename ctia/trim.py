import math
from dataclasses import dataclass, field

ZT_TARGET_OHM = 300e3
CODE_NOMINAL = 16
CODE_MIN, CODE_MAX = 0, 31
GUARD_BAND = 0.025            # tester's verification band, inside the specification's 3%
RATIO_TOLERANCE = 0.01        # measured Zt(k)/Zt(16) against G(16)/G(k)
HALF_STEP_WINDOW = 0.35       # |prediction - code| above this measures the neighbour too
PLAUSIBLE_OHM = (150e3, 600e3)  # outside this a reading is not a working part's
# On silicon the sinks, Rd and the leaks give about 0.41 pA/rtHz at 1 MHz (the noise model at tt): a
# 10 us reading of a 10 nA tone errs by about 1.3 % rms, too much for the 1 % ratio check, and 1 ms
# brings it to 0.13 %.
# Only a noiseless simulator may read for less.
MIN_PRODUCTION_INTEGRATION_S = 1e-3


def conductance(code):
    """G(code)/G0 of the trim array: 1.2 - code/80 (1.2 at code 0, 1.0 at 16, 0.8125 at 31)."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} outside {CODE_MIN}..{CODE_MAX}")
    return 1.2 - code / 80.0


def predict(zt16_ohm):
    """Unclamped real-valued code that would bring Zt to the target: 80 (1.2 - Zt16/300 kOhm)."""
    return 80.0 * (1.2 - zt16_ohm / ZT_TARGET_OHM)


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


@dataclass
class Reading:
    """One measurement as the instrument returns it."""
    seq: int                 # the request this reading answers
    code: int                # trim code read back from the pins
    zt_ohm: float            # |Zt| at the test frequency
    integration_s: float     # lock-in integration time
    noiseless: bool = False  # True only for a simulator whose devices are silent in transient


@dataclass
class TrimResult:
    passed: bool
    reason: str
    code: int = None
    zt_pre_ohm: float = None
    zt_ohm: float = None
    predicted: float = None
    readings: list = field(default_factory=list)


class PartFailed(Exception):
    """The part fails the trim; the message says why."""


class Procedure:
    """Runs the trim on one part through an instrument with measure(code, seq) -> Reading."""

    def __init__(self, instrument):
        self.instrument = instrument
        self.seq = 0
        self.readings = []

    def measure(self, code):
        self.seq += 1
        try:
            reading = self.instrument.measure(code, self.seq)
        except PartFailed:
            raise
        except Exception as exc:  # the instrument could not read: the part fails, never a zero
            raise PartFailed(f"code {code}: no reading ({exc})") from exc
        self.readings.append(reading)
        check_reading(reading, self.seq, code)
        return reading.zt_ohm

    def run(self):
        try:
            zt16 = self.measure(CODE_NOMINAL)
            x = predict(zt16)
            code = clamp(int(math.floor(x + 0.5)))
            zt = zt16 if code == CODE_NOMINAL else self.measure(code)
            check_ratio(zt16, code, zt)
            if abs(x - round(x)) > HALF_STEP_WINDOW and CODE_MIN <= x <= CODE_MAX:
                other = code + 1 if x > code else code - 1
                if CODE_MIN <= other <= CODE_MAX:
                    zt_other = zt16 if other == CODE_NOMINAL else self.measure(other)
                    check_ratio(zt16, other, zt_other)
                    if abs(zt_other - ZT_TARGET_OHM) < abs(zt - ZT_TARGET_OHM):
                        code, zt = other, zt_other
            if abs(zt / ZT_TARGET_OHM - 1.0) > GUARD_BAND:
                raise PartFailed(f"verification: Zt = {zt / 1e3:.2f} kOhm at code {code}, "
                                 f"outside 300 kOhm +-{GUARD_BAND:.1%}")
            return TrimResult(True, "pass", code, zt16, zt, x, self.readings)
        except PartFailed as exc:
            return TrimResult(False, str(exc), readings=self.readings,
                              zt_pre_ohm=self.readings[0].zt_ohm if self.readings else None)


def check_reading(reading, seq, code):
    """Refuse a reading that is missing, garbled, stale, mis-echoed, implausible or too short."""
    if reading is None:
        raise PartFailed(f"code {code}: missing reading")
    zt = reading.zt_ohm
    if not isinstance(zt, (int, float)) or not math.isfinite(zt):
        raise PartFailed(f"code {code}: garbled reading {zt!r}")
    if reading.seq != seq:
        raise PartFailed(f"code {code}: stale reading (answers request {reading.seq}, not {seq})")
    if reading.code != code:
        raise PartFailed(f"code {code}: pins read back code {reading.code}")
    if not PLAUSIBLE_OHM[0] <= zt <= PLAUSIBLE_OHM[1]:
        raise PartFailed(f"code {code}: implausible reading {zt / 1e3:.1f} kOhm")
    if not reading.noiseless and reading.integration_s < MIN_PRODUCTION_INTEGRATION_S:
        raise PartFailed(f"code {code}: production reading integrated {reading.integration_s:.3g} s, "
                         f"at least {MIN_PRODUCTION_INTEGRATION_S:g} s needed")


def check_ratio(zt16, code, zt):
    """Zt(k)/Zt(16) must match G(16)/G(k) within 1%, or a trim bit is stuck or swapped."""
    expected = conductance(CODE_NOMINAL) / conductance(code)
    measured = zt / zt16
    if abs(measured / expected - 1.0) > RATIO_TOLERANCE:
        raise PartFailed(f"code {code}: Zt ratio {measured:.4f} against {expected:.4f} expected "
                         "(stuck or swapped trim bit)")


def trim(instrument):
    """Trim one part; returns a TrimResult."""
    return Procedure(instrument).run()
