drc off
load ctia_ota -silent

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} { box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]; sky130::via1_draw }
proc via2 {x y} { box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]; sky130::via2_draw }
proc via3 {x y} { box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]; sky130::via3_draw }

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# One cell per parameter set, placed by its origin.
proc device {type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type scratch {*}$args
    select cell scratch
    set name [instance list celldef]
    delete
    return $name
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    select clear
}

# Tap ring on contact centrelines, with metal1 over its whole length.
proc ring {kind x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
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
# The generator's w is per finger. Diffusion sits 0.18 (pfet) or 0.155 (nfet) off the cell
# origin, away from the gate contact row.
set pair  [device sky130_fd_pr__pfet_01v8 w 17 l 0.4 nf 1 guard 0 topc 1 botc 0]
set tail  [device sky130_fd_pr__pfet_01v8 w 20 l 1 nf 16 guard 0 topc 0 botc 1]
set top   [device sky130_fd_pr__pfet_01v8 w 20 l 1 nf 1 guard 0 topc 1 botc 0]
set steer [device sky130_fd_pr__pfet_01v8 w 20 l 0.5 nf 1 guard 0 topc 1 botc 0]
set pcas  [device sky130_fd_pr__pfet_01v8 w 15 l 0.5 nf 2 guard 0 topc 1 botc 0]
set ncas  [device sky130_fd_pr__nfet_01v8 w 10 l 1 nf 2 guard 0 topc 1 botc 0]
set sinkt [device sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 topc 1 botc 0]
set sinkb [device sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 topc 0 botc 1]
set cap   [device sky130_fd_pr__cap_mim_m3_1 w 14.5 l 14.5]

# ROWS
# Diffusion centre of each row, bottom to top, and the tap rings around them.
set ring_sub_bot 10.5
set y_sinkb      12.7
set y_sinkt      15.7
set y_ncas       22.7
set ring_sub_top 28.8
set ring_tail_bot 30.3
set y_pair       39.6
set ring_tail_top 50.8
set ring_vdd_bot 52.8
set y_pcas       61.3
set y_top        79.85
set y_tail       101.77
set ring_vdd_top 112.77

set x_out 17.5  ;# OUTP and OUTN trunks
set x_fold 4.0  ;# FP, FN, TP and TN trunks and cascode centres

ring well -11.6 $ring_vdd_bot 11.6 $ring_vdd_top
ring well -16.4 $ring_tail_bot 16.4 $ring_tail_top
ring sub -16.0 $ring_sub_bot 16.0 $ring_sub_top

# TAIL SOURCE
place $tail 0 [expr {$y_tail - 0.18}]
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k - 8) * 1.29}]
    if {$k % 2 == 0} { via1 $x [expr {$y_tail + 3}] } else { via1 $x [expr {$y_tail - 3}] }
}
rect m2 -10.5 [expr {$y_tail + 2.6}] 10.5 [expr {$y_tail + 3.4}]
rect m2 -11.75 [expr {$y_tail - 3.4}] 11.75 [expr {$y_tail - 2.6}]
via1 -11.6 [expr {$y_tail - 3}]
via1 11.6 [expr {$y_tail - 3}]
set y_vbp [expr {$y_tail - 10.32}]
rect m1 -10.155 [expr {$y_vbp - 0.115}] 10.155 [expr {$y_vbp + 0.115}]

# TAIL TRUNK
via2 0 [expr {$y_tail + 3}]
rect m3 -0.3 [expr {$ring_tail_top - 0.3}] 0.3 [expr {$y_tail + 3.3}]
via1 0 $ring_tail_top
via2 0 $ring_tail_top

# TOP SOURCES
# A fixed P, B fixed N, C steered P, D steered N
set pattern_top "ABCDDCBA"
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i - 3.5) * 2.0}]
    set kind [string index $pattern_top $i]
    if {$kind in {A B}} {
        place $top $x [expr {$y_top + 0.18}]
        set dx 0.645
    } else {
        place $steer $x [expr {$y_top + 0.18}]
        set dx 0.395
    }
    via1 [expr {$x + $dx}] [expr {$y_top + 6}]
    if {$kind in {A C}} { via1 [expr {$x - $dx}] $y_top } else { via1 [expr {$x - $dx}] [expr {$y_top - 6}] }
    set y_pad [expr {$y_top + 10.32 - 0.115}]
    if {$kind in {A B}} {
        rect m1 [expr {$x - 0.48}] $y_pad [expr {$x + 0.48}] $y_vbp
    } else {
        rect m1 [expr {$x - 0.48}] $y_pad [expr {$x + 0.48}] [expr {$y_top + 11.03}]
        via1 $x [expr {$y_top + 10.9}]
    }
}
rect m2 -11.75 [expr {$y_top + 5.6}] 11.75 [expr {$y_top + 6.4}]
via1 -11.6 [expr {$y_top + 6}]
via1 11.6 [expr {$y_top + 6}]
rect m2 -7.9 [expr {$y_top - 0.4}] 6.6 [expr {$y_top + 0.4}]
rect m2 -5.9 [expr {$y_top - 6.4}] 4.6 [expr {$y_top - 5.6}]
rect m2 -3.6 [expr {$y_top + 10.7}] 3.3 [expr {$y_top + 11.1}]

# PMOS CASCODES
set y_tpn [expr {$y_pcas - 3}]
foreach side {-1 1} {
    set xc [expr {$side * $x_fold}]
    place $pcas $xc [expr {$y_pcas + 0.18}]
    via1 [expr {$xc - 0.79}] [expr {$y_pcas + 3}]
    via1 [expr {$xc + 0.79}] [expr {$y_pcas + 3}]
    via1 $xc $y_tpn
    via2 $xc $y_tpn
}
set y_vbpc [expr {$y_pcas + 7.82}]
rect m1 -4.625 [expr {$y_vbpc - 0.115}] 4.625 [expr {$y_vbpc + 0.115}]

# TP AND TN TRUNKS
via2 [expr {-$x_fold}] $y_top
rect m3 [expr {-$x_fold - 0.3}] [expr {$y_tpn - 0.3}] [expr {-$x_fold + 0.3}] [expr {$y_top + 0.3}]
via2 $x_fold [expr {$y_top - 6}]
rect m3 [expr {$x_fold - 0.3}] [expr {$y_tpn - 0.3}] [expr {$x_fold + 0.3}] [expr {$y_top - 5.7}]

# INPUT PAIR
# A MIP, B MIN, D dummy on TAIL
set pattern_pair "DABBAABBAABBAABBAABBAD"
set n_pair [string length $pattern_pair]
for {set i 0} {$i < $n_pair} {incr i} {
    set x [expr {($i - ($n_pair - 1) / 2.0) * 1.4}]
    set kind [string index $pattern_pair $i]
    place $pair $x [expr {$y_pair + 0.18}]
    via1 [expr {$x + 0.345}] [expr {$y_pair + 4}]
    set y_pad [expr {$y_pair + 8.705}]
    switch $kind {
        A {
            via1 [expr {$x - 0.345}] [expr {$y_pair - 4}]
            rect m1 [expr {$x - 0.18}] $y_pad [expr {$x + 0.18}] [expr {$y_pair + 9.73}]
            via1 $x [expr {$y_pair + 9.6}]
        }
        B {
            via1 [expr {$x - 0.345}] $y_pair
            rect m1 [expr {$x - 0.18}] $y_pad [expr {$x + 0.18}] [expr {$y_pair + 10.43}]
            via1 $x [expr {$y_pair + 10.3}]
        }
        D {
            via1 [expr {$x - 0.345}] [expr {$y_pair + 4}]
            rect m1 [expr {$x - 0.18}] $y_pad [expr {$x + 0.46}] [expr {$y_pair + 8.935}]
            rect m1 [expr {$x + 0.23}] [expr {$y_pair + 8.4}] [expr {$x + 0.46}] [expr {$y_pair + 8.935}]
        }
    }
}
rect m2 -16.55 [expr {$y_pair + 3.6}] 16.55 [expr {$y_pair + 4.4}]
via1 -16.4 [expr {$y_pair + 4}]
via1 16.4 [expr {$y_pair + 4}]
rect m2 -12.5 [expr {$y_pair - 0.4}] 11.8 [expr {$y_pair + 0.4}]
rect m2 -13.9 [expr {$y_pair - 4.4}] 13.2 [expr {$y_pair - 3.6}]
rect m2 -13.8 [expr {$y_pair + 9.4}] 13.8 [expr {$y_pair + 9.8}]
rect m2 -12.4 [expr {$y_pair + 10.1}] 12.4 [expr {$y_pair + 10.5}]

# NMOS CASCODES
set y_fpn [expr {$y_ncas - 2}]
foreach side {-1 1} {
    set xc [expr {$side * $x_fold}]
    place $ncas $xc [expr {$y_ncas + 0.155}]
    via1 [expr {$xc - 1.29}] [expr {$y_ncas + 2}]
    via1 [expr {$xc + 1.29}] [expr {$y_ncas + 2}]
    via1 $xc $y_fpn
    via2 $xc $y_fpn
}
set y_vbnc [expr {$y_ncas + 5.275}]
rect m1 -5.125 [expr {$y_vbnc - 0.115}] 5.125 [expr {$y_vbnc + 0.115}]

# FOLDING SINKS
# Two rows crossed, so P and N share one centroid
set pattern_sink {PNPNPN NPNPNP}
foreach row {0 1} y [list $y_sinkt $y_sinkb] {
    set pattern [lindex $pattern_sink $row]
    set span(P) [list [expr {-$x_fold}] [expr {-$x_fold}]]
    set span(N) [list $x_fold $x_fold]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {($i - 2.5) * 5.0}]
        set kind [string index $pattern $i]
        if {$row == 0} {
            place $sinkt $x [expr {$y + 0.155}]
            rect m1 [expr {$x + 2.03}] [expr {$y_sinkb + 1.5}] [expr {$x + 2.26}] [expr {$y - 0.9}]
        } else {
            place $sinkb $x [expr {$y - 0.155}]
            rect m1 [expr {$x + 2.03}] [expr {$y + 0.9}] [expr {$x + 2.26}] [expr {$y_sinkb + 1.5}]
        }
        set xd [expr {$x - 2.145}]
        if {$kind eq "P"} { via1 $xd [expr {$y + 0.75}] } else { via1 $xd [expr {$y - 0.75}] }
        lassign $span($kind) lo hi
        set span($kind) [list [expr {min($lo, $xd)}] [expr {max($hi, $xd)}]]
    }
    # FP and FN buses are kept apart, because they carry the differential signal.
    lassign $span(P) lo hi
    rect m2 [expr {$lo - 0.25}] [expr {$y + 0.6}] [expr {$hi + 0.25}] [expr {$y + 0.9}]
    lassign $span(N) lo hi
    rect m2 [expr {$lo - 0.25}] [expr {$y - 0.9}] [expr {$hi + 0.25}] [expr {$y - 0.6}]
    via2 [expr {-$x_fold}] [expr {$y + 0.75}]
    via2 $x_fold [expr {$y - 0.75}]
}
rect m1 -16.0 [expr {$y_sinkb + 1.2}] 14.76 [expr {$y_sinkb + 1.8}]
rect m1 -14.48 [expr {$y_sinkt + 1.16}] 15.35 [expr {$y_sinkt + 1.39}]
rect m1 -14.48 [expr {$y_sinkb - 1.39}] 15.35 [expr {$y_sinkb - 1.16}]
rect m1 15.05 [expr {$y_sinkb - 1.39}] 15.35 [expr {$y_sinkt + 1.39}]

# FP AND FN TRUNKS
via2 [expr {-$x_fold}] $y_pair
rect m3 [expr {-$x_fold - 0.3}] [expr {$y_sinkb + 0.45}] [expr {-$x_fold + 0.3}] [expr {$y_pair + 0.3}]
via2 $x_fold [expr {$y_pair - 4}]
rect m3 [expr {$x_fold - 0.3}] [expr {$y_sinkb - 1.05}] [expr {$x_fold + 0.3}] [expr {$y_pair - 3.7}]

# COMPENSATION
# The caps are mirrored with their bottom-plate contacts outside, so OUTP and OUTN wire alike.
place $cap -9.0 0 h
place $cap 9.0 0
foreach side {-1 1} {
    set xo [expr {$side * $x_out}]
    rect m2 [expr {$side * 17.8}] [expr {$y_pcas + 2.7}] [expr {$side * 2.95}] [expr {$y_pcas + 3.3}]
    rect m2 [expr {$side * 17.8}] [expr {$y_ncas + 1.7}] [expr {$side * 2.45}] [expr {$y_ncas + 2.3}]
    via2 $xo [expr {$y_pcas + 3}]
    via2 $xo [expr {$y_ncas + 2}]
    rect m3 [expr {$xo - 0.3}] 8.3 [expr {$xo + 0.3}] [expr {$y_pcas + 3.3}]
    via3 $xo 8.6
    # The strap stays clear of the bottom plate's own metal4 contact at the outer edge.
    rect m4 [expr {$side * 13.9}] 6.0 [expr {$side * 14.5}] 8.9
    rect m4 [expr {$side * 13.9}] 8.3 [expr {$side * 17.8}] 8.9
    foreach xv {6.0 13.0} {
        set xv [expr {$side * $xv}]
        rect m3 [expr {$xv - 0.5}] 7.0 [expr {$xv + 0.5}] [expr {$ring_sub_bot + 0.3}]
        via2 $xv $ring_sub_bot
        via1 $xv $ring_sub_bot
    }
}

# PORTS
pin VDD m1 -1.0 [expr {$ring_vdd_top - 0.145}] 1.0 [expr {$ring_vdd_top + 0.145}]
pin VSS m1 -1.0 [expr {$ring_sub_bot - 0.145}] 1.0 [expr {$ring_sub_bot + 0.145}]
pin INP m2 -13.8 [expr {$y_pair + 9.4}] -13.5 [expr {$y_pair + 9.8}]
pin INN m2 -12.4 [expr {$y_pair + 10.1}] -12.1 [expr {$y_pair + 10.5}]
pin OUTP m3 -17.8 30.0 -17.2 31.0
pin OUTN m3 17.2 30.0 17.8 31.0
pin CMC m2 -3.6 [expr {$y_top + 10.7}] -3.3 [expr {$y_top + 11.1}]
pin VBP m1 -10.155 [expr {$y_vbp - 0.115}] -9.8 [expr {$y_vbp + 0.115}]
pin VBPC m1 -4.625 [expr {$y_vbpc - 0.115}] -4.3 [expr {$y_vbpc + 0.115}]
pin VBNC m1 -5.125 [expr {$y_vbnc - 0.115}] -4.8 [expr {$y_vbnc + 0.115}]
pin VBN m1 15.05 14.0 15.35 14.4

select top cell
file mkdir build/layout
gds write build/layout/ctia_ota.gds
quit -noprompt
