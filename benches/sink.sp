algid-ctia sink: output resistance of the output pair's current sinks over S's swing, both sides
* ctia_outpair with its biases from ctia_bias (IREF through 10 MOhm, 10 uA unless iref is set);
* M1 held off (G at VSS), both S stepped together by their sources, one side driven at a time. The window is VCM +- 140 mV, VCM = 2/9 VDD: the
* largest input's 106 mV swing a side plus the common-mode error delta (up to about 35 mV at the
* corners, benches/ac.sp).
* At the slow corner the window's floor is 0.22 V.
*   rout_min_mohm  least output resistance of either sink in the window, 4 mV steps
*   rout_vcm_mohm  the lesser of the two at VCM (the bias zero G_b/(C1+C2) <= 5 kHz needs >= 32 MOhm)
*   i_sink_ua      the larger sink current at VCM
*   vbn1c_mv       the bottoms' drain reference from the bias bank
.param iref=10u
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XOUT vdd 0 0 0 sp sn vdd vdd vbn1 vbn1c vbp ctia_outpair
Vsp sp 0 0.4 ac 1
Vsn sn 0 0.4 ac 0
.control
set num_threads=1
let vcmv = 2*vsup/9
let lo = vcmv - 0.14
let lo_mv = lo*1000
set vcm_v = "$&vcmv"
set s_v = "$&lo"
set rmin_v = 1e30

* DC current at VCM
alter vsp dc = $vcm_v
alter vsn dc = $vcm_v
op
let i_sink = -i(vsp)
if -i(vsn) > i_sink
  let i_sink = -i(vsn)
end
let i_sink_ua = i_sink*1e6
let vbn1c_mv = v(vbn1c)*1000
echo "i_sink = $&i_sink"
echo "vbn1c_mv = $&vbn1c_mv"
echo "i_sink_ua = $&i_sink_ua"

* Output resistance from a 1 Hz small-signal run at each step. A derivative of the DC sweep is
* noisy at several hundred MOhm and can read negative. Each ac run opens a new plot, so the running
* figures are kept in shell variables.
set k_v = 0
while $k_v < 71
  alter vsp dc = $s_v
  alter vsn dc = $s_v
  alter vsp acmag = 1
  alter vsn acmag = 0
  ac lin 1 1 1
  let r = -1/real(i(vsp))/1e6
  set rp_v = "$&r"
  alter vsp acmag = 0
  alter vsn acmag = 1
  ac lin 1 1 1
  let r = -1/real(i(vsn))/1e6
  if r > $rp_v
    let r = $rp_v
  end
  if r < $rmin_v
    set rmin_v = "$&r"
    set smin_v = $s_v
  end
  if $k_v = 35
    set rvcm_v = "$&r"
  end
  let s_next = $s_v + 0.004
  set s_v = "$&s_next"
  let k_next = $k_v + 1
  set k_v = "$&k_next"
end
let rout_min_mohm = $rmin_v
let rout_vcm_mohm = $rvcm_v
let s_min_mv = $smin_v*1000
echo "rout_min_mohm = $&rout_min_mohm"
echo "rout_vcm_mohm = $&rout_vcm_mohm"
echo "s_min_mv = $&s_min_mv"
echo "window_floor_mv = $&lo_mv"
.endc
.end
