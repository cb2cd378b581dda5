algid-ctia sat: saturation margin V_DS - V_DSAT of the bias-critical devices, whole macro at DC
* Each device is copied by a bench replica of one of its fingers whose terminals follow the macro's
* nodes through VCVSs, so the macro carries no extra load and the replica's V_DSAT is read from the
* model, although the extraction renumbers the devices. The macro is its flat extraction, in which a
* block's inner node (the OTA's tail) is named with its instance (xota_tail).
*   sat_min_mv     least V_DS - V_DSAT of every device below, in mV
*   sat_<group>_mv the least of one group
.include ip/ctia.sp
.param iref=10u
.param range=0
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
* trim pins at code 16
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

* REPLICAS
* OTA tail and top sources, one 20 um finger each
Eotd otd 0 xdut.xota_tail 0 1
Xot otd vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Evbp vbpr 0 xdut.vbp 0 1
Etpd tpd 0 xdut.xota_tp 0 1
Etnd tnd 0 xdut.xota_tn 0 1
Ecmc cmcr 0 xdut.cmc 0 1
Xtfp tpd vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtfn tnd vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtsp tpd cmcr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtsn tnd cmcr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* CMFB pair and tails
Eda dar 0 xdut.xcmfb_da 0 1
Em mr 0 xdut.xcmfb_m 0 1
Etl tlr 0 xdut.xcmfb_tl 0 1
Evref vrefr 0 xdut.vref 0 1
Evbn1 vbn1r 0 xdut.vbn1 0 1
Xca dar mr tlr 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcb cmcr vrefr tlr 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xct tlr vbn1r 0 0 sky130_fd_pr__nfet_01v8 L=2 W=35.7 nf=1 ad=10.353 as=10.353 pd=71.98 ps=71.98
* servo tails: a series stack of N fingers saturates as one finger N times as long, whose V_DSAT is
* the finger's own at the same density, so the replica is one finger across the whole stack
Eta tar 0 xdut.xservo_ta 0 1
Etb tbr 0 xdut.xservo_tb 0 1
Xsa tar vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsb tbr vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
op
let ota_tail = abs(@m.xot.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xot.msky130_fd_pr__pfet_01v8[vdsat])
let top_fp = abs(@m.xtfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtfp.msky130_fd_pr__pfet_01v8[vdsat])
let top_fn = abs(@m.xtfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtfn.msky130_fd_pr__pfet_01v8[vdsat])
let top_sp = abs(@m.xtsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtsp.msky130_fd_pr__pfet_01v8[vdsat])
let top_sn = abs(@m.xtsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtsn.msky130_fd_pr__pfet_01v8[vdsat])
let pair_a = @m.xca.msky130_fd_pr__nfet_01v8[vds] - @m.xca.msky130_fd_pr__nfet_01v8[vdsat]
let pair_b = @m.xcb.msky130_fd_pr__nfet_01v8[vds] - @m.xcb.msky130_fd_pr__nfet_01v8[vdsat]
let cmfb_tail = @m.xct.msky130_fd_pr__nfet_01v8[vds] - @m.xct.msky130_fd_pr__nfet_01v8[vdsat]
let servo_a = abs(@m.xsa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsa.msky130_fd_pr__pfet_01v8[vdsat])
let servo_b = abs(@m.xsb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsb.msky130_fd_pr__pfet_01v8[vdsat])
let ota_top = min(top_fp, min(top_fn, min(top_sp, top_sn)))
let cmfb_pair = min(pair_a, pair_b)
let servo_tail = min(servo_a, servo_b)
let worst = min(ota_tail, min(ota_top, min(cmfb_pair, min(cmfb_tail, servo_tail))))
let sat_ota_tail_mv = ota_tail*1000
let sat_ota_top_mv = ota_top*1000
let sat_cmfb_pair_mv = cmfb_pair*1000
let sat_cmfb_tail_mv = cmfb_tail*1000
let sat_servo_tail_mv = servo_tail*1000
let sat_min_mv = worst*1000
echo "sat_ota_tail_mv = $&sat_ota_tail_mv"
echo "sat_ota_top_mv = $&sat_ota_top_mv"
echo "sat_cmfb_pair_mv = $&sat_cmfb_pair_mv"
echo "sat_cmfb_tail_mv = $&sat_cmfb_tail_mv"
echo "sat_servo_tail_mv = $&sat_servo_tail_mv"
echo "sat_min_mv = $&sat_min_mv"
.endc
.end
