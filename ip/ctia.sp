.subckt ctia VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
* The OTA's output that falls when X_p rises is its OUTN, so the outputs cross over to G_p and G_n.
XOTA VDD VSS INP INN GN GP CMC VBP VBPC VBNC VBN ctia_ota
XCMFB VDD VSS GP GN VREF CMC VBN1 VBPC ctia_cmfb
XSERVO VDD VSS SP SN VCM VREF VBP ctia_cmservo
XOUT VDD VSS GP GN SP SN OUTP OUTN VBN1 VBN1C VBP ctia_outpair
XTRIM VDD VSS OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ctia_trim
XCFB VDD VSS INP INN SP SN RANGE ctia_cfb
XQP VDD VSS GP RANGE ctia_rcomp
XQN VDD VSS GN RANGE ctia_rcomp
XQR VDD VSS VREF RANGE ctia_rcomp
XPR VDD VSS INP INN SP SN VPR ctia_pseudores
XBIAS VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR ctia_bias
.ends ctia
