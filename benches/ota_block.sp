algid-ctia ota_block: the OTA alone, with bench elements standing in for the CMFB divider and M1's gates
.param iref=10u
.param kcm=1
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XOTA vdd 0 inp inn outp outn cmc vbp vbpc vbnc vbn ctia_ota

* LOAD
RDP outp mid 3meg
RDN outn mid 3meg
CGP outp 0 60f
CGN outn 0 60f

* COMMON-MODE LOOP
* CMC sits at VBP when the outputs' common mode is at the reference. A higher CMC starves the
* steered sources, so the gain is positive. A gain of 1 is enough, because the row needs only the DC
* point and the differential gain.
Vref ref 0 {vdd*5/9}
Bcmc cmc 0 v = v(vbp) + {kcm}*(v(mid) - v(ref))

* INPUT DC
* A slow loop (1 GOhm, 1 F) trims the inputs so the OTA's offset does not rail it.
Edif vo 0 outp outn 1
Rlp vo lp 1e9
Clp lp 0 1
Einp inp ip lp 0 -0.5
Einn inn in lp 0 0.5
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac 0.5 180

.control
set num_threads=1
op
let vocm = (v(outp) + v(outn))/2
echo "vocm = $&vocm"
ac dec 20 100 1e9
let a = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac a0_db find a at=100
meas ac fu when a=0 fall=1
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
