algid-ctia noise: input-referred differential current noise at 10 MHz, mid code
* Output differential noise from .noise, divided by |Zt| at the same frequency from an .ac in this
* deck (not .noise's inoise, whose source is not i_d). Default solver: KLU breaks .noise.
*   in_pa      referred to the pin current i_d
*   in_src_pa  referred to the sensors' source current (differential AC value 1 A), which is larger
*              by the share that flows into the sensors' own 0.5 pF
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
ac lin 3 9.9e6 10.1e6
* lin 3 from 9.9 to 10.1 MHz: the middle point is 10 MHz
let zt = mag((v(outp) - v(outn))/(i(vmp) - i(vmn)))
let zt10 = zt[1]
let zs = mag(v(outp) - v(outn))
let zs10 = zs[1]
noise v(outp,outn) Isp lin 3 9.9e6 10.1e6
setplot noise1
let vn10 = onoise_spectrum[1]
let in_pa = vn10/ac1.zt10*1e12
let in_src_pa = vn10/ac1.zs10*1e12
let zt_src_10m_kohm = ac1.zs10/1e3
let zt_10m_kohm = ac1.zt10/1e3
let vn_nv = vn10*1e9
echo "zt_10m_kohm = $&zt_10m_kohm"
echo "vn_out_nv = $&vn_nv"
echo "in_pa = $&in_pa"
echo "zt_src_10m_kohm = $&zt_src_10m_kohm"
echo "in_src_pa = $&in_src_pa"
.endc
.end
