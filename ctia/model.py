import math
from dataclasses import MISSING, dataclass, fields

import numpy as np

K_B = 1.380649e-23
CELSIUS = 273.15


class ModelError(ValueError):
    """A parameter is missing, garbled or out of its physical range."""


# PARAMETERS
# One side of the differential circuit, in the symbols of Schmidt et al. (ICECS 2021, Table I).
# C_1 holds the MIM units alone; the capacitance at S besides them is C_S and adds to C_1 wherever
# the paper's equations use C_1, as the paper does with C_bias. R_in is infinite for Zt referred to
# the pin current, because the sensor's leak and capacitance lie outside the ammeter.

@dataclass(frozen=True)
class HalfCircuit:
    A_0: float          # OTA differential gain with its load, V/V
    omega_0: float      # OTA -3 dB bandwidth, rad/s
    C_in: float         # at X besides C_2 (OTA input, plates, wiring), F
    C_OA: float         # X to G, F
    C_1: float          # MIM units from S to VSS, F
    C_S: float          # at S besides the MIM units, F
    C_2: float          # S to X, F
    g_m1: float         # S
    g_ds1: float        # S
    R_bias: float       # the sink's output resistance at S, Ohm
    R_p: float          # pseudo-resistor across C_2, Ohm
    R_d: float          # drain load at the trim code, Ohm
    C_out: float        # at the output, with the 200 fF load, F
    g_mb1: float = 0.0  # body at S
    R_in: float = math.inf

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{f.name} = {value!r} is not a number")
            if math.isnan(value) or value < 0:
                raise ModelError(f"{f.name} = {value!r} is not a physical value")
            if math.isinf(value) and f.name != "R_in":
                raise ModelError(f"{f.name} is infinite")
            if value == 0 and f.name not in ("C_OA", "C_S", "C_in", "g_mb1"):
                raise ModelError(f"{f.name} is zero")

    @classmethod
    def from_record(cls, record):
        """Build from a name -> value mapping; a missing, unknown or unreadable entry fails."""
        names = {f.name for f in fields(cls)}
        required = {f.name for f in fields(cls) if f.default is MISSING}
        unknown = set(record) - names
        if unknown:
            raise ModelError(f"unknown parameter(s): {', '.join(sorted(unknown))}")
        missing = required - set(record)
        if missing:
            raise ModelError(f"missing parameter(s): {', '.join(sorted(missing))}")
        values = {}
        for name, raw in record.items():
            try:
                values[name] = float(raw)
            except (TypeError, ValueError):
                raise ModelError(f"{name} = {raw!r} is not a number") from None
        return cls(**values)

    def at_code(self, R_d):
        values = {f.name: getattr(self, f.name) for f in fields(self)}
        values["R_d"] = R_d
        return HalfCircuit(**values)


# TRANSFER FUNCTION

def C_1eff(p):
    """C_1 as the equations use it: the MIM units plus the rest of S's capacitance."""
    return p.C_1 + p.C_S


def G_DC(p):
    """Static gain, eq. (1)."""
    return p.A_0 * p.R_in * p.g_m1 * p.R_d / (1 + p.R_bias * p.g_m1 + p.g_mb1 * p.R_bias)


def omega_p1(p):
    """Input pole, eq. (2); zero for an infinite R_in."""
    return 1.0 / ((C_1eff(p) + p.C_2) / p.g_m1 + p.R_in * (p.A_0 * p.C_2 + p.C_in))


def omega_z1(p):
    """Bias zero, eq. (3), with the pseudo-resistor's conductance beside the sink's (not in the paper)."""
    R = 1.0 / (1.0 / p.R_bias + 1.0 / p.R_p)
    return 1.0 / (R * (C_1eff(p) + p.C_2) + p.C_2 * R / p.A_0)


def omega_Rp(p):
    """Low corner of the pseudo-resistor across C_2, 1/(R_p C_2) (not in the paper)."""
    return 1.0 / (p.R_p * p.C_2)


def C_m(p):
    """Miller capacitance A_0 C_OA."""
    return p.A_0 * p.C_OA


def C_T2(p):
    """C_T^2 = C_in C_1 + C_2 C_in + C_1 C_2."""
    C_1 = C_1eff(p)
    return p.C_in * C_1 + p.C_2 * p.C_in + C_1 * p.C_2


def gamma(p):
    """gamma = 1 + R_d g_ds1."""
    return 1.0 + p.R_d * p.g_ds1


def omega_p2(p):
    """Second-order pole pair, eq. (5)."""
    return math.sqrt(p.g_m1 * p.omega_0 * (p.C_in + p.A_0 * p.C_2 + C_m(p)) / (C_T2(p) * gamma(p)))


def m(p):
    """Damping factor, eq. (6)."""
    C_1 = C_1eff(p)
    num = (C_T2(p) + C_m(p) * (C_1 + p.C_2)) * gamma(p) + p.g_m1 / p.omega_0 * (p.C_in + p.C_2)
    return omega_p2(p) * num / (2 * p.g_m1 * (p.C_in + p.A_0 * p.C_2 + C_m(p)))


def G_0(p):
    """Static current gain of the second-order section, eq. (7)."""
    C_1 = C_1eff(p)
    return ((C_1 + p.C_2) * p.A_0 + p.C_2) / (p.C_in + (p.C_2 + p.C_OA) * p.A_0 + p.C_2)


def H_p2(s, p):
    """Second-order current gain I_out/I_in, eq. (4)."""
    w = omega_p2(p)
    return G_0(p) * w ** 2 / (s ** 2 + 2 * m(p) * w * s + w ** 2)


def H_model(s, p):
    """Current gain I_out/I_in, eq. (8), its low-frequency section normalised to 1 in band.

    As printed, (8) multiplies G_DC/R_d (1 + s/omega_z1)/(1 + s/omega_p1), whose band value is
    G_DC omega_p1/(R_d omega_z1), into H_p2; written as (s + omega_z1)/(s + omega_p1) it gives (11)
    in band. The pseudo-resistor's high-pass s/(s + omega_Rp) is ours.
    """
    low = (s + omega_z1(p)) / (s + omega_p1(p))
    return low * s / (s + omega_Rp(p)) * H_p2(s, p)


def H_CTIA(s, p):
    """Transimpedance V_out/I_in, eq. (10), with the output pole as R_d/(1 + s R_d C_out)."""
    return H_model(s, p) * p.R_d / (1 + s * p.R_d * p.C_out)


def Delta_omega_p2(p):
    """3 dB bandwidth of the second-order section, eq. (9)."""
    a = 2 * m(p) ** 2 - 1
    return omega_p2(p) * math.sqrt(-a + math.sqrt(a * a + 1))


def G_TIA(p):
    """In-band transimpedance R_d G_0, eq. (11)."""
    return p.R_d * G_0(p)


def Delta_omega_BW(p):
    """Bandwidth, eq. (12): the lesser of Delta_omega_p2 and the output pole."""
    return min(Delta_omega_p2(p), 1.0 / (p.R_d * p.C_out))


def Z_t(f, p):
    """Complex Zt at frequency f in Hz (scalar or array): H_CTIA at s = j 2 pi f."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return H_CTIA(s, p)


# NOISE
# Each source referred to the differential input current i_d, with the sensor model attached.
# The OTA's differential input voltage noise v_nd drives every capacitance at X: the sensor's, C_in
# and C_1 in series with C_2. The sink's noise current and R_d's are divided by the current gain
# (C_1 + C_2)/C_2; the pseudo-resistor and the sensor's leak sit at X and are not. M1's own noise is
# held off S by the loop and is left out. Per-side sources add twice in i_d; the sinks' noise is
# taken differentially, because the bias lines' share of it is common to both sides.

@dataclass(frozen=True)
class NoiseSources:
    v_nd: float       # OTA differential input noise, V/rtHz
    i_sink: float     # the sinks' differential output noise current, A/rtHz
    T: float          # K
    C_sensor: float   # F, a side
    R_sensor: float   # Ohm, a side


def noise_terms(f, p, n):
    """Input-referred differential current noise of each source at f, A/rtHz, by name."""
    w = 2 * math.pi * f
    C_1 = C_1eff(p)
    k = (C_1 + p.C_2) / p.C_2
    Y_X = complex(1.0 / n.R_sensor, w * (n.C_sensor + p.C_in + C_1 * p.C_2 / (C_1 + p.C_2)))
    four_kT = 4 * K_B * n.T
    return {
        "ota": n.v_nd * abs(Y_X),
        "sensor_leak": math.sqrt(2 * four_kT / n.R_sensor),
        "pseudo_resistor": math.sqrt(2 * four_kT / p.R_p),
        "sink": n.i_sink / k,
        "drain_load": math.sqrt(2 * four_kT / p.R_d) / k,
    }


def input_noise(f, p, n):
    """Total input-referred differential current noise at f, A/rtHz."""
    return math.sqrt(sum(v * v for v in noise_terms(f, p, n).values()))
