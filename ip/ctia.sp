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
* Routes between the drawn blocks, which have no top-level layout yet: about 100 to 150 um of met2 or
* met3 each at 0.1 fF/um. Wiring inside a block comes from its extraction.
* X: OTA inputs to the C2 top plates and the pseudo-resistor
CWXP INP VSS 10f
CWXN INN VSS 10f
* G: OTA outputs to M1's gates and the CMFB divider
CWGP GP VSS 15f
CWGN GN VSS 15f
* S: C1/C2 array to M1, the sink, the pseudo-resistor and the servo
CWSP SP VSS 15f
CWSN SN VSS 15f
* outputs: M1's drain to the trim array and the pin
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
.ends ctia
