.subckt ctia_cmservo VDD VSS SP SN VCM VREF VBP
* Two pairs with their own tails, so that the differential swing at S cancels in the tied drains
* instead of being rectified by a shared tail node.

* TAILS
* 0.25 uA each: a low omega_u keeps the servo below the fast CMFB
XTA TA VBP VDD ctia_cmservo_tail
XTB TB VBP VDD ctia_cmservo_tail

* PAIR A, SP AGAINST VCM
* n-well at the tail: 35 mV less V_SG; W 8 for another 20 mV, so the tail stays saturated at sf,
* 1.62 V, -20 C
XMSA VREF SP TA TA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRA DR VCM TA TA sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PAIR B, SN AGAINST VCM
XMSB VREF SN TB TB sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRB DR VCM TB TB sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
XMND DR DR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO VREF DR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
* 3 pF in two MIMs of 1.5 pF
XCIA VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCIB VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends ctia_cmservo

.subckt ctia_cmservo_tail D VBP VDD
* 20 fingers of the bias bank's VBP finger (20 um / 1 um, 5 uA) in series: a twentieth of its
* current at its own V_GS and density. A single narrow device does not copy that finger.
XM1 N1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 N2 VBP N1 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 N3 VBP N2 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 N4 VBP N3 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5 N5 VBP N4 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 N6 VBP N5 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM7 N7 VBP N6 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 N8 VBP N7 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM9 N9 VBP N8 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM10 N10 VBP N9 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11 N11 VBP N10 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM12 N12 VBP N11 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM13 N13 VBP N12 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14 N14 VBP N13 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM15 N15 VBP N14 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM16 N16 VBP N15 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM17 N17 VBP N16 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM18 N18 VBP N17 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM19 N19 VBP N18 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM20 D VBP N19 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ctia_cmservo_tail
