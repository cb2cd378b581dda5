import math

import pytest

from ctia import model, model_bench

# Schmidt et al., ICECS 2021, Table I, with the Fig. 2 capacitors (C1 = 1 pF, C2 = 100 fF) and
# C_in at the low end of its range (100 fF). Hand arithmetic:
#   G_0 = (1.1p x 100 + 0.1p)/(0.1p + 0.11p x 100 + 0.1p) = 110.1/11.2 = 9.8304
#   C_m = 1 pF, C_T^2 = 0.21 pF^2, gamma = 1.12
#   omega_p2 = sqrt(300u x 68e6 x 11.1p/(0.21e-24 x 1.12)) = 9.812e8 rad/s
#   m = 9.812e8 x (1.31e-24 x 1.12 + 4.412e-12 x 0.2p)/(2 x 300u x 11.1p) = 0.3462
#   Delta_omega_p2 = 9.812e8 x sqrt(0.7603 + sqrt(0.7603^2 + 1)) = 1.3934e9 rad/s
#   G_TIA = 30 kOhm x 9.8304 = 294.9 kOhm
TABLE_I = dict(A_0=100.0, omega_0=68e6, C_in=100e-15, C_OA=10e-15, C_1=1e-12, C_S=0.0, C_2=100e-15,
               g_m1=300e-6, g_ds1=4e-6, R_bias=100e3, R_p=1e15, R_d=30e3, C_out=1e-15,
               g_mb1=49.6e-6, R_in=100e3)

# our half circuit with an ideal OTA: Zt = R_d (C_1 + C_S + C_2)/C_2 = 15k x 1.5p/75f = 300 kOhm
IDEAL = dict(A_0=1e9, omega_0=1e3, C_in=0.3e-12, C_OA=0.0, C_1=1.325e-12, C_S=100e-15, C_2=75e-15,
             g_m1=0.6e-3, g_ds1=5e-6, R_bias=200e6, R_p=130e6, R_d=15e3, C_out=1e-15)


def table_i(**changes):
    return model.HalfCircuit(**{**TABLE_I, **changes})


def test_table_i_case_gives_the_hand_figures():
    p = table_i()
    assert model.G_0(p) == pytest.approx(9.8304, rel=1e-4)
    assert model.omega_p2(p) == pytest.approx(9.812e8, rel=1e-3)
    assert model.m(p) == pytest.approx(0.3462, rel=1e-3)
    assert model.Delta_omega_p2(p) == pytest.approx(1.3934e9, rel=1e-3)
    assert model.G_TIA(p) == pytest.approx(294.9e3, rel=1e-3)


def test_known_answer_rejects_a_factor_of_two(monkeypatch):
    right = model.omega_p2(table_i())
    monkeypatch.setattr(model, "C_T2", lambda p: 2 * (p.C_in * p.C_1 + p.C_2 * p.C_in + p.C_1 * p.C_2))
    assert abs(model.omega_p2(table_i()) / right - 1) > 0.2


def test_ideal_ota_gives_the_capacitor_ratio():
    p = model.HalfCircuit(**IDEAL)
    assert model.G_TIA(p) == pytest.approx(300e3, rel=1e-6)
    assert abs(model.Z_t(1e6, p)) == pytest.approx(300e3, rel=2e-3)


def test_zt_is_positive_real_in_band():
    # a sign slip in any section would turn the phase by 180 degrees
    z = model.Z_t(1e6, model.HalfCircuit(**IDEAL))
    assert z.real > 0
    assert abs(math.degrees(math.atan2(z.imag, z.real))) < 5


def test_low_section_is_normalised_to_one_in_band():
    # omega_z1 is 9.1e6 rad/s here, so at 1 GHz the section is within 1e-5 of 1
    p = table_i(R_in=math.inf)
    s = 2j * math.pi * 1e9
    assert abs(model.H_model(s, p) / model.H_p2(s, p)) == pytest.approx(1.0, abs=1e-4)


def test_pseudo_resistor_sets_the_low_corner():
    p = model.HalfCircuit(**{**IDEAL, "R_p": 100e6, "R_bias": 1e15})
    f_corner = 1 / (2 * math.pi * 100e6 * 75e-15)
    assert model.omega_Rp(p) / (2 * math.pi) == pytest.approx(f_corner, rel=1e-9)
    ratio = abs(model.Z_t(f_corner, p)) / abs(model.Z_t(1e6, p))
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_bandwidth_takes_the_lesser_in_either_order():
    slow_output = table_i(C_out=10e-12)      # output pole 3.3e6 rad/s, far below Delta_omega_p2
    assert model.Delta_omega_BW(slow_output) == pytest.approx(1 / (30e3 * 10e-12))
    fast_output = table_i(C_out=1e-15)       # output pole 3.3e10 rad/s
    assert model.Delta_omega_BW(fast_output) == pytest.approx(model.Delta_omega_p2(fast_output))


def test_output_pole_reads_rd_over_one_plus_s_rd_cout():
    p = model.HalfCircuit(**{**IDEAL, "C_out": 1e-12})
    f_out = 1 / (2 * math.pi * 15e3 * 1e-12)
    low = abs(model.Z_t(1e5, p))
    assert abs(model.Z_t(f_out, p)) / low == pytest.approx(1 / math.sqrt(2), rel=0.03)


def test_missing_parameter_fails():
    record = {k: v for k, v in IDEAL.items() if k != "C_2"}
    with pytest.raises(model.ModelError, match="C_2"):
        model.HalfCircuit.from_record(record)


@pytest.mark.parametrize("value", ["12..5f", None, float("nan"), -1.0, float("inf")])
def test_garbled_parameter_fails(value):
    with pytest.raises(model.ModelError):
        model.HalfCircuit.from_record({**IDEAL, "R_d": value})


def test_unknown_parameter_fails():
    with pytest.raises(model.ModelError, match="C_3"):
        model.HalfCircuit.from_record({**IDEAL, "C_3": 1e-15})


# NOISE
# At 10 MHz with v_nd = 10 nV/rtHz, C_sensor 0.5 pF, C_in 0.3 pF, C_1 (with C_S) 1.425 pF and C_2
# 75 fF: C_1 C_2/(C_1 + C_2) = 71.25 fF, so i = 10n x 2 pi 10M x 0.87125 pF = 0.5474 pA/rtHz.
# The sink's 8 pA/rtHz over k = 20 is 0.4 pA/rtHz; R_d = 15 kOhm at 300 K over k:
# sqrt(8 kT/15k)/20 = 0.0744 pA/rtHz.

NOISE = model.NoiseSources(v_nd=10e-9, i_sink=8e-12, T=300.0, C_sensor=0.5e-12, R_sensor=1e15)


def test_noise_terms_give_the_hand_figures():
    terms = model.noise_terms(10e6, model.HalfCircuit(**IDEAL), NOISE)
    assert terms["ota"] == pytest.approx(0.5474e-12, rel=1e-3)
    assert terms["sink"] == pytest.approx(0.4e-12, rel=1e-6)
    assert terms["drain_load"] == pytest.approx(0.0744e-12, rel=2e-3)
    total = model.input_noise(10e6, model.HalfCircuit(**IDEAL), NOISE)
    assert total == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))


def test_ota_noise_grows_with_frequency():
    p = model.HalfCircuit(**IDEAL)
    ratio = model.noise_terms(10e6, p, NOISE)["ota"] / model.noise_terms(1e6, p, NOISE)["ota"]
    assert ratio == pytest.approx(10.0, rel=1e-6)


# THE BENCH'S READERS

@pytest.mark.parametrize("text, value", [("10f", 10e-15), ("1.5meg", 1.5e6), ("2k", 2e3),
                                         ("0.5p", 0.5e-12), ("3", 3.0), ("1e-15", 1e-15)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f10", "1..5p", "ten"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number(text)


def test_top_netlist_gives_blocks():
    instances = model_bench.read_top()
    assert instances["XOTA"].split()[-1] == "ctia_ota"


def test_top_with_an_estimated_load_fails(tmp_path):
    text = open(model_bench.TOP).read().replace(".ends ctia", "CWSP SP VSS 15f\n.ends ctia")
    broken = tmp_path / "ctia.sp"
    broken.write_text(text)
    with pytest.raises(model_bench.BenchError, match="CWSP"):
        model_bench.read_top(str(broken))


ROUTE_NETLIST = """.subckt ctia VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
C0 INP VSS 12f
C1 INP SP 1f
C2 sp VSS 30f
.ends
.subckt ctia_cfb VSS XP XN SP SN
C0 XP VSS 4f
C1 SP VSS 20f
.ends
.subckt ctia_pseudores VDD VSS XP XN SP SN VPR
C0 XP VSS 2f
.ends
"""


def route_instances():
    return {"XCFB": "XCFB VSS INP INN SP SN ctia_cfb", "XPR": "XPR VDD VSS INP INN SP SN VPR ctia_pseudores"}


def test_route_load_is_the_flat_net_less_the_blocks_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ROUTE_NETLIST)
    loads = model_bench.route_loads(str(netlist), route_instances())
    assert model_bench.wire_load(loads, "INP") == pytest.approx(7e-15)    # 12 + 1 - 4 - 2
    assert model_bench.wire_load(loads, "SP") == pytest.approx(11e-15)    # 30 + 1 - 20
    assert model_bench.wire_load(loads, "INN") == pytest.approx(0.0)


def test_route_load_without_an_extracted_macro_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ROUTE_NETLIST.split(".ends", 1)[1].lstrip("\n"))
    with pytest.raises(model_bench.BenchError, match="no extracted ctia"):
        model_bench.route_loads(str(netlist), route_instances())


def test_negative_route_load_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ROUTE_NETLIST.replace("C0 INP VSS 12f", "C0 INP VSS 1f"))
    with pytest.raises(model_bench.BenchError, match="INP"):
        model_bench.route_loads(str(netlist), route_instances())


def test_top_without_a_block_fails(tmp_path):
    text = open(model_bench.TOP).read()
    broken = tmp_path / "ctia.sp"
    broken.write_text("\n".join(l for l in text.splitlines() if not l.startswith("XTRIM")))
    with pytest.raises(model_bench.BenchError, match="XTRIM"):
        model_bench.read_top(str(broken))


def test_missing_or_nan_figure_fails():
    with pytest.raises(model_bench.BenchError, match="c_drain"):
        model_bench.need({"a0_db": 60.0}, "deck", "a0_db", "c_drain")
    with pytest.raises(model_bench.BenchError, match="a0_db"):
        model_bench.need({"a0_db": float("nan")}, "deck", "a0_db")
