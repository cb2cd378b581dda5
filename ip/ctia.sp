.subckt ctia VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* The OTA's output that falls when X_p rises is its OUTN, so the outputs cross over to G_p and G_n.
XOTA VDD VSS INP INN GN GP CMC VBP VBPC VBNC VBN ctia_ota
XCMFB VDD VSS GP GN VREF CMC VBN1 VBPC ctia_cmfb
XSERVO VDD VSS SP SN VCM VREF VBP ctia_cmservo
XOUT VDD VSS GP GN SP SN OUTP OUTN VBN1 VBN1C VBP ctia_outpair
XTRIM VDD VSS OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ctia_trim
XCFB VSS INP INN SP SN ctia_cfb
XPR VDD VSS INP INN SP SN VPR ctia_pseudores
XBIAS VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR ctia_bias

* ESTIMATED WIRE LOADS
* Not extracted: they stand for the wiring until the blocks are drawn.
* X: input pair, C2 top plates, sensor route
CWXP INP VSS 20f
CWXN INN VSS 20f
* G: OTA to M1 and the CMFB divider
CWGP GP VSS 20f
CWGN GN VSS 20f
* S: C1/C2 array to M1, the sink and the servo
CWSP SP VSS 30f
CWSN SN VSS 30f
* outputs: trim array to M1's drain and the pin
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ctia
