#!/usr/bin/env python3

import math

# DESIGN CONSTANTS
# G(code) = G0 (1.2 - code/80) a side: base branch 80 R0/65 always on, bit k branch 80 R0/2^k in series
# with its own PMOS switch at VDD, opened by T_k = 1.
R0 = 13.55e3       # Ohm, Rd at code 16: benches/func.sp's untrimmed Zt at the highest and lowest corners
                   # lies about equally inside 244 and 360 kOhm, on the whole macro extracted
W_RES = 0.7        # um: the kit's poly width bias with the fet corner (rbody_dw = 2e6 sw_polycd, 11 nm an
                   # edge) moves a 0.35 um line by 3.4 %, and Rd alone then spread 1.5 : 1 over the corners,
                   # past the trim's reach; 0.7 um moves 1.6 %. 1 um would move 1.1 % but its poly
                   # capacitance at the output costs about 0.6 dB more of band flatness at code 31.
# Bit 0 is 0.35 um wide and half as long: at 0.7 um its 1.1 MOhm string held about 170 fF, and when
# switched off it still drew half its on-conductance at 1 MHz through that capacitance, so the code's
# least step read 0.7 % instead of 1.25 %. A quarter of the capacitance leaves about 3 % of a step.
W_BIT = {4: W_RES, 3: W_RES, 2: W_RES, 1: W_RES, 0: 0.35}
N_SEG0 = 32        # units in bit 0, N_SEG0/2^k in bit k: one unit length in bits 1 to 4, so heads track
N_BASE = 2         # base units in parallel, the bit unit's length
GRID = 0.005       # um

# Every switch stays under 1 % of the smallest branch it serves (bit 4, 80 R0/16 = 67.8 kOhm) at ss, 1.62 V,
# -20 C. Binary-scaled widths would keep R_on/R equal but reach 8.3 kOhm on bit 0 there.
SW_L = 0.15
SW_W = {4: 10.0, 3: 8.0, 2: 8.0, 1: 8.0, 0: 8.0}      # um
SW_NF = {4: 2, 3: 2, 2: 2, 1: 2, 0: 2}                  # shared drain
# On-resistance at tt, 1.8 V, 27 C, taken off each branch's poly
RON_TT = {4: 324.0, 3: 406.0, 2: 406.0, 1: 406.0, 0: 406.0}   # Ohm

# Pin buffers: two inverters a bit. L = 0.5 because at 0.15 the ten inverters leak about 190 nA at
# ff, 85 C into the outputs.
BUF_WN, BUF_WP, BUF_L = 0.42, 0.84, 0.5

# KIT MODEL OF RES_HIGH_PO AT TT
RSH_BODY = 325.0           # Ohm/sq, sw_sky130_fd_pr__res_high_po_rs at res nominal
RHEAD_PS = 345.8312        # Ohm um, head "sheet" of the model: rhead = 345.8312/(weff + 0.1558)
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0   # body only; the head has no temperature coefficient
T_TT = 27.0


def weff(w):
    """Effective width at sw_polycd = 0: w + rbody_dw - 0.0672 max(0.69 - w, 0)."""
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def rhead(w):
    return RHEAD_PS / (weff(w) + 0.1558)


def rbody_per_um(w, t=T_TT):
    dt = t - TNOM
    return RSH_BODY / weff(w) * (1.0 + TC1 * dt + TC2 * dt * dt)


def length_for(r, w=W_RES):
    """Drawn length (um) of one instance of total resistance r (head included); leff = l + 0.247."""
    l = (r - rhead(w)) / rbody_per_um(w) - 0.247
    return round(l / GRID) * GRID


def mos_geom(w, nf):
    """Junction areas/perimeters for nf fingers, drain on the inner diffusions (0.29 um diffusion)."""
    wf = w / nf
    nd = (nf + 1) // 2          # drain diffusions
    ns = nf // 2 + 1            # source diffusions
    return (f"ad={nd * wf * 0.29:.4g} as={ns * wf * 0.29:.4g} "
            f"pd={2 * nd * (wf + 0.29):.4g} ps={2 * ns * (wf + 0.29):.4g}")


def main():
    r_bit = {k: 80.0 * R0 / 2 ** k for k in range(5)}
    n_seg = {k: N_SEG0 // 2 ** k for k in range(5)}
    l_seg = {k: length_for((r_bit[k] - RON_TT[k]) / n_seg[k], W_BIT[k]) for k in range(5)}
    r_base_unit = N_BASE * 80.0 * R0 / 65.0
    l_base = length_for(r_base_unit)

    out = []
    p = out.append
    p("* Written by ip/gen_trim.py")
    p(".subckt ctia_trim VDD VSS DP DN T4 T3 T2 T1 T0")
    p("* PIN BUFFERS")
    p(f"* L {BUF_L}: leakage at ff, 85 C; the gates are static")
    for k in range(4, -1, -1):
        for name, d, g in ((f"A{k}", f"TB{k}", f"T{k}"), (f"B{k}", f"G{k}", f"TB{k}")):
            p(f"XMN{name} {d} {g} VSS VSS sky130_fd_pr__nfet_01v8 L={BUF_L} W={BUF_WN} nf=1 "
              f"{mos_geom(BUF_WN, 1)}")
            p(f"XMP{name} {d} {g} VDD VDD sky130_fd_pr__pfet_01v8 L={BUF_L} W={BUF_WP} nf=1 "
              f"{mos_geom(BUF_WP, 1)}")
    for side in "PN":
        d = f"D{side}"
        p(f"* SIDE {side}")
        p(f"* base branch, {N_BASE} x {r_base_unit / 1e3:.2f} kOhm in parallel")
        for i in range(1, N_BASE + 1):
            p(f"XRB{side}{i} VDD {d} VSS sky130_fd_pr__res_high_po w={W_RES} l={l_base:.3f}")
        for k in range(4, -1, -1):
            top = f"H{side}{k}"
            p(f"* bit {k}, {r_bit[k] / 1e3:.1f} kOhm with its switch")
            p(f"XMS{side}{k} {top} G{k} VDD VDD sky130_fd_pr__pfet_01v8 L={SW_L} W={SW_W[k]} "
              f"nf={SW_NF[k]} {mos_geom(SW_W[k], SW_NF[k])}")
            nodes = [top] + [f"{side}{k}_{j}" for j in range(1, n_seg[k])] + [d]
            for j in range(n_seg[k]):
                p(f"XR{side}{k}_{j + 1} {nodes[j]} {nodes[j + 1]} VSS sky130_fd_pr__res_high_po "
                  f"w={W_BIT[k]} l={l_seg[k]:.3f}")
    p(".ends ctia_trim")
    print("\n".join(out))


if __name__ == "__main__":
    main()
