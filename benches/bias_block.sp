algid-ctia bias_block: the bias bank alone, fed 10 uA into IREF
* The source has 10 MOhm across it and every output is left open. The divider's current comes from
* VCM's Thevenin resistance, taken with a 1 A test current at 1 Hz: its nine units are alike, so
* I = 14 VDD / (81 R_th) at any res corner.
*   vbn1c_mv     VBN1C, the sinks' drain reference
*   vcm_ratio    VCM / VDD
*   i_vdd_ua     block current from VDD
*   i_iref_ua    current into IREF
*   i_div_ua     VCM divider
*   i_mirror_ua  VDD current less the divider's
*   i_total_ua   VDD and IREF together, the budget figure
.param iref=10u
.csparam vsup={vdd}
.csparam iin={iref}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
Itest 0 vcm dc 0 ac 1
.control
set num_threads=1

* OPERATING POINT
op
let vbn1c_mv = v(vbn1c)*1000
let vcm_ratio = v(vcm)/vsup
let i_iref_ua = (iin + (vsup - v(iref))/10e6)*1e6
let i_vdd_ua = -i(vdd)*1e6 - i_iref_ua
let i_total_ua = i_vdd_ua + i_iref_ua
let vbp_v = v(vbp)
let vbn1_v = v(vbn1)
let vpr_v = v(vpr)
echo "vbn1c_mv = $&vbn1c_mv"
echo "vcm_ratio = $&vcm_ratio"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_iref_ua = $&i_iref_ua"
echo "i_total_ua = $&i_total_ua"
echo "vbp_v = $&vbp_v"
echo "vbn1_v = $&vbn1_v"
echo "vpr_v = $&vpr_v"
set i_vdd = "$&i_vdd_ua"

* DIVIDER CURRENT
ac lin 1 1 1
let rth = real(v(vcm))
let i_div_ua = 14*vsup/(81*rth)*1e6
let i_mirror_ua = $i_vdd - i_div_ua
echo "i_div_ua = $&i_div_ua"
echo "i_mirror_ua = $&i_mirror_ua"
.endc
.end
