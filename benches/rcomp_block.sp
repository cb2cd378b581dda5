algid-ctia rcomp_block: capacitance at G of ctia_rcomp in both ranges
* Two copies, RANGE driven through 1 kOhm from VDD (XON) or from 0 (XOFF). Each G sits at 1.0 V, where
* the OTA holds it, and is driven by its own 10 MHz AC source.
*   c_on_ff   RANGE = 1, the MIM switched onto G
*   c_off_ff  RANGE = 0, the MIM shorted by XSH
Vdd vdd 0 {vdd}
XON vdd 0 gon ron ctia_rcomp
XOFF vdd 0 goff roff ctia_rcomp
Rron vdd ron 1k
Rroff 0 roff 1k
Vgon gon 0 1.0 ac 1
Vgoff goff 0 1.0 ac 1
.control
set num_threads=1
ac lin 1 1e7 1e7
let w = 2*pi*1e7
let c_on_ff = -imag(i(vgon))/w*1e15
let c_off_ff = -imag(i(vgoff))/w*1e15
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
.endc
.end
