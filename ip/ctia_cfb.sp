* Written by ip/gen_cfb.py
.subckt ctia_cfb VDD VSS XP XN SP SN RANGE
* RANGE BUFFER
XBN1 RB RANGE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 RB RANGE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 R RB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 R RB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SWITCHES SIDE P
* L 0.5 keeps the off switch's leakage out of X at 85 C; 4 um gives about 1 kOhm at ss, 1.62 V
XSXP FP R XP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSGP FP RB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C2 SIDE P
* top plate on XP, so that the bottom plate's parasitic lands on the low-impedance SP
XC2P1 XP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC2P2 XP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC2P3 XP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* SWITCHED UNITS SIDE P
* bottom plate on SP as C2's, so that S's load is the same in both ranges
XCSP1 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP2 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP3 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP4 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP5 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSP6 FP SP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* C1 SIDE P
XC1P1 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P2 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P3 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P4 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P5 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P6 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P7 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P8 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P9 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P10 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P11 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P12 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P13 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P14 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P15 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P16 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P17 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P18 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P19 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P20 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P21 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P22 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P23 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P24 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P25 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P26 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P27 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P28 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P29 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P30 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P31 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P32 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P33 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P34 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P35 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P36 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P37 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P38 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P39 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P40 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P41 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P42 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P43 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P44 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P45 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P46 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P47 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P48 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P49 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P50 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P51 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* SWITCHES SIDE N
* L 0.5 keeps the off switch's leakage out of X at 85 C; 4 um gives about 1 kOhm at ss, 1.62 V
XSXN FN R XN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSGN FN RB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C2 SIDE N
* top plate on XN, so that the bottom plate's parasitic lands on the low-impedance SN
XC2N1 XN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC2N2 XN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC2N3 XN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* SWITCHED UNITS SIDE N
* bottom plate on SN as C2's, so that S's load is the same in both ranges
XCSN1 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN2 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN3 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN4 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN5 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN6 FN SN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* C1 SIDE N
XC1N1 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N3 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N4 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N5 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N6 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N7 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N8 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N9 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N10 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N11 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N12 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N13 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N14 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N15 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N16 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N17 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N18 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N19 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N20 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N21 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N22 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N23 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N24 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N25 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N26 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N27 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N28 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N29 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N30 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N31 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N32 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N33 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N34 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N35 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N36 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N37 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N38 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N39 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N40 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N41 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N42 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N43 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N44 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N45 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N46 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N47 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N48 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N49 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N50 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1N51 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.ends ctia_cfb
