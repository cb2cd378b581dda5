algid-ctia ota: the OTA's differential gain with its real load (CMFB divider, M1's gates) attached
* Leaves as in the macro: ctia_ota with ctia_cmfb sensing its outputs, ctia_outpair's followers on
* them (drains at VDD, sinks from the bank), ctia_bias from IREF. The inputs sit at VCM plus a DC
* correction that a slow bench loop (1 GOhm, 1 F: no effect above a nHz) derives from the outputs, so
* the OTA's offset does not rail it; the AC input is differential, 1 V.
*   a0_db      gain v(G_n - G_p)/v(INP - INN) at 100 Hz (at least 60 dB with the CMFB divider attached)
*   gbw_mhz    frequency where that gain falls to 0 dB
.param iref=10u
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XOTA vdd 0 inp inn gn gp cmc vbp vbpc vbnc vbn ctia_ota
XCMFB vdd 0 gp gn vref cmc vbn1 vbpc ctia_cmfb
XSERVO vdd 0 sp sn vcm vref vbp ctia_cmservo
XOUT vdd 0 gp gn sp sn vdd vdd vbn1 vbn1c vbp ctia_outpair
* the drawn routes' loads, lumped: each net's capacitance in the macro's flat extraction less what its
* blocks' ports carry in their own (layout/ctia.tcl, tt; the model bench's route_*_ff figures)
CWGP gp 0 8.8f
CWGN gn 0 11.7f
* bench loop for the DC point only
Edif vo 0 gn gp 1
Rlp vo lp 1e9
Clp lp 0 1
Einp inp ip lp 0 -0.5
Einn inn in lp 0 0.5
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac 0.5 180
.control
set num_threads=1
ac dec 20 100 1e9
let a = db((v(gn) - v(gp))/(v(inp) - v(inn)))
meas ac a0_db find a at=100
meas ac fu when a=0 fall=1
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
