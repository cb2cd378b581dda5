* ctia: algid-ctia, the fully differential capacitive-feedback transimpedance amplifier (top level).
*
* Ports (in order): VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
*   VDD, VSS       1.62 to 1.98 V, 0 V
*   INP, INN       sensor inputs: the virtual grounds X_p, X_n, held at VCM
*   OUTP, OUTN     outputs, common mode VDD - I_b Rd (about VDD - 0.45 V); 200 fF each at most
*   VCM            input common-mode reference, 0.22 VDD, to which the sensor's bias returns
*   IREF           10 uA reference current, sunk by the bias bank
*   TRIM4..TRIM0   static trim code, CMOS levels, TRIM4 the MSB; a higher code gives a higher Zt;
*                  16 is nominal
*
* Per side (architecture.md, Principle): the OTA holds X at virtual ground; its output G drives the
* follower M1 (body at S); C2 runs from S back to X and C1 from S to VSS, so M1 carries i (C1 + C2)/C2
* and Zt = v_od / i_d = Rd (C1 + C2)/C2 = 20 Rd. The stacked pseudo-resistor across C2 holds the DC
* level and sets f_low = 1/(2 pi Rp C2). The OTA output that falls when X_p rises is G_p: ctia_ota's
* OUTN (its OUTP rises with INP - INN), so the OTA's outputs cross over here.
*
* Estimated wire loads (not extracted; replaced when the blocks are drawn) sit on the nets that set the
* loop and the band: X (input pair, C2 top plates, sensor pad route), G (OTA to M1 and the CMFB
* divider), S (C1/C2 array to M1 and the sink) and the outputs (trim array to the pins).

.subckt ctia VDD VSS INP INN OUTP OUTN VCM IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XOTA VDD VSS INP INN GN GP CMC VBP VBPC VBNC VBN ctia_ota
XCMFB VDD VSS GP GN VREF CMC VBN1 VBPC ctia_cmfb
XSERVO VDD VSS SP SN VCM VREF VBP ctia_cmservo
XOUT VDD VSS GP GN SP SN OUTP OUTN VBN1 VBN1C VBP ctia_outpair
XTRIM VDD VSS OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ctia_trim
XCFB VSS INP INN SP SN ctia_cfb
XPR VDD VSS INP INN SP SN VPR ctia_pseudores
XBIAS VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR ctia_bias
* ---- estimated wire loads (not extracted) ----
* X: 30 um of metal 2 to the input pair plus the C2 top-plate strap, about 20 fF a side
CWXP INP VSS 20f
CWXN INN VSS 20f
* G: OTA output to M1's gate and the CMFB divider, about 20 fF a side
CWGP GP VSS 20f
CWGN GN VSS 20f
* S: the C1/C2 array to M1 and the sink, about 30 fF a side
CWSP SP VSS 30f
CWSN SN VSS 30f
* outputs: trim array to M1's drain and the pin, about 20 fF a side
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ctia
