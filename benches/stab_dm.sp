algid-ctia stab_dm: phase margin of the differential signal loop, broken at G_p and G_n together
* The leaves are wired as in ip/ctia.sp, except that each OTA output (DGP, DGN) reaches its G net
* (M1's gate and the CMFB divider) through a 0 V probe source, with a current probe at the G side.
* Middlebrook's double injection with a differential probe (+1/2 on side P, -1/2 on side N, so the
* common-mode loop is not excited):
*   run 1, voltage:  T_v = -v_D,dm / v_G,dm
*   run 2, current:  T_i = -i_DG,dm / (1 + i_DG,dm)    (i_DG: current from the OTA side to the G side)
*   T = (T_v T_i - 1) / (T_v + T_i + 2);  pm_deg = 180 - |phase of T| at |T| = 1.
* Mid trim code; sensor model and 200 fF loads; bias from IREF as in every bench.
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
* wired leaf by leaf, as ip/ctia.sp
XOTA vdd 0 inp inn dgn dgp cmc vbp vbpc vbnc vbn ctia_ota
XCMFB vdd 0 gp gn vref cmc vbn1 vbpc ctia_cmfb
XSERVO vdd 0 sp sn vcm vref vbp ctia_cmservo
XOUT vdd 0 gp gn sp sn outp outn vbn1 vbn1c vbp ctia_outpair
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
* v(G) - v(D) = source; current injected into the G side
VPP gp dgp dc 0 ac 0.5
VPN gn dgn dc 0 ac 0.5 180
IPP 0 gp dc 0 ac 0
IPN 0 gn dc 0 ac 0 180
.control
set num_threads=1
ac dec 40 1e4 1e9
let tv = -(v(dgp) - v(dgn))/(v(gp) - v(gn))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=0.5
alter @ipn[acmag]=0.5
ac dec 40 1e4 1e9
let idg = -(i(vpp) - i(vpn))
let ti = -idg/(1 + idg)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/3.141592653589793
meas ac t_dc_db find tdb at=1e5
meas ac f_c when tdb=0 fall=1
meas ac ph_c find tph at=f_c
let phw = ph_c - 360*floor((ph_c + 180)/360)
let pm_deg = 180 - abs(phw)
let f_c_mhz = f_c/1e6
echo "t_100k_db = $&t_dc_db"
echo "f_c_mhz = $&f_c_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
