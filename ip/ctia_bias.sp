.subckt ctia_bias VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR
* Every mirror copies a unit of the device it biases, same L and finger width; fingers under 7 um
* are single devices because the kit's bins disagree with them under nf. No start-up circuit: every
* branch hangs from IREF (8 to 12 uA, sunk here), which the macro does not make itself.
* Branches at tt, 1.8 V, IREF 10 uA: VBP diode 10; VBNQ 2.5; VBNC 2.5; VBPC 2.5; VBN1 3.75; VPR 2.8;
* VCM divider 5 uA.

* VBN
* IREF in one OTA folding-sink unit (L 4, W 2); VBN is that diode's voltage through 500 kOhm and
* 0.5 pF (640 kHz, no DC current), so pickup on the IREF pin stays off the OTA's sinks
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRVBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
XCVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* VBP
* one VBN unit (10 uA) into two 20 um fingers of the OTA's tail device: 0.25 uA/um at L 1
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* VBNQ
* 2.5 uA from a 10 um VBP copy into one VBN-size unit: a quarter-density reference, so that 2.5 uA
* sinks are whole units
XMP1 VBNQ VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNQ VBNQ VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBNC
* 2.5 uA into a low-density diode (L 10, W 0.42): the OTA's folding nodes at 0.58 V
XMP2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBPC
* one VBNQ unit out of a low-density PMOS diode (L 1.5, W 1)
XMN2 VBPC VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN1 AND VBN1C
* 3.75 uA from a 15 um VBP copy into a self-cascoded diode. The bottom, one finger of the sinks'
* bottom device (15 um / 2 um, gate at VBN1), has its drain at VBN1C; the top (135 um / 0.5 um, gate
* and drain at VBN1) is 36 times its W/L and holds that drain near 92 mV (80 to 108 mV over the
* corners). 24 times held it lower, where the bottom's r_o fell and the sinks lost their output
* resistance at 36 uA (IREF 12 uA). Each sink's bottom is 8 such
* fingers at VBN1 with its drain held at VBN1C by its boost amplifier, so it copies this finger at
* the same V_GS and V_DS: 30 uA at every corner. VBN1C is a ratio of two devices, not a current
* forced into the knee of one, and moves about 1 mV under mismatch. The 2 pF MIM keeps each boost
* amplifier's tail, which reaches VBN1C through its reference input, off the other side.
XMP3 VBN1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN1T VBN1 VBN1 VBN1C VSS sky130_fd_pr__nfet_01v8 L=0.5 W=135 nf=9 ad=21.75 as=21.75 pd=77.9 ps=77.9
XMN1R VBN1C VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XCN1C VBN1C VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* VCM
* 2/9 VDD from nine equal 40 kOhm units, two below the tap: a ratio of like units at every res corner
* and temperature (0.36 / 0.40 / 0.44 V at 1.62 / 1.8 / 1.98 V); 5 uA, Thevenin 62 kOhm. The
* sensors' 10 MOhm leaks return here; the servo's reference gates draw nothing.
XRC1 VDD RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC4 RC3 RC4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC5 RC4 RC5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC6 RC5 RC6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC7 RC6 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC8 VCM RC8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
XRC9 RC8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.15
* 0.5 pF holds VCM against the sensors' common-mode pickup
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* VPR
* 2.5 uA (one VBNQ unit) -> 10:1 PMOS -> 5:1 NMOS -> 50 nA in the VPR diode, 8 units of the
* pseudo-resistor's source unit (W 1, L 10): 6.25 nA a unit there, I_F = I0/4 in each stack device,
* Rp = 8 U_T / I_F = 132 MOhm at 27 C. Whole-unit ratios only.
XMN4 IPR VBNQ VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS input diode: 10 units of W 2, L 4, 250 nA each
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
* one unit out, 250 nA, into the NMOS diode
XMPO NPR IPR VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode: 5 units of W 1, L 4, 50 nA each; one unit out to the VPR diode
XMNI1 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI3 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI4 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI5 NPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO VPR NPR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VPR diode
XMV1 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV4 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV5 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV7 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV8 VPR VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctia_bias
