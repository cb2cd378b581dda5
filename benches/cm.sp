algid-ctia cm: S's common mode against VCM at DC, the whole macro with the sensor model, mid code
*   delta_mv  (v(SP) + v(SN))/2 - v(VCM), the DC voltage across the pseudo-resistors
.include ip/ctia.sp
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
* sensor model a side, at rest
Csp inp 0 0.5p
Rsp inp vcm 10meg
Csn inn 0 0.5p
Rsn inn vcm 10meg
Cop outp 0 200f
Con outn 0 200f
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.control
set num_threads=1
op
let delta_mv = ((v(xdut.sp) + v(xdut.sn))/2 - v(vcm))*1000
echo "delta_mv = $&delta_mv"
.endc
.end
