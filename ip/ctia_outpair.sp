* ctia_outpair: output followers M1p/M1n with their regulated-cascode current sinks.
*
* Ports (in order): VDD VSS GP GN SP SN DP DN VBN1 VBN1C VBP
*   GP, GN    gates of M1p/M1n, driven by the OTA outputs (G falls when X on its side rises)
*   SP, SN    sources of M1 = node S: C1 to VSS, C2 to X, the pseudo-resistor to X, and the sink
*   DP, DN    drains of M1 = the outputs OUTP/OUTN, loaded by the trim array Rd to VDD
*   VBN1      gate bias of the sinks' bottom devices (bias bank: 3.75 uA into a W/8 replica diode)
*   VBN1C     reference for the sinks' bottom drains, about 0.13 V (bias bank: 2.5 uA into 48 kOhm)
*   VBP       gate bias of the boost amplifiers' PMOS tails (bias bank's PMOS reference)
*   VDD       supply of the boost amplifiers only (M1's drain current comes through the trim array)
*   (VDD and VBP are ports the plan did not list: the regulated sinks need them.)
*
* Operating point (tt, 1.8 V, 27 C; benches/func.sp and benches/sink.sp): I(M1) = 28.4 uA a side
* (the sinks' bottoms at 0.13 V give a little less than 8 x the 3.75 uA reference); S = 0.40 V, within
* 1 mV of VCM; G = S + V_GS1 = 1.01 V; bottom drains 0.13 V; boost amplifiers 2 uA a side.
*
* Why a regulated cascode: S swings i/(2 pi f C2) = 106 mV a side at the largest input (10 nA peak
* at 100 kHz) and sits at 0.36 V at the slow corner, so S reaches 0.25 V and lower with offset. A plain
* cascode at 30 uA gave 2 to 6 MOhm at 0.3 to 0.4 V (the bottom device must stay near 0.15 V and the
* cascode then lacks V_DS for its r_o). Any change of the sink's current flows through M1 into Rd, so the
* sink must stay >= 32 MOhm over the whole swing (bias zero G_b/(C1+C2) <= 5 kHz, and no large-signal
* error). A PMOS-input boost amplifier holds the bottom drain at VBN1C and multiplies the cascode's
* output resistance by its gain (about 40 dB): 133 MOhm at S = 0.4 V (tt), 38 MOhm at S = 0.22 V at the
* slow corner (ss, 1.62 V, -20 C) in the block bench run outside CI (see docs/failures.md).
*
* Assumes: VBN1C is a low-impedance reference near 0.13 V; the output pair sits in isolated p-wells
* (deep n-well) so that M1's body can be tied to its source; the p-well to deep-n-well junction
* (about 60 um2) is not modelled here.

.subckt ctia_outpair VDD VSS GP GN SP SN DP DN VBN1 VBN1C VBP
* ---- M1p / M1n: NMOS followers, body at S (isolated p-well) ----
* W = 60 um, L = 0.35 um as 12 single-finger devices of 5 um, 2.5 uA a finger (the kit's bins
* disagree with fingers under 7 um under nf, and the VREF replica in the bias bank is one such finger
* at 2.5 uA, a whole unit of its quarter-density reference): gm1 about 0.65 mS at 30 uA (>= 0.45 mS,
* near weak inversion), V_GS about 0.60 V at tt (L = 0.35 has a lower V_T than 0.25 or 0.5 in this
* kit), which keeps G below the OTA's ceiling at the slow corner.
XM1P1 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P2 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P3 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P4 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P5 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P6 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P7 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P8 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P9 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P10 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P11 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1P12 DP GP SP SP sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N1 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N2 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N3 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N4 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N5 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N6 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N7 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N8 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N9 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N10 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N11 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1N12 DN GN SN SN sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- sinks, side P: 30 uA ----
* bottom: L = 2 um for r_o and matching; W = 60 um (4 fingers of 15 um) at 30 uA puts it near weak
* inversion, saturated with V_DS = 0.13 V; 8 x the bias bank's 7.5 um / 2 um replica at 3.75 uA.
XMBP BP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
* cascode: L = 0.5 um, W = 60 um: V_dsat about 0.09 V, so S can fall to 0.22 V (slow corner, largest input)
XMCP SP CGP BP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
* boost amplifier: PMOS pair (the input sits near 0.13 V, too low for an NMOS gate), 2 uA tail
* (L = 1, W = 8: the VBP reference's density, 0.25 uA/um);
* L = 0.5 um, W = 4 um at 1 uA a device; NMOS mirror load L = 2 um for gain (about 40 dB).
* Sense: BP rising lowers CGP (the cascode's gate), which pulls BP back.
XMTP TP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPP CGP BP TP TP sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMARP MP VBN1C TP TP sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLRP MP MP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPP CGP MP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- sinks, side N: the mirror image of side P ----
XMBN BN VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
XMCN SN CGN BN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
XMTN TN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPN CGN BN TN TN sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMARN MN VBN1C TN TN sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLRN MN MN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPN CGN MN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctia_outpair
