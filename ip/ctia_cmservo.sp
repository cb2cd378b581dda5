.subckt ctia_cmservo VDD VSS SP SN VCM VREF VBP
* Two pairs with their own tails, so that the differential swing at S cancels in the tied drains
* instead of being rectified by a shared tail node.

* TAILS
* 0.25 uA each at the VBP reference's density; a low omega_u keeps the servo below the fast CMFB
XMTA TA VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB TB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR A, SP AGAINST VCM
* n-well at the tail: 35 mV less V_SG, headroom for the tail at sf, 1.62 V, -20 C
XMSA VREF SP TA TA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRA DR VCM TA TA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PAIR B, SN AGAINST VCM
XMSB VREF SN TB TB sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB DR VCM TB TB sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR
XMND DR DR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO VREF DR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
* 3 pF in two MIMs of 1.5 pF
XCIA VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCIB VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends ctia_cmservo
