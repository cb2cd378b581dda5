#!/usr/bin/env python3

UNIT_W = 3.39      # um, (3.39 + 0.15)^2 x 2 fF/um2 = 25.0 fF at the nominal cap corner
N_C2 = 3           # C2 = 75 fF, 63 fF at cap low: f_low stays under 25 kHz with Rp >= 100 MOhm
N_C1 = 51          # fixed C1
N_SWITCHED = 6     # C1 at RANGE = 0, C2 at RANGE = 1: gain (C1 + C2)/C2 = 60/3 = 20 or 60/9 = 6.67

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, d, g, s, b, model, w, l):
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)
    return f"{name} {d} {g} {s} {b} {model} L={l} W={w} nf=1 ad={area} as={area} pd={perim} ps={perim}"


def main():
    lines = ["* Written by ip/gen_cfb.py", ".subckt ctia_cfb VDD VSS XP XN SP SN RANGE"]

    lines.append("* RANGE BUFFER")
    lines.append(device("XBN1", "RB", "RANGE", "VSS", "VSS", NFET, 1, 0.15))
    lines.append(device("XBP1", "RB", "RANGE", "VDD", "VDD", PFET, 2, 0.15))
    lines.append(device("XBN2", "R", "RB", "VSS", "VSS", NFET, 1, 0.15))
    lines.append(device("XBP2", "R", "RB", "VDD", "VDD", PFET, 2, 0.15))

    for side in "PN":
        lines.append(f"* SWITCHES SIDE {side}")
        lines.append(f"* L 0.5 keeps the off switch's leakage out of X at 85 C; 4 um gives about 1 kOhm at ss, 1.62 V")
        lines.append(device(f"XSX{side}", f"F{side}", "R", f"X{side}", "VSS", NFET, 4, 0.5))
        lines.append(device(f"XSG{side}", f"F{side}", "RB", "VSS", "VSS", NFET, 2, 0.5))

        lines.append(f"* C2 SIDE {side}")
        lines.append(f"* top plate on X{side}, so that the bottom plate's parasitic lands on the low-impedance S{side}")
        for k in range(1, N_C2 + 1):
            lines.append(f"XC2{side}{k} X{side} S{side} sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}")

        lines.append(f"* SWITCHED UNITS SIDE {side}")
        lines.append(f"* bottom plate on S{side} as C2's, so that S's load is the same in both ranges")
        for k in range(1, N_SWITCHED + 1):
            lines.append(f"XCS{side}{k} F{side} S{side} sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}")

        lines.append(f"* C1 SIDE {side}")
        for k in range(1, N_C1 + 1):
            lines.append(f"XC1{side}{k} S{side} VSS sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}")
    lines.append(".ends ctia_cfb")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
