import csv
import glob
import json
import math
import os
import sys

import numpy as np

from . import model, trim

F_TEST = trim.F_TEST_HZ
DIES = 1000
SEED = 20261224
CORNERS = ("tt", "slow", "fast")
WITHIN = 0.03


class RecordError(ValueError):
    """A record is missing, unreadable or does not hold what the population needs."""


# RECORDS
# A model record is the model bench's model_record.json: the half circuit at code 16, R_d and C_out
# at every code, and the transistor trim of the same part. Each corner has a nominal record and
# records under fixed-seed mismatch.

def read_record(path):
    try:
        with open(path) as f:
            record = json.load(f)
        params = model.HalfCircuit.from_record(record["params"])
        params_r1 = model.HalfCircuit.from_record(record["params_r1"])
        R_d, C_out = record["R_d"], record["C_out"]
        corner = record["corner"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as exc:
        raise RecordError(f"{path}: {exc}") from None
    if len(R_d) != 32 or len(C_out) != 32:
        raise RecordError(f"{path}: R_d and C_out need 32 codes")
    return {"corner": corner, "params": params, "params_r1": params_r1, "R_d": [float(r) for r in R_d],
            "C_out": [float(c) for c in C_out], "trim": record.get("trim", {}),
            "err_pct": record.get("err_pct"), "err_r1_pct": record.get("err_r1_pct")}


def collect(folder):
    """Records of `signoff sim ... model --samples N --out folder/CORNER`, by corner."""
    found = {}
    for corner in CORNERS:
        runs = os.path.join(folder, corner, "spec", "model")
        nominal = os.path.join(runs, corner, "model_record.json")
        samples = sorted(glob.glob(os.path.join(runs, f"{corner}_sample_*", "model_record.json")))
        if not os.path.exists(nominal):
            raise RecordError(f"{nominal} not found")
        if len(samples) < 2:
            raise RecordError(f"{runs}: {len(samples)} mismatch records, 2 or more needed")
        found[corner] = {"nominal": read_record(nominal), "nominal_path": nominal,
                         "samples": [read_record(p) for p in samples]}
    return found


def read_values(path, row):
    """The values of one row in signoff's spec/values.csv, by corner: a list over samples."""
    by_corner = {}
    try:
        with open(path, newline="") as f:
            for line in csv.DictReader(f):
                if line["row"] != row:
                    continue
                corner = line["where"].split()[0]
                by_corner.setdefault(corner, []).append(float(line["value"]))
    except (OSError, KeyError, ValueError) as exc:
        raise RecordError(f"{path}: {exc}") from None
    if not by_corner:
        raise RecordError(f"{path}: no values of row {row}")
    return by_corner


def at_code(record, code, R_scale=1.0, k_scale=1.0, R_d=None, gain_range=0):
    """The half circuit at a trim code, R_d (or a die's own R_d curve) and the current gain
    (C_1 + C_S + C_2)/C_2 scaled. At RANGE = 1 a die's current gain is scaled alike, which
    overstates its spread there: nine C_2 units match better than three."""
    p = record["params_r1"] if gain_range else record["params"]
    C_12 = (p.C_1 + p.C_S + p.C_2) * k_scale - p.C_2
    values = dict(vars(p))
    curve = record["R_d"] if R_d is None else R_d
    values.update(R_d=curve[code] * R_scale, C_out=record["C_out"][code],
                  C_1=C_12 * p.C_1 / (p.C_1 + p.C_S), C_S=C_12 * p.C_S / (p.C_1 + p.C_S))
    return model.HalfCircuit(**values)


def zt(record, code, R_scale=1.0, k_scale=1.0, R_d=None, with_sensor=False, gain_range=0):
    p = at_code(record, code, R_scale, k_scale, R_d, gain_range)
    if with_sensor:
        p = sensor_attached(p)
    return abs(model.Z_t(F_TEST, p))


def sensor_attached(p):
    """The half circuit with the sensor at X, so that Zt is referred to the source current."""
    values = dict(vars(p))
    values.update(C_in=p.C_in + trim.SENSOR_C_F, R_in=trim.SENSOR_R_OHM)
    return model.HalfCircuit(**values)


def input_impedance(p):
    """Z_in = v_x / i_pin at the test frequency from the model: i_pin = i_src - v_x Y_s, so
    Z_in = (Zt_pin / Zt_src - 1) / Y_s."""
    ratio = complex(model.Z_t(F_TEST, p)) / complex(model.Z_t(F_TEST, sensor_attached(p)))
    return (ratio - 1.0) / trim.sensor_admittance()


def relative_sd(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / np.mean(values))


# TRIM ARRAY BRANCHES
# The array's conductance is the base branch plus every branch whose bit is 0 (T = 1 turns a branch
# off). Each record's R_d at the 32 codes gives its six branch conductances by least squares, so a
# mismatch sample's branches can be compared with the nominal record's.

BRANCHES = 6


def branch_matrix():
    rows = []
    for code in range(32):
        bits = [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]
        rows.append([1.0] + [1.0 - b for b in bits])
    return np.array(rows)


def branch_fit(R_d):
    """Conductances of the base branch and bits 4 to 0 from R_d at every code."""
    g, *_ = np.linalg.lstsq(branch_matrix(), 1.0 / np.asarray(R_d, dtype=float), rcond=None)
    return g


def array_R(g):
    return 1.0 / (branch_matrix() @ np.asarray(g, dtype=float))


def die_curve(record, delta_g):
    """A die's R_d at every code: the nominal record's curve moved by its branches' departures."""
    g = branch_fit(record["R_d"])
    return list(np.asarray(record["R_d"]) * array_R(g * (1.0 + np.asarray(delta_g))) / array_R(g))


# SPREAD
# Each mismatch sample gives seven relative departures from the nominal record: the six branch
# conductances and the current gain (C_1 + C_S + C_2)/C_2. Their covariance over the samples is
# drawn whole, so the branches and the current gain keep the correlation that the samples show. The
# untrimmed Zt of function_mismatch may spread more (the loop, the OTA's offset); that rest is drawn
# as one more factor, so that the population spreads as the transistors did.

def current_gain(params):
    return (params.C_1 + params.C_S + params.C_2) / params.C_2


def departures(corner_records):
    nominal = corner_records["nominal"]
    g0 = branch_fit(nominal["R_d"])
    k0 = current_gain(nominal["params"])
    rows = []
    for sample in corner_records["samples"]:
        rows.append(list(branch_fit(sample["R_d"]) / g0 - 1.0) + [current_gain(sample["params"]) / k0 - 1.0])
    return np.array(rows)


def spreads(corner_records, function_values):
    d = departures(corner_records)
    cov = np.cov(d, rowvar=False, ddof=1)
    nominal = corner_records["nominal"]
    zt16 = [zt(nominal, trim.CODE_NOMINAL, 1.0, 1.0 + row[-1], die_curve(nominal, row[:-1])) for row in d]
    sigma_blocks = relative_sd(zt16)
    sigma_zt = relative_sd(function_values)
    sigma_rest = math.sqrt(max(0.0, sigma_zt ** 2 - sigma_blocks ** 2))
    sd = np.sqrt(np.diag(cov))
    corr_R_k = float(np.corrcoef(d[:, 0], d[:, -1])[0, 1]) if sd[0] > 0 and sd[-1] > 0 else 0.0
    return {"cov": cov.tolist(), "sigma_branches": [float(x) for x in sd[:BRANCHES]],
            "sigma_k": float(sd[-1]), "corr_base_k": corr_R_k, "sigma_blocks": sigma_blocks,
            "sigma_zt": sigma_zt, "sigma_rest": sigma_rest}


class ModelInstrument:
    """A die of the model on the tester: measure(code, seq) -> trim.Reading."""

    def __init__(self, record, R_d, k_scale, rest):
        self.record, self.R_d, self.k_scale, self.rest = record, R_d, k_scale, rest

    def measure(self, code, seq, gain_range=0):
        p = at_code(self.record, code, 1.0, self.k_scale, self.R_d, gain_range)
        value = abs(model.Z_t(F_TEST, p)) * self.rest
        return trim.Reading(seq=seq, code=code, zt_ohm=value,
                            integration_s=trim.MIN_PRODUCTION_INTEGRATION_S, noiseless=True,
                            zin_ohm=input_impedance(p),
                            zt_source_ohm=abs(model.Z_t(F_TEST, sensor_attached(p))) * self.rest,
                            gain_range=gain_range)


def population(record, sigma, dies=DIES, seed=SEED):
    rng = np.random.default_rng(seed)
    cov = np.asarray(sigma["cov"], dtype=float)
    draws = rng.multivariate_normal(np.zeros(len(cov)), cov, size=dies, method="eigh")
    rest = rng.standard_normal(dies)
    before, after, after_src, codes, rejected = [], [], [], [], 0
    before_r1, after_r1 = [], []
    for d, z_rest in zip(draws, rest):
        die = ModelInstrument(record, die_curve(record, d[:BRANCHES]), 1 + d[BRANCHES],
                              1 + sigma["sigma_rest"] * z_rest)
        result = trim.trim(die)
        before.append(result.zt_pre_ohm)
        before_r1.append(die.measure(trim.CODE_NOMINAL, 0, gain_range=1).zt_ohm)
        if result.passed:
            after.append(result.zt_ohm)
            after_r1.append(result.zt_range1_ohm)
            after_src.append([r for r in result.readings if r.code == result.code and r.gain_range == 0][-1].zt_source_ohm)
            codes.append(result.code)
        else:
            rejected += 1
    before, after, after_src = np.array(before), np.array(after), np.array(after_src)
    before_r1, after_r1 = np.array(before_r1), np.array(after_r1)
    target_r1 = trim.ZT_RANGE1_OHM
    target = trim.ZT_TARGET_OHM
    if len(after) == 0:
        raise RecordError(f"every one of {dies} dies was rejected by the trim")
    return {
        "dies": dies, "seed": seed, "rejected": rejected,
        "before_mean_kohm": float(before.mean() / 1e3),
        "before_sd_pct": float(100 * before.std() / before.mean()),
        "before_min_kohm": float(before.min() / 1e3), "before_max_kohm": float(before.max() / 1e3),
        "before_within": float(np.mean(abs(before / target - 1) <= WITHIN)),
        "after_mean_kohm": float(after.mean() / 1e3),
        "after_sd_pct": float(100 * after.std() / after.mean()),
        "after_min_kohm": float(after.min() / 1e3), "after_max_kohm": float(after.max() / 1e3),
        "after_within": float(np.sum(abs(after / target - 1) <= WITHIN) / dies),
        "after_src_min_kohm": float(after_src.min() / 1e3),
        "after_src_max_kohm": float(after_src.max() / 1e3),
        "after_src_within": float(np.sum(abs(after_src / target - 1) <= WITHIN) / dies),
        "r1_before_mean_kohm": float(before_r1.mean() / 1e3),
        "r1_before_sd_pct": float(100 * before_r1.std() / before_r1.mean()),
        "r1_before_min_kohm": float(before_r1.min() / 1e3), "r1_before_max_kohm": float(before_r1.max() / 1e3),
        "r1_after_mean_kohm": float(after_r1.mean() / 1e3),
        "r1_after_sd_pct": float(100 * after_r1.std() / after_r1.mean()),
        "r1_after_min_kohm": float(after_r1.min() / 1e3), "r1_after_max_kohm": float(after_r1.max() / 1e3),
        "r1_after_within": float(np.sum(abs(after_r1 / target_r1 - 1) <= WITHIN) / dies),
        "codes": sorted(set(codes)),
        "before_kohm": [round(x / 1e3, 3) for x in before],
        "after_kohm": [round(x / 1e3, 3) for x in after],
        "r1_before_kohm": [round(x / 1e3, 3) for x in before_r1],
        "r1_after_kohm": [round(x / 1e3, 3) for x in after_r1],
    }


# RECORDS FOR THE DATASHEET

def curves(record):
    f = np.logspace(3, 8, 101)
    out = {"f_hz": [float(x) for x in f]}
    for code in (0, 16, 31):
        out[f"zt_code{code}_kohm"] = [float(x) for x in abs(model.Z_t(f, at_code(record, code))) / 1e3]
    out["zt_r1_code16_kohm"] = [float(x) for x in abs(model.Z_t(f, at_code(record, 16, gain_range=1))) / 1e3]
    out["trim_law_kohm"] = [zt(record, code) / 1e3 for code in range(32)]
    return out


def noise_curve(path):
    with open(path) as f:
        record = json.load(f)
    p = model.HalfCircuit.from_record(record["params"])
    n = model.NoiseSources(**record["noise"])
    f = np.logspace(5, 7, 41)
    return {"f_hz": [float(x) for x in f],
            "in_pa": [model.input_noise(x, p, n) * 1e12 for x in f],
            "terms_pa": {name: [model.noise_terms(x, p, n)[name] * 1e12 for x in f]
                         for name in model.noise_terms(1e6, p, n)}}


def model_figures(record, path):
    """The nominal record's parameters and the model's main figures, for the datasheet."""
    p = record["params"]
    p1 = record["params_r1"]
    with open(path) as f:
        raw = json.load(f)
    n = model.NoiseSources(**raw["noise"])
    code = record["trim"]["code"]
    return {
        "A_0_db": 20 * math.log10(p.A_0), "f_0_khz": p.omega_0 / 2e3 / math.pi,
        "C_in_ff": p.C_in * 1e15, "C_1_ff": p.C_1 * 1e15, "C_S_ff": p.C_S * 1e15,
        "C_2_ff": p.C_2 * 1e15, "g_m1_us": p.g_m1 * 1e6, "g_ds1_us": p.g_ds1 * 1e6,
        "R_bias_mohm": p.R_bias / 1e6, "R_p_mohm": p.R_p / 1e6, "R_d16_kohm": p.R_d / 1e3,
        "C_out16_ff": p.C_out * 1e15, "G_0": model.G_0(p), "m": model.m(p),
        "f_p2_mhz": model.omega_p2(p) / 2e6 / math.pi,
        "bw_mhz": model.Delta_omega_BW(p) / 2e6 / math.pi,
        "f_low_khz": model.omega_Rp(p) / 2e3 / math.pi,
        "zt16_kohm": zt(record, 16) / 1e3, "code": code, "zt_code_kohm": zt(record, code) / 1e3,
        "zt_tran_kohm": record["trim"]["zt_ohm"] / 1e3, "err_pct": record["err_pct"],
        **raw["unfitted"],
        "in_10m_pa": model.input_noise(10e6, p, n) * 1e12,
        "v_nd_nv": n.v_nd * 1e9, "i_sink_pa": n.i_sink * 1e12,
        "C_2_r1_ff": p1.C_2 * 1e15, "f_0_r1_khz": p1.omega_0 / 2e3 / math.pi,
        "m_r1": model.m(at_code(record, code, gain_range=1)),
        "zt_r1_model_kohm": zt(record, code, gain_range=1) / 1e3,
        "zt_r1_tran_kohm": record["trim"]["zt_range1_ohm"] / 1e3, "err_r1_pct": record["err_r1_pct"],
        "in_10m_r1_pa": model.input_noise(10e6, p1, n) * 1e12,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m ctia.population RECORDS_FOLDER VALUES_CSV OUT_JSON", file=sys.stderr)
        return 2
    folder, values_csv, out_path = argv[1:]
    try:
        records = collect(folder)
        function = read_values(values_csv, "function_mismatch")
        result = {"written_by": "ctia/population.py (make monte-carlo)", "corners": {}}
        for corner in CORNERS:
            if corner not in function:
                raise RecordError(f"{values_csv}: no function_mismatch values at {corner}")
            rec = records[corner]
            sigma = spreads(rec, function[corner])
            nominal_path = rec["nominal_path"]
            result["corners"][corner] = {
                "sigma": sigma,
                "model_err_pct": [s["err_pct"] for s in [rec["nominal"]] + rec["samples"]],
                "function_mismatch_kohm": function[corner],
                "population": population(rec["nominal"], sigma),
                "curves": curves(rec["nominal"]),
                "noise": noise_curve(nominal_path),
                "trim_tran": rec["nominal"]["trim"],
                "model": model_figures(rec["nominal"], nominal_path),
            }
    except (RecordError, model.ModelError) as exc:
        print(f"population: {exc}", file=sys.stderr)
        return 1
    with open(out_path, "w") as f:
        json.dump(result, f, indent=1)
    for corner, r in result["corners"].items():
        p = r["population"]
        print(f"{corner}: before {p['before_mean_kohm']:.1f} kOhm sd {p['before_sd_pct']:.2f} %, "
              f"after {p['after_min_kohm']:.1f} to {p['after_max_kohm']:.1f} kOhm "
              f"sd {p['after_sd_pct']:.2f} %, within 3 %: {100 * p['after_within']:.1f} %, "
              f"source-referred {p['after_src_min_kohm']:.1f} to {p['after_src_max_kohm']:.1f} kOhm, "
              f"rejected {p['rejected']}; RANGE = 1 before sd {p['r1_before_sd_pct']:.2f} %, after "
              f"{p['r1_after_min_kohm']:.1f} to {p['r1_after_max_kohm']:.1f} kOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
