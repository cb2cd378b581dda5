import math
import os

import numpy as np
import pytest

from ctia import tester, trim

VDD = 1.8


ZIN = -2.07e3j     # a capacitive input impedance: 0.65 % of the source current stays in the sensor


class FakeSession:
    def __init__(self, workdir, zt=300e3, phase=0.05, pins=None, write=True, columns=20, zin=ZIN,
                 ratio=3.0, range_pin=None):
        self.workdir, self.zt, self.phase = workdir, zt, phase
        self.pins, self.write, self.columns, self.zin = pins, write, columns, zin
        self.ratio, self.range_pin = ratio, range_pin
        self.commands = []

    def command(self, cmds, tag):
        self.commands.extend(cmds)
        if not self.write:
            return ""
        name = [c for c in cmds if c.startswith("wrdata")][0].split()[1]
        applied = int([c for c in cmds if c.startswith("alterparam rng=")][-1].split("=")[1])
        zt = self.zt / (self.ratio if applied else 1.0)
        range_pin = applied if self.range_pin is None else self.range_pin
        t = np.linspace(0.0, tester.T_RAMP + tester.T_SETTLE + tester.CYCLES / tester.F_TEST, 3001)
        w = 2 * math.pi * tester.F_TEST
        i_d = tester.I_TEST * np.sin(w * t)
        v = zt * tester.I_TEST * np.sin(w * t + self.phase)
        v_x = abs(self.zin) * tester.I_TEST * np.sin(w * t + np.angle(self.zin))
        k = 1 + self.zin * (1j * w * tester.C_SENSOR + 1 / tester.R_SENSOR)
        i_src = abs(k) * tester.I_TEST * np.sin(w * t + np.angle(k))
        pins = self.pins if self.pins is not None else [1, 0, 0, 0, 0]
        cols = [t, v, t, i_d, t, v_x, t, i_src] + sum(([t, np.full_like(t, p * VDD)] for p in pins + [range_pin]), [])
        data = np.column_stack(cols[: self.columns])
        np.savetxt(os.path.join(self.workdir, name), data)
        return ""


def make_tester(tmp_path, **kw):
    tst = object.__new__(tester.NgspiceTester)
    tst.workdir, tst.vdd, tst.temp, tst.built_temp = str(tmp_path), VDD, None, None
    tst.session = FakeSession(str(tmp_path), **kw)
    return tst


def test_known_record_gives_zt_and_code(tmp_path):
    tst = make_tester(tmp_path, zt=287.5e3)
    reading = tst.measure(16, 1)
    assert reading.zt_ohm == pytest.approx(287.5e3, rel=2e-3)     # a factor of 2 is far outside
    assert reading.code == 16
    assert reading.noiseless and reading.seq == 1


def test_known_record_gives_input_impedance_and_source_referred_zt(tmp_path):
    tst = make_tester(tmp_path, zt=300e3)
    reading = tst.measure(16, 1)
    assert reading.zin_ohm.real == pytest.approx(0, abs=20)
    assert reading.zin_ohm.imag == pytest.approx(-2.07e3, rel=2e-3)
    assert reading.loss == pytest.approx(1 / 1.0065, rel=1e-4)
    assert reading.zt_source_ohm == pytest.approx(300e3 / 1.0065, rel=2e-3)


def test_code_is_set_one_parameter_a_command(tmp_path):
    tst = make_tester(tmp_path, pins=[1, 0, 0, 1, 1])
    tst.measure(19, 1)
    sets = [c for c in tst.session.commands if c.startswith("alterparam")]
    assert sets == ["alterparam b4=1", "alterparam b3=0", "alterparam b2=0", "alterparam b1=1",
                    "alterparam b0=1", "alterparam rng=0"]


def test_pins_are_read_back(tmp_path):
    # the pins say 8 (01000) while 16 was asked: the reading carries 8 and the procedure refuses it
    tst = make_tester(tmp_path, pins=[0, 1, 0, 0, 0])
    reading = tst.measure(16, 1)
    assert reading.code == 8
    with pytest.raises(trim.PartFailed):
        trim.check_reading(reading, 1, 16)


def test_pins_are_altered_in_place_and_a_new_temperature_rebuilds(tmp_path):
    tst = make_tester(tmp_path, pins=[1, 0, 0, 1, 1])
    tst.measure(19, 1)
    assert "reset" not in tst.session.commands
    assert "alter vb4 dc=1.8" in tst.session.commands and "alter vb0 dc=1.8" in tst.session.commands
    assert "alter vb3 dc=0" in tst.session.commands and "alter vrange dc=0" in tst.session.commands
    tst.session.commands.clear()
    tst.set_temp(85)
    tst.measure(19, 2)
    assert tst.session.commands.index("reset") < tst.session.commands.index("option temp=85")
    assert not any(c.startswith("alter v") for c in tst.session.commands)


def test_range_is_set_and_read_back(tmp_path):
    tst = make_tester(tmp_path, zt=300e3)
    reading = tst.measure(16, 1, gain_range=1)
    assert "alterparam rng=1" in tst.session.commands
    assert reading.gain_range == 1
    assert reading.zt_ohm == pytest.approx(100e3, rel=2e-3)
    trim.check_reading(reading, 1, 16, gain_range=1)


def test_dead_range_pin_is_refused(tmp_path):
    # the pin stays low while 1 is driven: the reading says so and the procedure refuses it
    tst = make_tester(tmp_path, zt=300e3, range_pin=0)
    reading = tst.measure(16, 1, gain_range=1)
    assert reading.gain_range == 0
    with pytest.raises(trim.PartFailed):
        trim.check_reading(reading, 1, 16, gain_range=1)


def test_missing_record_fails(tmp_path):
    tst = make_tester(tmp_path, write=False)
    with pytest.raises(tester.TesterError):
        tst.measure(16, 1)


def test_stale_record_is_removed_before_the_run(tmp_path):
    # a record left from an earlier run with the same name must not be read again
    stale = tmp_path / "record_001.txt"
    stale.write_text("0 1\n")
    tst = make_tester(tmp_path, write=False)
    with pytest.raises(tester.TesterError):
        tst.measure(16, 1)
    assert not stale.exists()


def test_garbled_record_fails(tmp_path):
    tst = make_tester(tmp_path, columns=14)
    with pytest.raises(tester.TesterError):
        tst.measure(16, 1)


def test_sign_slip_fails(tmp_path):
    tst = make_tester(tmp_path, phase=math.pi)
    with pytest.raises(tester.TesterError):
        tst.measure(16, 1)


class ClosingTester:
    """An NgspiceTester on the stand-in session, as main() gets it from signoff_tester()."""

    def __new__(cls, tmp_path, **kw):
        tst = make_tester(tmp_path, **kw)
        tst.close = lambda: None
        return tst


def test_rejected_part_fails_the_trim_command(tmp_path, monkeypatch, capsys):
    # the pins always read code 16, so the procedure refuses the reading at the predicted code
    monkeypatch.setattr(tester, "signoff_tester", lambda: ClosingTester(tmp_path, zt=330e3))
    status = tester.main(["tester", "trim"])
    out, err = capsys.readouterr()
    assert status != 0
    assert "zt_kohm" not in out.replace("zt_pre_kohm", "")
    assert "part rejected" in err and "pins read back code 16" in err


def test_passing_part_prints_its_trimmed_zt(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tester, "signoff_tester", lambda: ClosingTester(tmp_path, zt=300e3))
    status = tester.main(["tester", "trim"])
    out, _ = capsys.readouterr()
    assert status == 0
    assert "code = 16" in out
    assert "zt_kohm = 300.0" in out
    assert "zt_src_kohm = 298.0" in out         # 300 / 1.0065
    assert "loss_pct = 0.6" in out
    assert "zt_r1_kohm = 100.0" in out


def test_range_stuck_at_0_fails_the_trim_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tester, "signoff_tester", lambda: ClosingTester(tmp_path, zt=300e3, ratio=1.0))
    status = tester.main(["tester", "trim"])
    out, err = capsys.readouterr()
    assert status != 0
    assert "zt_kohm" not in out.replace("zt_pre_kohm", "")
    assert "RANGE = 1" in err


def test_deck_takes_the_extracted_macro_when_the_netlist_holds_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctia VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE\n.ends\n")
    assert not tester.macro_include(str(netlist)).startswith(".include")
    netlist.write_text(".subckt ctia_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN\n.ends\n")
    assert tester.macro_include(str(netlist)).endswith("ip/ctia.sp")
