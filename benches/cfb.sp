algid-ctia cfb: current gain of the C1/C2 array alone
* X held at AC ground as the OTA holds it, S driven differentially.
*   gain   current into S over current through C2, side P, at 1 MHz
*   c2_ff  C2 of side P, from the current at X
*   cs_ff  all capacitance that S drives, C1 and C2 included
XDUT 0 xp xn sp sn ctia_cfb
Vxp xp 0 0
Vxn xn 0 0
Vsp sp 0 0 ac 1
Vsn sn 0 0 ac 1 180
.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let gain = mag(i(vsp))/mag(i(vxp))
let c2_ff = mag(i(vxp))/w*1e15
let cs_ff = mag(i(vsp))/w*1e15
echo "gain = $&gain"
echo "c2_ff = $&c2_ff"
echo "cs_ff = $&cs_ff"
.endc
.end
