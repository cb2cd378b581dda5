algid-ctia rchange: Zt and S's common mode 100 us after RANGE changes while a 1 MHz tone runs
* i_d = 10 nA peak at 1 MHz, ramped in over 3 us, mid code. Two transients of the whole macro: run 1
* starts at RANGE = 0 and run 2 at RANGE = 1, each from its own operating point; RANGE flips at 10 us
* with a 10 ns edge. Zt is read by lock-in over 5 cycles before the edge (the settled value of the
* starting range) and over 5 cycles from 100 us after it. Prints, for each direction:
*   zt_up_pct, zt_down_pct   |Zt after the edge / Zt settled in that range - 1| x 100
*   cm_up_mv, cm_down_mv     (v(SP) + v(SN))/2 - v(VCM), mean over the same 5 cycles
* and the worse of the two directions as zt_change_pct and cm_change_mv (by magnitude). Each run's
* v_od and S's common mode go to rchange_up.txt and rchange_down.txt for the datasheet's plot.
.include ip/ctia.sp
.param iamp=10n ftest=1e6 tramp=3u
.param iref=10u
.param start=0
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
* RANGE through 1 kOhm, flipped at 10 us
Vrange trange 0 pwl(0 {start*vdd} 10u {start*vdd} 10.01u {(1 - start)*vdd})
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.save v(outp) v(outn) i(vmp) i(vmn) v(vcm) v(xdut.sp) v(xdut.sn)
.control
set num_threads=1
let w = 2*3.141592653589793*1e6

* RUN 1: RANGE 0 TO 1
tran 20n 115u 5u 20n
linearize v(outp) v(outn) i(vmp) i(vmn) v(vcm) v(xdut.sp) v(xdut.sn)
let vod = v(outp) - v(outn)
let idd = i(vmp) - i(vmn)
let cm = (v(xdut.sp) + v(xdut.sn))/2 - v(vcm)
let pre = (time ge 5u) * (time lt 10u)
let post = (time ge 110u) * (time lt 115u)
let zpre = (mean(pre*vod*cos(w*time)) - j(mean(pre*vod*sin(w*time))))/(mean(pre*idd*cos(w*time)) - j(mean(pre*idd*sin(w*time))))
let zpost = (mean(post*vod*cos(w*time)) - j(mean(post*vod*sin(w*time))))/(mean(post*idd*cos(w*time)) - j(mean(post*idd*sin(w*time))))
let cmpost = mean(post*cm)/mean(post)
wrdata rchange_up.txt vod cm

* RUN 2: RANGE 1 TO 0
alterparam start=1
reset
tran 20n 115u 5u 20n
linearize v(outp) v(outn) i(vmp) i(vmn) v(vcm) v(xdut.sp) v(xdut.sn)
let vod = v(outp) - v(outn)
let idd = i(vmp) - i(vmn)
let cm = (v(xdut.sp) + v(xdut.sn))/2 - v(vcm)
let pre = (time ge 5u) * (time lt 10u)
let post = (time ge 110u) * (time lt 115u)
let zpre = (mean(pre*vod*cos(w*time)) - j(mean(pre*vod*sin(w*time))))/(mean(pre*idd*cos(w*time)) - j(mean(pre*idd*sin(w*time))))
let zpost = (mean(post*vod*cos(w*time)) - j(mean(post*vod*sin(w*time))))/(mean(post*idd*cos(w*time)) - j(mean(post*idd*sin(w*time))))
let cmpost = mean(post*cm)/mean(post)
wrdata rchange_down.txt vod cm

* BOTH DIRECTIONS
* a reading whose phase is beyond 60 degrees means a latched loop or a slipped sign, so none is printed
let z0 = tran2.zpre
let z1 = tran4.zpre
let z1after = tran2.zpost
let z0after = tran4.zpost
let ph_worst = abs(ph(z0))
if abs(ph(z1)) > ph_worst
  let ph_worst = abs(ph(z1))
end
if abs(ph(z1after)) > ph_worst
  let ph_worst = abs(ph(z1after))
end
if abs(ph(z0after)) > ph_worst
  let ph_worst = abs(ph(z0after))
end
let ph_worst_deg = ph_worst*180/3.141592653589793
let zt0_kohm = mag(z0)/1e3
let zt1_kohm = mag(z1)/1e3
let zt_up_pct = abs(mag(z1after)/mag(z1) - 1)*100
let zt_down_pct = abs(mag(z0after)/mag(z0) - 1)*100
let cm_up_mv = tran2.cmpost*1000
let cm_down_mv = tran4.cmpost*1000
let zt_change_pct = zt_up_pct
if zt_down_pct > zt_change_pct
  let zt_change_pct = zt_down_pct
end
let cm_change_mv = cm_up_mv
if abs(cm_down_mv) > abs(cm_change_mv)
  let cm_change_mv = cm_down_mv
end
echo "zt0_kohm = $&zt0_kohm"
echo "zt1_kohm = $&zt1_kohm"
echo "zt_phase_worst_deg = $&ph_worst_deg"
if ph_worst_deg < 60
  echo "zt_up_pct = $&zt_up_pct"
  echo "zt_down_pct = $&zt_down_pct"
  echo "zt_change_pct = $&zt_change_pct"
else
  echo "rchange: a Zt phase of $&ph_worst_deg deg at 1 MHz, no reading"
end
echo "cm_up_mv = $&cm_up_mv"
echo "cm_down_mv = $&cm_down_mv"
echo "cm_change_mv = $&cm_change_mv"
.endc
.end
