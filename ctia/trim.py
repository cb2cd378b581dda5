import cmath
import math
from dataclasses import dataclass, field

ZT_TARGET_OHM = 300e3
ZT_RANGE1_OHM = 100e3         # RANGE = 1 with the code trimmed at RANGE = 0, read once and not trimmed
CODE_NOMINAL = 16
CODE_MIN, CODE_MAX = 0, 31
GUARD_BAND = 0.025            # tester's verification band, inside the specification's 3%
RATIO_TOLERANCE = 0.01        # measured Zt(k)/Zt(16) against G(16)/G(k)
HALF_STEP_WINDOW = 0.35       # |prediction - code| above this measures the neighbour too
PLAUSIBLE_OHM = {0: (150e3, 600e3), 1: (50e3, 200e3)}  # by range; outside, not a working part's
F_TEST_HZ = 1e6
# The sensor each input is specified for: 0.5 pF to VSS, 10 MOhm to VCM. The share of its current
# that stays in its own capacitance depends on the part's input impedance, which the tester reads.
SENSOR_C_F = 0.5e-12
SENSOR_R_OHM = 10e6
PLAUSIBLE_LOSS = (0.9, 1.0)     # |i_pin / i_source| of a working part at 1 MHz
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


def sensor_admittance():
    """Y_s = j w C_s + 1/R_s of the specified sensor at the test frequency."""
    return 1j * 2 * math.pi * F_TEST_HZ * SENSOR_C_F + 1.0 / SENSOR_R_OHM


def source_loss(zin_ohm):
    """|i_pin / i_source| for the specified sensor: 1 / |1 + Z_in Y_s|."""
    return 1.0 / abs(1.0 + zin_ohm * sensor_admittance())


@dataclass
class Reading:
    """One measurement as the instrument returns it."""
    seq: int                 # the request this reading answers
    code: int                # trim code read back from the pins
    zt_ohm: float            # |Zt| at the test frequency, against the pin current
    integration_s: float     # lock-in integration time
    noiseless: bool = False  # True only for a simulator whose devices are silent in transient
    zin_ohm: complex = None  # differential input impedance v(INP - INN) / i_pin at the test frequency
    zt_source_ohm: float = None  # |Zt| against the source current, where the instrument can see it
    gain_range: int = 0      # RANGE read back from its pin

    @property
    def loss(self):
        return source_loss(self.zin_ohm)

    @property
    def zt_centre_ohm(self):
        """Geometric mean of the pin and source-referred Zt, the figure the trim centres."""
        return self.zt_ohm * math.sqrt(self.loss)


@dataclass
class TrimResult:
    passed: bool
    reason: str
    code: int = None
    zt_pre_ohm: float = None
    zt_ohm: float = None
    predicted: float = None
    readings: list = field(default_factory=list)
    loss: float = None       # |i_pin / i_source| at the chosen code, from the part's Z_in
    zt_range1_ohm: float = None


class PartFailed(Exception):
    """The part fails the trim; the message says why."""


class Procedure:
    """Runs the trim on one part through an instrument with measure(code, seq) -> Reading."""

    def __init__(self, instrument):
        self.instrument = instrument
        self.seq = 0
        self.readings = []

    def measure(self, code, gain_range=0):
        self.seq += 1
        try:
            if gain_range:
                reading = self.instrument.measure(code, self.seq, gain_range=gain_range)
            else:
                reading = self.instrument.measure(code, self.seq)
        except PartFailed:
            raise
        except Exception as exc:  # the instrument could not read: the part fails, never a zero
            raise PartFailed(f"code {code}: no reading ({exc})") from exc
        self.readings.append(reading)
        check_reading(reading, self.seq, code, gain_range)
        return reading

    def run(self):
        try:
            r16 = self.measure(CODE_NOMINAL)
            x = predict(r16.zt_centre_ohm)
            code = clamp(int(math.floor(x + 0.5)))
            best = r16 if code == CODE_NOMINAL else self.measure(code)
            check_ratio(r16.zt_ohm, code, best.zt_ohm)
            if abs(x - round(x)) > HALF_STEP_WINDOW and CODE_MIN <= x <= CODE_MAX:
                other = code + 1 if x > code else code - 1
                if CODE_MIN <= other <= CODE_MAX:
                    r_other = r16 if other == CODE_NOMINAL else self.measure(other)
                    check_ratio(r16.zt_ohm, other, r_other.zt_ohm)
                    if abs(r_other.zt_centre_ohm - ZT_TARGET_OHM) < abs(best.zt_centre_ohm - ZT_TARGET_OHM):
                        code, best = other, r_other
            verify(best, ZT_TARGET_OHM, code, "")

            # the second range is read once at the trimmed code
            wide = self.measure(code, gain_range=1)
            verify(wide, ZT_RANGE1_OHM, code, "RANGE = 1 ")
            return TrimResult(True, "pass", code, r16.zt_ohm, best.zt_ohm, x, self.readings, best.loss,
                              wide.zt_ohm)
        except PartFailed as exc:
            return TrimResult(False, str(exc), readings=self.readings,
                              zt_pre_ohm=self.readings[0].zt_ohm if self.readings else None)


def verify(reading, target, code, label):
    for name, zt in (("pin", reading.zt_ohm), ("source", reading.zt_ohm * reading.loss)):
        if abs(zt / target - 1.0) > GUARD_BAND:
            raise PartFailed(f"{label}verification: Zt against the {name} current = {zt / 1e3:.2f} kOhm "
                             f"at code {code}, outside {target / 1e3:.0f} kOhm +-{GUARD_BAND:.1%}")


def check_reading(reading, seq, code, gain_range=0):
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
    if reading.gain_range != gain_range:
        raise PartFailed(f"code {code}: RANGE pin reads back {reading.gain_range}, {gain_range} applied")
    low, high = PLAUSIBLE_OHM[gain_range]
    if not low <= zt <= high:
        raise PartFailed(f"code {code}: implausible reading {zt / 1e3:.1f} kOhm at RANGE = {gain_range}")
    zin = reading.zin_ohm
    if zin is None:
        raise PartFailed(f"code {code}: missing input-impedance reading")
    if not isinstance(zin, (int, float, complex)) or not cmath.isfinite(zin):
        raise PartFailed(f"code {code}: garbled input-impedance reading {zin!r}")
    if not PLAUSIBLE_LOSS[0] <= reading.loss <= PLAUSIBLE_LOSS[1]:
        raise PartFailed(f"code {code}: implausible input impedance {zin:.4g} Ohm "
                         f"(source loss {1 - reading.loss:.2%})")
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
