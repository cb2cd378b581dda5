drc off
load ctia_cmfb -silent

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc cut {kind x y size} {
    set h [expr {$size / 2.0}]
    box [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}
proc via1 {x y} { cut via1 $x $y 0.26 }
proc via2 {x y} { cut via2 $x $y 0.28 }
proc via3 {x y} { cut via3 $x $y 0.32 }
proc mcon {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::mcon_draw
}
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# MOS with its boundary's lower-left corner at (x, y); w is a finger's width
proc mos {name type w l nf x y} {
    global dev
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($type eq "p" ? 0.83 : 0.785)}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 1
    set dev($name) [list [expr {$x + $hw}] [expr {$y + $hh}] $hw $hh $pitch $nf $w]
}
proc stripe_x {name i} {
    global dev
    lassign $dev($name) cx cy hw hh pitch nf
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}
# a source or drain stripe taken on met2 to a track at yt (met3, or met1 when m1 is set)
proc stripe {name i yt {m1 0}} {
    global dev
    lassign $dev($name) cx cy
    set x [stripe_x $name $i]
    via1 $x $cy
    rect m2 [expr {$x - 0.13}] [expr {min($cy, $yt)}] [expr {$x + 0.13}] [expr {max($cy, $yt)}]
    if {$m1} { via1 $x $yt } else { via2 $x $yt }
}
# the gate pads on one side joined and taken on met2 to a track at yt, just outside stripe 0
proc gate {name side yt} {
    global dev
    lassign $dev($name) cx cy hw hh pitch nf w
    set s [expr {$side eq "top" ? 1 : -1}]
    set yp [expr {$cy + $s * ($w / 2.0 + 0.275)}]
    set xg [expr {[stripe_x $name 0] - 0.435}]
    set xe [expr {[stripe_x $name $nf] - 0.165}]
    rect m1 $xg [expr {$yp - 0.115}] $xe [expr {$yp + 0.115}]
    via1 $xg $yp
    rect m2 [expr {$xg - 0.13}] [expr {min($yp, $yt)}] [expr {$xg + 0.13}] [expr {max($yp, $yt)}]
    via2 $xg $yt
}
# the guard ring tied on met1 to a rail at yt
proc ring {name side yt} {
    global dev
    lassign $dev($name) cx cy hw hh
    set yr [expr {$cy + ($side eq "top" ? $hh : -$hh)}]
    mcon [expr {$cx - 0.4}] [expr {$yr - 0.085}] [expr {$cx + 0.4}] [expr {$yr + 0.085}]
    rect m1 [expr {$cx - 0.4}] [expr {min($yr, $yt)}] [expr {$cx + 0.4}] [expr {max($yr, $yt)}]
}

# DIVIDER
# Each 500.6 um resistor is a five-strip snake 4.8 um wide; their rings abut. Strings interleaved
# P N P N ..., RP1 and RN1 on the left; a string's links alternate bottom and top, and the two
# strings meet at M on top of the last pair. P links on met1, N links on met2 over them.
set n_div 10
set n_res [expr {2 * $n_div}]
set rl 100.85
set rcy [expr {$rl / 2.0 + 0.565}]
for {set k 0} {$k < $n_res} {incr k} {
    box [expr {4.8 * $k}]um 0um [expr {4.8 * $k}]um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r$k w 0.35 l $rl nx 5 snake 1 guard 1
    set rx($k) [expr {4.8 * $k + 2.4}]
    set top($k) [expr {$rx($k) + 1.66}]
    set bot($k) [expr {$rx($k) - 1.66}]
    mcon [expr {$top($k) - 0.175}] [expr {2 * $rcy - 1.8}] [expr {$top($k) + 0.175}] [expr {2 * $rcy - 0.8}]
    mcon [expr {$bot($k) - 0.175}] 0.8 [expr {$bot($k) + 0.175}] 1.8
}
set ytl [expr {2 * $rcy - 1.3}]
set last [expr {$n_res - 1}]
for {set a 0} {$a < $n_res} {incr a 4} {
    set b [expr {$a + 2}]
    rect m1 [expr {$bot($a) - 0.175}] -1.3 [expr {$bot($a) + 0.175}] 1.8
    rect m1 [expr {$bot($b) - 0.175}] -1.3 [expr {$bot($b) + 0.175}] 1.8
    rect m1 [expr {$bot($a) - 0.175}] -1.3 [expr {$bot($b) + 0.175}] -0.8
}
for {set a 1} {$a < $n_res} {incr a 4} {
    set b [expr {$a + 2}]
    foreach k [list $a $b] {
        via1 $bot($k) 1.3
        rect m2 [expr {$bot($k) - 0.13}] -2.55 [expr {$bot($k) + 0.13}] 1.3
    }
    rect m2 [expr {$bot($a) - 0.13}] -2.55 [expr {$bot($b) + 0.13}] -2.05
}
set pairs {}
for {set a 2} {$a < $n_res - 2} {incr a 4} { lappend pairs $a [expr {$a + 2}] }
lappend pairs [expr {$last - 1}] $last
foreach {a b} $pairs {
    rect m1 [expr {$top($a) - 0.175}] $ytl [expr {$top($a) + 0.175}] [expr {2 * $rcy + 1.3}]
    rect m1 [expr {$top($b) - 0.175}] $ytl [expr {$top($b) + 0.175}] [expr {2 * $rcy + 1.3}]
    rect m1 [expr {$top($a) - 0.175}] [expr {2 * $rcy + 0.8}] [expr {$top($b) + 0.175}] [expr {2 * $rcy + 1.3}]
}
for {set a 3} {$a < $n_res - 2} {incr a 4} {
    set b [expr {$a + 2}]
    foreach k [list $a $b] {
        via1 $top($k) $ytl
        rect m2 [expr {$top($k) - 0.13}] $ytl [expr {$top($k) + 0.13}] [expr {2 * $rcy + 2.55}]
    }
    rect m2 [expr {$top($a) - 0.13}] [expr {2 * $rcy + 2.05}] [expr {$top($b) + 0.13}] [expr {2 * $rcy + 2.55}]
}

# TRACKS
# met3, 1 um apart: TL under the NMOS row, the rest between the rows; met1 rails for VSS and VDD
set yvss 106.0
set ytl_n 107.0
set yn 115.5
set tracks {VB 123.5 VREF 124.5 M 125.5 DA 126.5 CMC 127.5 VBPC 128.5 TA 129.5 TB 130.5}
foreach {net y} $tracks { set yt($net) $y }
set yp0 132.0
set yvdd 154.75
rect m1 -1.0 [expr {$yvss - 0.25}] 58.0 [expr {$yvss + 0.25}]
rect m3 11.0 [expr {$ytl_n - 0.25}] 39.0 [expr {$ytl_n + 0.25}]
foreach {net y} $tracks {
    set xe [expr {$net eq "M" ? $top($last) + 0.5 : 52.0}]
    rect m3 11.0 [expr {$y - 0.25}] $xe [expr {$y + 0.25}]
}
rect m1 39.0 [expr {$yvdd - 0.25}] 52.5 [expr {$yvdd + 0.25}]

# the divider's rings to VSS, up the left edge
mcon -0.085 60.0 0.085 61.0
rect m1 -0.4 60.0 0.085 [expr {$yvss + 0.25}]

# COMPARISON PAIR AND TAIL
# NMOS row: tail A, pair A B B A, tail B, rings abutting
set x 12.0
foreach {name w l nf} {mta 11.9 2 3  ma1 10 1 1  mb1 10 1 1  mb2 10 1 1  ma2 10 1 1  mtb 11.9 2 3} {
    set hh [expr {$w / 2.0 + 0.785}]
    mos $name n $w $l $nf $x [expr {$yn - $hh}]
    set x [expr {$x + 2 * [lindex $dev($name) 2]}]
}
foreach name {mta mtb} {
    stripe $name 0 $yvss 1
    stripe $name 1 $ytl_n
    stripe $name 2 $yvss 1
    stripe $name 3 $ytl_n
    gate $name top $yt(VB)
}
foreach {name d g} {ma1 DA M  mb1 CMC VREF  mb2 CMC VREF  ma2 DA M} {
    stripe $name 0 $ytl_n
    stripe $name 1 $yt($d)
    gate $name top $yt($g)
}
foreach name {mta ma1 mb1 mb2 ma2 mtb} { ring $name bottom $yvss }

# LOADS
# PMOS row: load A, cascode A, cascode B, load B
set x 40.0
foreach {name w l nf} {mla 20 0.5 2  mlac 15 0.5 1  mlbc 15 0.5 1  mlb 20 0.5 2} {
    set hh [expr {$w / 2.0 + 0.83}]
    mos $name p $w $l $nf $x [expr {$yp0 + 10.83 - $hh}]
    set x [expr {$x + 2 * [lindex $dev($name) 2]}]
}
foreach {name t g} {mla TA DA  mlb TB CMC} {
    stripe $name 0 $yvdd 1
    stripe $name 1 $yt($t)
    stripe $name 2 $yvdd 1
    gate $name bottom $yt($g)
}
stripe mlac 0 $yt(TA)
stripe mlac 1 $yt(DA)
gate mlac bottom $yt(VBPC)
stripe mlbc 0 $yt(CMC)
stripe mlbc 1 $yt(TB)
gate mlbc bottom $yt(VBPC)
foreach name {mla mlac mlbc mlb} { ring $name top $yvdd }

# DIVIDER CAPACITORS
# CP then CN, bottom plates (M) abutting; met4 from CN's bottom-plate strip down to the M track
set ycap 133.0
foreach {name x} {cp 14.0 cn 20.18} {
    box ${x}um ${ycap}um ${x}um ${ycap}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4.32 l 4.32
    set capx($name) [expr {$x + 3.09}]
}
set capy [expr {$ycap + 2.36}]
rect m4 [expr {$capx(cn) + 2.59}] [expr {$yt(M) - 0.25}] [expr {$capx(cn) + 3.07}] [expr {$capy + 2.3}]
via3 [expr {$capx(cn) + 2.83}] $yt(M)

# DIVIDER ENDS
# GP and GN up from RP1 and RN1 on met2 to the capacitors' top plates on met4; M from the last pair
via1 $top(0) $ytl
rect m2 [expr {$top(0) - 0.13}] $ytl [expr {$top(0) + 0.13}] $capy
via2 $top(0) $capy
via3 $top(0) $capy
rect m3 [expr {$top(0) - 0.35}] [expr {$capy - 0.35}] [expr {$top(0) + 0.35}] [expr {$capy + 0.35}]
rect m4 [expr {$top(0) - 0.3}] [expr {$capy - 0.35}] [expr {$capx(cp) - 2.0}] [expr {$capy + 0.35}]
set ygn [expr {$capy + 3.6}]
via1 $top(1) $ytl
rect m2 [expr {$top(1) - 0.13}] $ytl [expr {$top(1) + 0.13}] $ygn
via2 $top(1) $ygn
via3 $top(1) $ygn
rect m3 [expr {$top(1) - 0.35}] [expr {$ygn - 0.35}] [expr {$top(1) + 0.35}] [expr {$ygn + 0.35}]
rect m4 [expr {$top(1) - 0.3}] [expr {$ygn - 0.35}] [expr {$capx(cn) - 1.0}] [expr {$ygn + 0.35}]
rect m4 [expr {$capx(cn) - 1.7}] [expr {$capy + 1.0}] [expr {$capx(cn) - 1.0}] [expr {$ygn + 0.35}]
via1 $top($last) [expr {2 * $rcy + 1.05}]
rect m2 [expr {$top($last) - 0.13}] [expr {2 * $rcy + 1.05}] [expr {$top($last) + 0.13}] $yt(M)
via2 $top($last) $yt(M)

# PORTS
pin VDD m1 51.5 [expr {$yvdd - 0.25}] 52.5 [expr {$yvdd + 0.25}]
pin VSS m1 -1.0 [expr {$yvss - 0.25}] 0.0 [expr {$yvss + 0.25}]
pin GP m2 [expr {$top(0) - 0.13}] 112.0 [expr {$top(0) + 0.13}] 113.0
pin GN m2 [expr {$top(1) - 0.13}] 112.0 [expr {$top(1) + 0.13}] 113.0
pin VREF m3 11.0 [expr {$yt(VREF) - 0.25}] 12.0 [expr {$yt(VREF) + 0.25}]
pin CMC m3 11.0 [expr {$yt(CMC) - 0.25}] 12.0 [expr {$yt(CMC) + 0.25}]
pin VB m3 11.0 [expr {$yt(VB) - 0.25}] 12.0 [expr {$yt(VB) + 0.25}]
pin VBPC m3 11.0 [expr {$yt(VBPC) - 0.25}] 12.0 [expr {$yt(VBPC) + 0.25}]

select top cell
gds write build/layout/ctia_cmfb.gds
quit -noprompt
