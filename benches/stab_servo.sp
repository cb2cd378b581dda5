algid-ctia stab_servo: phase margin of the common-mode servo's loop, broken at VREF
* The leaves are wired as in ip/ctia.sp, except that the servo's output (VREFD) reaches the fast
* CMFB's VREF input through a 0 V probe source, with a current probe at the CMFB side; the fast
* loop stays closed. Middlebrook's double injection:
*   run 1, voltage:  T_v = -v(VREFD) / v(VREF)
*   run 2, current:  T_i = -i_DL / (1 + i_DL)    (i_DL: current from the servo side to the CMFB side)
*   T = (T_v T_i - 1) / (T_v + T_i + 2);  pm_deg = 180 - |phase of T| at |T| = 1.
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
XOTA vdd 0 inp inn gn gp cmc vbp vbpc vbnc vbn ctia_ota
XCMFB vdd 0 gp gn vref cmc vbn1 vbpc ctia_cmfb
XSERVO vdd 0 sp sn vcm vrefd vbp ctia_cmservo
XOUT vdd 0 gp gn sp sn outp outn vbn1 vbn1c vbp ctia_outpair
XTRIM vdd 0 outp outn trim4 trim3 trim2 trim1 trim0 ctia_trim
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XCFB vdd 0 inp inn sp sn range ctia_cfb
XQP vdd 0 gp range ctia_rcomp
XQN vdd 0 gn range ctia_rcomp
XQR vdd 0 vrefd range ctia_rcomp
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
* PROBE
* v(VREF) - v(VREFD) = source; current injected into the CMFB side
VPC vref vrefd dc 0 ac 1
IPC 0 vref dc 0 ac 0
.control
set num_threads=1
ac dec 40 1e2 1e9
let tv = -v(vrefd)/v(vref)
alter @vpc[acmag]=0
alter @ipc[acmag]=1
ac dec 40 1e2 1e9
let idl = -i(vpc)
let ti = -idl/(1 + idl)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/3.141592653589793
meas ac t_lf_db find tdb at=1e2
meas ac f_c when tdb=0 fall=1
meas ac ph_c find tph at=f_c
let phw = ph_c - 360*floor((ph_c + 180)/360)
let pm_deg = 180 - abs(phw)
let f_c_mhz = f_c/1e6
echo "t_100_db = $&t_lf_db"
echo "f_c_mhz = $&f_c_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
