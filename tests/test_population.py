import json

import pytest

from ctia import population, trim

CASE = "tests/cases/model_record_tt.json"
NO_SPREAD = {"sigma_R": 0.0, "sigma_k": 0.0, "sigma_rest": 0.0}


def test_record_gives_the_trim_law():
    record = population.read_record(CASE)
    z0, z16, z31 = (population.zt(record, code) for code in (0, 16, 31))
    assert z16 == pytest.approx(299.75e3, rel=1e-3)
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
    assert result["codes"] == [16]
    assert result["after_within"] == 1.0
    assert result["after_sd_pct"] == pytest.approx(0.0, abs=1e-9)


def test_high_and_low_dies_take_lower_and_higher_codes():
    record = population.read_record(CASE)
    high = trim.trim(population.ModelInstrument(record, 1.03, 1.0, 1.0))
    low = trim.trim(population.ModelInstrument(record, 0.97, 1.0, 1.0))
    assert high.passed and low.passed
    assert high.code < 16 < low.code


def test_relative_sd_known_answer():
    assert population.relative_sd([99.0, 101.0]) == pytest.approx(1.41421356 / 100, rel=1e-6)


def test_spread_rest_fills_what_the_blocks_leave():
    samples = [{"R_d": [1.0] * 16 + [r] + [1.0] * 15,
                "params": population.read_record(CASE)["params"]} for r in (0.99, 1.01)]
    sigma = population.spreads({"samples": samples}, [97.0, 103.0])
    assert sigma["sigma_R"] == pytest.approx(0.014142, rel=1e-3)
    assert sigma["sigma_k"] == 0.0
    assert sigma["sigma_rest"] == pytest.approx((0.042426 ** 2 - 0.014142 ** 2) ** 0.5, rel=1e-3)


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
