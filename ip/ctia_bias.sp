* ctia_bias: the bias bank of algid-ctia, fed by the 10 uA reference IREF.
*
* Ports (in order): VDD VSS IREF VCM VREF VBP VBPC VBN VBNC VBN1 VBN1C VPR
*   IREF   10 uA reference current, sunk here by the VBN diode (the bench feeds it through 10 MOhm)
*   VCM    input common-mode reference, 2/9 VDD from nine equal res_high_po units (0.40 V at 1.8 V,
*          0.36 V at 1.62 V, 0.44 V at 1.98 V); the sensor's 10 MOhm leaks return here
*   VREF   common-mode target for G: the gate of an M1 replica whose source sits at VCM (DR5)
*   VBP    PMOS current-source gate (OTA tail and tops, boost amplifiers), 0.25 uA/um at L = 1 um
*   VBPC   PMOS cascode gate of the OTA
*   VBN    NMOS folding-sink gate of the OTA and the CMFB tail: 10 uA per L = 4, W = 2 unit
*   VBNC   NMOS cascode gate of the OTA
*   VBN1   gate of the output pair's sink bottoms: 3.75 uA per 7.5 um / 2 um
*   VBN1C  reference for the sinks' bottom drains, about 0.13 V
*   VPR    gate line of the pseudo-resistor's unit PMOS sources (6.25 nA per W = 1, L = 10 unit)
*
* Branches (tt, 1.8 V): IREF 10 uA; VBP diode 10 uA; VBNQ 2.5; VBNC 2.5; VBN1 3.75; VBN1C 2.5; VREF
* replica 2.35 (it flows on through VCM into the VBNQ sink); VBPC 2.5; VPR branch 2.8; VCM divider 5.
* 44 uA in all with IREF, over the plan's 40 uA (docs/failures.md): the OTA's VBP diode runs at 10 uA
* so that one VBN unit feeds it, and the VPR branch takes 2.5 uA so that every ratio is a unit count.
*
* Every mirror copies a unit of the device it biases, same L and finger width (the kit's bins disagree
* with fingers under 7 um, so small devices are single fingers): VBN is the OTA's folding-sink unit,
* VBP the OTA's tail finger at the same density, the VREF replica one 5 um finger of M1.
* No start-up circuit: every branch hangs from IREF, which the macro does not make itself.

.subckt ctia_bias VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR
* ---- VBN: IREF itself in one OTA folding-sink unit (L = 4, W = 2); VBN is that diode's voltage
* through a 500 kOhm / 0.5 pF low-pass (640 kHz; no DC current in the resistor), so noise and pickup on
* the IREF pin do not reach the OTA's sinks and the CMFB tail directly ----
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRVBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XCVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* ---- VBP: one VBN unit (10 uA) into two 20 um fingers of the OTA's tail device (0.25 uA/um) ----
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* ---- VBNQ (inner): 2.5 uA from a 10 um VBP copy into one VBN-size unit: a quarter-density NMOS
* reference, so that 2.5 uA sinks are whole units ----
XMP1 VBNQ VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNQ VBNQ VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- VBNC: 2.5 uA into a low-density NMOS diode (L = 10, W = 0.42): folding nodes at 0.58 V ----
XMP2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- VBPC: one VBNQ unit (2.5 uA) out of a low-density PMOS diode (L = 1.5, W = 1) ----
XMN2 VBPC VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- VBN1: 3.75 uA (15 um VBP copy) into 1/8 of a sink bottom (7.5 um / 2 um, one finger) ----
XMP3 VBN1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN1R VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* ---- VBN1C: a triode replica of the sinks' bottoms. Two VBN1 reference fingers (7.5 um / 2 um, gate
* at VBN1) are fed from a 25.5 um VBP copy, and their drain settles where they carry that current,
* about 0.92 of the VBN1 diode's. That is near 0.12 V at every corner. Each sink's bottom is 8 such
* fingers held at VBN1C, so it carries 4 times the replica's current and follows IREF. The copy gives
* 6.9 uA, 8% over its width ratio, because its drain sits 0.5 V below the VBN1 diode's. Note that
* VBN1C is steep in this width: half a micron more raises it by about 15 mV. The 2 pF MIM keeps each
* boost amplifier's tail, which reaches VBN1C through the amplifier's reference input, off the other
* side. ----
XMP4 VBN1C VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=25.5 nf=3 ad=4.93 as=4.93 pd=18.16 ps=18.16
XMN1C1 VBN1C VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN1C2 VBN1C VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCN1C VBN1C VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* ---- VCM: nine equal 40 kOhm res_high_po units (l = 39.15 um), two below the tap: 2/9 VDD, a ratio
* of like units that holds at every res corner and temperature (DR4); 5 uA; Thevenin 62 kOhm ----
XRC1 VDD RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC4 RC3 RC4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC5 RC4 RC5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC6 RC5 RC6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC7 RC6 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC8 VCM RC8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC9 RC8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
* 0.5 pF MIM on VCM (w = l = 15.7 um): holds VCM against the sensors' common-mode pickup
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* ---- VPR: 2.5 uA (one VBNQ unit) -> 10:1 PMOS -> 5:1 NMOS -> 50 nA in the VPR diode, 8 units of the
* pseudo-resistor's source unit (W = 1, L = 10), so each unit there carries I0 = 6.25 nA and each stack
* device I_F = I0/4: Rp = 8 U_T / I_F = 132 MOhm at 27 C. Whole-unit ratios only. ----
XMN4 IPR VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS input diode: 10 units of W = 2, L = 4 (250 nA each)
XMPI1 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI2 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI3 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI4 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI5 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI6 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI7 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI8 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI9 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI10 IPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit out: 250 nA into the NMOS diode
XMPO NPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode: 5 units of W = 1, L = 4 (50 nA each); one unit out of the VPR diode
XMNI1 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI3 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI4 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI5 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO VPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VPR diode: 8 units of the pseudo-resistor's source unit (W = 1, L = 10), 6.25 nA each
XMV1 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV4 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV5 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV7 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV8 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctia_bias
