drc off
load ctia_bias -silent

# DEVICE SIZES
# type, finger width, length and fingers of each drawn device
array set size {
    mn1r  {n 15   2    1}
    mn1t  {n 15   0.5  9}
    mn1   {n 2    4    1}
    mref  {n 2    4    1}
    mn2   {n 2    4    1}
    mnq   {n 2    4    1}
    mn4   {n 2    4    1}
    mnc   {n 0.42 10   1}
    mni_a {n 1    4    2}
    mno   {n 1    4    1}
    mni_b {n 1    4    3}
    mp1   {p 10   1    1}
    mpb_a {p 20   1    1}
    mp3   {p 15   1    1}
    mpb_b {p 20   1    1}
    mp2   {p 10   1    1}
    mpc   {p 1    1.5  1}
    mpi_a {p 2    4    5}
    mpo   {p 2    4    1}
    mpi_b {p 2    4    5}
    mv    {p 1    10   2}
}
set mv_stack 4                  ;# VPR diode: mv drawn this many times, one over the other
set rvbn_l 41.95                ;# a strip of the 500.6 um snake, which Magic extracts as 500.67
set rvbn_nx 12
set rc_l 39.15
set cap_vbn 15.7
set cap_vcm 15.7
set cap_vbn1c 31.5

# ROWS
# device, drain, gate, source, left to right; stripe 0 is a source
set nrow {
    mn1r  VBN1C VBN1 VSS
    mn1t  VBN1  VBN1 VBN1C
    mn1   VBP   VBN  VSS
    mref  IREF  IREF VSS
    mn2   VBPC  VBNQ VSS
    mnq   VBNQ  VBNQ VSS
    mn4   IPR   VBNQ VSS
    mnc   VBNC  VBNC VSS
    mni_a NPR   NPR  VSS
    mno   VPR   NPR  VSS
    mni_b NPR   NPR  VSS
}
set prow {
    mp1   VBNQ  VBP  VDD
    mpb_a VBP   VBP  VDD
    mp3   VBN1  VBP  VDD
    mpb_b VBP   VBP  VDD
    mp2   VBNC  VBP  VDD
    mpc   VBPC  VBPC VDD
    mpi_a IPR   IPR  VDD
    mpo   NPR   IPR  VDD
    mpi_b IPR   IPR  VDD
    mv    VPR   VPR  VDD
}

# VCM divider: A units from VDD to VCM, B units from VCM to VSS
set vcm_pattern "AAABABAAA"
set vcm_dummies 2               ;# at each end
set vcm_pitch 1.18

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc cut {kind x y half} {
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}
proc via1 {x y} { cut via1 $x $y 0.13 }
proc via2 {x y} { cut via2 $x $y 0.14 }
proc via3 {x y} { cut via3 $x $y 0.16 }
proc mcon {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mcon_draw
}

# pins are painted where drawn and labelled at the end, in port order
set pins {}
proc pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    dict set pins $name [list $layer $x0 $y0 $x1 $y1]
}

# divider column c, and its head tied to the guard ring on li
proc xcol {c} { return [expr {$::x_div + 0.915 + $c * $::vcm_pitch}] }
proc tie {c top} {
    set x [xcol $c]
    if {$top} {
        rect li [expr {$x - 0.175}] $::y_head [expr {$x + 0.175}] [expr {$::y_rtop + 0.085}]
    } else {
        rect li [expr {$x - 0.175}] [expr {$::y_res - 0.085}] [expr {$x + 0.175}] [expr {$::y_div + 1.0}]
    }
}

# a drain or gate taken on met2 up to its track (NMOS) or on met4 down to it (PMOS)
proc drop {type x y net} {
    global track
    set yt $track($net)
    via1 $x $y
    if {$type eq "n"} {
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
        via2 $x $yt
    } else {
        via2 $x $y
        via3 $x $y
        # the stack's own met3 is under met3's minimum area (m3.6)
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect m4 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
        via3 $x $yt
    }
    extend $net $x
}
proc extend {net x} {
    global reach
    if {![info exists reach($net)] || $x > $reach($net)} { set reach($net) $x }
}

# MOS with its ring's lower-left corner at (x, y). Gate pads face the band: on top of an NMOS, below
# a PMOS. Offsets were measured from the generator's output.
proc mos {name x y} {
    global size geo
    lassign $size($name) type w l nf
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    box [um $x] [um $y] [um $x] [um $y]
    if {$type eq "n"} {
        set hh [expr {$w / 2.0 + 0.63}]
        set yd [expr {$y + $hh - 0.155}]
        set ypad [expr {$yd + $w / 2.0 + 0.275}]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf guard 1 topc 1 botc 0
    } else {
        set hh [expr {$w / 2.0 + 0.655}]
        set yd [expr {$y + $hh + 0.18}]
        set ypad [expr {$yd - $w / 2.0 - 0.32}]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf guard 1 topc 0 botc 1
    }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + 0.57 + $i * $pitch}]
    }
    set sign [expr {$type eq "n" ? 1 : -1}]
    set yv [expr {$yd + $sign * ($w / 2.0 - min(1.0, $w / 2.0))}]
    set geo($name) [dict create type $type w $w pitch $pitch nf $nf xs $xs yd $yd ypad $ypad yv $yv \
        y0 $y y1 [expr {$y + 2 * $hh}] width [expr {2 * $hw}]]
}
proc geom {name key} {
    global geo
    return [dict get $geo($name) $key]
}

# sources to the ring, drains to their track, gate to its track or to the drains
proc wire {name d g s {dropped 1}} {
    dict with ::geo($name) {}
    set sign [expr {$type eq "n" ? 1 : -1}]
    set dtop [expr {$yd + $sign * $w / 2.0}]
    set dbot [expr {$yd - $sign * $w / 2.0}]
    set ring [expr {$type eq "n" ? $y0 : $y1}]

    # a diode's bar runs over the end stripes to meet the drain ties
    set inset [expr {$g eq $d ? -0.115 : 0.165}]
    rect m1 [expr {[lindex $xs 0] + $inset}] [expr {$ypad - 0.115}] [expr {[lindex $xs end] - $inset}] [expr {$ypad + 0.115}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [lindex $xs $i]
        if {$i % 2 == 0 && $s in {VSS VDD}} {
            rect m1 [expr {$x - 0.115}] [expr {min($ring, $dbot)}] [expr {$x + 0.115}] [expr {max($ring, $dbot)}]
            mcon [expr {$x - 0.085}] [expr {$ring - 0.085}] [expr {$x + 0.085}] [expr {$ring + 0.085}]
            continue
        }
        set net [expr {$i % 2 ? $d : $s}]
        if {$i % 2 && $g eq $d} {
            rect m1 [expr {$x - 0.115}] [expr {min($ypad, $dtop)}] [expr {$x + 0.115}] [expr {max($ypad, $dtop)}]
        }
        if {$dropped} { drop $type $x $yv $net }
    }
    if {$g ne $d} {
        drop $type [expr {[lindex $xs 0] + $pitch / 2.0}] $ypad $g
    }
}

# TRACKS
# met3, bottom to top, between the NMOS row (met2 up) and the PMOS row (met4 down)
set nets {VBN1C VBN1 IREF VBN VBNQ VBP VBPC VBNC IPR NPR VPR}
set y_band 0.0
foreach {name d g s} $nrow {
    lassign $size($name) type w
    set y_band [expr {max($y_band, $w + 2.5)}]
}
set k 0
foreach net $nets {
    set track($net) [expr {$y_band + $k}]
    incr k
}
set x_pin -5.0

# Rings of equal height abut. Unequal ones stand 0.5 um apart, because their side contacts do not
# line up (licon.2).
set ring_gap 0.5

# NMOS ROW
# Ring bottoms on the VSS rail at y = 0.
# mn1r beside mn1t; the IREF diode (mref) next to its copy mn1, and mnq between its copies mn2 and
# mn4; the NPR diode split two and three about its output unit mno.
set x 0.0
set h_last 0
foreach {name d g s} $nrow {
    lassign $size($name) type w
    if {$x > 0 && $w != $h_last} { set x [expr {$x + $ring_gap}] }
    set h_last $w
    mos $name $x 0.0
    wire $name $d $g $s
    set x [expr {$x + [geom $name width]}]
}
set x_nend $x
mcon 0.3 -0.085 [expr {$x_nend - 0.3}] 0.085
rect m1 $x_pin -0.6 $x_nend 0.115

# PMOS ROW
# Tops on the VDD rail. The VBP diode's two fingers (mpb) among its copies mp1, mp3 and mp2; the IPR
# diode's ten units five a side of its output unit mpo; the VPR diode's fingers stacked.
set h_p 0.0
foreach {name d g s} $prow {
    lassign $size($name) type w
    set h_p [expr {max($h_p, $w + 1.31)}]
}
set y_ptop [expr {$track([lindex $nets end]) + 1.0 + $h_p}]
set x 0.0
set h_last 0
foreach {name d g s} $prow {
    lassign $size($name) type w l nf
    set h [expr {$w + 1.31}]
    if {$name eq "mv"} { set h_stack [expr {$mv_stack * $h}] } else { set h_stack $h }
    if {$x > 0 && $h_stack != $h_last} { set x [expr {$x + $ring_gap}] }
    set h_last $h_stack
    if {$name eq "mv"} {
        for {set k 0} {$k < $mv_stack} {incr k} {
            set cell mv$k
            set size($cell) $size(mv)
            mos $cell $x [expr {$y_ptop - ($k + 1) * $h}]
            wire $cell $d $g $s [expr {$k == 0}]
        }
        # drains of the stack joined on met2 above the bottom unit's drop
        set xs [geom mv0 xs]
        set top mv[expr {$mv_stack - 1}]
        for {set i 1} {$i < [llength $xs]} {incr i 2} {
            set xd [lindex $xs $i]
            for {set k 1} {$k < $mv_stack} {incr k} { via1 $xd [geom mv$k yv] }
            rect m2 [expr {$xd - 0.13}] [geom mv0 yv] [expr {$xd + 0.13}] [geom $top yv]
        }
        set x [expr {$x + [geom mv0 width]}]
    } else {
        mos $name $x [expr {$y_ptop - $h}]
        wire $name $d $g $s
        set x [expr {$x + [geom $name width]}]
    }
}
set x_pend $x
mcon 0.3 [expr {$y_ptop - 0.085}] [expr {$x_pend - 0.3}] [expr {$y_ptop + 0.085}]
rect m1 $x_pin [expr {$y_ptop - 0.115}] $x_pend [expr {$y_ptop + 0.6}]

# UPPER LINES
# met3 over the VDD rail; left-hand risers on met2 bring IREF, VBN and VBN1C up from their tracks
# and VSS from its rail
set y_line(VBN1C) [expr {$y_ptop + 1.5}]
set y_line(VBN) [expr {$y_ptop + 2.5}]
set y_line(IREF) [expr {$y_ptop + 3.5}]
set y_line(VSS) [expr {$y_ptop + 4.8}]
set x_riser(IREF) -1.0
set x_riser(VBN) -1.8
set x_riser(VBN1C) -2.6
set x_riser(VSS) -3.4
foreach net {IREF VBN VBN1C} {
    set xr $x_riser($net)
    via2 $xr $track($net)
    rect m2 [expr {$xr - 0.13}] $track($net) [expr {$xr + 0.13}] $y_line($net)
    via2 $xr $y_line($net)
}
via1 $x_riser(VSS) -0.25
rect m2 [expr {$x_riser(VSS) - 0.13}] -0.25 [expr {$x_riser(VSS) + 0.13}] $y_line(VSS)
via2 $x_riser(VSS) $y_line(VSS)

# VBN LOW-PASS RESISTOR
# A snake with both heads at the bottom: IREF on the left, VBN on the right.
set y_res [expr {$y_ptop + 7.0}]
set x_rvbn 0.0
box [um $x_rvbn] [um $y_res] [um $x_rvbn] [um $y_res]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rvbn w 0.35 l $rvbn_l nx $rvbn_nx snake 1 guard 1
set y_stub [expr {$y_res - 0.6}]
foreach net {IREF VBN} x [list [expr {$x_rvbn + 0.74}] [expr {$x_rvbn + 0.74 + ($rvbn_nx - 1) * 0.83}]] {
    mcon [expr {$x - 0.175}] [expr {$y_res + 0.8}] [expr {$x + 0.175}] [expr {$y_res + 1.8}]
    rect m1 [expr {$x - 0.15}] $y_stub [expr {$x + 0.15}] [expr {$y_res + 1.8}]
    via1 $x $y_stub
    rect m2 [expr {$x - 0.13}] $y_line($net) [expr {$x + 0.13}] $y_stub
    via2 $x $y_line($net)
    set line_end($net) $x
}
set x_rvbn_end [expr {$x_rvbn + $rvbn_nx * 0.83 + 0.65}]

# ring to VSS
set x [expr {($x_rvbn + $x_rvbn_end) / 2.0}]
mcon [expr {$x - 0.3}] [expr {$y_res - 0.085}] [expr {$x + 0.3}] [expr {$y_res + 0.085}]
rect m1 [expr {$x - 0.15}] $y_stub [expr {$x + 0.15}] $y_res
via1 $x $y_stub
rect m2 [expr {$x - 0.13}] $y_line(VSS) [expr {$x + 0.13}] $y_stub
via2 $x $y_line(VSS)

# VCM DIVIDER
# One row of equal columns, the two B units placed symmetrically among the A units. The chain runs
# through the A columns left to right and back through the B columns; links alternate top and bottom.
set x_div [expr {$x_rvbn_end + 2.0}]
set y_div [expr {$y_res + 0.565}]
set ncol [expr {[string length $vcm_pattern] + 2 * $vcm_dummies}]
for {set c 0} {$c < $ncol} {incr c} {
    set x [xcol $c]
    box [um [expr {$x - 0.175}]] [um $y_div] [um [expr {$x - 0.175}]] [um $y_div]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rc_$c w 0.35 l $rc_l nx 1 guard 0
}
set y_head [expr {$y_div + $rc_l + 3.0}]
set y_rtop [expr {$y_div + $rc_l + 4.73}]
set xl [expr {[xcol 0] - 0.915}]
set xr [expr {[xcol [expr {$ncol - 1}]] + 0.915}]
box [um $xl] [um $y_res] [um $xr] [um $y_rtop]
sky130::subconn_guard_draw

# chain order
set chain {}
for {set i 0} {$i < [string length $vcm_pattern]} {incr i} {
    if {[string index $vcm_pattern $i] eq "A"} { lappend chain [expr {$vcm_dummies + $i}] }
}
for {set i [expr {[string length $vcm_pattern] - 1}]} {$i >= 0} {incr i -1} {
    if {[string index $vcm_pattern $i] eq "B"} { lappend chain [expr {$vcm_dummies + $i}] }
}

# dummies tied to the ring at both heads
for {set c 0} {$c < $vcm_dummies} {incr c} {
    foreach d [list $c [expr {$ncol - 1 - $c}]] {
        tie $d 1
        tie $d 0
    }
}

# series links, each side's spans sorted into levels so that no two overlap
set levels(top) {}
set levels(bottom) {}
set nunit [llength $chain]
for {set k 0} {$k < $nunit - 1} {incr k} {
    set ca [lindex $chain $k]
    set cb [lindex $chain [expr {$k + 1}]]
    set side [expr {$k % 2 ? "bottom" : "top"}]
    set lo [expr {min($ca, $cb)}]
    set hi [expr {max($ca, $cb)}]
    set level 0
    while 1 {
        set free 1
        foreach {a b lv} $levels($side) {
            if {$lv == $level && !($hi < $a || $b < $lo)} { set free 0 }
        }
        if {$free} break
        incr level
    }
    lappend levels($side) $lo $hi $level
    if {$side eq "top"} {
        set y [expr {$y_rtop + 0.85 + $level}]
        foreach c [list $ca $cb] {
            set x [xcol $c]
            rect m1 [expr {$x - 0.15}] [expr {$y_head}] [expr {$x + 0.15}] [expr {$y + 0.13}]
            via1 $x $y
        }
    } else {
        set y [expr {$y_res - 0.835 - $level}]
        foreach c [list $ca $cb] {
            set x [xcol $c]
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y_div + 1.0}]
            via1 $x $y
        }
    }
    set xa [xcol $lo]
    set xb [xcol $hi]
    # the RC7 to RC8 link is VCM; it runs on to the right for the capacitor
    if {$k == [regexp -all A $vcm_pattern] - 1} {
        set y_vcm $y
        set xb [expr {[xcol [expr {$ncol - 1}]] + 1.2}]
    }
    rect m2 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
}

# VDD into the first unit's bottom, the last unit's top to the ring (VSS)
set x [xcol [lindex $chain 0]]
rect m1 [expr {$x - 0.15}] [expr {$y_ptop + 0.3}] [expr {$x + 0.15}] [expr {$y_div + 1.0}]
tie [lindex $chain end] 1

# ring to VSS, down its left side
mcon [expr {$xl - 0.085}] [expr {$y_div + 2.0}] [expr {$xl + 0.085}] [expr {$y_div + 20.0}]
rect m1 [expr {$xl - 0.15}] $y_stub [expr {$xl + 0.15}] [expr {$y_div + 20.0}]
via1 $xl $y_stub
rect m2 [expr {$xl - 0.13}] $y_line(VSS) [expr {$xl + 0.13}] $y_stub
via2 $xl $y_line(VSS)

# CAPACITORS
# Bottom plates (VSS) sit on the VSS line; CVCM stands on CVBN, bottom-plate strips joined on met4.
# The generator stops at 30 um; wmax and lmax let it draw CN1C's 31.5 um, which both DRC decks accept.
proc cap {name w x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax $w lmax $w
}
set x_cap [expr {$xr + 2.0}]
set y_cap [expr {$y_line(VSS) - 0.5}]
cap cvbn $cap_vbn $x_cap $y_cap
set y_cvcm [expr {$y_cap + $cap_vbn + 0.4 + 1.5}]
cap cvcm $cap_vcm $x_cap $y_cvcm
set x_strip [expr {$x_cap + $cap_vbn + 1.36}]
rect m4 $x_strip [expr {$y_cap + $cap_vbn}] [expr {$x_strip + 0.48}] [expr {$y_cvcm + 1.0}]
set x_big [expr {$x_cap + $cap_vbn + 1.86 + 2.0}]
cap cn1c $cap_vbn1c $x_big $y_cap

# top plates
foreach net {VBN VBN1C} xc [list $x_cap $x_big] {
    set x [expr {$xc + 1.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y_line($net) - 0.2}] [expr {$x + 0.3}] [expr {$y_cap + 1.0}]
    via3 $x $y_line($net)
    set line_end($net) $x
}
set x_v [expr {[xcol [expr {$ncol - 1}]] + 1.2}]
via2 $x_v $y_vcm
via3 $x_v $y_vcm
rect m3 [expr {$x_v - 0.25}] [expr {$y_vcm - 0.25}] [expr {$x_v + 0.25}] [expr {$y_vcm + 0.25}]
set x_m4 [expr {$x_cap + 1.3}]
rect m4 [expr {$x_v - 0.2}] [expr {$y_vcm - 0.3}] [expr {$x_m4 + 0.3}] [expr {$y_vcm + 0.3}]
rect m4 [expr {$x_m4 - 0.3}] [expr {$y_cvcm + $cap_vcm - 1.0}] [expr {$x_m4 + 0.3}] [expr {$y_vcm + 0.3}]

# upper lines, from the risers out
foreach net {IREF VBN VBN1C} {
    set y $y_line($net)
    rect m3 [expr {$x_riser($net) - 0.25}] [expr {$y - 0.25}] [expr {$line_end($net) + 0.25}] [expr {$y + 0.25}]
}
rect m3 [expr {$x_riser(VSS) - 0.25}] [expr {$y_line(VSS) - 0.5}] [expr {$x_big + $cap_vbn1c + 1.86}] [expr {$y_line(VSS) + 0.5}]

# BAND TRACKS
foreach net $nets {
    set y $track($net)
    rect m3 $x_pin [expr {$y - 0.25}] [expr {$reach($net) + 0.3}] [expr {$y + 0.25}]
}

# PORTS
pin VDD m1 $x_pin [expr {$y_ptop - 0.115}] [expr {$x_pin + 0.6}] [expr {$y_ptop + 0.6}]
pin VSS m1 $x_pin -0.6 [expr {$x_pin + 0.6}] 0.115
pin VCM m2 [expr {$x_v - 0.6}] [expr {$y_vcm - 0.25}] [expr {$x_v - 0.2}] [expr {$y_vcm + 0.25}]
foreach net {IREF VBP VBPC VBN VBNC VBN1 VBN1C VPR} {
    pin $net m3 $x_pin [expr {$track($net) - 0.25}] [expr {$x_pin + 0.6}] [expr {$track($net) + 0.25}]
}
foreach name {VDD VSS IREF VCM VBP VBPC VBN VBNC VBN1 VBN1C VPR} {
    lassign [dict get $pins $name] layer x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

select top cell
gds write build/layout/ctia_bias.gds
quit -noprompt
