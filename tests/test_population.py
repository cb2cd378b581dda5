import json

import pytest

from ctia import population, trim

CASE = "tests/cases/model_record_tt.json"
NO_SPREAD = {"cov": [[0.0] * 7 for _ in range(7)], "sigma_rest": 0.0}


def test_record_gives_the_trim_law():
    record = population.read_record(CASE)
    z0, z16, z31 = (population.zt(record, code) for code in (0, 16, 31))
    assert z16 == pytest.approx(296.21e3, rel=1e-3)     # the tt record's model, 1.2 % under the tester
    assert z0 < z16 < z31
    assert z31 / z0 == pytest.approx(1.2 / 0.8125, rel=0.03)


def test_current_gain_scale_moves_zt_in_proportion():
    record = population.read_record(CASE)
    ratio = population.zt(record, 16, k_scale=1.03) / population.zt(record, 16)
    assert ratio == pytest.approx(1.03, rel=1e-3)


def test_dies_without_spread_trim_alike():
    record = population.read_record(CASE)
    result = population.population(record, NO_SPREAD, dies=20)
    assert result["rejected"] == 0
    assert result["codes"] == [17]                    # 80 (1.2 - 296.2/300 x 0.9968) = 17.26
    assert result["after_within"] == 1.0
    assert result["r1_after_sd_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["r1_after_min_kohm"] == pytest.approx(result["after_min_kohm"] / 2.9966, rel=0.01)
    assert result["after_sd_pct"] == pytest.approx(0.0, abs=1e-9)


def test_range1_record_gives_a_third_of_zt():
    record = population.read_record(CASE)
    ratio = population.zt(record, 16) / population.zt(record, 16, gain_range=1)
    assert ratio == pytest.approx(3.0, rel=0.01)


def test_record_without_range1_parameters_fails(tmp_path):
    raw = json.load(open(CASE))
    del raw["params_r1"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(population.RecordError):
        population.read_record(str(path))


def test_high_and_low_dies_take_lower_and_higher_codes():
    record = population.read_record(CASE)
    high = trim.trim(population.ModelInstrument(record, [r * 1.03 for r in record["R_d"]], 1.0, 1.0))
    low = trim.trim(population.ModelInstrument(record, [r * 0.97 for r in record["R_d"]], 1.0, 1.0))
    assert high.passed and low.passed
    assert high.code < 16 < low.code


def test_relative_sd_known_answer():
    assert population.relative_sd([99.0, 101.0]) == pytest.approx(1.41421356 / 100, rel=1e-6)


def test_branch_fit_known_answer():
    g = [0.8125, 0.2, 0.1, 0.05, 0.025, 0.0125]          # G0 = 1: the trim law's branches
    R = population.array_R(g)
    assert R[16] == pytest.approx(1.0) and R[0] == pytest.approx(1 / 1.2) and R[31] == pytest.approx(1 / 0.8125)
    assert population.branch_fit(R) == pytest.approx(g, rel=1e-9)


def test_branch_departure_moves_only_its_codes():
    record = population.read_record(CASE)
    curve = population.die_curve(record, [0, 0, 0, 0, 0, 0.02])   # bit 0's branch 2 % strong
    assert curve[1] == pytest.approx(record["R_d"][1], rel=1e-12)  # bit 0 off at code 1
    assert curve[0] < record["R_d"][0]


def make_samples(pairs):
    base = population.read_record(CASE)
    samples = []
    for r, k in pairs:
        params = base["params"]
        C_12 = (params.C_1 + params.C_S + params.C_2) * k - params.C_2
        p = population.model.HalfCircuit(**{**vars(params), "C_1": C_12 - params.C_S})
        samples.append({"R_d": [x * r for x in base["R_d"]], "params": p})
    return {"nominal": base, "samples": samples}


def test_spread_keeps_the_samples_correlation():
    # R_d and the current gain rise together in the samples, so Zt16 spreads wider than either
    together = population.spreads(make_samples([(0.99, 0.99), (1.01, 1.01), (1.0, 1.0)]), [300.0] * 3)
    apart = population.spreads(make_samples([(0.99, 1.01), (1.01, 0.99), (1.0, 1.0)]), [300.0] * 3)
    assert together["corr_base_k"] == pytest.approx(-1.0, abs=1e-3)   # conductance falls as R_d rises
    assert apart["corr_base_k"] == pytest.approx(1.0, abs=1e-3)
    assert together["sigma_blocks"] > 0.015 > 0.001 > apart["sigma_blocks"]


def test_spread_rest_fills_what_the_blocks_leave():
    sigma = population.spreads(make_samples([(0.99, 1.0), (1.01, 1.0)]), [97.0, 103.0])
    assert sigma["sigma_blocks"] == pytest.approx(0.014142, rel=2e-3)
    assert sigma["sigma_rest"] == pytest.approx((0.042426 ** 2 - 0.014142 ** 2) ** 0.5, rel=2e-3)


def test_model_input_impedance_gives_a_small_loss():
    record = population.read_record(CASE)
    p = population.at_code(record, 16)
    loss = trim.source_loss(population.input_impedance(p))
    src = population.zt(record, 16, with_sensor=True) / population.zt(record, 16)
    assert loss == pytest.approx(src, rel=1e-9)
    assert 0.95 < loss < 1.0


def test_record_short_of_codes_fails(tmp_path):
    record = json.load(open(CASE))
    record["R_d"] = record["R_d"][:31]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record))
    with pytest.raises(population.RecordError, match="32 codes"):
        population.read_record(str(path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "params": ')
    with pytest.raises(population.RecordError):
        population.read_record(str(path))


def test_values_without_the_row_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nf_low,fast,16.1,kHz,schematic\n")
    with pytest.raises(population.RecordError, match="function_mismatch"):
        population.read_values(str(path), "function_mismatch")
