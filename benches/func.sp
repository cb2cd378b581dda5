algid-ctia func: Zt at 1 MHz from a transient of the whole macro, sensor model, mid code
* i_d = 10 nA peak at 1 MHz, ramped in over 3 us; Zt = |v_od| / |i_d| by lock-in over the last 5
* cycles (the record after 5 us, linearised to a uniform grid). Also prints G's spare headroom and the
* DC level of S.
.include ip/ctia.sp
.param iamp=10n ftest=1e6 tramp=3u
.csparam vsup={vdd}
.param iref=10u
.param range=0
Vdd vdd 0 {vdd}
* bench reference: 10 uA into IREF from a current source with 10 MOhm across it
Iref vdd iref {iref}
Rref vdd iref 10meg
* trim pins at code 16 (10000), driven from VDD or VSS through 1 kOhm
Vb4 tb4 0 {vdd}
Rb4 tb4 trim4 1k
Rb3 0 trim3 1k
Rb2 0 trim2 1k
Rb1 0 trim1 1k
Rb0 0 trim0 1k
* sensor model a side: +-i_d/2, 0.5 pF to VSS, 10 MOhm to VCM; 0 V ammeters into the pins
Bsp 0 sp i = {iamp/2} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Csp sp 0 0.5p
Rsp sp vcm 10meg
Vmp sp inp 0
Bsn 0 sn i = {-iamp/2} * min(time/tramp, 1) * sin(2*3.141592653589793*ftest*time)
Csn sn 0 0.5p
Rsn sn vcm 10meg
Vmn sn inn 0
* outputs: 200 fF each
Cop outp 0 200f
Con outn 0 200f
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.save v(outp) v(outn) i(vmp) i(vmn) v(vcm) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn)
.control
set num_threads=1
tran 10n 10u 5u 10n
linearize v(outp) v(outn) i(vmp) i(vmn) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn) v(vcm)
let w = 2*3.141592653589793*1e6
let vod = v(outp) - v(outn)
let idd = i(vmp) - i(vmn)
let vi = 2*mean(vod*cos(w*time))
let vq = 2*mean(vod*sin(w*time))
let ii = 2*mean(idd*cos(w*time))
let iq = 2*mean(idd*sin(w*time))
* phasors of A cos(w t + phi): I - jQ
let zc = (vi - j(vq))/(ii - j(iq))
let zt_kohm = mag(zc)/1e3
let zt_deg = ph(zc)*180/3.141592653589793
let gtop = vecmax(v(xdut.gp))
if vecmax(v(xdut.gn)) > gtop
  let gtop = vecmax(v(xdut.gn))
end
* spare headroom at G: the OTA's top side needs about 0.35 V below VDD
let g_spare_mv = (vsup - 0.35 - gtop)*1000
let s_mv = mean(v(xdut.sp) + v(xdut.sn))/2*1000
let delta_mv = s_mv - mean(v(vcm))*1000
* Zt is real and positive at 1 MHz; beyond 60 degrees the loop has latched or a sign has slipped,
* and the magnitude means nothing, so no reading is printed
if abs(zt_deg) < 60
  echo "zt_kohm = $&zt_kohm"
else
  echo "func: Zt phase $&zt_deg deg at 1 MHz, no reading"
end
echo "zt_phase_deg = $&zt_deg"
echo "g_spare_mv = $&g_spare_mv"
echo "s_mv = $&s_mv"
echo "delta_mv = $&delta_mv"
.endc
.end
