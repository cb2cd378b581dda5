import math
import os
import queue
import subprocess
import sys
import threading

import numpy as np

from . import lockin, trim

F_TEST = trim.F_TEST_HZ  # Hz, mid-band
I_TEST = 10e-9          # A, peak of i_d: the largest input at which S stays in its linear range
T_RAMP = 3e-6           # s, the tone's ramp-in
T_SETTLE = 2e-6         # s, after the ramp
CYCLES = 5              # lock-in cycles; noiseless, so 5 read as 10 do
T_STEP_MAX = 10e-9      # s, 100 points a cycle; 5 ns reads Zt within 0.003 % of this
PHASE_LIMIT_DEG = 60.0  # Zt is real and positive at 1 MHz; a phase beyond this is a slip or a sign
HANG_GUARD_S = 1800     # a stuck ngspice is killed; the run's own limit is ngspice's step count
C_SENSOR = trim.SENSOR_C_F   # F, the sensor model a side, and its leak to VCM
R_SENSOR = trim.SENSOR_R_OHM  # Ohm
COLUMNS = 20                 # wrdata: time and value of each of the ten vectors below

DECK = """* algid-ctia tester deck: whole macro, sensor model, 1 MHz test tone (written by ctia/tester.py)
.include {header}
.include {netlist}
{top}
.param b4={b4} b3={b3} b2={b2} b1={b1} b0={b0} rng=0
.param iamp={iamp} ftest={ftest} tramp={tramp}
Vdd vdd 0 {{vdd}}
* bench reference: 10 uA into IREF from a current source with 10 MOhm across it
Iref vdd iref 10u
Rref vdd iref 10meg
* trim pins driven from VDD or VSS through 1 kOhm
Vb4 tb4 0 {{b4*vdd}}
Rb4 tb4 trim4 1k
Vb3 tb3 0 {{b3*vdd}}
Rb3 tb3 trim3 1k
Vb2 tb2 0 {{b2*vdd}}
Rb2 tb2 trim2 1k
Vb1 tb1 0 {{b1*vdd}}
Rb1 tb1 trim1 1k
Vb0 tb0 0 {{b0*vdd}}
Rb0 tb0 trim0 1k
* RANGE likewise
Vrange trange 0 {{rng*vdd}}
Rrange trange range 1k
* sensor model a side: +-i_d/2, 0.5 pF to VSS, 10 MOhm to VCM; ammeters on the source and into the pin
Bsp 0 bp i = {{iamp/2}} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Vsrcp bp sp 0
Csp sp 0 {c_sensor:g}
Rsp sp vcm {r_sensor:g}
Vmp sp inp 0
Bsn 0 bn i = {{-iamp/2}} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Vsrcn bn sn 0
Csn sn 0 {c_sensor:g}
Rsn sn vcm {r_sensor:g}
Vmn sn inn 0
* outputs: 200 fF each
Cop outp 0 200f
Con outn 0 200f
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.save v(outp) v(outn) i(vmp) i(vmn) v(inp) v(inn) i(vsrcp) i(vsrcn) v(trim4) v(trim3) v(trim2) v(trim1)
+ v(trim0) v(range)
.end
"""


class TesterError(RuntimeError):
    """A simulation failed or its record can't be read."""


def bits(code):
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


class Session:
    """One ngspice process in pipe mode; commands go in, the output is read up to a marker."""

    def __init__(self, deck_path, workdir):
        self.workdir = workdir
        self.proc = subprocess.Popen(["ngspice", "-p", deck_path], cwd=workdir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1)
        self.lines = queue.Queue()
        self.log = open(os.path.join(workdir, "tester.log"), "w")
        threading.Thread(target=self._pump, daemon=True).start()
        self.command(["set num_threads=1"], "start")

    def _pump(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, cmds, tag):
        marker = f"TESTER_DONE_{tag}"
        for c in cmds + [f"echo {marker}"]:
            self.proc.stdin.write(c + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            try:
                line = self.lines.get(timeout=HANG_GUARD_S)
            except queue.Empty:
                self.proc.kill()
                raise TesterError(f"ngspice gave no answer to '{tag}'")
            if line is None:
                raise TesterError(f"ngspice ended during '{tag}' (status {self.proc.wait()})")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        text = "".join(out)
        for line in out:
            low = line.lower()
            if "error" in low or "failed" in low or "singular matrix" in low or "timestep too small" in low:
                raise TesterError(f"ngspice reported during '{tag}': {line.strip()}")
        return text

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        status = self.proc.wait()
        self.log.close()
        if status != 0:
            raise TesterError(f"ngspice exited with status {status}")


class NgspiceTester:
    """Instrument for ctia.trim: measure(code, seq) -> trim.Reading, on one part (one session)."""

    def __init__(self, workdir, header, netlist, top, vdd):
        self.workdir = workdir
        self.vdd = vdd
        deck = os.path.join(workdir, "tester.sp")
        b = bits(trim.CODE_NOMINAL)
        with open(deck, "w") as f:
            f.write(DECK.format(header=header, netlist=netlist, top=top, iamp=I_TEST, ftest=F_TEST,
                                tramp=T_RAMP, c_sensor=C_SENSOR, r_sensor=R_SENSOR,
                                b4=b[0], b3=b[1], b2=b[2], b1=b[3], b0=b[4]))
        self.session = Session(deck, workdir)
        self.temp = None
        self.built_temp = None

    def set_temp(self, temp):
        self.temp = temp

    def measure(self, code, seq, gain_range=0):
        record = os.path.join(self.workdir, f"record_{seq:03d}.txt")
        if os.path.exists(record):
            os.remove(record)
        b = bits(code)
        t_stop = T_RAMP + T_SETTLE + CYCLES / F_TEST
        # alterparam takes one parameter a command. The pins' sources are altered in place and the
        # circuit rebuilt only for a new temperature, because each transient's operating point then
        # starts from the last solution: the macro's first one takes about 9 s.
        cmds = [f"alterparam b{k}={v}" for k, v in zip((4, 3, 2, 1, 0), b)]
        cmds += [f"alterparam rng={gain_range}"]
        if self.temp != self.built_temp:
            cmds += ["reset", f"option temp={self.temp}"]
            self.built_temp = self.temp
        else:
            cmds += [f"alter vb{k} dc={v * self.vdd:g}" for k, v in zip((4, 3, 2, 1, 0), b)]
            cmds += [f"alter vrange dc={gain_range * self.vdd:g}"]
        cmds += [f"tran {T_STEP_MAX:g} {t_stop:g} 0 {T_STEP_MAX:g}",
                 f"wrdata {os.path.basename(record)} v(outp)-v(outn) i(vmp)-i(vmn) v(inp)-v(inn) "
                 "i(vsrcp)-i(vsrcn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(range)"]
        self.session.command(cmds, f"seq{seq}")
        if not os.path.exists(record):
            raise TesterError(f"record {record} was not written")
        data = np.loadtxt(record)
        if data.ndim != 2 or data.shape[1] != COLUMNS:
            raise TesterError(f"record {record} has shape {data.shape}, {COLUMNS} columns expected")
        t, vod, i_pin, v_x, i_src = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        z = lockin.ratio(t, vod, i_pin, F_TEST, CYCLES)
        phase = math.degrees(math.atan2(z.imag, z.real))
        if abs(phase) > PHASE_LIMIT_DEG:
            raise TesterError(f"Zt phase {phase:.1f} deg at code {code}: sign or phase slip")
        # The input impedance is what a tester reads on silicon; the source current is seen only
        # here, and gives the source-referred figure that the procedure itself never uses.
        zin = lockin.ratio(t, v_x, i_pin, F_TEST, CYCLES)
        z_src = lockin.ratio(t, vod, i_src, F_TEST, CYCLES)
        pins = data[-1, 9:19:2]
        echo = int("".join("1" if v > self.vdd / 2 else "0" for v in pins), 2)
        range_echo = 1 if data[-1, 19] > self.vdd / 2 else 0
        return trim.Reading(seq=seq, code=echo, zt_ohm=abs(z), integration_s=CYCLES / F_TEST,
                            noiseless=True, zin_ohm=complex(zin), zt_source_ohm=abs(z_src),
                            gain_range=range_echo)

    def close(self):
        self.session.close()


def signoff_tester():
    env = os.environ
    try:
        header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as exc:
        raise TesterError(f"{exc.args[0]} is not set: run this through signoff") from exc
    return NgspiceTester(workdir, header, netlist, macro_include(netlist), vdd)


def macro_include(netlist):
    """The macro as the netlist gives it: extracted, with its routes; else built from ip/ctia.sp."""
    with open(netlist) as f:
        if any(line.split()[:2] == [".subckt", "ctia"] for line in f):
            return "* ctia: extracted, in the netlist above"
    top = os.path.abspath(os.path.join("ip", "ctia.sp"))
    if not os.path.exists(top):
        raise TesterError(f"{top} not found: run from the project's root")
    return f".include {top}"


def run_trim(tester):
    """Trim one part; a part that fails its procedure raises PartFailed and prints no zt_kohm."""
    result = trim.Procedure(tester).run()
    if result.zt_pre_ohm is not None:
        print(f"zt_pre_kohm = {result.zt_pre_ohm / 1e3:.3f}")
    if not result.passed:
        raise trim.PartFailed(f"part rejected: {result.reason}")
    final = [r for r in result.readings if r.code == result.code and r.gain_range == 0][-1]
    print(f"code = {result.code}")
    print(f"loss_pct = {100 * (1 - result.loss):.3f}")
    print(f"zt_kohm = {result.zt_ohm / 1e3:.3f}")
    if final.zt_source_ohm is not None:
        print(f"zt_src_kohm = {final.zt_source_ohm / 1e3:.3f}")
    print(f"zt_r1_kohm = {result.zt_range1_ohm / 1e3:.3f}")
    print(f"range_ratio = {result.zt_ohm / result.zt_range1_ohm:.4f}")
    return result


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "tempco"):
        print("usage: python3 -m ctia.tester trim|tempco", file=sys.stderr)
        return 2
    try:
        tester = signoff_tester()
        try:
            result = run_trim(tester)
            if argv[1] == "tempco":
                worst = abs(result.zt_ohm / trim.ZT_TARGET_OHM - 1.0)
                for temp in (-20, 85):
                    tester.set_temp(temp)
                    reading = tester.measure(result.code, 100 + temp)
                    trim.check_reading(reading, 100 + temp, result.code)
                    dev = abs(reading.zt_ohm / trim.ZT_TARGET_OHM - 1.0)
                    print(f"zt_{'m' if temp < 0 else ''}{abs(temp)}c_kohm = {reading.zt_ohm / 1e3:.3f}")
                    worst = max(worst, dev)
                print(f"dev_pct = {100 * worst:.3f}")
        finally:
            tester.close()
    except (TesterError, lockin.LockinError, trim.PartFailed, OSError, ValueError) as exc:
        print(f"tester: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
