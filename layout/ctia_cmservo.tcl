drc off
load ctia_cmservo -silent

# HELPERS
# Every x below is the distance from the centre line; sgn picks the side (A -1, B +1).
set sgn 1
set pins {}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    global sgn
    set a [expr {$sgn * $x0}]
    set b [expr {$sgn * $x1}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box [um $a] [um $y0] [um $b] [um $y1]
    paint $layer
}

proc cut {kind x y} {
    global sgn
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    set cx [expr {$sgn * $x}]
    box [um [expr {$cx - $half}]] [um [expr {$y - $half}]] [um [expr {$cx + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# pins are painted where drawn and labelled at the end, in port order
proc pin {name layer x0 y0 x1 y1} {
    global sgn pins
    rect $layer $x0 $y0 $x1 $y1
    set a [expr {$sgn * $x0}]
    set b [expr {$sgn * $x1}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    dict set pins $name [list $layer $a $y0 $b $y1]
}

# one cell per parameter set, placed by its origin
proc device {type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type scratch {*}$args
    select cell scratch
    set name [instance list celldef]
    delete
    return $name
}

proc place {cell x y {orient ""}} {
    global sgn
    set x [expr {$sgn * $x}]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    select clear
}

# tap ring on contact centrelines, with metal1 over its whole length
proc ring {kind x0 y0 x1 y1} {
    global sgn
    set a [expr {$sgn * $x0}]
    set b [expr {$sgn * $x1}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box [um $a] [um $y0] [um $b] [um $y1]
    if {$kind eq "well"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach y [list $y0 $y1] {
        rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        rect m1 [expr {$x0 - 0.145}] [expr {$y - 0.145}] [expr {$x1 + 0.145}] [expr {$y + 0.145}]
    }
    foreach x [list $x0 $x1] {
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
        rect m1 [expr {$x - 0.145}] [expr {$y0 - 0.145}] [expr {$x + 0.145}] [expr {$y1 + 0.145}]
    }
}

# DEVICES
# The generator's w is per finger, and each gate gets its own pad on top. The pair's four fingers
# share diffusion, so stripes 0 to 4 of a side are VREF, T, DR, T, VREF.
set tail   [device sky130_fd_pr__pfet_01v8 w 20 l 1 nf 20 guard 0 topc 1 botc 0]
set pair   [device sky130_fd_pr__pfet_01v8 w 4 l 2 nf 4 guard 0 topc 1 botc 0]
set mirror [device sky130_fd_pr__nfet_01v8 w 2 l 4 nf 2 guard 0 topc 1 botc 0]
set cap    [device sky130_fd_pr__cap_mim_m3_1 w 27.2 l 27.2]

# PLACEMENT ROWS
set y_mir 3.8
set ring_mir_bot 1.5
set ring_mir_top 6.2
set t_vref 7.5
set t_dr 8.5
set ring_pair_bot 10.0
set y_pair 13.38
set ring_pair_top 17.3
set t_s 18.7
set t_vcm 19.7
set ring_tail_bot 28.8
set y_tail 40.2
set ring_tail_top 51.2
set y_cap 13.8

set x_pair 6.9     ;# pair centres
set x_tail 14.0    ;# tail row centres
set x_cap 29.2     ;# capacitor centres
set pitch_pair 2.29
set pitch_tail 1.29

# TAIL STACKS
# Two like rows of 20 fingers in one VDD well. Each chain runs from VDD at the outer end to its
# tail node at the inner end. The stripes between fingers must stay bare, because each one is a
# node of the series chain.
set sgn 1
ring well -28.3 $ring_tail_bot 28.3 $ring_tail_top
foreach sgn {-1 1} {
    place $tail $x_tail $y_tail
    set x_vdd [expr {$x_tail + 10 * $pitch_tail}]
    set x_t [expr {$x_tail - 10 * $pitch_tail}]
    rect m1 $x_vdd [expr {$y_tail - 1.0}] 28.3 [expr {$y_tail + 1.0}]
    cut via1 $x_t [expr {$ring_tail_bot + 2.2}]
    rect m2 [expr {$x_t - 0.13}] $ring_pair_top [expr {$x_t + 0.13}] [expr {$ring_tail_bot + 2.33}]
    cut via1 $x_t $ring_pair_top
}
set sgn 1
set y_vbp [expr {$y_tail + 10.025}]
rect m1 -26.735 $y_vbp 26.735 [expr {$y_vbp + 0.23}]

# INPUT PAIRS
# Each side ABBA in its own well on its tail: A the S device, B the VCM device
set pattern_pair "ABBA"
foreach sgn {-1 1} {
    ring well 1.0 $ring_pair_bot 12.8 $ring_pair_top
    place $pair $x_pair $y_pair

    # drains down to the tracks, sources to the ring
    set yd [expr {$y_pair - 1.2}]
    foreach k {0 2 4} track [list $t_vref $t_dr $t_vref] {
        set x [expr {$x_pair + ($k - 2) * $pitch_pair}]
        cut via1 $x $yd
        rect m2 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] $yd
        cut via2 $x $track
    }
    foreach k {1 3} {
        set x [expr {$x_pair + ($k - 2) * $pitch_pair}]
        rect m1 [expr {$x - 0.115}] $ring_pair_bot [expr {$x + 0.115}] [expr {$y_pair - 2.18}]
    }

    # gates
    set yp [expr {$y_pair + 2.025}]
    set yv [expr {$y_pair + 2.85}]
    rect m1 [expr {$x_pair - 2.125}] $yp [expr {$x_pair + 2.125}] [expr {$yp + 0.23}]
    set taps {}
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$x_pair + ($i - 1.5) * $pitch_pair}]
        if {[string index $pattern_pair $i] eq "A"} { lappend taps $x $t_s }
    }
    lappend taps $x_pair $t_vcm
    foreach {x track} $taps {
        rect m1 [expr {$x - 0.2}] $yp [expr {$x + 0.2}] [expr {$yv + 0.13}]
        cut via1 $x $yv
        rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $track
        cut via2 $x $track
    }
    set xs [expr {1.5 * $pitch_pair + 0.3}]
    rect m3 [expr {$x_pair - $xs}] [expr {$t_s - 0.25}] [expr {$x_pair + $xs}] [expr {$t_s + 0.25}]
}
set sgn 1
rect m3 [expr {-$x_pair - 0.3}] [expr {$t_vcm - 0.25}] [expr {$x_pair + 0.3}] [expr {$t_vcm + 0.25}]

# MIRROR
# MND and MNO share the VSS stripe: DR, VSS, VREF from left to right
set sgn 1
ring sub -5.6 $ring_mir_bot 5.6 $ring_mir_top
place $mirror 0 $y_mir
set pitch_mir 4.29
set yg [expr {$y_mir + 1.005}]
rect m1 [expr {-$pitch_mir - 0.115}] $yg 4.125 [expr {$yg + 0.23}]
rect m1 [expr {-$pitch_mir - 0.115}] [expr {$y_mir + 0.845}] [expr {-$pitch_mir + 0.115}] $yg
rect m1 -0.115 $ring_mir_bot 0.115 [expr {$y_mir - 1.155}]
foreach x [list [expr {-$pitch_mir}] $pitch_mir] track [list $t_dr $t_vref] {
    cut via1 $x [expr {$y_mir - 0.3}]
    rect m2 [expr {$x - 0.13}] [expr {$y_mir - 0.3}] [expr {$x + 0.13}] $track
    cut via2 $x $track
}

# VREF AND DR TRACKS
# VREF stops 1.47 um short of the capacitors' bottom plates (capm.2b, capm.11)
rect m3 -13.2 [expr {$t_vref - 0.25}] 13.2 [expr {$t_vref + 0.25}]
rect m3 [expr {-$x_pair - 0.3}] [expr {$t_dr - 0.25}] [expr {$x_pair + 0.3}] [expr {$t_dr + 0.25}]

# INTEGRATOR
# Flipped on side A, so both bottom-plate strips face outwards
foreach sgn {-1 1} {
    if {$sgn < 0} { place $cap $x_cap $y_cap h } else { place $cap $x_cap $y_cap }
    cut via3 12.9 $t_vref
    rect m4 12.6 [expr {$t_vref - 0.3}] 15.5 [expr {$t_vref + 0.3}]

    # bottom plate to the VSS ring
    cut via1 5.6 $ring_mir_bot
    cut via2 5.6 $ring_mir_bot
    rect m3 5.3 [expr {$ring_mir_bot - 0.3}] 15.2 [expr {$ring_mir_bot + 0.3}]
}
set sgn 1

# PORTS
pin VDD m1 -1.0 [expr {$ring_tail_top - 0.145}] 1.0 [expr {$ring_tail_top + 0.145}]
pin VSS m1 -1.0 [expr {$ring_mir_bot - 0.145}] 1.0 [expr {$ring_mir_bot + 0.145}]
set xs [expr {$x_pair + 1.5 * $pitch_pair}]
pin SP m3 [expr {-$xs - 0.3}] [expr {$t_s - 0.25}] [expr {-$xs + 0.3}] [expr {$t_s + 0.25}]
pin SN m3 [expr {$xs - 0.3}] [expr {$t_s - 0.25}] [expr {$xs + 0.3}] [expr {$t_s + 0.25}]
pin VCM m3 -0.3 [expr {$t_vcm - 0.25}] 0.3 [expr {$t_vcm + 0.25}]
pin VREF m4 14.6 [expr {$t_vref - 0.3}] 15.5 [expr {$t_vref + 0.3}]
pin VBP m1 -0.3 $y_vbp 0.3 [expr {$y_vbp + 0.23}]
foreach {name where} $pins {
    lassign $where layer x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/ctia_cmservo.gds
quit -noprompt
