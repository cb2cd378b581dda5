algid-ctia trim_ron: on-resistance of each trim switch, both sides
* ctia_trim with DP held at VDD - 0.45 V (the output's DC level at code 16) and DN likewise. For bit k
* on side P: the branch current I_k is the change of I(DP) when bit k alone is turned on from code 31,
* and the switch's drop is VDD - v(HPk) (the node between switch and poly) with bit k on:
* R_on,k = drop / I_k; side N likewise from I(DN) and v(HNk). The specification holds every switch
* below 1% of the smallest segment that a switch serves (bit 4's branch, 80 R0/16 = 67.8 kOhm at
* R0 = 13.55 kOhm): below 677 Ohm.
*   ron_max_ohm  the largest of the ten, the row's figure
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
let ip31 = i(vdp)
let in31 = i(vdn)
let ronmax = 0
* BIT 4 ALONE ON
alterparam t4=0
reset
op
let ronp = (vsup - v(xdut.hp4))/(i(vdp) - op1.ip31)
let ronn = (vsup - v(xdut.hn4))/(i(vdn) - op1.in31)
echo "ron_bit4_p_ohm = $&ronp"
echo "ron_bit4_n_ohm = $&ronn"
if ronp > op1.ronmax
  let op1.ronmax = ronp
end
if ronn > op1.ronmax
  let op1.ronmax = ronn
end
alterparam t4=1
* BIT 3 ALONE ON
alterparam t3=0
reset
op
let ronp = (vsup - v(xdut.hp3))/(i(vdp) - op1.ip31)
let ronn = (vsup - v(xdut.hn3))/(i(vdn) - op1.in31)
echo "ron_bit3_p_ohm = $&ronp"
echo "ron_bit3_n_ohm = $&ronn"
if ronp > op1.ronmax
  let op1.ronmax = ronp
end
if ronn > op1.ronmax
  let op1.ronmax = ronn
end
alterparam t3=1
* BIT 2 ALONE ON
alterparam t2=0
reset
op
let ronp = (vsup - v(xdut.hp2))/(i(vdp) - op1.ip31)
let ronn = (vsup - v(xdut.hn2))/(i(vdn) - op1.in31)
echo "ron_bit2_p_ohm = $&ronp"
echo "ron_bit2_n_ohm = $&ronn"
if ronp > op1.ronmax
  let op1.ronmax = ronp
end
if ronn > op1.ronmax
  let op1.ronmax = ronn
end
alterparam t2=1
* BIT 1 ALONE ON
alterparam t1=0
reset
op
let ronp = (vsup - v(xdut.hp1))/(i(vdp) - op1.ip31)
let ronn = (vsup - v(xdut.hn1))/(i(vdn) - op1.in31)
echo "ron_bit1_p_ohm = $&ronp"
echo "ron_bit1_n_ohm = $&ronn"
if ronp > op1.ronmax
  let op1.ronmax = ronp
end
if ronn > op1.ronmax
  let op1.ronmax = ronn
end
alterparam t1=1
* BIT 0 ALONE ON
alterparam t0=0
reset
op
let ronp = (vsup - v(xdut.hp0))/(i(vdp) - op1.ip31)
let ronn = (vsup - v(xdut.hn0))/(i(vdn) - op1.in31)
echo "ron_bit0_p_ohm = $&ronp"
echo "ron_bit0_n_ohm = $&ronn"
if ronp > op1.ronmax
  let op1.ronmax = ronp
end
if ronn > op1.ronmax
  let op1.ronmax = ronn
end
alterparam t0=1
let ron_max = op1.ronmax
echo "ron_max_ohm = $&ron_max"
.endc
.end
