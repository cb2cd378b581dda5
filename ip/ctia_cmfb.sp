.subckt ctia_cmfb VDD VSS GP GN VREF CMC VB VBPC
* DIVIDER
* res_high_po w = 0.35, 10 x 500 kOhm a side: gm_in x R_div caps the OTA's gain, and 3 MOhm left it at
* 59.5 dB at ff, 1.62 V, 85 C, res low with IREF at 8 uA
XRP1 GP RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP8 RP7 RP8 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP9 RP8 RP9 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP10 RP9 M VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN1 GN RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN6 RN5 RN6 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN7 RN6 RN7 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN8 RN7 RN8 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN9 RN8 RN9 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN10 RN9 M VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
* 40 fF across each half: without it the divider's pole, 14 to 20 MHz, sits on the loop's crossover
XCP GP M sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCN GN M sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* COMPARISON PAIR
* near weak inversion at 10 uA a side; 20 um2 a device
XMA DA M TL VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB CMC VREF TL VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL
* V_dsat about 0.1 V: the pair's sources sit only 0.3 V up. VB is the gate of the self-cascoded VBN1
* diode, whose bottom finger sits just below saturation; a saturated device at VB runs about 13 %
* denser, so the two tails carry 20 uA at tt.
XMTA TL VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=35.7 nf=1 ad=10.353 as=10.353 pd=71.98 ps=71.98
XMTB TL VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=35.7 nf=1 ad=10.353 as=10.353 pd=71.98 ps=71.98

* LOADS
* the OTA's steered sources at the same size (L 0.5); the cascodes put the load's drain where the
* steered source's drain sits, about 0.19 V under VDD, so that the 1:1 mirror holds
XMLA TA DA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMLAC DA VBPC TA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMLB TB CMC VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMLBC CMC VBPC TB VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends ctia_cmfb
