algid-ctia rej: rejection of a common-mode input current and of supply ripple, whole macro, mid code
* cmrr_db  10 nA in phase into both inputs at 100 kHz (each side's sensor source), referred to the
*          differential input: 20 log10(i_c |Zt| / |v_od|), where Zt = v_od / i_d at 100 kHz from a
*          differential current of the same sources. Small-signal, so i_c sets no level here.
* psrr_db  10 mV on VDD at 1 MHz against the differential output: 20 log10(v_dd / |v_od|)
* The sensor model a side as in every bench: the source, 0.5 pF to VSS, 10 MOhm to VCM.
.include ip/ctia.sp
.param iref=10u
.param range=0
Vdd vdd 0 dc {vdd} ac 0
Iref vdd iref {iref}
Rref vdd iref 10meg
* trim pins at code 16
Vb4 tb4 0 {vdd}
Rb4 tb4 trim4 1k
Rb3 0 trim3 1k
Rb2 0 trim2 1k
Rb1 0 trim1 1k
Rb0 0 trim0 1k
* differential (Isp, Isn) and in-phase (Icp, Icn) sources
Isp 0 sp dc 0 ac 0.5
Isn 0 sn dc 0 ac 0.5 180
Icp 0 sp dc 0 ac 0
Icn 0 sn dc 0 ac 0
Csp sp 0 0.5p
Rsp sp vcm 10meg
Vmp sp inp 0
Csn sn 0 0.5p
Rsn sn vcm 10meg
Vmn sn inn 0
Cop outp 0 200f
Con outn 0 200f
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.control
set num_threads=1
* Zt at 100 kHz from a 1 A differential source current
ac lin 1 1e5 1e5
let zt = mag(v(outp) - v(outn))
* the same inputs, 10 nA in phase
alter @isp[acmag]=0
alter @isn[acmag]=0
alter @icp[acmag]=10e-9
alter @icn[acmag]=10e-9
ac lin 1 1e5 1e5
let vod = mag(v(outp) - v(outn))
let cmrr_db = 20*log10(10e-9*ac1.zt/vod)
echo "cmrr_db = $&cmrr_db"
* 10 mV on VDD, inputs quiet
alter @icp[acmag]=0
alter @icn[acmag]=0
alter @vdd[acmag]=10e-3
ac lin 1 1e6 1e6
let vod = mag(v(outp) - v(outn))
let psrr_db = 20*log10(10e-3/vod)
echo "psrr_db = $&psrr_db"
.endc
.end
