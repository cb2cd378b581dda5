* Written by ip/gen_trim.py
.subckt ctia_trim VDD VSS DP DN T4 T3 T2 T1 T0
* PIN BUFFERS
* L 0.5: leakage at ff, 85 C; the gates are static
XMNA4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB4 G4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB4 G4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB3 G3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB3 G3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 G2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 G2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 G1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 G1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB0 G0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB0 G0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SIDE P
* base branch, 2 x 33.35 kOhm in parallel
XRBP1 VDD DP VSS sky130_fd_pr__res_high_po w=0.7 l=70.730
XRBP2 VDD DP VSS sky130_fd_pr__res_high_po w=0.7 l=70.730
* bit 4, 67.8 kOhm with its switch
XMSP4 HP4 G4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRP4_1 HP4 P4_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.500
XRP4_2 P4_1 DP VSS sky130_fd_pr__res_high_po w=0.7 l=71.500
* bit 3, 135.5 kOhm with its switch
XMSP3 HP3 G3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP3_1 HP3 P3_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRP3_2 P3_1 P3_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRP3_3 P3_2 P3_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRP3_4 P3_3 DP VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
* bit 2, 271.0 kOhm with its switch
XMSP2 HP2 G2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP2_1 HP2 P2_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_2 P2_1 P2_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_3 P2_2 P2_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_4 P2_3 P2_4 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_5 P2_4 P2_5 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_6 P2_5 P2_6 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_7 P2_6 P2_7 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRP2_8 P2_7 DP VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
* bit 1, 542.0 kOhm with its switch
XMSP1 HP1 G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP1_1 HP1 P1_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_2 P1_1 P1_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_3 P1_2 P1_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_4 P1_3 P1_4 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_5 P1_4 P1_5 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_6 P1_5 P1_6 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_7 P1_6 P1_7 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_8 P1_7 P1_8 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_9 P1_8 P1_9 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_10 P1_9 P1_10 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_11 P1_10 P1_11 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_12 P1_11 P1_12 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_13 P1_12 P1_13 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_14 P1_13 P1_14 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_15 P1_14 P1_15 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRP1_16 P1_15 DP VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
* bit 0, 1084.0 kOhm with its switch
XMSP0 HP0 G0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP0_1 HP0 P0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_2 P0_1 P0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_3 P0_2 P0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_4 P0_3 P0_4 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_5 P0_4 P0_5 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_6 P0_5 P0_6 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_7 P0_6 P0_7 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_8 P0_7 P0_8 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_9 P0_8 P0_9 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_10 P0_9 P0_10 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_11 P0_10 P0_11 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_12 P0_11 P0_12 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_13 P0_12 P0_13 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_14 P0_13 P0_14 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_15 P0_14 P0_15 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_16 P0_15 P0_16 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_17 P0_16 P0_17 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_18 P0_17 P0_18 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_19 P0_18 P0_19 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_20 P0_19 P0_20 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_21 P0_20 P0_21 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_22 P0_21 P0_22 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_23 P0_22 P0_23 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_24 P0_23 P0_24 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_25 P0_24 P0_25 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_26 P0_25 P0_26 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_27 P0_26 P0_27 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_28 P0_27 P0_28 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_29 P0_28 P0_29 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_30 P0_29 P0_30 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_31 P0_30 P0_31 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRP0_32 P0_31 DP VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
* SIDE N
* base branch, 2 x 33.35 kOhm in parallel
XRBN1 VDD DN VSS sky130_fd_pr__res_high_po w=0.7 l=70.730
XRBN2 VDD DN VSS sky130_fd_pr__res_high_po w=0.7 l=70.730
* bit 4, 67.8 kOhm with its switch
XMSN4 HN4 G4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRN4_1 HN4 N4_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.500
XRN4_2 N4_1 DN VSS sky130_fd_pr__res_high_po w=0.7 l=71.500
* bit 3, 135.5 kOhm with its switch
XMSN3 HN3 G3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRN3_1 HN3 N3_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRN3_2 N3_1 N3_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRN3_3 N3_2 N3_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
XRN3_4 N3_3 DN VSS sky130_fd_pr__res_high_po w=0.7 l=71.630
* bit 2, 271.0 kOhm with its switch
XMSN2 HN2 G2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRN2_1 HN2 N2_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_2 N2_1 N2_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_3 N2_2 N2_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_4 N2_3 N2_4 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_5 N2_4 N2_5 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_6 N2_5 N2_6 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_7 N2_6 N2_7 VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
XRN2_8 N2_7 DN VSS sky130_fd_pr__res_high_po w=0.7 l=71.740
* bit 1, 542.0 kOhm with its switch
XMSN1 HN1 G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRN1_1 HN1 N1_1 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_2 N1_1 N1_2 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_3 N1_2 N1_3 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_4 N1_3 N1_4 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_5 N1_4 N1_5 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_6 N1_5 N1_6 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_7 N1_6 N1_7 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_8 N1_7 N1_8 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_9 N1_8 N1_9 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_10 N1_9 N1_10 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_11 N1_10 N1_11 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_12 N1_11 N1_12 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_13 N1_12 N1_13 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_14 N1_13 N1_14 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_15 N1_14 N1_15 VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
XRN1_16 N1_15 DN VSS sky130_fd_pr__res_high_po w=0.7 l=71.795
* bit 0, 1084.0 kOhm with its switch
XMSN0 HN0 G0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRN0_1 HN0 N0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_2 N0_1 N0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_3 N0_2 N0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_4 N0_3 N0_4 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_5 N0_4 N0_5 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_6 N0_5 N0_6 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_7 N0_6 N0_7 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_8 N0_7 N0_8 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_9 N0_8 N0_9 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_10 N0_9 N0_10 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_11 N0_10 N0_11 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_12 N0_11 N0_12 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_13 N0_12 N0_13 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_14 N0_13 N0_14 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_15 N0_14 N0_15 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_16 N0_15 N0_16 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_17 N0_16 N0_17 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_18 N0_17 N0_18 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_19 N0_18 N0_19 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_20 N0_19 N0_20 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_21 N0_20 N0_21 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_22 N0_21 N0_22 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_23 N0_22 N0_23 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_24 N0_23 N0_24 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_25 N0_24 N0_25 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_26 N0_25 N0_26 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_27 N0_26 N0_27 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_28 N0_27 N0_28 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_29 N0_28 N0_29 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_30 N0_29 N0_30 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_31 N0_30 N0_31 VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
XRN0_32 N0_31 DN VSS sky130_fd_pr__res_high_po w=0.35 l=33.065
.ends ctia_trim
