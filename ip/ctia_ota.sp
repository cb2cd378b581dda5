.subckt ctia_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN
* Fingers under 7 um are repeated single devices, because the kit's width bins and the per-finger
* width disagree under nf (a mirror of nf=6 against nf=1 erred by 11 %).

* TAIL
* 16 fingers of the VBP reference finger, 80 uA; V_dsat 0.08 V at ss, -20 C
XMT   TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=320 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2

* INPUT PAIR
* L 0.4: V_T and offset; body at TAIL. Ten fingers of 17 um (68 um2 a device) lower V_SG so that the
* tail stays 70 mV out of triode at sf, 1.62 V, -20 C with IREF at 12 uA; six left it 46 mV.
XMIP  FN   INP  TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.4 W=170 nf=10 ad=24.65 as=29.58 pd=172.9 ps=207.48
XMIN  FP   INN  TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.4 W=170 nf=10 ad=24.65 as=29.58 pd=172.9 ps=207.48

* FOLDING SINKS
* 6 x the 10 uA VBN unit a side; L 4 keeps gm low for noise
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

* NMOS CASCODES
* weak inversion: folding-node pole near 300 MHz
XMNCP OUTP VBNC FP   VSS  sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNCN OUTN VBNC FN   VSS  sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS CASCODES
* V_dsat 0.10 V: output ceiling 1.36 V at ss, 1.62 V
XMPCP OUTP VBPC TP   VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMPCN OUTN VBPC TN   VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* TOP SOURCES
* Fixed half on VBP, steered half on CMC. The steered half is 0.5 um long, so CMC sits higher and
* the CMFB pair that pulls it keeps its drain out of triode at sf, 1.62 V, -20 C.
XMPFP TP   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPFN TN   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPSP TP   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPSN TN   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* COMPENSATION
* 430 fF a side: 175 fF left the main loop at 54 deg and Zt peaking 1.9 dB at code 0
XCCP  OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCCN  OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
.ends ctia_ota
