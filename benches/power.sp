algid-ctia power: VDD x (I(VDD) + IREF) from a settled transient, mid code, no signal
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
Csp inp 0 0.5p
Rsp inp vcm 10meg
Csn inn 0 0.5p
Rsn inn vcm 10meg
Cop outp 0 200f
Con outn 0 200f
Vrange trange 0 {range*vdd}
Rrange trange range 1k
XDUT vdd 0 inp inn outp outn vcm iref trim4 trim3 trim2 trim1 trim0 range ctia
.save i(vdd) v(vdd)
.control
set num_threads=1
tran 10n 20u
* I(Vdd) is negative when the supply delivers; Iref and Rref draw from the same node, so I(Vdd)
* already carries IREF: P = VDD x (-I(Vdd))
meas tran isup avg i(vdd) from=15u to=20u
let p_mw = -isup*v(vdd)[0]*1000
let i_ua = -isup*1e6
echo "i_supply_ua = $&i_ua"
echo "p_mw = $&p_mw"
.endc
.end
