import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import lockin, model, tester, trim

F_BAND = 1e6            # Hz, where capacitances are read and the model is judged
F_NOISE = 10e6          # Hz
C_LOAD = 200e-15        # F, each output's load
HANG_GUARD_S = 900
TOP = os.path.join("ip", "ctia.sp")
AC_POINTS = "ac dec 1 1e3 1e7"          # 1 kHz, 10 kHz, 100 kHz, 1 MHz, 10 MHz
I_LOW, I_BAND = 0, 3                    # conductances at 1 kHz, capacitances at F_BAND
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    """A block simulation failed or printed what can't be read."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*",
                         text.lower())
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# THE TOP NETLIST
# The block decks take their instances from ip/ctia.sp, and the loads of the drawn routes between
# blocks from the extractions (route_loads), so that the model sees the macro as it is wired.

ROUTED_NETS = ("INP", "INN", "GP", "GN", "SP", "SN", "OUTP", "OUTN")


def read_top(path=TOP):
    instances, inside = {}, False
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1] == "ctia":
                inside = True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Xx":
                instances[words[0].upper()] = line.strip()
            elif inside and words[0][0] in "CcRrLl":
                raise BenchError(f"{path}: an element that is no block in the macro: {line.strip()}")
    for name in ("XOTA", "XCMFB", "XSERVO", "XOUT", "XTRIM", "XCFB", "XPR", "XBIAS", "XQP", "XQN", "XQR"):
        if name not in instances:
            raise BenchError(f"{path}: no instance {name}")
    return instances


def read_subckts(netlist):
    """Each subcircuit of the netlist: its ports and its capacitors as (net, net, value)."""
    cells, name = {}, None
    with open(netlist) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = ([w.upper() for w in words[2:]], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Cc" and len(words) >= 4:
                cells[name][1].append((words[1].upper(), words[2].upper(), spice_number(words[3])))
    return cells


def net_capacitance(caps, net):
    return sum(value for a, b, value in caps if net in (a, b))


def route_loads(netlist, instances):
    """A routed net's load: its capacitance in the macro's flat extraction, less what the ports that
    it joins carry in the blocks' own extractions. All of it is taken to VSS."""
    cells = read_subckts(netlist)
    if "ctia" not in cells or not cells["ctia"][1]:
        raise BenchError("the netlist holds no extracted ctia: list the macro's layout")
    blocks = {net: 0.0 for net in ROUTED_NETS}
    for line in instances.values():
        words = line.split()
        cell, nets = words[-1], [w.upper() for w in words[1:-1]]
        if cell not in cells:
            raise BenchError(f"the netlist holds no {cell}")
        ports, caps = cells[cell]
        for port, net in zip(ports, nets):
            if net in blocks:
                blocks[net] += net_capacitance(caps, port)
    loads = []
    for net in ROUTED_NETS:
        route = net_capacitance(cells["ctia"][1], net) - blocks[net]
        if route < 0:
            raise BenchError(f"route load of {net} came out negative: {route * 1e15:.2f} fF")
        loads.append((f"CW{net}", net, "VSS", route))
    return loads


def load_lines(loads, nets):
    return [f"{name} {a} {b} {value:g}" for name, a, b, value in loads if a in nets or b in nets]


def wire_load(loads, net):
    return sum(value for _, a, b, value in loads if net in (a, b))


def coupling(netlist, cell, a, b):
    """Sum of the capacitors between ports a and b inside cell in the netlist that signoff supplies."""
    caps = read_subckts(netlist).get(cell, ([], []))[1]
    return sum(value for x, y, value in caps if {x, y} == {a, b})


# NGSPICE

def run_deck(workdir, name, text):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                              timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice gave no answer in {HANG_GUARD_S} s") from None
    out = proc.stdout + proc.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(out)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {proc.returncode}")
    values = {}
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or "singular matrix" in low or "timestep too small" in low:
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable figure: {line.strip()}") from None
    return values


def need(values, deck, *names):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}")
    return [values[n] for n in names]


def head(env):
    return f".include {env.header}\n.include {env.netlist}\n"


def macro_head(env):
    return head(env) + tester.macro_include(env.netlist) + "\n"


SUPPLY = """Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 10u
Rref VDD IREF 10meg
"""


def range_pin(gain_range):
    return f"Vrange TRANGE 0 {{{gain_range}*vdd}}\nRrange TRANGE RANGE 1k\n"


def trim_pins(code):
    b = tester.bits(code)
    lines = [f".param b4={b[0]} b3={b[1]} b2={b[2]} b1={b[3]} b0={b[4]}"]
    for k in (4, 3, 2, 1, 0):
        lines += [f"Vb{k} TB{k} 0 {{b{k}*vdd}}", f"Rb{k} TB{k} TRIM{k} 1k"]
    return "\n".join(lines) + "\n"


# OPERATING POINT
# The whole macro with the sensor model at code 16, for the DC levels that the block decks hold.

OP_NETS = {"inp": "inp", "inn": "inn", "gp": "xdut.gp", "gn": "xdut.gn", "sp": "xdut.sp",
           "sn": "xdut.sn", "outp": "outp", "outn": "outn", "vref": "xdut.vref", "vcm": "xcm"}


def operating_point(env):
    deck = (f"algid-ctia model: operating point of the macro\n{macro_head(env)}"
            + SUPPLY + range_pin(0) + trim_pins(trim.CODE_NOMINAL)
            + f"Csp INP 0 {tester.C_SENSOR:g}\nRsp INP XCM {tester.R_SENSOR:g}\n"
            + f"Csn INN 0 {tester.C_SENSOR:g}\nRsn INN XCM {tester.R_SENSOR:g}\n"
            + f"Cop OUTP 0 {C_LOAD:g}\nCon OUTN 0 {C_LOAD:g}\n"
            + "XDUT VDD VSS INP INN OUTP OUTN XCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE ctia\n"
            + ".control\nset num_threads=1\nop\n"
            + "".join(f"let {n} = v({net})\necho \"{n} = $&{n}\"\n" for n, net in OP_NETS.items())
            + ".endc\n.end\n")
    values = run_deck(env.workdir, "op", deck)
    return dict(zip(OP_NETS, need(values, "op", *OP_NETS)))


# OTA WITH ITS LOAD
# The OTA drives the CMFB divider and M1's gates, whose drains are held at their DC level. A slow
# bench loop (1 GOhm, 1 F) moves the inputs' DC so that the OTA's offset does not rail it; the AC
# input is differential, 1 V.

def ota_block(env, instances, loads, op, gain_range):
    blocks = "\n".join(instances[n] for n in ("XOTA", "XCMFB", "XSERVO", "XOUT", "XBIAS", "XQP", "XQN", "XQR"))
    deck = (f"algid-ctia model: OTA gain, bandwidth, input capacitance and noise with its load\n"
            + head(env) + SUPPLY + range_pin(gain_range) + blocks + "\n"
            + "\n".join(load_lines(loads, {"GP", "GN", "SP", "SN"})) + "\n"
            + f"VDP OUTP 0 {op['outp']:.6f}\nVDN OUTN 0 {op['outn']:.6f}\n"
            + "Edif VO 0 GN GP 1\nRlp VO LP 1e9\nClp LP 0 1\n"
            + "Einp INP IP LP 0 -0.5\nEinn INN IN LP 0 0.5\n"
            + "Vip IP VCM dc 0 ac 0.5\nVin IN VCM dc 0 ac 0.5 180\n"
            + ".control\nset num_threads=1\n"
            + "ac dec 20 100 1e9\n"
            + "let ad = (v(gn) - v(gp))/(v(inp) - v(inn))\n"
            + "let adb = db(ad)\n"
            + "meas ac a0_db find adb at=100\n"
            + "let a3 = a0_db - 3.0103\n"
            + "meas ac f3_hz when adb=$&a3 fall=1\n"
            + "let cin = imag(-i(vip)/v(inp))/(2*pi*frequency)\n"
            + f"meas ac cin_f find cin at={F_BAND:g}\n"
            + f"meas ac ad_noise find adb at={F_NOISE:g}\n"
            + f"noise v(gn,gp) Vip lin 3 {0.99 * F_NOISE:g} {1.01 * F_NOISE:g}\n"
            + "setplot previous\nlet vn_out = onoise_spectrum[1]\n"
            + "echo \"vn_out = $&vn_out\"\n"
            + ".endc\n.end\n")
    name = f"ota_range{gain_range}"
    values = run_deck(env.workdir, name, deck)
    a0_db, f3, cin, ad_noise, vn_out = need(values, name, "a0_db", "f3_hz", "cin_f", "ad_noise",
                                            "vn_out")
    return {"A_0": 10 ** (a0_db / 20), "omega_0": 2 * math.pi * f3, "C_in_ota": cin,
            "v_nd": vn_out / 10 ** (ad_noise / 20)}


# THE S NODE AND M1
# M1's gate, drain and source, X and VREF are held at their DC levels by sources whose AC is set run
# by run; every run is differential. A bare copy of ctia_cfb gives the MIM units alone.
#   run s: G, S and D together, so M1 carries no AC; the sink's conductance, and C_2 and R_p from
#          their current into X
#   run g: G alone; M1's g_m1, and C_gd from the drain's current
#   run d: D alone; g_ds1
#   run x: X alone; C_2 and the rest of X's capacitance
#   run gs: G and S together, as they move in the loop; the capacitance that M1 couples into the
#          drain, which the drain's current loses against the current that M1 delivers to S
# The noise runs read the differential noise current into the S sources and into the D sources (M1
# alone); the bias lines' noise, common to both sinks, cancels there as it does at the outputs.

S_RUNS = {"s": ("gp", "gn", "sp", "sn", "dp", "dn", "spm", "snm"), "g": ("gp", "gn"),
          "d": ("dp", "dn"), "x": ("xp", "xn"), "gs": ("gp", "gn", "sp", "sn")}


def s_block(env, instances, loads, op, gain_range):
    blocks = "\n".join(instances[n] for n in ("XOUT", "XCFB", "XPR", "XSERVO", "XBIAS"))
    held = [("gp", "GP", op["gp"], 0), ("gn", "GN", op["gn"], 180), ("sp", "SP", op["sp"], 0),
            ("sn", "SN", op["sn"], 180), ("dp", "OUTP", op["outp"], 0),
            ("dn", "OUTN", op["outn"], 180), ("xp", "INP", op["inp"], 0),
            ("xn", "INN", op["inn"], 180), ("spm", "SPM", op["sp"], 0),
            ("snm", "SNM", op["sn"], 180), ("xpm", "XPM", op["inp"], 0), ("xnm", "XNM", op["inn"], 180)]
    sources = "".join(f"V{n} {net} 0 dc {dc:.6f} ac 0 {ph}\n" for n, net, dc, ph in held)
    control = ["set num_threads=1"]
    for run, driven in S_RUNS.items():
        control += [f"alter @v{n}[acmag]={0.5 if n in driven else 0}" for n, *_ in held]
        control += [AC_POINTS]
        for probe in ("sp", "dp", "xp", "gp", "spm", "xpm"):
            for tag, i in (("lo", I_LOW), ("mid", I_BAND)):
                control += [f"let y = -i(v{probe})[{i}]/0.5",
                            f"let {run}_{probe}_re_{tag} = real(y)",
                            f"let {run}_{probe}_im_{tag} = imag(y)/(2*pi*frequency[{i}])",
                            f"echo \"{run}_{probe}_re_{tag} = $&{run}_{probe}_re_{tag}\"",
                            f"echo \"{run}_{probe}_im_{tag} = $&{run}_{probe}_im_{tag}\""]
    for probe in ("sp", "dp"):
        output = f"v(h{probe},h{probe[0]}n)"
        control += [f"noise {output} vgp lin 3 {0.99 * F_NOISE:g} {1.01 * F_NOISE:g}",
                    "setplot previous", f"let in_{probe} = onoise_spectrum[1]",
                    f"echo \"in_{probe} = $&in_{probe}\""]
    deck = ("algid-ctia model: the S node, M1 and C_2 with every block that touches them\n"
            + head(env) + SUPPLY + range_pin(gain_range) + blocks
            + "\nXCFBM VDD VSS XPM XNM SPM SNM RANGE ctia_cfb\n"
            + "\n".join(load_lines(loads, {"INP", "INN", "SP", "SN", "OUTP", "OUTN"})) + "\n"
            + f"VREFH VREF 0 {op['vref']:.6f}\n" + sources
            + "Hsp hsp 0 Vsp 1\nHsn hsn 0 Vsn 1\nHdp hdp 0 Vdp 1\nHdn hdn 0 Vdn 1\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    deck_name = f"snode_range{gain_range}"
    v = run_deck(env.workdir, deck_name, deck)

    def get(name):
        return need(v, deck_name, name)[0]

    C_2 = -get("s_xp_im_mid")
    C_2m = -get("s_xpm_im_mid")
    C_1 = get("s_spm_im_mid") - C_2m
    result = {
        "C_2": C_2,
        "C_1": C_1,
        "C_S_node": get("s_sp_im_mid") - C_1 - C_2,
        "R_p": -1.0 / get("s_xp_re_lo"),
        "g_sink": get("s_sp_re_lo") + get("s_xp_re_lo"),
        "g_m1": get("g_dp_re_lo"),
        "C_gd": -get("g_dp_im_mid"),
        "C_d_gs": -get("gs_dp_im_mid"),
        "g_ds1": get("d_dp_re_lo"),
        "C_in_x": get("x_xp_im_mid") - C_2,
        "i_s": get("in_sp"),
        "i_m1": get("in_dp"),
    }
    for name in ("C_2", "C_1", "C_S_node", "R_p", "g_sink", "g_m1", "C_gd", "g_ds1", "C_in_x"):
        if not result[name] > 0:
            raise BenchError(f"{deck_name}: {name} = {result[name]:g}, not positive (a sign or wiring slip)")
    return result


# M1 AS A FOLLOWER
# The same blocks with S free: G alone moves, and M1 supplies every current at S as it does in the
# loop. The drain's current over j omega v(S) is the capacitance that M1 carries into R_d, less the
# gate-drain capacitance that G's swing drives into the drain. The model takes C_S from the S node's
# admittance instead (run s above, M1 carrying no current); this figure is printed beside it as a
# check of that reading, and no parameter is taken from it.

def follower_block(env, instances, loads, op):
    blocks = "\n".join(instances[n] for n in ("XOUT", "XCFB", "XPR", "XSERVO", "XBIAS"))
    deck = ("algid-ctia model: M1 as a follower, S free, the drain held\n"
            + head(env) + SUPPLY + range_pin(0) + blocks + "\n"
            + "\n".join(load_lines(loads, {"INP", "INN", "SP", "SN", "OUTP", "OUTN"})) + "\n"
            + f"VREFH VREF 0 {op['vref']:.6f}\n"
            + f"Vgp GP 0 dc {op['gp']:.6f} ac 0.5\nVgn GN 0 dc {op['gn']:.6f} ac 0.5 180\n"
            + f"Vdp OUTP 0 {op['outp']:.6f}\nVdn OUTN 0 {op['outn']:.6f}\n"
            + f"Vxp INP 0 {op['inp']:.6f}\nVxn INN 0 {op['inn']:.6f}\n"
            + ".control\nset num_threads=1\n" + AC_POINTS + "\n"
            + f"let y = -i(vdp)[{I_BAND}]/v(sp)[{I_BAND}]\n"
            + f"let c_drain = imag(y)/(2*pi*frequency[{I_BAND}])\n"
            + "echo \"c_drain = $&c_drain\"\n"
            + ".endc\n.end\n")
    v = run_deck(env.workdir, "follower", deck)
    (c_drain,) = need(v, "follower", "c_drain")
    return c_drain


# TRIM ARRAY
# ctia_trim alone with its drains held at their DC level; R_d and its capacitance at every code.

def trim_block(env, instances, loads, op):
    control = ["set num_threads=1"]
    for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
        control += [f"alterparam b{k}={b}" for k, b in zip((4, 3, 2, 1, 0), tester.bits(code))]
        control += ["reset", AC_POINTS,
                    f"let y = -i(vdp)[{I_LOW}]/0.5", f"let rd_{code} = 1/real(y)",
                    f"let y = -i(vdp)[{I_BAND}]/0.5",
                    f"let ct_{code} = imag(y)/(2*pi*frequency[{I_BAND}])",
                    f"echo \"rd_{code} = $&rd_{code}\"", f"echo \"ct_{code} = $&ct_{code}\""]
    deck = ("algid-ctia model: R_d and its capacitance at every trim code\n" + head(env) + SUPPLY
            + trim_pins(trim.CODE_NOMINAL) + instances["XTRIM"] + "\n"
            + f"Vdp OUTP 0 dc {op['outp']:.6f} ac 0.5\nVdn OUTN 0 dc {op['outn']:.6f} ac 0.5 180\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    v = run_deck(env.workdir, "trim_array", deck)
    R_d = need(v, "trim_array", *(f"rd_{c}" for c in range(32)))
    C_t = need(v, "trim_array", *(f"ct_{c}" for c in range(32)))
    if not all(r > 0 for r in R_d) or not all(c > 0 for c in C_t):
        raise BenchError("trim_array: a negative R_d or capacitance (a sign or wiring slip)")
    return R_d, C_t


# THE MACRO ON TRANSISTORS
# Figures that no parameter is taken from: |Zt| at 10 MHz and the low corner at the trimmed code,
# and the input noise at 10 MHz at code 16, all against the pin current as the model has them.

def macro_block(env, code):
    nominal = "".join(f"alterparam b{k}={b}\n" for k, b in zip((4, 3, 2, 1, 0), tester.bits(trim.CODE_NOMINAL)))
    deck = (f"algid-ctia model: the macro's Zt and noise on transistors\n{macro_head(env)}"
            + SUPPLY + range_pin(0) + trim_pins(code)
            + "Isp 0 SP dc 0 ac 0.5\nIsn 0 SN dc 0 ac 0.5 180\n"
            + f"Csp SP 0 {tester.C_SENSOR:g}\nRsp SP XCM {tester.R_SENSOR:g}\nVmp SP INP 0\n"
            + f"Csn SN 0 {tester.C_SENSOR:g}\nRsn SN XCM {tester.R_SENSOR:g}\nVmn SN INN 0\n"
            + f"Cop OUTP 0 {C_LOAD:g}\nCon OUTN 0 {C_LOAD:g}\n"
            + "XDUT VDD VSS INP INN OUTP OUTN XCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE ctia\n"
            + ".control\nset num_threads=1\n"
            + "ac dec 40 1e3 1e8\n"
            + "let zdb = db((v(outp) - v(outn))/(i(vmp) - i(vmn)))\n"
            + f"meas ac zmid find zdb at={F_BAND:g}\n"
            + f"meas ac z10 find zdb at={F_NOISE:g}\n"
            + "let rel = zdb - zmid\nmeas ac fl when rel=-3 rise=1\n"
            + "let zt10_ohm = 10^(z10/20)\necho \"zt10_ohm = $&zt10_ohm\"\n"
            + "echo \"f_low_hz = $&fl\"\n"
            + nominal + "reset\n"
            + f"ac lin 3 {0.99 * F_NOISE:g} {1.01 * F_NOISE:g}\n"
            + "let zn = mag((v(outp) - v(outn))/(i(vmp) - i(vmn)))\nlet zn10 = zn[1]\n"
            + f"noise v(outp,outn) Isp lin 3 {0.99 * F_NOISE:g} {1.01 * F_NOISE:g}\n"
            + "setplot previous\nlet in16 = onoise_spectrum[1]/ac2.zn10\n"
            + "echo \"in16 = $&in16\"\n"
            + ".endc\n.end\n")
    v = run_deck(env.workdir, "macro", deck)
    zt10, f_low, in16 = need(v, "macro", "zt10_ohm", "f_low_hz", "in16")
    return {"zt10": zt10, "f_low": f_low, "in16": in16}


def model_f_low(p):
    """The model's low -3 dB corner, below F_BAND, from |Zt| on a fine grid."""
    f = np.logspace(1, math.log10(F_BAND), 4000)
    rel = 20 * np.log10(abs(model.Z_t(f, p)) / abs(model.Z_t(F_BAND, p)))
    above = np.nonzero(rel >= -3.0)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError("model: no low -3 dB corner between 10 Hz and 1 MHz")
    k = above[0]
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    return 10 ** (x0 + (-3.0 - rel[k - 1]) * (x1 - x0) / (rel[k] - rel[k - 1]))


# THE MODEL AT THE CORNER

class Env:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.workdir = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as exc:
            raise BenchError(f"{exc.args[0]} is not set: run this through signoff") from None


def characterise(env):
    instances = read_top()
    loads = route_loads(env.netlist, instances)
    for _, net, _, value in loads:
        print(f"route_{net.lower()}_ff = {value * 1e15:.4f}")
    op = operating_point(env)
    ota = ota_block(env, instances, loads, op, 0)
    s = s_block(env, instances, loads, op, 0)
    c_drain = follower_block(env, instances, loads, op)
    R_d, C_t = trim_block(env, instances, loads, op)
    g_port = instances["XOTA"].split()[5].upper()     # the OTA port that XOTA wires to GP
    C_OA = coupling(env.netlist, "ctia_ota", "INP", "OUTN" if g_port == "GN" else "OUTP")
    C_out_fixed = s["C_gd"] + wire_load(loads, "OUTP") + C_LOAD
    # G and S together drive M1's own capacitance into the drain, against the current that M1
    # delivers to S; the S node's admittance does not see it, so it comes off C_S here.
    C_S = s["C_S_node"] - s["C_d_gs"]
    c_follower = c_drain - s["C_2"] - s["C_1"]
    print(f"cs_node_ff = {s['C_S_node'] * 1e15:.4f}")
    print(f"cs_follower_ff = {c_follower * 1e15:.4f}")
    print(f"cs_check_pct = {100 * (C_S / c_follower - 1):.4f}")
    params = model.HalfCircuit(
        A_0=ota["A_0"], omega_0=ota["omega_0"], C_in=ota["C_in_ota"] + s["C_in_x"], C_OA=C_OA,
        C_1=s["C_1"], C_S=C_S, C_2=s["C_2"], g_m1=s["g_m1"], g_ds1=s["g_ds1"],
        R_bias=1.0 / s["g_sink"], R_p=s["R_p"], R_d=R_d[trim.CODE_NOMINAL],
        C_out=C_t[trim.CODE_NOMINAL] + C_out_fixed)
    i_sink2 = s["i_s"] ** 2 - s["i_m1"] ** 2 - 8 * model.K_B * (env.temp + model.CELSIUS) / s["R_p"]
    if i_sink2 <= 0:
        raise BenchError("snode: the sink's noise came out negative after M1's and R_p's are taken off")
    noise = model.NoiseSources(v_nd=ota["v_nd"], i_sink=math.sqrt(i_sink2),
                               T=env.temp + model.CELSIUS, C_sensor=tester.C_SENSOR,
                               R_sensor=tester.R_SENSOR)

    # RANGE = 1: the array's and the OTA's load change; M1, the sink and R_d do not
    ota1 = ota_block(env, instances, loads, op, 1)
    s1 = s_block(env, instances, loads, op, 1)
    params_r1 = model.HalfCircuit.from_record({
        **record_of(params), "A_0": ota1["A_0"], "omega_0": ota1["omega_0"],
        "C_in": ota1["C_in_ota"] + s1["C_in_x"], "C_1": s1["C_1"], "C_2": s1["C_2"], "R_p": s1["R_p"]})
    return params, params_r1, R_d, [c + C_out_fixed for c in C_t], noise


def at_code(params, R_d, C_out, code):
    return model.HalfCircuit.from_record({**record_of(params), "R_d": R_d[code], "C_out": C_out[code]})


def record_of(dataclass_value):
    return {k: v for k, v in vars(dataclass_value).items()}


def report(env, params, params_r1, R_d, C_out, noise, result, macro):
    p = at_code(params, R_d, C_out, result.code)
    p1 = at_code(params_r1, R_d, C_out, result.code)
    zt_r1_model = abs(model.Z_t(F_BAND, p1))
    zt_model = abs(model.Z_t(F_BAND, p))
    err_pct = 100.0 * abs(zt_model / result.zt_ohm - 1.0)
    zt10_model = abs(model.Z_t(F_NOISE, p))
    f_low_model = model_f_low(p)
    in16_model = model.input_noise(F_NOISE, params, noise)
    terms = model.noise_terms(F_NOISE, params, noise)
    lines = {
        "a0_db": 20 * math.log10(params.A_0), "f0_khz": params.omega_0 / 2e3 / math.pi,
        "cin_ff": params.C_in * 1e15, "coa_ff": params.C_OA * 1e15, "c1_ff": params.C_1 * 1e15,
        "cs_ff": params.C_S * 1e15, "c2_ff": params.C_2 * 1e15, "gm1_us": params.g_m1 * 1e6,
        "gds1_us": params.g_ds1 * 1e6, "rbias_mohm": params.R_bias / 1e6,
        "rp_mohm": params.R_p / 1e6, "rd_kohm": p.R_d / 1e3, "cout_ff": p.C_out * 1e15,
        "m_damping": model.m(p), "bw_model_mhz": model.Delta_omega_BW(p) / 2e6 / math.pi,
        "f_low_model_khz": model.omega_Rp(p) / 2e3 / math.pi,
        "zt16_model_kohm": abs(model.Z_t(F_BAND, params)) / 1e3,
        "in_model_pa": model.input_noise(F_NOISE, params, noise) * 1e12,
        "in_ota_pa": terms["ota"] * 1e12, "vnd_nv": noise.v_nd * 1e9,
        "isink_pa": noise.i_sink * 1e12,
        "zt_tran_kohm": result.zt_ohm / 1e3, "zt_model_kohm": zt_model / 1e3,
        "err_pct": err_pct,
        "zt10_tran_kohm": macro["zt10"] / 1e3, "zt10_model_kohm": zt10_model / 1e3,
        "zt10_err_pct": 100.0 * abs(zt10_model / macro["zt10"] - 1.0),
        "f_low_tran_khz": macro["f_low"] / 1e3, "f_low_model_fit_khz": f_low_model / 1e3,
        "f_low_err_pct": 100.0 * abs(f_low_model / macro["f_low"] - 1.0),
        "in_tran_pa": macro["in16"] * 1e12,
        "noise_err_pct": 100.0 * abs(in16_model / macro["in16"] - 1.0),
        "c2_r1_ff": params_r1.C_2 * 1e15, "c1_r1_ff": params_r1.C_1 * 1e15,
        "cin_r1_ff": params_r1.C_in * 1e15, "f0_r1_khz": params_r1.omega_0 / 2e3 / math.pi,
        "m_damping_r1": model.m(p1), "in_model_r1_pa": model.input_noise(F_NOISE, params_r1, noise) * 1e12,
        "zt_r1_tran_kohm": result.zt_range1_ohm / 1e3, "zt_r1_model_kohm": zt_r1_model / 1e3,
        "err_r1_pct": 100.0 * abs(zt_r1_model / result.zt_range1_ohm - 1.0),
    }
    for name, value in lines.items():
        print(f"{name} = {value:.4f}")
    record = {"written_by": "ctia/model_bench.py", "corner": env.corner, "vdd": env.vdd,
              "temp": env.temp, "params": record_of(params), "params_r1": record_of(params_r1),
              "R_d": R_d, "C_out": C_out,
              "noise": record_of(noise),
              "trim": {"code": result.code, "zt_pre_ohm": result.zt_pre_ohm,
                       "zt_ohm": result.zt_ohm, "zt_range1_ohm": result.zt_range1_ohm},
              "zt_model_ohm": zt_model, "err_pct": err_pct,
              "zt_r1_model_ohm": zt_r1_model, "err_r1_pct": lines["err_r1_pct"],
              "unfitted": {k: lines[k] for k in ("zt10_err_pct", "f_low_err_pct", "noise_err_pct")}}
    with open(os.path.join(env.workdir, "model_record.json"), "w") as f:
        json.dump(record, f, indent=1)


def main():
    try:
        env = Env()
        params, params_r1, R_d, C_out, noise = characterise(env)
        session = tester.signoff_tester()
        try:
            result = tester.run_trim(session)
        finally:
            session.close()
        macro = macro_block(env, result.code)
        report(env, params, params_r1, R_d, C_out, noise, result, macro)
    except (BenchError, model.ModelError, tester.TesterError, lockin.LockinError, trim.PartFailed,
            OSError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
