algid-ctia trim_ron: on-resistance of each trim switch, side P
* ctia_trim with DP held at VDD - 0.45 V (the output's DC level at code 16) and DN likewise. For bit k:
* the branch current I_k is the change of I(DP) when bit k alone is turned on from code 31, and the
* switch's drop is VDD - v(HPk) (the node between switch and poly) with bit k on:
* R_on,k = drop / I_k. The specification holds every switch below 1% of the smallest segment that a
* switch serves (bit 4's branch, 80 R0/16 = 67.8 kOhm at R0 = 13.55 kOhm): below 677 Ohm.
*   ron_max_ohm  the largest of the five, the row's figure
.param t4=1 t3=1 t2=1 t1=1 t0=1
.csparam vsup={vdd}
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vdp dp 0 {vdd-0.45}
Vdn dn 0 {vdd-0.45}
Vt4 t4 0 {t4*vdd}
Vt3 t3 0 {t3*vdd}
Vt2 t2 0 {t2*vdd}
Vt1 t1 0 {t1*vdd}
Vt0 t0 0 {t0*vdd}
XDUT vdd 0 dp dn t4 t3 t2 t1 t0 ctia_trim
.control
set num_threads=1
op
let i31 = i(vdp)
* BIT 4 ALONE ON
alterparam t4=0
reset
op
let ron4 = (vsup - v(xdut.hp4))/(i(vdp) - op1.i31)
echo "ron_bit4_ohm = $&ron4"
alterparam t4=1
* BIT 3 ALONE ON
alterparam t3=0
reset
op
let ron3 = (vsup - v(xdut.hp3))/(i(vdp) - op1.i31)
echo "ron_bit3_ohm = $&ron3"
alterparam t3=1
* BIT 2 ALONE ON
alterparam t2=0
reset
op
let ron2 = (vsup - v(xdut.hp2))/(i(vdp) - op1.i31)
echo "ron_bit2_ohm = $&ron2"
alterparam t2=1
* BIT 1 ALONE ON
alterparam t1=0
reset
op
let ron1 = (vsup - v(xdut.hp1))/(i(vdp) - op1.i31)
echo "ron_bit1_ohm = $&ron1"
alterparam t1=1
* BIT 0 ALONE ON
alterparam t0=0
reset
op
let ron0 = (vsup - v(xdut.hp0))/(i(vdp) - op1.i31)
echo "ron_bit0_ohm = $&ron0"
alterparam t0=1
let ronmax = op2.ron4
if op3.ron3 > ronmax
  let ronmax = op3.ron3
end
if op4.ron2 > ronmax
  let ronmax = op4.ron2
end
if op5.ron1 > ronmax
  let ronmax = op5.ron1
end
if op6.ron0 > ronmax
  let ronmax = op6.ron0
end
echo "ron_max_ohm = $&ronmax"
.endc
.end
