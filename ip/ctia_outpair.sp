.subckt ctia_outpair VDD VSS GP GN SP SN DP DN VBN1 VBN1C VBP
* SIDES
* The boost amplifier's output and the cascode's gate are separate pins of the half so that
* benches/stab_sink.sp can open that loop. Here they are one net.
XSIDEP VDD VSS GP SP DP CGP CGP VBN1 VBN1C VBP ctia_outpair_side
XSIDEN VDD VSS GN SN DN CGN CGN VBN1 VBN1C VBP ctia_outpair_side
.ends ctia_outpair

.subckt ctia_outpair_side VDD VSS G S D AMP CAS VBN1 VBN1C VBP
* M1 FOLLOWER
* 12 single fingers of 5 um / 0.35 um in an isolated p-well, body at S. The fingers stay single
* because the kit's bins disagree under nf below 7 um.
XM1_1 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_2 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_3 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_4 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_5 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_6 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_7 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_8 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_9 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_10 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_11 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_12 D G S S sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SINK
* The bottom is 8 fingers of the bias bank's VBN1 finger (15 um / 2 um) with its drain held at
* VBN1C, about 92 mV, by the boost amplifier: the same V_GS and V_DS as that finger, so 8 x 3.75 =
* 30 uA at every corner. A low drain leaves the cascode room when S
* is at the bottom of its swing (0.23 V at ff, 1.62 V, 85 C, cap low). The cascode is short
* (60 um / 0.5 um) so that its gate loads the boost amplifier little; 40 um left 29 MOhm at 36 uA
* (IREF 12 uA) and S = 0.22 V.
XMB B VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=120 nf=8 ad=17.4 as=21.75 pd=62.32 ps=77.9
XMC S CAS B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=31.74 ps=42.32

* BOOST AMPLIFIER
* PMOS pair because its inputs sit near 80 mV. The long pair and loads give 45 to 49 dB of loop gain.
* The tail is 8 uA: above the amplifier's pole the sink looks like a capacitance 1/(omega_T r_oc) at S,
* and at 4 uA with 0.5 pF its change over S's swing gave 0.9 % compression at 100 kHz (ff, 1.62 V,
* 85 C, cap low); at 8 uA with 0.3 pF the crossover is 7 to 12 MHz and the compression 0.4 %.
XMT T VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XMAP AMP B T T sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMAR M VBN1C T T sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMLR M M VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP AMP M VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Without this MIM the loop crosses over above 20 MHz with under 30 degrees of margin, because the
* long pair and mirror are slow; with 0.3 pF the margin is 55 degrees or more.
XCC AMP VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.ends ctia_outpair_side
