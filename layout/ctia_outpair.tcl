drc off
load ctia_outpair -silent

# HELPERS
# Every x below is the distance from the centre line; sgn picks the side (P -1, N +1).
set sgn 1
set pins {}

proc rect {layer x0 y0 x1 y1} {
    global sgn
    set a [expr {$sgn * $x0}]
    set b [expr {$sgn * $x1}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box ${a}um ${y0}um ${b}um ${y1}um
    paint $layer
}

proc cut {kind x y} {
    global sgn
    set half [dict get {via1 0.13 via2 0.16 via3 0.16} $kind]
    set cx [expr {$sgn * $x}]
    box [expr {$cx - $half}]um [expr {$y - $half}]um [expr {$cx + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc mcon {x0 y0 x1 y1} {
    global sgn
    set a [expr {$sgn * $x0}]
    set b [expr {$sgn * $x1}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box ${a}um ${y0}um ${b}um ${y1}um
    sky130::mcon_draw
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

# MOS centred at (x, y) with gate contacts on top only, returning the x of its stripes.
# The generator puts the boundary's lower-left corner at the box. The stripe and pad offsets
# were measured from its output with botc 0.
proc mos {kind name w l nf x y} {
    global sgn geo
    set pitch [expr {$l + 0.29}]
    set bx [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$kind eq "nfet"} {
        set by [expr {$w / 2.0 + 0.63}]; set off -0.155; set pad 0.005
    } else {
        set by [expr {$w / 2.0 + 0.655}]; set off -0.18; set pad 0.025
    }
    set cx [expr {$sgn * $x}]
    box [expr {$cx - $bx}]um [expr {$y - $by}]um [expr {$cx - $bx}]um [expr {$y - $by}]um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 topc 1 botc 0
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set geo($name) [list \
        y0 [expr {$y - $w / 2.0 + $off}] y1 [expr {$y + $w / 2.0 + $off}] \
        g0 [expr {$y + $w / 2.0 + $pad}] g1 [expr {$y + $w / 2.0 + $pad + 0.23}] \
        bx $bx by $by xs $xs]
    return $xs
}

proc geom {name key} {
    global geo
    return [dict get $geo($name) $key]
}

# gate bar over the top pads, 0.33 tall so that a via1 lands on it
proc gatebar {name} {
    set xs [geom $name xs]
    rect m1 [expr {[lindex $xs 0] + 0.165}] [geom $name g0] [expr {[lindex $xs end] - 0.165}] [expr {[geom $name g0] + 0.33}]
    return [expr {[geom $name g0] + 0.165}]
}

# li strap from an outer stripe to the guard ring beside it
proc strap {name x y side} {
    set edge [expr {[geom $name bx] * $side}]
    set xs [geom $name xs]
    set mid [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    rect li [expr {$x - 0.085 * $side}] [expr {$y - 0.5}] [expr {$mid + $edge + 0.085 * $side}] [expr {$y + 0.5}]
}

# PLACEMENT ROWS (centre y)
set y_sink 0.0
set y_cas 14.46
set y_load 10.46
set y_amp 26.22
set y_tail 30.22
set y_m1 50.13
set y_cap 63.3

# trunk columns on metal3
set t_b 17.5
set t_amp 18.5
set t_m 19.5
set t_s 20.5
set t_vss 21.5
set edge 24.0

# SINK BOTTOMS
# Each unit is two 15/2 fingers, and neighbouring guard rings coincide.
set pattern "PNNPPNNP"
set pitch 5.72
set sgn 1
for {set k 0} {$k < [string length $pattern]} {incr k} {
    set x [expr {($k - 3.5) * $pitch}]
    set unit($k) [mos nfet mb$k 15 2 2 $x $y_sink]
}
rect m1 -22.145 [geom mb0 g0] 22.145 [expr {[geom mb0 g0] + 0.33}]

# sources to the bottom ring
mcon -22.6 -8.215 22.6 -8.045
for {set k 0} {$k < 8} {incr k} {
    foreach i {0 2} {
        set x [lindex $unit($k) $i]
        rect m1 [expr {$x - 0.115}] -8.1 [expr {$x + 0.115}] [geom mb$k y0]
    }
}

# drains, BP below BN
set yb(P) -2.0
set yb(N) 2.0
foreach side {P N} {
    rect m2 -20.3 [expr {$yb($side) - 0.2}] 20.3 [expr {$yb($side) + 0.2}]
}
for {set k 0} {$k < 8} {incr k} {
    set side [string index $pattern $k]
    cut via1 [lindex $unit($k) 1] $yb($side)
}

# SIDES
proc side {side s} {
    global sgn geo yb
    global y_cas y_load y_amp y_tail y_m1 y_cap t_b t_amp t_m t_s t_vss edge y_vbp y_vbn1c
    set sgn $s
    set n [string tolower $side]

    # bottom drain up to t_b
    cut via2 $t_b $yb($side)

    # cascode
    set xs [mos nfet mc_$n 10 0.5 6 3.2 $y_cas]
    set y_cas_gate [gatebar mc_$n]
    cut via1 3.2 $y_cas_gate
    rect m2 3.0 [expr {$y_cas_gate - 0.2}] [expr {$t_amp + 0.2}] [expr {$y_cas_gate + 0.2}]
    cut via2 $t_amp $y_cas_gate
    foreach i {0 2 4 6} { cut via1 [lindex $xs $i] 12.45 }
    rect m2 0.7 12.25 [expr {$t_b + 0.2}] 12.65
    cut via2 $t_b 12.45
    foreach i {1 3 5} { cut via1 [lindex $xs $i] 16.7 }
    rect m2 1.4 16.5 [expr {$t_s + 0.2}] 16.9
    cut via2 $t_s 16.7

    # boost loads, MLP below MLR
    set xp [mos nfet mlp_$n 2 8 1 11.6 $y_load]
    set xr [mos nfet mlr_$n 2 8 1 11.6 [expr {$y_load + 3.26}]]
    foreach dev [list mlp_$n mlr_$n] y [list $y_load [expr {$y_load + 3.26}]] {
        strap $dev [lindex [geom $dev xs] 1] [expr {$y - 0.2}] 1
    }
    cut via1 [lindex $xp 0] 10.0
    rect m2 7.3 9.8 [expr {$t_amp + 0.2}] 10.2
    cut via2 $t_amp 10.0
    set yg [expr {[geom mlp_$n g0] + 0.115}]
    cut via1 11.6 $yg
    rect m2 11.4 [expr {$yg - 0.2}] [expr {$t_m + 0.2}] [expr {$yg + 0.2}]
    cut via2 $t_m $yg
    rect m1 [expr {[lindex $xr 0] - 0.115}] [expr {[geom mlr_$n y1] - 0.4}] [expr {[lindex $xr 0] + 0.25}] [geom mlr_$n g1]
    cut via1 [lindex $xr 0] 13.3
    rect m2 7.3 13.1 [expr {$t_m + 0.2}] 13.5
    cut via2 $t_m 13.3

    # loads' ring to VSS
    set xring [expr {11.6 + [geom mlp_$n bx]}]
    mcon [expr {$xring - 0.085}] 9.4 [expr {$xring + 0.085}] 11.2
    rect m1 [expr {$xring - 0.145}] 10.0 [expr {$t_vss + 0.2}] 10.4
    cut via1 $t_vss 10.2
    cut via2 $t_vss 10.2

    # tail
    set xs [mos pfet mt_$n 16 1 2 3.0 $y_tail]
    strap mt_$n [lindex $xs 0] $y_tail -1
    strap mt_$n [lindex $xs 2] $y_tail 1
    foreach i {0 2} { cut via1 [lindex $xs $i] 22.6 }
    rect m2 0 22.4 4.45 22.8
    set y_vbp [gatebar mt_$n]
    cut via1 3.0 $y_vbp
    rect m2 0 [expr {$y_vbp - 0.2}] 3.2 [expr {$y_vbp + 0.2}]
    foreach y {24.5 33.5} {
        cut via1 3.0 $y
        rect m2 2.8 [expr {$y - 0.2}] 16.1 [expr {$y + 0.2}]
    }

    # pair, MAP below MAR
    set xp [mos pfet map_$n 8 4 2 11.6 $y_amp]
    set xr [mos pfet mar_$n 8 4 2 11.6 [expr {$y_amp + 9.31}]]
    foreach dev [list map_$n mar_$n] xl [list $xp $xr] y [list $y_amp [expr {$y_amp + 9.31}]] {
        strap $dev [lindex $xl 0] $y -1
        strap $dev [lindex $xl 2] $y 1
    }
    foreach i {0 2} {
        cut via1 [lindex $xp $i] 24.5
        cut via1 [lindex $xr $i] 33.5
    }
    cut via1 11.6 27.0
    rect m2 11.4 26.8 [expr {$t_amp + 0.2}] 27.2
    cut via2 $t_amp 27.0
    set y_map_gate [gatebar map_$n]
    cut via1 11.6 $y_map_gate
    rect m2 11.4 [expr {$y_map_gate - 0.2}] [expr {$t_b + 0.2}] [expr {$y_map_gate + 0.2}]
    cut via2 $t_b $y_map_gate
    rect m3 [expr {$t_b - 0.2}] [expr {$yb($side) - 0.2}] [expr {$t_b + 0.2}] [expr {$y_map_gate + 0.2}]
    cut via1 11.6 36.5
    rect m2 11.4 36.3 [expr {$t_m + 0.2}] 36.7
    cut via2 $t_m 36.5
    rect m3 [expr {$t_m - 0.2}] 11.4 [expr {$t_m + 0.2}] 36.7
    set y_vbn1c [gatebar mar_$n]
    cut via1 11.6 $y_vbn1c
    rect m2 0 [expr {$y_vbn1c - 0.2}] 11.8 [expr {$y_vbn1c + 0.2}]

    # M1 in its own deep n-well
    set dx0 3.2
    set dy0 [expr {$y_m1 - 4.93}]
    set xd [expr {$sgn > 0 ? $dx0 : -$dx0 - 12.42}]
    box ${xd}um ${dy0}um [expr {$xd + 12.42}]um [expr {$y_m1 + 4.93}]um
    sky130::deep_nwell_draw
    set xm 9.41
    set xs [mos nfet m1_$n 5 0.35 12 $xm $y_m1]
    set y_ring [expr {$y_m1 - [geom m1_$n by]}]
    mcon [expr {$xm - 4.11}] [expr {$y_ring - 0.085}] [expr {$xm + 4.11}] [expr {$y_ring + 0.085}]
    for {set i 0} {$i <= 12} {incr i 2} {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.115}] $y_ring [expr {$x + 0.115}] [geom m1_$n y0]
    }
    rect m1 [expr {$xm + 3.8}] [expr {$y_ring - 0.2}] [expr {$t_s + 0.2}] [expr {$y_ring + 0.2}]
    cut via1 $t_s $y_ring
    cut via2 $t_s $y_ring
    rect m3 [expr {$t_s - 0.2}] 16.5 [expr {$t_s + 0.2}] [expr {$y_ring + 0.2}]
    for {set i 1} {$i < 12} {incr i 2} { cut via1 [lindex $xs $i] 50.0 }
    set yg [gatebar m1_$n]
    cut via1 $xm $yg
    set ytop [expr {$y_m1 + 4.96}]
    mcon 4.0 [expr {$ytop - 0.085}] 14.8 [expr {$ytop + 0.085}]
    foreach x {4.5 7.0 9.5 12.0 14.5} { cut via1 $x $ytop }
    rect m2 0 [expr {$ytop - 0.2}] 15.0 [expr {$ytop + 0.2}]

    # MIM on the boost output
    set xc 8.03
    box [expr {$sgn * $xc - 7.03}]um [expr {$y_cap - 6.3}]um [expr {$sgn * $xc - 7.03}]um [expr {$y_cap - 6.3}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc_$n w 12.2 l 12.2
    if {$sgn < 0} {
        select cell cc_$n
        sideways
        select clear
    }
    rect m3 [expr {$t_amp - 0.2}] 9.8 [expr {$t_amp + 0.2}] 56.5
    cut via3 $t_amp 56.3
    rect m4 11.0 56.0 [expr {$t_amp + 0.2}] 56.6
    rect m4 11.0 56.0 11.6 58.0
    rect m3 15.0 60.0 [expr {$t_vss + 0.2}] 61.0
    rect m3 [expr {$t_vss - 0.2}] -8.2 [expr {$t_vss + 0.2}] 61.0
    cut via1 $t_vss -8.13
    cut via2 $t_vss -8.13

    # ports of this side
    pin G$side m2 9.2 [expr {$yg - 0.2}] $edge [expr {$yg + 0.2}]
    pin S$side m3 [expr {$t_s - 0.2}] [expr {$y_ring + 0.2}] [expr {$t_s + 0.2}] [expr {$y_ring + 1.0}]
    pin D$side m2 5.4 49.8 $edge 50.2
}

side P -1
side N 1

# VDD between tail and deep n-well rows
cut via2 0 22.6
cut via2 0 [expr {$y_m1 + 4.96}]
rect m3 -0.2 22.4 0.2 [expr {$y_m1 + 5.16}]

# PORTS
set sgn 1
pin VDD m2 -0.3 [expr {$y_m1 + 4.76}] 0.3 [expr {$y_m1 + 5.16}]
pin VSS m1 -0.3 -8.245 0.3 -8.015
pin VBN1 m1 -0.3 [geom mb0 g0] 0.3 [expr {[geom mb0 g0] + 0.33}]
pin VBN1C m2 -0.3 [expr {$y_vbn1c - 0.2}] 0.3 [expr {$y_vbn1c + 0.2}]
pin VBP m2 -0.3 [expr {$y_vbp - 0.2}] 0.3 [expr {$y_vbp + 0.2}]
foreach name {VDD VSS GP GN SP SN DP DN VBN1 VBN1C VBP} {
    lassign [dict get $pins $name] layer x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

select top cell
gds write build/layout/ctia_outpair.gds
quit -noprompt
