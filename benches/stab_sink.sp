algid-ctia stab_sink: phase margin of the sinks' regulated-cascode loops, broken at CGP and CGN
* The leaves are wired as in ip/ctia.sp, except that ctia_outpair appears as its two halves
* (ctia_outpair_side), so that each boost amplifier's output (AMP) reaches its cascode's gate (CAS)
* through a 0 V probe source, with a current probe at the cascode side. S is held by M1 with G from
* the OTA, and C1, C2, the pseudo-resistor and the CMFB are all in place.
* Middlebrook's double injection:
*   run 1, voltage:  T_v = -v(AMP) / v(CAS)
*   run 2, current:  T_i = -i_AC / (1 + i_AC)    (i_AC: from the amplifier side to the cascode side)
*   T = (T_v T_i - 1) / (T_v + T_i + 2);  phase margin = 180 - |phase of T| at |T| = 1.
* Runs 1 and 2 open side P alone with side N closed (pm_side_deg). Both sinks take their reference
* from VBN1C, so runs 3 and 4 open both sides with a common-mode probe (+1/2 each), the mode with the
* least margin (pm_cm_deg). pm_deg and f_c_mhz are those of the worse mode.
* ctia_outpair_side lives in ip/ctia_outpair.sp, which signoff does not bring in for this deck by
* itself because ctia_outpair is not instantiated here.
.include ip/ctia_outpair.sp
.param iref=10u
.param range=0
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
Vb4 tb4 0 {vdd}
Rb4 tb4 trim4 1k
Rb3 0 trim3 1k
Rb2 0 trim2 1k
Rb1 0 trim1 1k
Rb0 0 trim0 1k
Csp inp 0 0.5p
Rsp inp vcm 10meg
Csn inn 0 0.5p
Rsn inn vcm 10meg
Cop outp 0 200f
Con outn 0 200f

* THE MACRO
* wired leaf by leaf, as ip/ctia.sp, the output pair as two halves
XOTA vdd 0 inp inn gn gp cmc vbp vbpc vbnc vbn ctia_ota
XCMFB vdd 0 gp gn vref cmc vbn1 vbpc ctia_cmfb
XSERVO vdd 0 sp sn vcm vref vbp ctia_cmservo
XSIDEP vdd 0 gp sp outp amp cas vbn1 vbn1c vbp ctia_outpair_side
XSIDEN vdd 0 gn sn outn ampn casn vbn1 vbn1c vbp ctia_outpair_side
XTRIM vdd 0 outp outn trim4 trim3 trim2 trim1 trim0 ctia_trim
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XCFB vdd 0 inp inn sp sn range ctia_cfb
XQP vdd 0 gp range ctia_rcomp
XQN vdd 0 gn range ctia_rcomp
XQR vdd 0 vref range ctia_rcomp
XPR vdd 0 inp inn sp sn vpr ctia_pseudores
XBIAS vdd 0 iref vcm vbp vbpc vbn vbnc vbn1 vbn1c vpr ctia_bias
* the drawn routes' loads, lumped: each net's capacitance in the macro's flat extraction less what its
* blocks' ports carry in their own (layout/ctia.tcl, tt; the model bench's route_*_ff figures)
CWXP inp 0 15.1f
CWXN inn 0 15.1f
CWGP gp 0 21.6f
CWGN gn 0 19.4f
CWSP sp 0 49.4f
CWSN sn 0 55.4f
CWOP outp 0 32.3f
CWON outn 0 32.6f

* PROBES
* v(CAS) - v(AMP) = source; current injected into the cascode side
VPC cas amp dc 0 ac 1
VPN casn ampn dc 0 ac 0
IPC 0 cas dc 0 ac 0
IPN 0 casn dc 0 ac 0
.control
set num_threads=1
op
let s_mv = v(sp)*1000
let vbn1c_mv = v(vbn1c)*1000
echo "s_mv = $&s_mv"
echo "vbn1c_mv = $&vbn1c_mv"
* side P alone
ac dec 40 1e3 1e9
let tv = -v(amp)/v(cas)
alter @vpc[acmag]=0
alter @ipc[acmag]=1
ac dec 40 1e3 1e9
let iac = -i(vpc)
let ti = -iac/(1 + iac)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/3.141592653589793
meas ac t_lf_db find tdb at=1e4
meas ac f_side when tdb=0 fall=1
meas ac ph_side find tph at=f_side
let phw = ph_side - 360*floor((ph_side + 180)/360)
let pm_side_deg = 180 - abs(phw)
let f_side_mhz = f_side/1e6
echo "t_10k_db = $&t_lf_db"
echo "f_side_mhz = $&f_side_mhz"
echo "pm_side_deg = $&pm_side_deg"
set pm_side_v = "$&pm_side_deg"
set f_side_v = "$&f_side_mhz"

* both sides, common mode
alter @ipc[acmag]=0
alter @vpc[acmag]=0.5
alter @vpn[acmag]=0.5
ac dec 40 1e3 1e9
let tv = -(v(amp) + v(ampn))/(v(cas) + v(casn))
alter @vpc[acmag]=0
alter @vpn[acmag]=0
alter @ipc[acmag]=0.5
alter @ipn[acmag]=0.5
ac dec 40 1e3 1e9
let iac = -(i(vpc) + i(vpn))
let ti = -iac/(1 + iac)
let tv2 = ac3.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/3.141592653589793
meas ac f_cm when tdb=0 fall=1
meas ac ph_cm find tph at=f_cm
let phw = ph_cm - 360*floor((ph_cm + 180)/360)
let pm_cm_deg = 180 - abs(phw)
let f_cm_mhz = f_cm/1e6
echo "f_cm_mhz = $&f_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"

let pm_deg = pm_cm_deg
let f_c_mhz = f_cm_mhz
if $pm_side_v < pm_cm_deg
  let pm_deg = $pm_side_v
  let f_c_mhz = $f_side_v
end
echo "f_c_mhz = $&f_c_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
