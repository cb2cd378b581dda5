#!/usr/bin/env python3
"""Types out ip/ctia_trim.sp: the 5-bit parallel res_high_po trim array that loads M1p/M1n (Rd).

The netlist is regular (identical resistor units in series, binary-scaled switches), so it is written
by this script rather than by hand; run `python3 ip/gen_trim.py > ip/ctia_trim.sp` after changing a
number here. Every length follows from R0, so re-centring R0 on the simulated untrimmed Zt is a change
of one constant.

Law (architecture.md, Trim array): G(code) = G0 (1.2 - code/80), G0 = 1/R0, code 0..31, a side:
  base branch  80 R0/65 (G = 0.8125 G0), always connected;
  bit k branch 80 R0/2^k (G = 2^k/80 G0), in series with its own PMOS switch at VDD; T_k = 1 opens it.
Branch resistances include every instance's head and the switch's typical on-resistance.
"""

import math

# ---- design constants -------------------------------------------------------------------------
R0 = 14.13e3       # Ohm; Rd at code 16, centred on the simulated untrimmed Zt (DR7): 15 kOhm gave
                   # 318.46 kOhm at tt (benches/func.sp), so R0 = 15 k x 300/318.46.
W_RES = 0.35       # um; minimum res_high_po width: least poly capacitance a side (band flatness, DR10)
N_SEG0 = 32        # series units in bit 0; bit k has N_SEG0/2^k. Every bit branch is built of the
                   # same unit (about 2.5 R0, 37 um), so the bit ratios hold heads and body alike at
                   # every corner and temperature; only the switch differs.
N_BASE = 2         # base branch = 2 units in parallel, each 2 x 80 R0/65 (about 2.46 R0, 36 um): the
                   # same length as a bit unit, so its head fraction tracks the bits' too.
GRID = 0.005       # um; lengths snap to the manufacturing grid (0.005 um of 37 um is 0.01 %)

# Switches: PMOS at VDD, gate at VSS when on (V_SG = VDD). The specification holds every switch below
# 1% of the smallest resistor that a switch serves (bit 4, 75 kOhm at R0 = 15 kOhm): below 750 Ohm
# at every corner, ss, 1.62 V, -20 C included. Bit 4: W = 10 um, about 410 Ohm there (324 at tt);
# bits 3..0: W = 8 um, about 510 Ohm there (406 at tt). A binary-scaled switch (W halving a bit)
# would keep R_on/R equal but reach 8.3 kOhm on bit 0 at ss; the common limit costs about 7 fF at D
# at code 31 (slow-corner output pole 25.05 instead of 25.34 MHz).
# L = 0.15 um (minimum): least on-resistance and drain capacitance for the width; the off leakage
# (about 20 nA for all five at ff, 85 C) is a DC current into Rd (0.4 mV at D), not a conductance.
SW_L = 0.15
SW_W = {4: 10.0, 3: 8.0, 2: 8.0, 1: 8.0, 0: 8.0}      # um
SW_NF = {4: 2, 3: 2, 2: 2, 1: 2, 0: 2}                  # nf = 2 shares the drain: less drain area
# Simulated on-resistance at tt, 1.8 V, 27 C (drop across the switch over the branch current, bit k
# alone on, D at VDD - 0.45 V), subtracted from each branch's poly so that the branch totals
# 80 R0/2^k at tt.
RON_TT = {4: 324.0, 3: 406.0, 2: 406.0, 1: 406.0, 0: 406.0}   # Ohm

# Pin buffer: two CMOS inverters a bit (non-inverting): T_k high -> gate high -> branch off.
# Static: inputs sit at a rail (pins driven from VDD or VSS), so the current is leakage only.
# Minimum width; L = 0.5 um because at L = 0.15 um the ten inverters leak about 190 nA at ff, 85 C
# (about 50 pA at L = 0.5 um). Speed is of no account: the gates are static.
BUF_WN, BUF_WP, BUF_L = 0.42, 0.84, 0.5

# ---- kit model of sky130_fd_pr__res_high_po at tt, 27 C (models_resistors.spice) ------------------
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


def r_of(l, w=W_RES):
    return rhead(w) + rbody_per_um(w) * (l + 0.247)


def mos_geom(w, nf):
    """Junction areas/perimeters for nf fingers, drain on the inner diffusions (0.29 um diffusion)."""
    wf = w / nf
    nd = (nf + 1) // 2          # drain diffusions
    ns = nf // 2 + 1            # source diffusions
    return (f"ad={nd * wf * 0.29:.4g} as={ns * wf * 0.29:.4g} "
            f"pd={2 * nd * (wf + 0.29):.4g} ps={2 * ns * (wf + 0.29):.4g}")


def cpoly_ff(l, w=W_RES):
    """Poly-to-substrate capacitance of one instance (fF), model cap_p2ps: 0.106 fF/um2 on weff(l+2.08)."""
    return weff(w) * (l + 2.08) * 0.106


def main():
    r_bit = {k: 80.0 * R0 / 2 ** k for k in range(5)}
    n_seg = {k: N_SEG0 // 2 ** k for k in range(5)}
    l_seg = {k: length_for((r_bit[k] - RON_TT[k]) / n_seg[k]) for k in range(5)}
    r_base_unit = N_BASE * 80.0 * R0 / 65.0
    l_base = length_for(r_base_unit)
    c_total = N_BASE * cpoly_ff(l_base) + sum(n_seg[k] * cpoly_ff(l_seg[k]) for k in range(5))
    len_total = N_BASE * l_base + sum(n_seg[k] * l_seg[k] for k in range(5))

    out = []
    p = out.append
    p("* ctia_trim: 5-bit parallel res_high_po trim array, the drain load Rd of M1p/M1n, both sides.")
    p("* GENERATED by ip/gen_trim.py (a regular netlist of repeated units); edit the script, not this file.")
    p("*")
    p("* Ports (in order): VDD VSS DP DN T4 T3 T2 T1 T0")
    p("*   DP, DN   drains of M1p, M1n; each side's array returns I_b = 30 uA from VDD.")
    p("*   T4..T0   static trim bits, CMOS levels, T4 the MSB; a pin buffer (two inverters) a bit.")
    p("*")
    p("* Function: conductance a side G(code) = G0 (1.2 - code/80), G0 = 1/R0, R0 = "
      f"{R0 / 1e3:.4g} kOhm; Rd = 1/G rises with the code")
    p("* (0.833, 1.000, 1.231 R0 at codes 0, 16, 31). A side: a base branch of 80 R0/65 = "
      f"{80 * R0 / 65 / 1e3:.2f} kOhm, always on, plus")
    p("* five branches of 80 R0/2^k (" + ", ".join(f"{r_bit[k] / 1e3:.0f}k" for k in range(5)) +
      ") each in series with its own PMOS switch at VDD;")
    p("* T_k = 1 opens branch k (code 31 leaves the base alone). The switch sits at VDD, so when on its")
    p("* capacitance is at AC ground; an open branch hangs from D as an RC line ending in a drain junction.")
    p("*")
    p(f"* Resistors: res_high_po, w = {W_RES} um (least poly capacitance; DR10), body b at VSS. Every bit")
    p(f"* branch is a series string of one unit (about {r_bit[0] / n_seg[0] / 1e3:.1f} kOhm, l about "
      f"{l_seg[0]:.1f} um, one head of {rhead(W_RES):.0f} Ohm each):")
    p("* bit k uses " + ", ".join(f"b{k}: {n_seg[k]}" for k in range(5)) +
      " units, so the bit ratios are unit counts.")
    p(f"* The base is {N_BASE} units in parallel of {r_base_unit / 1e3:.2f} kOhm (l = {l_base:.3f} um), "
      "the same length, so heads track.")
    p("* Lengths from the kit model at tt, 27 C: R = 345.83/(weff + 0.1558) + 325 (l + 0.247)/weff (1 + tc),")
    p(f"* weff = {weff(W_RES):.4f} um; each bit's poly is short of 80 R0/2^k by its switch's on-resistance at tt.")
    p(f"* Poly per side: {len_total:.0f} um, {c_total:.0f} fF to VSS in all (cap_p2ps, nominal); "
      "at code 31 all of it but the base")
    p("* hangs on D at low frequency, less at the output pole (the long strings are distributed RC lines).")
    p("*")
    p("* Operating point (tt, 1.8 V, 27 C, code 16 = T4 only): D at VDD - 0.45 V; base 24.4 uA,")
    p("* bits 3..0: 3.0, 1.5, 0.75, 0.375 uA; below 1 mV across each on switch; buffers: leakage only.")
    p("* Assumes: M1 sinks I_b = 30 uA at D (cascoded, high impedance); trim pins held at a rail.")
    p("")
    p(".subckt ctia_trim VDD VSS DP DN T4 T3 T2 T1 T0")
    p("* ---- pin buffers: T_k -> inverter -> inverter -> G_k; G_k high opens bit k on both sides ----")
    p(f"* inverters Wn {BUF_WN}, Wp {BUF_WP} (minimum), L {BUF_L} (low leakage at ff, 85 C): static gates only")
    for k in range(4, -1, -1):
        for name, d, g in ((f"A{k}", f"TB{k}", f"T{k}"), (f"B{k}", f"G{k}", f"TB{k}")):
            p(f"XMN{name} {d} {g} VSS VSS sky130_fd_pr__nfet_01v8 L={BUF_L} W={BUF_WN} nf=1 "
              f"{mos_geom(BUF_WN, 1)}")
            p(f"XMP{name} {d} {g} VDD VDD sky130_fd_pr__pfet_01v8 L={BUF_L} W={BUF_WP} nf=1 "
              f"{mos_geom(BUF_WP, 1)}")
    for side in "PN":
        d = f"D{side}"
        p(f"* ==== side {side} ====")
        p(f"* base: {N_BASE} x {r_base_unit / 1e3:.2f} kOhm in parallel = 80 R0/65, VDD to {d}")
        for i in range(1, N_BASE + 1):
            p(f"XRB{side}{i} VDD {d} VSS sky130_fd_pr__res_high_po w={W_RES} l={l_base:.3f}")
        for k in range(4, -1, -1):
            top = f"H{side}{k}"
            r_unit = r_of(l_seg[k])
            p(f"* bit {k}: {r_bit[k] / 1e3:.1f} kOhm = switch ({RON_TT[k]:.0f} Ohm at tt) + "
              f"{n_seg[k]} x {r_unit / 1e3:.3f} kOhm (l = {l_seg[k]:.3f} um)")
            p(f"* switch W = {SW_W[k]} um: R_on {RON_TT[k]:.0f} Ohm at tt, below 750 Ohm (1 % of the "
              f"75 kOhm bit-4 branch) at ss")
            p(f"XMS{side}{k} {top} G{k} VDD VDD sky130_fd_pr__pfet_01v8 L={SW_L} W={SW_W[k]} "
              f"nf={SW_NF[k]} {mos_geom(SW_W[k], SW_NF[k])}")
            nodes = [top] + [f"{side}{k}_{j}" for j in range(1, n_seg[k])] + [d]
            for j in range(n_seg[k]):
                p(f"XR{side}{k}_{j + 1} {nodes[j]} {nodes[j + 1]} VSS sky130_fd_pr__res_high_po "
                  f"w={W_RES} l={l_seg[k]:.3f}")
    p(".ends ctia_trim")
    print("\n".join(out))


if __name__ == "__main__":
    main()
