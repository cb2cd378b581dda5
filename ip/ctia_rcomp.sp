.subckt ctia_rcomp VDD VSS G RANGE
* RANGE BUFFER
XBN1 RB RANGE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 RB RANGE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 R RB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 R RB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHED COMPENSATION
* At RANGE = 1 C2 triples and so does the loop's feedback factor; the OTA's 430 fF is doubled here
* to hold the margin. Top plate on G, so that only K carries the bottom plate's parasitic.
* 14.25 um rather than 14.5: Magic's extraction adds about 20 fF between the plates, and at 14.5 the
* extracted total reaches 508 fF at ss with cap high. This size centres it in 380 to 500 fF.
XCQ G K sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25
* about 300 Ohm at ss, 1.62 V: the zero with 430 fF is above 1 GHz
XSG K R VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* at RANGE = 0 K is held at G, so the MIM carries no charge and no plate floats
XSH K R G VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctia_rcomp
