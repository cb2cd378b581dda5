#!/usr/bin/env python3

UNIT_W = 3.39      # um, (3.39 + 0.15)^2 x 2 fF/um2 = 25.0 fF at the nominal cap corner
N_C2 = 3           # C2 = 75 fF, 63 fF at cap low: f_low stays under 25 kHz with Rp >= 100 MOhm
N_C1 = 57          # C1 = 1425 fF: current gain (C1 + C2)/C2 = 20


def main():
    lines = ["* Written by ip/gen_cfb.py", ".subckt ctia_cfb VSS XP XN SP SN"]
    for side in "PN":
        lines.append(f"* C2 SIDE {side}")
        lines.append(f"* top plate on X{side}, so that the bottom plate's parasitic lands on the low-impedance S{side}")
        for k in range(1, N_C2 + 1):
            lines.append(f"XC2{side}{k} X{side} S{side} sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}")
        lines.append(f"* C1 SIDE {side}")
        for k in range(1, N_C1 + 1):
            lines.append(f"XC1{side}{k} S{side} VSS sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}")
    lines.append(".ends ctia_cfb")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
