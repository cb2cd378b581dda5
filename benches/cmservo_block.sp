algid-ctia cmservo: input offset of the common-mode servo alone
* SP and SN tied and swept about VCM while VREF is held at 1 V, near where the fast CMFB keeps it.
* VBP and VCM come from the bias bank's schematic with IREF 10 uA. The offset is the input level,
* less VCM, at which the integrator's net current is zero.
*   offset_mv  S's common mode less VCM at zero net current
*   gm_us      net transconductance into VREF there
*   vcm_v      VCM from the bank's divider
.param iref=10u
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
Ecm cm 0 vcm 0 1
Vs s cm 0
XDUT vdd 0 s s vcm vref vbp ctia_cmservo
Vref vref 0 1.0
.control
set num_threads=1
dc vs -0.04 0.04 0.002
meas dc vzero when i(vref)=0
let gm = deriv(i(vref))
meas dc gm_at find gm when i(vref)=0
let offset_mv = vzero*1000
let gm_us = abs(gm_at)*1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
meas dc vcm_v find v(vcm) at=0
.endc
.end
