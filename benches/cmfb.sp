algid-ctia cmfb: systematic offset of the common-mode sense alone
* GP and GN tied and swept about VREF; the bias bank's schematic gives VB (the VBN1 gate) and VBPC
* from IREF. The offset is the input level at which the two load branches match, v(DA) = v(CMC),
* less VREF.
*   offset_mv  input level less VREF where the branches balance
*   cmc_v      CMC there
.param iref=10u
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XDUT vdd 0 g g vref cmc vbn1 vbpc ctia_cmfb
Vref vref 0 0.95
Vg g 0 0.95
.control
set num_threads=1
dc vg 0.93 0.97 0.0005
let dv = v(xdut.da) - v(cmc)
meas dc vbal when dv=0
let offset_mv = (vbal - 0.95)*1000
echo "offset_mv = $&offset_mv"
meas dc cmc_v find v(cmc) when dv=0
.endc
.end
