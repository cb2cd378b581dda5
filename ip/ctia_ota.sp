* ctia_ota: fully differential folded-cascode OTA, PMOS input pair, NMOS folding sinks,
* PMOS cascoded top sources of which half is steered by the common-mode control CMC.
* It holds X_p, X_n at virtual ground and drives the gates G of the output followers M1.
*
* Ports (in order): VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN
*   INP, INN   inputs X_p, X_n at VCM = 0.22 VDD; 0.33 to 0.47 V at tt and ff, at most about
*              0.42 V at ss/1.62 V/-20 C (tail saturation, below).
*   OUTP, OUTN outputs G_p, G_n; OUTP rises when v(INP) - v(INN) rises. Common mode set by CMC,
*              0.85 to 1.15 V (S + V_GS1) over corners.
*   CMC        gate of the steered half of the top sources (XMPSP/XMPSN): CMC rising lowers the
*              output common mode. At tt it settles at 0.73 V, within 10 mV of VBP (the steered
*              half is a copy of the fixed half); 0.45 V at ss/1.62 V/-20 C, 1.02 V at ff/1.98 V/85 C.
*              CMC to output-CM transconductance: 2 x 0.16 mS into the CM load.
*   VBP        PMOS source gate (tail and fixed top halves), VBPC PMOS cascode gate,
*   VBNC       NMOS cascode gate, VBN NMOS folding-sink gate; all from the bias bank.
*
* Operating point (tt, 1.8 V, 27 C, inputs at 0.396 V, outputs at 1.00 V, loaded as below):
*   supply current 118 uA: tail 78 uA (39 uA a side in the pair), folding sinks 59 uA each,
*   cascode branches 20 uA each (top sources 9.5 uA fixed + 10.7 uA steered).
*   TAIL 1.37 V, folding nodes FP/FN 0.58 V, top nodes TP/TN 1.61 V; VBP 0.736 V, VBPC 0.521 V,
*   VBNC 1.348 V, VBN 0.969 V, CMC 0.728 V. gm of each input device 0.62 mS; C_gg 0.18 pF.
*   Output range with every device saturated: 0.68 V (NMOS cascode) to 1.51 V (PMOS cascode).
* Block bench (outside CI) with 175 fF compensation and the plan's load (2 MOhm CMFB divider a side
* with 40 fF across, 80 fF gate and wire per output); the macro now has 430 fF and a 3 MOhm divider:
*   DC gain 60.7 dB (bounded by gm_in x 2 MOhm = 61.9 dB), GBW 255 MHz, phase -93.6 deg at 25 MHz,
*   -114.6 deg at 150 MHz (effective second pole near 300 MHz, at the folding nodes),
*   differential input noise 10.7 nV/rtHz at 10 MHz (pair 37 %, sinks 45 %, top sources 19 %).
* Slow corner (ss, 1.62 V, -20 C, inputs 0.356 V): tail V_SD 0.18 V against V_dsat 0.08 V; with G
*   at 1.15 V the top-side ceiling is 1.36 V (0.21 V to spare). Inputs above about 0.42 V there
*   take the tail out of saturation (0.44 V leaves 15 mV, 0.47 V puts it in triode at 67 uA).
* Fast corner (ff, 1.98 V, 85 C): DC gain 58.9 dB with the load, below 60 dB: gm_in falls to
*   0.55 mS and the divider to about 1.9 MOhm, so gm_in x R_load = 60.4 dB whatever the OTA's own
*   output resistance (about 10 MOhm). GBW 251 MHz, noise 12.4 nV/rtHz at 10 MHz.
*
* Assumes of its neighbours: the bias bank makes VBN and VBP with diodes of the same type, L and
* finger width as the sources they feed (VBN: one L=4 W=2 NMOS at 10 uA, IREF itself; VBP: one
* L=1 W=20 PMOS at 5 uA), and the cascode gates with low-density diodes (VBPC: one L=1.5 W=1 PMOS
* at 2.5 uA; VBNC: one L=10 W=0.42 NMOS at 2.5 uA); 20 uA in all. The CMFB drives CMC from
* the midpoint of its divider on OUTP/OUTN; M1's gate and the divider load each output.
*
* Multi-finger devices keep their finger width >= 7 um: below it, the kit's width bins and the
* per-finger width disagree under nf and a mirror made of nf=6 against nf=1 errs by 11 %.
* Small devices are therefore repeated single-finger instances.

.subckt ctia_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN

* ---- tail: 80 uA nominal, 16 fingers of the 5 uA VBP reference finger (L=1 W=20) ----
* W from V_dsat = 0.08 V at ss/-20 C: the tail keeps saturation with 0.18 V across it there.
XMT   TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=320 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2

* ---- input pair: L=0.4 for V_T and offset, gate area 41 um2 (sigma V_T 0.9 mV a device,
* C_gg 0.18 pF); moderate-weak inversion, gm 0.62 mS at 39 uA; body at TAIL (no body effect,
* V_SG 0.98 V at tt, 1.08 V at ss/-20 C). INP's drain folds into the OUTN branch. ----
XMIP  FN   INP  TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.4 W=102 nf=6 ad=14.79 as=19.72 pd=103.74 ps=138.32
XMIN  FP   INN  TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.4 W=102 nf=6 ad=14.79 as=19.72 pd=103.74 ps=138.32

* ---- folding sinks: 60 uA a side, 6 copies of the 10 uA VBN reference (L=4 W=2) each.
* L=4 and V_dsat 0.36 V keep gm low (4.4e-5 a copy) for noise and ro high for gain. ----
XMSP1 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP5 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP6 FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN5 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN6 FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NMOS cascodes: 20 uA, weak inversion for gm 0.35 mS (folding-node pole near 300 MHz);
* L=1 for gm/gds 140. VBNC puts the folding nodes at 0.58 V: sink margin >= 0.2 V. ----
XMNCP OUTP VBNC FP   VSS  sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNCN OUTN VBNC FN   VSS  sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- PMOS cascodes: 20 uA, W from V_dsat 0.10 V (ceiling 1.36 V at ss/1.62 V);
* L=0.5 keeps C at TP/TN small. VBPC leaves 0.16 to 0.21 V across the top sources. ----
XMPCP OUTP VBPC TP   VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMPCN OUTN VBPC TN   VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* ---- top sources: 2 x 10 uA a side, each 2 fingers of the VBP reference finger (L=1 W=20);
* the fixed half on VBP, the steered half on CMC (same size, so CMC sits near VBP). ----
XMPFP TP   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPFN TN   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPSP TP   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPSN TN   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* ---- compensation: (14.5 + 0.15)^2 x 2 fF = 430 fF a side. The block bench's 175 fF (GBW 255 MHz
* into the plan's load) left the closed main loop at 54 deg (crossover 24 MHz) and Zt peaking by
* 1.9 dB at code 0; 430 fF puts the loop at 15 MHz with 66 to 71 deg over the three corners and the
* peaking under 0.6 dB (benches/stab_dm.sp, benches/ac.sp; docs/failures.md). ----
XCCP  OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCCN  OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

.ends ctia_ota
