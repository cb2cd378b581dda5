algid-ctia startup: supply and IREF ramp from zero, mid code; time until every output, bias and
* common-mode node stays within 5 mV of its end value (the value at the end of the 400 us record).
* VDD ramps from 0 to {vdd} in 2 us and the 10 uA reference (10 MOhm across it) ramps with it.
.include ip/ctia.sp
.param iref=10u
.param range=0
Vdd vdd 0 pwl(0 0 2u {vdd})
Iref vdd iref pwl(0 0 2u {iref})
Rref vdd iref 10meg
Rb4 vdd trim4 1k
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
.save v(outp) v(outn) v(inp) v(inn) v(vcm) v(xdut.vref) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn)
+ v(xdut.vbnc) v(xdut.vbn1) v(xdut.vbn1c) v(xdut.vpr) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn)
+ v(xdut.cmc)
.control
set num_threads=1
tran 0.1u 400u 0 0.2u
let settle = 0
foreach node outp outn inp inn vcm xdut.vref xdut.vbp xdut.vbpc xdut.vbn xdut.vbnc xdut.vbn1 xdut.vbn1c xdut.vpr xdut.gp xdut.gn xdut.sp xdut.sn xdut.cmc
  let vv = v($node)
  let dev = abs(vv - vv[length(vv)-1])
  meas tran ts when dev=5m fall=last
  if ts > settle
    let settle = ts
  end
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
