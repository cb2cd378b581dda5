algid-ctia sink_block: output resistance of both sinks of ctia_outpair over S's window
* Biases come from the bias bank's schematic (ip/ctia_bias.sp), fed 10 uA into IREF with 10 MOhm
* across the source. M1 is held off (G at VSS, D at VDD) and each S is stepped by its own source
* through VCM +- 140 mV (VCM = 2/9 VDD) in 4 mV steps. The resistance comes from a 1 Hz
* small-signal run at each step, one side driven at a time.
*   rout_min_mohm  least output resistance of either sink in the window
*   rout_vcm_mohm  least of the two at VCM
*   i_sink_ua      side P sink current at VCM
.param iref=10u
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
XDUT vdd 0 0 0 sp sn vdd vdd vbn1 vbn1c vbp ctia_outpair
Vsp sp 0 0.4 ac 1
Vsn sn 0 0.4 ac 0
.control
set num_threads=1
let vcm = 2*vsup/9
let lo = vcm - 0.14
set vcm_v = "$&vcm"
set s_v = "$&lo"
set rmin_v = 1e30

* CURRENT AT VCM
alter vsp dc = $vcm_v
alter vsn dc = $vcm_v
op
let i_sink_ua = -i(vsp)*1e6
echo "i_sink_ua = $&i_sink_ua"

* WINDOW SWEEP
* Vectors are kept in shell variables because each ac run opens a new plot.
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
.endc
.end
