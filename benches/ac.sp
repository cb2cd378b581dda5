algid-ctia ac: |Zt(f)| at trim codes 0, 16 and 31; band flatness, peaking, f_low, and S's DC offset
* Zt = v_od / i_d with i_d = i(INP) - i(INN) through 0 V ammeters; the sensor model on each side.
* band_dev_db: largest |20 log |Zt(f)/Zt(1 MHz)|| from 100 kHz to 10 MHz over the three codes.
* peak_db:     largest 20 log |Zt(f)/Zt(1 MHz)| at any frequency of the sweep (0 at 1 MHz itself).
* f_low_khz:   the highest of the three codes' low -3 dB corners (the frequency below 1 MHz where
*              |Zt| is 3 dB under its 1 MHz value).
* delta_mv:    DC offset of S's common mode from VCM, (v(SP) + v(SN))/2 - v(VCM).
* The codes are set by altering the pins' sources, not by alterparam and reset, so that each .ac's
* operating point starts from the last one: the macro's first operating point takes about 9 s.
* band_dev_src_db and peak_src_db: the same two referred to the sensors' source current, whose
*              differential AC value is 1 A, so that the share lost into the sensors' own 0.5 pF counts.
.include ip/ctia.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0
.csparam vsup={vdd}
.param iref=10u
.param range=0
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 10meg
Vb4 tb4 0 {b4*vdd}
Rb4 tb4 trim4 1k
Vb3 tb3 0 {b3*vdd}
Rb3 tb3 trim3 1k
Vb2 tb2 0 {b2*vdd}
Rb2 tb2 trim2 1k
Vb1 tb1 0 {b1*vdd}
Rb1 tb1 trim1 1k
Vb0 tb0 0 {b0*vdd}
Rb0 tb0 trim0 1k
* sensor model a side: AC current +-1/2, 0.5 pF to VSS, 10 MOhm to VCM
Isp 0 sp dc 0 ac 0.5
Csp sp 0 0.5p
Rsp sp vcm 10meg
Vmp sp inp 0
Isn 0 sn dc 0 ac 0.5 180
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
op
let delta_mv = ((v(xdut.sp) + v(xdut.sn))/2 - v(vcm))*1000
echo "delta_mv = $&delta_mv"
* CODE 0
ac dec 40 1e3 1e8
let zdb = db((v(outp) - v(outn))/(i(vmp) - i(vmn)))
meas ac zmid find zdb at=1e6
let rel = zdb - zmid
meas ac rmax max rel from=1e5 to=1e7
meas ac rmin min rel from=1e5 to=1e7
meas ac pk max rel
meas ac fl when rel=-3 rise=1
let dev = abs(rmin)
if abs(rmax) > dev
  let dev = abs(rmax)
end
let zk = 10^(zmid/20)/1e3
let flk = fl/1e3
let zsdb = db(v(outp) - v(outn))
meas ac zsmid find zsdb at=1e6
let rels = zsdb - zsmid
meas ac rsmax max rels from=1e5 to=1e7
meas ac rsmin min rels from=1e5 to=1e7
meas ac pks max rels
let devs = abs(rsmin)
if abs(rsmax) > devs
  let devs = abs(rsmax)
end
let zsk = 10^(zsmid/20)/1e3
echo "zt_1m_kohm_code0 = $&zk"
echo "band_dev_db_code0 = $&dev"
echo "peak_db_code0 = $&pk"
echo "f_low_khz_code0 = $&flk"
echo "zt_src_1m_kohm_code0 = $&zsk"
echo "band_dev_src_db_code0 = $&devs"
echo "peak_src_db_code0 = $&pks"
* CODE 16
alter vb4 dc = $&vsup
ac dec 40 1e3 1e8
let zdb = db((v(outp) - v(outn))/(i(vmp) - i(vmn)))
meas ac zmid find zdb at=1e6
let rel = zdb - zmid
meas ac rmax max rel from=1e5 to=1e7
meas ac rmin min rel from=1e5 to=1e7
meas ac pk max rel
meas ac fl when rel=-3 rise=1
let dev = abs(rmin)
if abs(rmax) > dev
  let dev = abs(rmax)
end
let zk = 10^(zmid/20)/1e3
let flk = fl/1e3
let zsdb = db(v(outp) - v(outn))
meas ac zsmid find zsdb at=1e6
let rels = zsdb - zsmid
meas ac rsmax max rels from=1e5 to=1e7
meas ac rsmin min rels from=1e5 to=1e7
meas ac pks max rels
let devs = abs(rsmin)
if abs(rsmax) > devs
  let devs = abs(rsmax)
end
let zsk = 10^(zsmid/20)/1e3
echo "zt_1m_kohm_code16 = $&zk"
echo "band_dev_db_code16 = $&dev"
echo "peak_db_code16 = $&pk"
echo "f_low_khz_code16 = $&flk"
echo "zt_src_1m_kohm_code16 = $&zsk"
echo "band_dev_src_db_code16 = $&devs"
echo "peak_src_db_code16 = $&pks"
* CODE 31
alter vb3 dc = $&vsup
alter vb2 dc = $&vsup
alter vb1 dc = $&vsup
alter vb0 dc = $&vsup
ac dec 40 1e3 1e8
let zdb = db((v(outp) - v(outn))/(i(vmp) - i(vmn)))
meas ac zmid find zdb at=1e6
let rel = zdb - zmid
meas ac rmax max rel from=1e5 to=1e7
meas ac rmin min rel from=1e5 to=1e7
meas ac pk max rel
meas ac fl when rel=-3 rise=1
let dev = abs(rmin)
if abs(rmax) > dev
  let dev = abs(rmax)
end
let zk = 10^(zmid/20)/1e3
let flk = fl/1e3
let zsdb = db(v(outp) - v(outn))
meas ac zsmid find zsdb at=1e6
let rels = zsdb - zsmid
meas ac rsmax max rels from=1e5 to=1e7
meas ac rsmin min rels from=1e5 to=1e7
meas ac pks max rels
let devs = abs(rsmin)
if abs(rsmax) > devs
  let devs = abs(rsmax)
end
let zsk = 10^(zsmid/20)/1e3
echo "zt_1m_kohm_code31 = $&zk"
echo "band_dev_db_code31 = $&dev"
echo "peak_db_code31 = $&pk"
echo "f_low_khz_code31 = $&flk"
echo "zt_src_1m_kohm_code31 = $&zsk"
echo "band_dev_src_db_code31 = $&devs"
echo "peak_src_db_code31 = $&pks"
* WORST OF THE THREE CODES
* each analysis is its own plot: ac1, ac2, ac3
let band = ac1.dev
if ac2.dev > band
  let band = ac2.dev
end
if ac3.dev > band
  let band = ac3.dev
end
let peak = ac1.pk
if ac2.pk > peak
  let peak = ac2.pk
end
if ac3.pk > peak
  let peak = ac3.pk
end
let flow = ac1.flk
if ac2.flk > flow
  let flow = ac2.flk
end
if ac3.flk > flow
  let flow = ac3.flk
end
let bands = ac1.devs
if ac2.devs > bands
  let bands = ac2.devs
end
if ac3.devs > bands
  let bands = ac3.devs
end
let peaks = ac1.pks
if ac2.pks > peaks
  let peaks = ac2.pks
end
if ac3.pks > peaks
  let peaks = ac3.pks
end
echo "band_dev_db = $&band"
echo "peak_db = $&peak"
echo "f_low_khz = $&flow"
echo "band_dev_src_db = $&bands"
echo "peak_src_db = $&peaks"
.endc
.end
