algid-ctia pseudores_block: small-signal resistance of both stacks of ctia_pseudores
* VPR comes from the bias bank's schematic (ip/ctia_bias.sp), fed 10 uA into IREF with 10 MOhm
* across the source. Both X are held at VCM (2/9 VDD) and one source steps both S by +-4 mV about
* VCM, each side through its own zero-volt ammeter.
*   rp_p_mohm      side P, X to S
*   rp_n_mohm      side N, X to S
*   rp_worst_mohm  the side farther from 158 MOhm (the geometric centre of 100 to 250) by ratio
.param iref=10u
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XDUT vdd 0 xp xn sp sn vpr ctia_pseudores
Vxp xp 0 {2*vdd/9}
Vxn xn 0 {2*vdd/9}
Vs s 0 {2*vdd/9}
Vmp s sp 0
Vmn s sn 0
.control
set num_threads=1
let v0 = 2*vsup/9
let lo = v0 - 0.004
let hi = v0 + 0.004
dc Vs $&lo $&hi 0.004

* current from S into each stack
let ip = i(vmp)
let in = i(vmn)
let rp_p_mohm = 0.008/(ip[2] - ip[0])/1e6
let rp_n_mohm = 0.008/(in[2] - in[0])/1e6
echo "rp_p_mohm = $&rp_p_mohm"
echo "rp_n_mohm = $&rp_n_mohm"

* worse side by log distance from the window's centre
let dp = abs(ln(rp_p_mohm/158.1))
let dn = abs(ln(rp_n_mohm/158.1))
let rp_worst_mohm = rp_p_mohm
if dn > dp
  let rp_worst_mohm = rp_n_mohm
end
echo "rp_worst_mohm = $&rp_worst_mohm"
.endc
.end
