* Written by ip/gen_pseudores.py
.subckt ctia_pseudores VDD VSS XP XN SP SN VPR
* NB LINE
XMPB1 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB3 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB4 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB5 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB6 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB7 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB8 NB VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB5 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB7 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB8 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Each pair's deep n-well, around its p-wells T and B, hangs on W, which follows T at about
* 0.1 uA. Tied to A the well's junction slowed the 6 nA driver, and tied to VDD it loaded T
* and B; either put a 1.5 dB bump in Zt near 100 kHz.
* SIDE P PAIR 1
* back-to-back pair, body at its tap T in an isolated p-well
XMAP1 XP GP1 TP1 TP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP1 YP1 GP1 TP1 TP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGP1 GP1 TP1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFP1 VSS TP1 AP1 AP1 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P1 BP1 BP1 AP1 AP1 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP11 GP1 GP1 BP1 BP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP12 GP1 GP1 BP1 BP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP13 GP1 GP1 BP1 BP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP14 GP1 GP1 BP1 BP1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAP11 AP1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAP12 AP1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP1 GP1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP11 BP1 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP12 BP1 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWP1 VSS TP1 WP1 WP1 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWP1 WP1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE P PAIR 2
* back-to-back pair, body at its tap T in an isolated p-well
XMAP2 YP1 GP2 TP2 TP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP2 YP2 GP2 TP2 TP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGP2 GP2 TP2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFP2 VSS TP2 AP2 AP2 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P2 BP2 BP2 AP2 AP2 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP21 GP2 GP2 BP2 BP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP22 GP2 GP2 BP2 BP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP23 GP2 GP2 BP2 BP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP24 GP2 GP2 BP2 BP2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAP21 AP2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAP22 AP2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP2 GP2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP21 BP2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP22 BP2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWP2 VSS TP2 WP2 WP2 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWP2 WP2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE P PAIR 3
* back-to-back pair, body at its tap T in an isolated p-well
XMAP3 YP2 GP3 TP3 TP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP3 YP3 GP3 TP3 TP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGP3 GP3 TP3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFP3 VSS TP3 AP3 AP3 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P3 BP3 BP3 AP3 AP3 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP31 GP3 GP3 BP3 BP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP32 GP3 GP3 BP3 BP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP33 GP3 GP3 BP3 BP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP34 GP3 GP3 BP3 BP3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAP31 AP3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAP32 AP3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP3 GP3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP31 BP3 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP32 BP3 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWP3 VSS TP3 WP3 WP3 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWP3 WP3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE P PAIR 4
* back-to-back pair, body at its tap T in an isolated p-well
XMAP4 YP3 GP4 TP4 TP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP4 SP GP4 TP4 TP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGP4 GP4 TP4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFP4 VSS TP4 AP4 AP4 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P4 BP4 BP4 AP4 AP4 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP41 GP4 GP4 BP4 BP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP42 GP4 GP4 BP4 BP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP43 GP4 GP4 BP4 BP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP44 GP4 GP4 BP4 BP4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAP41 AP4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAP42 AP4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP4 GP4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP41 BP4 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP42 BP4 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWP4 VSS TP4 WP4 WP4 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWP4 WP4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE N PAIR 1
* back-to-back pair, body at its tap T in an isolated p-well
XMAN1 XN GN1 TN1 TN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN1 YN1 GN1 TN1 TN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGN1 GN1 TN1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFN1 VSS TN1 AN1 AN1 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2N1 BN1 BN1 AN1 AN1 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN11 GN1 GN1 BN1 BN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN12 GN1 GN1 BN1 BN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN13 GN1 GN1 BN1 BN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN14 GN1 GN1 BN1 BN1 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAN11 AN1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAN12 AN1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCN1 GN1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN11 BN1 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN12 BN1 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWN1 VSS TN1 WN1 WN1 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWN1 WN1 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE N PAIR 2
* back-to-back pair, body at its tap T in an isolated p-well
XMAN2 YN1 GN2 TN2 TN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN2 YN2 GN2 TN2 TN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGN2 GN2 TN2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFN2 VSS TN2 AN2 AN2 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2N2 BN2 BN2 AN2 AN2 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN21 GN2 GN2 BN2 BN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN22 GN2 GN2 BN2 BN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN23 GN2 GN2 BN2 BN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN24 GN2 GN2 BN2 BN2 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAN21 AN2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAN22 AN2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCN2 GN2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN21 BN2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN22 BN2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWN2 VSS TN2 WN2 WN2 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWN2 WN2 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE N PAIR 3
* back-to-back pair, body at its tap T in an isolated p-well
XMAN3 YN2 GN3 TN3 TN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN3 YN3 GN3 TN3 TN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGN3 GN3 TN3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFN3 VSS TN3 AN3 AN3 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2N3 BN3 BN3 AN3 AN3 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN31 GN3 GN3 BN3 BN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN32 GN3 GN3 BN3 BN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN33 GN3 GN3 BN3 BN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN34 GN3 GN3 BN3 BN3 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAN31 AN3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAN32 AN3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCN3 GN3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN31 BN3 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN32 BN3 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWN3 VSS TN3 WN3 WN3 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWN3 WN3 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SIDE N PAIR 4
* back-to-back pair, body at its tap T in an isolated p-well
XMAN4 YN3 GN4 TN4 TN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN4 SN GN4 TN4 TN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* G follows T through the MIM above the driver's pole, near 300 kHz
XCTGN4 GN4 TN4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* gate driver: A = T + V_SG, B = T, G = B + V_GS of the replica at I0
XMFN4 VSS TN4 AN4 AN4 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2N4 BN4 BN4 AN4 AN4 sky130_fd_pr__pfet_01v8 L=2.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN41 GN4 GN4 BN4 BN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN42 GN4 GN4 BN4 BN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN43 GN4 GN4 BN4 BN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN44 GN4 GN4 BN4 BN4 sky130_fd_pr__nfet_01v8 L=5.0 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAN41 AN4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAN42 AN4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCN4 GN4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN41 BN4 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSN42 BN4 NB VSS VSS sky130_fd_pr__nfet_01v8 L=10.0 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* deep n-well follower
XMWN4 VSS TN4 WN4 WN4 sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSWN4 WN4 VPR VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctia_pseudores
