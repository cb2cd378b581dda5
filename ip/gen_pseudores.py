#!/usr/bin/env python3

N_PAIRS = 4        # N = 8 devices a side: linear over about +-N U_T = +-207 mV at 27 C
K_REP = 4          # replica diode of 4 stack units: I_F = I0/4 a stack device
CTG_W = 6.5        # um, (6.5 + 0.15)^2 x 2 fF = 88 fF from each pair's gate to its tap
N_NB = 8           # NB diode of 8 sink units at 8 I0, for start-up speed of the 16 sink gates

# (W, L) in um; every ratio is a count of identical single-finger instances
STACK = (0.5, 5.0)  # stack and replica unit, inversion coefficient about 0.04 at 1.6 nA
SHIFT = (4.0, 2.0)  # PMOS follower and its matched diode, V_SG about 0.85 V at 6.25 nA
PSRC = (1.0, 10.0)  # PMOS unit source on VPR, I0 = 6.25 nA, the VPR diode's unit in the bias bank
NSNK = (1.0, 10.0)  # NMOS unit sink on NB, I0
WELL = (8.0, 1.0)   # PMOS follower of T that carries the pair's deep n-well
WSRC = (2.0, 1.0)   # its source on VPR, about 0.1 uA; the value is not critical


def junc(w):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return f"ad={a} as={a} pd={p} ps={p}"


def nfet(name, d, g, s, b, wl):
    w, l = wl
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 L={l} W={w} {junc(w)}"


def pfet(name, d, g, s, b, wl):
    w, l = wl
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 L={l} W={w} {junc(w)}"


def main():
    out = ["* Written by ip/gen_pseudores.py", ".subckt ctia_pseudores VDD VSS XP XN SP SN VPR"]
    out.append("* NB LINE")
    out += [pfet(f"MPB{k}", "NB", "VPR", "VDD", "VDD", PSRC) for k in range(1, N_NB + 1)]
    out += [nfet(f"MNB{k}", "NB", "NB", "VSS", "VSS", NSNK) for k in range(1, N_NB + 1)]
    out.append("* Each pair's deep n-well, around its p-wells T and B, hangs on W, which follows T at about")
    out.append("* 0.1 uA. Tied to A the well's junction slowed the 6 nA driver, and tied to VDD it loaded T")
    out.append("* and B; either put a 1.5 dB bump in Zt near 100 kHz.")
    for side in "PN":
        x, s = f"X{side}", f"S{side}"
        for j in range(1, N_PAIRS + 1):
            left = x if j == 1 else f"Y{side}{j - 1}"
            right = s if j == N_PAIRS else f"Y{side}{j}"
            t, g, a, b, w = f"T{side}{j}", f"G{side}{j}", f"A{side}{j}", f"B{side}{j}", f"W{side}{j}"
            out.append(f"* SIDE {side} PAIR {j}")
            out.append("* back-to-back pair, body at its tap T in an isolated p-well")
            out.append(nfet(f"MA{side}{j}", left, g, t, t, STACK))
            out.append(nfet(f"MB{side}{j}", right, g, t, t, STACK))
            out.append("* G follows T through the MIM above the driver's pole, near 300 kHz")
            out.append(f"XCTG{side}{j} {g} {t} sky130_fd_pr__cap_mim_m3_1 w={CTG_W} l={CTG_W}")
            out.append("* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0")
            out.append(pfet(f"MF{side}{j}", "VSS", t, a, a, SHIFT))
            out.append(pfet(f"MP2{side}{j}", b, b, a, a, SHIFT))
            out += [nfet(f"MD{side}{j}{k}", g, g, b, b, STACK) for k in range(1, K_REP + 1)]
            out.append(pfet(f"MPA{side}{j}1", a, "VPR", "VDD", "VDD", PSRC))
            out.append(pfet(f"MPA{side}{j}2", a, "VPR", "VDD", "VDD", PSRC))
            out.append(pfet(f"MPC{side}{j}", g, "VPR", "VDD", "VDD", PSRC))
            out.append(nfet(f"MNS{side}{j}1", b, "NB", "VSS", "VSS", NSNK))
            out.append(nfet(f"MNS{side}{j}2", b, "NB", "VSS", "VSS", NSNK))
            out.append("* deep n-well follower")
            out.append(pfet(f"MW{side}{j}", "VSS", t, w, w, WELL))
            out.append(pfet(f"MSW{side}{j}", w, "VPR", "VDD", "VDD", WSRC))
    out.append(".ends ctia_pseudores")
    print("\n".join(out))


if __name__ == "__main__":
    main()
