algid-ctia large: the largest input at 100 kHz, i_d = ifull peak, against the small-signal Zt (linearity at S)
* The full scale is 10 nA at RANGE = 0 and 30 nA at RANGE = 1 (rows set ifull and range together). S
* swings i/(2 pi f C2), about 106 mV a side in either range (125 mV with cap low); the sink must keep
* its output resistance and the pseudo-resistor its linearity over that swing. A transient of the
* whole macro, mid code, the tone ramped in over 2 cycles; lock-in over cycles 5 to 8 (tran1, and tran2
* its uniform copy); then an .ac at 100 kHz, whose Zt is the zero-amplitude reference. At a 20 ns step
* the transient's own error at 100 kHz is about 1e-5. Prints:
*   compress_pct  |Zt(ifull)/Zt(small signal) - 1| x 100, the fundamental
*   hd_pct        sqrt(H2^2 + H3^2)/H1 x 100 of v_od at ifull
*   s_min_mv      lowest voltage at S (either side) at ifull
*   hd2_sp_pct    second harmonic of S_p against its fundamental at ifull; it cancels in v_od, so no
*                 row holds it
.include ip/ctia.sp
.param ifull=10n ftest=100e3 tramp=20u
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
Bsp 0 sp i = {ifull/2} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Csp sp 0 0.5p
Rsp sp vcm 10meg
Vmp sp inp 0
Iacp 0 sp dc 0 ac 0.5
Bsn 0 sn i = {-ifull/2} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Csn sn 0 0.5p
Rsn sn vcm 10meg
Vmn sn inn 0
Iacn 0 sn dc 0 ac 0.5 180
Cop outp 0 200f
Con outn 0 200f
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.save v(outp) v(outn) i(vmp) i(vmn) v(xdut.sp) v(xdut.sn)
.control
set num_threads=1
let w = 2*3.141592653589793*100e3
* FULL SCALE
tran 20n 80u 40u 20n
let smin = vecmin(v(xdut.sp))
if vecmin(v(xdut.sn)) < smin
  let smin = vecmin(v(xdut.sn))
end
linearize v(outp) v(outn) i(vmp) i(vmn) v(xdut.sp)
let vod = v(outp) - v(outn)
let idd = i(vmp) - i(vmn)
let vsp = v(xdut.sp)
let s1 = mag(mean(vsp*cos(w*time)) - j(mean(vsp*sin(w*time))))
let s2 = mag(mean(vsp*cos(2*w*time)) - j(mean(vsp*sin(2*w*time))))
let hd2_sp_pct = s2/s1*100
let z10 = mag((2*mean(vod*cos(w*time)) - j(2*mean(vod*sin(w*time))))/(2*mean(idd*cos(w*time)) - j(2*mean(idd*sin(w*time)))))
let h1 = mag(mean(vod*cos(w*time)) - j(mean(vod*sin(w*time))))
let h2 = mag(mean(vod*cos(2*w*time)) - j(mean(vod*sin(2*w*time))))
let h3 = mag(mean(vod*cos(3*w*time)) - j(mean(vod*sin(3*w*time))))
let hd_pct = sqrt(h2*h2 + h3*h3)/h1*100
let s_min_mv = tran1.smin*1000
* SMALL SIGNAL
ac lin 1 100e3 100e3
let z1 = mag((v(outp) - v(outn))/(i(vmp) - i(vmn)))
let zlarge = tran2.z10
let compress_pct = abs(zlarge/z1 - 1)*100
let z100k_kohm = zlarge/1e3
let hd = tran2.hd_pct
let smv = tran2.s_min_mv
let hd2s = tran2.hd2_sp_pct
echo "zt_100k_kohm = $&z100k_kohm"
echo "compress_pct = $&compress_pct"
echo "hd_pct = $&hd"
echo "s_min_mv = $&smv"
echo "hd2_sp_pct = $&hd2s"
.endc
.end
