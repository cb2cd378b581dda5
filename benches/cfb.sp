algid-ctia cfb: current gain of the C1/C2 array alone, in both gain ranges
* X held at AC ground as the OTA holds it, S driven differentially, RANGE driven through 1 kOhm from
* a source at 0 (RANGE = 0) or at VDD (RANGE = 1); one deck, the second range by alterparam and reset.
*   gain      current into S over current through C2, side P, at 1 MHz, RANGE = 0
*   c2_ff     C2 of side P, from the current at X, RANGE = 0
*   cs_ff     all capacitance that S drives, C1 and C2 included, RANGE = 0
*   gain_r1, c2_r1_ff, cs_r1_ff   the same at RANGE = 1, where the six switched units join C2
.param rng=0
Vdd vdd 0 {vdd}
Vrg rsrc 0 {rng*vdd}
Rrg rsrc range 1k
XDUT vdd 0 xp xn sp sn range ctia_cfb
Vxp xp 0 0
Vxn xn 0 0
Vsp sp 0 0 ac 1
Vsn sn 0 0 ac 1 180
.control
set num_threads=1
* RANGE = 0
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let gain = mag(i(vsp))/mag(i(vxp))
let c2_ff = mag(i(vxp))/w*1e15
let cs_ff = mag(i(vsp))/w*1e15
echo "gain = $&gain"
echo "c2_ff = $&c2_ff"
echo "cs_ff = $&cs_ff"
* RANGE = 1
alterparam rng=1
reset
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let gain_r1 = mag(i(vsp))/mag(i(vxp))
let c2_r1_ff = mag(i(vxp))/w*1e15
let cs_r1_ff = mag(i(vsp))/w*1e15
echo "gain_r1 = $&gain_r1"
echo "c2_r1_ff = $&c2_r1_ff"
echo "cs_r1_ff = $&cs_r1_ff"
.endc
.end
