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
* The bottom is 8 fingers of the VBN1 reference device (7.5 um / 2 um) and runs just inside triode
* at V_DS = VBN1C, about 0.12 V. The bias bank's replica of two such fingers sets that voltage, so
* the sink carries 4 times the replica's current at every corner.
XMB B VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=60 nf=8 ad=8.7 as=10.875 pd=32.32 ps=40.4
XMC S CAS B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74

* BOOST AMPLIFIER
* PMOS pair because its inputs sit near 0.12 V. The long pair and loads give 45 to 50 dB of loop
* gain, which the hot corners at 1.62 V need when S is at the bottom of its swing.
XMT T VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMAP AMP B T T sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMAR M VBN1C T T sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMLR M M VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP AMP M VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Without this MIM the loop crosses over near 20 MHz with under 30 degrees of margin, because the
* long pair and mirror are slow. With it the crossover is 4 to 7 MHz. A larger value adds
* capacitance at S.
XCC AMP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends ctia_outpair_side
