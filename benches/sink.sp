algid-ctia sink: output resistance of the output pair's current sinks over S's swing
* ctia_outpair with its biases from ctia_bias (IREF 10 uA through 10 MOhm); M1 held off (G at VSS),
* S swept by a source. The window is VCM +- 140 mV, VCM = 2/9 VDD: the largest input's 106 mV swing
* a side plus the common-mode error delta (up to about 35 mV at the corners, benches/ac.sp).
* At the slow corner the window's floor is 0.22 V.
*   rout_min_mohm  least output resistance of the side-P sink in the window
*   rout_vcm_mohm  at VCM (the bias zero G_b/(C1+C2) <= 5 kHz needs >= 32 MOhm)
*   i_sink_ua      sink current at VCM
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vref vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XOUT vdd 0 0 0 sp sn vdd vdd vbn1 vbn1c vbp ctia_outpair
Vsp sp 0 0.4
Vsn sn 0 0.4
.control
set num_threads=1
let vcmv = 2*vsup/9
let lo = vcmv - 0.14
let hi = vcmv + 0.14
dc Vsp 0.1 0.7 0.002
let isink = -i(vsp)
let rout = 1/deriv(isink)
let rmohm = rout/1e6
meas dc rout_min_mohm min rmohm from=$&lo to=$&hi
meas dc rout_vcm_mohm find rmohm at=$&vcmv
meas dc i_sink find isink at=$&vcmv
let i_sink_ua = i_sink*1e6
let lo_mv = lo*1000
echo "window_floor_mv = $&lo_mv"
echo "i_sink_ua = $&i_sink_ua"
.endc
.end
