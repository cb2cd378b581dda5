* ctia_cmfb: continuous-time common-mode feedback amplifier of the OTA.
*
* Ports (in order): VDD VSS GP GN VREF CMC VB VBPC
*   GP, GN  the OTA outputs (gates of M1p/M1n), sensed through a resistive divider
*   VREF    the common-mode target for G: VCM + V_GS of an M1 replica (bias bank), about 1.02 V at tt
*   CMC     control to the OTA's steered PMOS top sources; CMC rises when G's common mode rises
*   VB      NMOS tail bias, the bias bank's VBN1 (the output sinks' bottom gate)
*   VBPC    the OTA's PMOS cascode gate, for the loads' cascodes (a port the plan did not list)
*
* Function: the divider's midpoint M = (GP + GN)/2 is compared with VREF by an NMOS pair. The pair's
* VREF side is loaded by a diode-connected PMOS whose gate is CMC: it is the reference of a mirror
* whose outputs are the OTA's steered top sources. M rising takes current from the VREF side, CMC
* rises, the steered sources give less current, and G's common mode falls. One high-impedance node
* (the OTA outputs) in the loop, so the loop needs no compensation of its own.
*
* Operating point (tt, 1.8 V, 27 C): about 10.5 uA a side, 21 uA in all; M = VREF within 1 mV;
* CMC = VDD - V_SG(10.5 uA).
*
* Sense (DR6, DR11): a direct divider of 3 MOhm a side keeps the OTA's DC gain >= 60 dB at every
* corner: with 2 MOhm the OTA's block bench gave 58.9 dB at ff, 85 C (gm_in 0.55 mS x 1.9 MOhm at res
* low caps it at 60.4 dB); 3 MOhm raises that cap by 3.5 dB. The MIM across each half keeps the divider flat with frequency, so its
* own pole (2 MOhm x the midpoint's parasitics, 14 to 20 MHz without it) does not sit near the
* common-mode crossover.

.subckt ctia_cmfb VDD VSS GP GN VREF CMC VB VBPC
* ---- divider: res_high_po, w = 0.35 um (least poly capacitance per Ohm), 6 x 500 kOhm a side ----
* l = 500.6 um a segment: 325 Ohm/sq x (l + 0.247)/0.326 plus a 0.72 kOhm head = 500 kOhm at tt
XRP1 GP RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRP6 RP5 M VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN1 GN RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XRN6 RN5 M VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
* 40 fF MIM across each 3 MOhm half (w = l = 4.32 um): the midpoint follows G at high frequency
XCP GP M sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCN GN M sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* ---- comparison pair: NMOS, inputs near 1.0 V leave the tail about 0.3 V ----
* W = 20 um, L = 1 um (one 20 um finger; fingers under 7 um disagree with the kit's bins): near weak
* inversion at 10.5 uA a side, gm about 0.25 mS, so that the current the CMFB must steer (the OTA's top
* current less its fixed half, 10.2 to 12.8 uA from ff to ss) moves M by only a few mV; 20 um2 a
* device for a CMFB offset of about 1 mV (it moves S_cm, DR5). No degeneration: with the loads below
* and the OTA's 430 fF, the loop crosses near 10 MHz with 80 deg or more (benches/stab_cmfb.sp).
XMA DA M TL VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB CMC VREF TL VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: 21 uA from VB = VBN1 (the output sinks' bias, 3.75 uA per 7.5 um / 2 um, near weak inversion):
* two W = 21 um, L = 2 um devices, V_dsat about 0.1 V. The pair's sources sit only about 0.3 V up;
* an OTA folding-sink unit (L = 4, W = 2, V_dsat 0.36 V) there fell into triode and short of its
* current. 10.5 uA a side: the OTA's steered half needs 12.8 uA at ss and 10.2 uA at ff, and the VREF
* replica's DIBL adds about +10 mV at ff, so this centre splits S's offset from VCM evenly between the
* corners (-19.2 / +0.7 / +17.4 mV at slow / tt / fast, benches/ac.sp; 11 uA gave -13.9 / +5.5 / +22.4).
XMTA TL VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMTB TL VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
* ---- loads: PMOS L = 1 um, W = 40 um (two 20 um fingers), the OTA's steered sources (W = 40, L = 1
* at 10 uA a side) at the same density, each under a PMOS cascode (L = 0.5, W = 15: the OTA's W = 30
* cascode at half its 20 uA) gated by VBPC: the load's drain then sits where the steered source's drain sits (about 0.19 V
* below VDD), so the 1:1 mirror to the OTA holds. Without the cascode the diode ran at V_SD = 1.07 V
* against 0.19 V at the steered source, and the CMFB had to unbalance its pair by 2.7 uA, which left
* G 63 mV under VREF (S 54 mV under VCM; benches/func.sp at tt). The gate of each load is its
* cascode's drain; 10 uA (not 5) doubles the loads' gm and lifts the pole at CMC ----
XMLA TA DA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMLAC DA VBPC TA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMLB TB CMC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMLBC CMC VBPC TB VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends ctia_cmfb
