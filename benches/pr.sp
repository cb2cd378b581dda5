algid-ctia pr: the stacked pseudo-resistor, X to S, both sides, with its bias from ctia_bias
* X held at VCM (2/9 VDD), S swept by a source from VCM - 0.3 V to VCM + 0.3 V, one side at a time.
*   rp_mohm       small-signal Rp at S = X, of the side nearer a bound of 100 to 250 MOhm
*   i_p106_na     side P's current at S - X = +106 mV (the largest input's swing), i_m106_na at -106 mV
*   i_sat_na      the least |current| of either side at S - X = +-290 mV: the stack's linear current,
*                 which must reach >= 1 nA in both directions (a shared gate line gives about 0.25 nA
*                 one way)
.csparam vsup={vdd}
.param iref=10u
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XPR vdd 0 xp xn sp sn vpr ctia_pseudores
Vxp xp 0 {2*vdd/9}
Vxn xn 0 {2*vdd/9}
Vsn sn 0 {2*vdd/9}
Vsp sp 0 {2*vdd/9}
.control
set num_threads=1
let v0 = 2*vsup/9
let lo = v0 - 0.3
let hi = v0 + 0.3

* SIDE P
dc Vsp $&lo $&hi 0.002
* current from S into the stack (towards X)
let is = -i(vsp)
let ds = v(sp) - v0
meas dc ia find is when ds=0.004
meas dc ib find is when ds=-0.004
let rp = 0.008/(ia - ib)/1e6
meas dc ip find is when ds=0.106
meas dc im find is when ds=-0.106
meas dc ip3 find is when ds=0.29
meas dc im3 find is when ds=-0.29
let isat = abs(ip3)
if abs(im3) < isat
  let isat = abs(im3)
end
let i_p106_na = ip*1e9
let i_m106_na = im*1e9
echo "rp_p_mohm = $&rp"
echo "i_p106_na = $&i_p106_na"
echo "i_m106_na = $&i_m106_na"

* SIDE N
dc Vsn $&lo $&hi 0.002
let is = -i(vsn)
let ds = v(sn) - v0
meas dc ia find is when ds=0.004
meas dc ib find is when ds=-0.004
let rp = 0.008/(ia - ib)/1e6
meas dc ip3 find is when ds=0.29
meas dc im3 find is when ds=-0.29
let isat = abs(ip3)
if abs(im3) < isat
  let isat = abs(im3)
end
echo "rp_n_mohm = $&rp"

* WORSE SIDE
* margin to the nearer bound, as a ratio
let mp = dc1.rp/100
if 250/dc1.rp < mp
  let mp = 250/dc1.rp
end
let mn = dc2.rp/100
if 250/dc2.rp < mn
  let mn = 250/dc2.rp
end
let rp_mohm = dc1.rp
if mn < mp
  let rp_mohm = dc2.rp
end
let i_sat = dc1.isat
if dc2.isat < i_sat
  let i_sat = dc2.isat
end
let i_sat_na = i_sat*1e9
echo "rp_mohm = $&rp_mohm"
echo "i_sat_na = $&i_sat_na"
.endc
.end
