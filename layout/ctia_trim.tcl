drc off
load ctia_trim -silent

# ARRAY PLAN
# One row of poly columns. Strings from left to right: bit, columns a side, and the end that carries
# the switch (l or r). The base units run from VDD at the bottom to D at the top. A bit-0 column is two
# 0.35 um units in series, one over the other.
set strings {0 16 l 2 8 l b 2 - 4 2 r 3 4 r 1 16 r}
set pattern "PNNP"              ;# units 2m and 2m+1 of both sides in one group of four columns
set ndummy 2                    ;# dummy columns at each end
set pitch 1.18
set x0 5.0

# UNIT LENGTHS
# Read from the schematic, which ip/gen_trim.py writes from R0, so the two cannot drift apart.
set netlist [open ip/ctia_trim.sp]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^XRBP1 .* l=([0-9.]+)} $line -> l]} { set unit_l(b) $l }
    if {[regexp {^XRP([0-4])_1 .* l=([0-9.]+)} $line -> bit l]} { set unit_l($bit) $l }
}
close $netlist
if {[array size unit_l] != 6} { error "ip/ctia_trim.sp: unit lengths not found" }
set y_upper [expr {$unit_l(0) + 4.56}]                  ;# a bit-0 column's upper unit
set stack_l [expr {$y_upper + $unit_l(0) + 0.1}]        ;# where its top head meets the stubs
array set switch_w {4 5 3 4 2 4 1 4 0 4}      ;# per finger, nf 4 with two fingers a side
set lmax [tcl::mathfunc::max $unit_l(b) $unit_l(4) $unit_l(3) $unit_l(2) $unit_l(1)]

# TRACKS
# DP and DN are kept 1.5 um apart; their coupling counts twice in the differential load.
set y_tp 79.6                   ;# top links, P
set y_dp 80.6
set y_dn 82.6
set y_tn 83.6                   ;# top links, N
set y_h 84.6                    ;# switch drains drop to met1 here
set y_bp -1.4                   ;# bottom links, P
set y_bn -2.4                   ;# bottom links, N
set y_vb -3.4                   ;# VDD to the base units
set ytop_sw 92.5                ;# top of every switch's n-well
set yp [expr {$ytop_sw + 1.34}]
set yn [expr {$yp + 2.84}]
set y_tb [expr {$yp + 1.565}]
set y_pin [expr {$yn + 1.6}]

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}
proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
proc xcol {c} {
    return [expr {$::x0 + $c * $::pitch}]
}
# column of unit j of side s (P or N)
proc column {s j} {
    set first [string first $s $::pattern]
    set offset [expr {$j % 2 ? [string first $s $::pattern [expr {$first + 1}]] : $first}]
    return [expr {$::ndummy + 4 * ($j / 2) + $offset}]
}

# CHAINS
# chain(s,bit) lists the columns from the switch end to the D end
set j 0
foreach {bit n end} $strings {
    foreach s {P N} {
        set cols {}
        for {set i 0} {$i < $n} {incr i} {
            lappend cols [column $s [expr {$j + $i}]]
        }
        if {$end eq "r"} { set cols [lreverse $cols] }
        set chain($s,$bit) $cols
        foreach c $cols {
            set length($c) [expr {$bit eq "0" ? $stack_l : $unit_l($bit)}]
            set bitof($c) $bit
        }
    }
    incr j $n
}
set ncol [expr {2 * $j + 2 * $ndummy}]
for {set c 0} {$c < $ndummy} {incr c} {
    set length($c) $lmax
    set length([expr {$ncol - 1 - $c}]) $lmax
}

# UNITS
# The generator stops at 0.69 um; wmax 0.7 lets it draw the schematic's width, which Magic extracts
# as res_high_po w=0.7.
for {set c 0} {$c < $ncol} {incr c} {
    set x [xcol $c]
    if {[info exists bitof($c)] && $bitof($c) eq "0"} {
        foreach y0 [list 0 $y_upper] k {a b} {
            box [expr {$x - 0.175}]um ${y0}um [expr {$x - 0.175}]um ${y0}um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r_${c}$k w 0.35 l $unit_l(0) nx 1 guard 0
        }
        rect m1 [expr {$x - 0.125}] [expr {$unit_l(0) + 2.9}] [expr {$x + 0.125}] [expr {$y_upper + 1.0}]
    } else {
        box [expr {$x - 0.35}]um 0um [expr {$x - 0.35}]um 0um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r_$c w 0.7 l $length($c) wmax 0.7 nx 1 guard 0
    }
}

# GUARD RING
set xl [expr {[xcol 0] - 0.915}]
set xr [expr {[xcol [expr {$ncol - 1}]] + 0.915}]
set yt [expr {$lmax + 4.73}]
box ${xl}um -0.565um ${xr}um ${yt}um
sky130::subconn_guard_draw

# Dummies are tied to the ring at both heads.
foreach c [list 0 1 [expr {$ncol - 2}] [expr {$ncol - 1}]] {
    set x [xcol $c]
    rect li [expr {$x - 0.35}] [expr {$lmax + 3.0}] [expr {$x + 0.35}] [expr {$yt + 0.085}]
    rect li [expr {$x - 0.35}] -0.65 [expr {$x + 0.35}] 1.0
}

# HEAD STUBS
proc stub_top {c y} {
    set x [xcol $c]
    rect m1 [expr {$x - 0.15}] [expr {$::length($c) + 3.0}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    via1 $x $y
}
proc stub_bottom {c y} {
    set x [xcol $c]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] 1.0
    via1 $x $y
}
proc track {y ca cb} {
    set xa [xcol [expr {min($ca, $cb)}]]
    set xb [xcol [expr {max($ca, $cb)}]]
    rect m2 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
}

# SERIES LINKS
# Link i of a chain joins its units i and i+1, at the bottom for even i, so both ends stay at the top.
foreach {bit n end} $strings {
    if {$bit eq "b"} continue
    foreach s {P N} ytop [list $y_tp $y_tn] ybot [list $y_bp $y_bn] {
        set cols $chain($s,$bit)
        for {set i 0} {$i < $n - 1} {incr i} {
            set ca [lindex $cols $i]
            set cb [lindex $cols [expr {$i + 1}]]
            if {$i % 2} {
                stub_top $ca $ytop
                stub_top $cb $ytop
                track $ytop $ca $cb
            } else {
                stub_bottom $ca $ybot
                stub_bottom $cb $ybot
                track $ybot $ca $cb
            }
        }
    }
}

# OUTPUT BUSES
foreach s {P N} y [list $y_dp $y_dn] {
    set ends {}
    foreach {bit n end} $strings {
        if {$bit eq "b"} {
            set ends [concat $ends $chain($s,$bit)]
        } else {
            lappend ends [lindex $chain($s,$bit) end]
        }
    }
    foreach c $ends { stub_top $c $y }
    set ends [lsort -integer $ends]
    track $y [lindex $ends 0] [lindex $ends end]
    set dbus($s) [list [xcol [lindex $ends 0]] [xcol [lindex $ends end]] $y]
}

# BASE UNITS TO VDD
set base [concat $chain(P,b) $chain(N,b)]
foreach c $base { stub_bottom $c $y_vb }
set xv [expr {$xr + 1.6}]
rect m2 [expr {[xcol [lindex [lsort -integer $base] 0]] - 0.25}] [expr {$y_vb - 0.25}] [expr {$xv + 0.25}] [expr {$y_vb + 0.25}]
rect m2 [expr {$xv - 0.25}] [expr {$y_vb - 0.25}] [expr {$xv + 0.25}] [expr {$ytop_sw - 0.5}]
via2 $xv [expr {$ytop_sw - 0.5}]

# SWITCHES AND PIN BUFFERS
# One nf 4 switch a bit over its two head columns: the left two fingers share the left drain, the
# right two the right drain. The buffer's inverters A and B sit above it, each a pfet under an nfet.
set xmin 1e9
set xmax -1e9
foreach {bit n end} $strings {
    if {$bit eq "b"} continue
    set cp [lindex $chain(P,$bit) 0]
    set cn [lindex $chain(N,$bit) 0]
    set xs [expr {([xcol $cp] + [xcol $cn]) / 2.0}]
    set w $switch_w($bit)
    set hw [expr {$w / 2.0}]
    set ys [expr {$ytop_sw - $hw - 1.095}]
    set xmin [expr {min($xmin, $xs - 3.4)}]
    set xmax [expr {max($xmax, $xs + 1.8)}]

    box [expr {$xs - 1.53}]um [expr {$ys - $hw - 0.83}]um [expr {$xs - 1.53}]um [expr {$ys - $hw - 0.83}]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 ms_$bit w $w l 0.15 nf 4 guard 1

    # Short gates alternate their contacts top and bottom; a met1 loop on the left joins them.
    set yg [expr {$ys + $hw + 0.32}]
    rect m1 [expr {$xs - 1.5}] [expr {$yg - 0.115}] [expr {$xs + 0.865}] [expr {$yg + 0.115}]
    rect m1 [expr {$xs - 1.5}] [expr {$ys - $hw - 0.435}] [expr {$xs + 0.385}] [expr {$ys - $hw - 0.205}]
    rect m1 [expr {$xs - 1.5}] [expr {$ys - $hw - 0.435}] [expr {$xs - 1.33}] [expr {$yg + 0.115}]

    # sources and ring to VDD
    set ysrc [expr {$ys + $hw - 1.0}]
    foreach dx {-0.96 0 0.96} { via1 [expr {$xs + $dx}] $ysrc }
    rect m2 [expr {$xs - 1.09}] [expr {$ysrc - 0.3}] [expr {$xs + 1.09}] [expr {$ysrc + 0.3}]
    via2 [expr {$xs - 0.48}] $ysrc
    via2 [expr {$xs + 0.48}] $ysrc
    rect li [expr {$xs - 1.5}] [expr {$ys - 0.2}] [expr {$xs - 0.95}] [expr {$ys + 0.2}]
    rect li [expr {$xs + 0.95}] [expr {$ys - 0.2}] [expr {$xs + 1.5}] [expr {$ys + 0.2}]

    # drains down to the first unit of each side
    set ydrn [expr {$ys - $hw + 0.7}]
    foreach sign {-1 1} {
        set xd [expr {$xs + $sign * 0.48}]
        set xh [expr {$xs + $sign * 0.59}]
        via1 $xd $ydrn
        rect m2 [expr {$xd - 0.13}] [expr {$y_h - 0.18}] [expr {$xd + 0.13}] [expr {$ydrn + 0.18}]
        rect m2 [expr {min($xd, $xh) - 0.13}] [expr {$y_h - 0.18}] [expr {max($xd, $xh) + 0.13}] [expr {$y_h + 0.18}]
        via1 $xh $y_h
    }
    foreach c [list $cp $cn] {
        set x [xcol $c]
        rect m1 [expr {$x - 0.15}] [expr {$length($c) + 3.0}] [expr {$x + 0.15}] [expr {$y_h + 0.13}]
    }

    # buffer
    set xa [expr {$xs - 2.135}]
    set xb [expr {$xs + 0.325}]
    foreach x [list $xa $xb] name {a b} {
        box [expr {$x - 0.965}]um [expr {$yp - 1.075}]um [expr {$x - 0.965}]um [expr {$yp - 1.075}]um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp${name}_$bit w 0.84 l 0.5 nf 1 guard 1 topc 1 botc 0
        box [expr {$x - 0.965}]um [expr {$yn - 0.84}]um [expr {$x - 0.965}]um [expr {$yn - 0.84}]um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn${name}_$bit w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1

        rect m1 [expr {$x - 0.15}] [expr {$yp + 0.445}] [expr {$x + 0.15}] [expr {$yn - 0.215}]
        via1 [expr {$x + 0.395}] [expr {$yp - 0.18}]
        via1 [expr {$x + 0.395}] [expr {$yn + 0.155}]
        rect m2 [expr {$x + 0.265}] [expr {$yp - 0.36}] [expr {$x + 0.525}] [expr {$yn + 0.335}]

        # sources to the rings, rings to the rails
        rect li [expr {$x - 0.95}] [expr {$yp - 0.3}] [expr {$x - 0.4}] [expr {$yp - 0.1}]
        rect li [expr {$x - 0.95}] [expr {$yn + 0.05}] [expr {$x - 0.4}] [expr {$yn + 0.25}]
        foreach y [list [expr {$yp - 0.2}] [expr {$yn + 0.155}]] {
            box [expr {$x - 1.05}]um [expr {$y - 0.085}]um [expr {$x - 0.88}]um [expr {$y + 0.085}]um
            sky130::mcon_draw
            via1 [expr {$x - 0.965}] $y
            via2 [expr {$x - 0.965}] $y
        }
    }
    # T in, TB across, G down to the switch gates
    via1 [expr {$xa - 0.07}] $y_tb
    rect m2 [expr {$xa - 0.2}] [expr {$y_tb - 0.18}] [expr {$xa + 0.06}] $y_pin
    set tpin($bit) [list [expr {$xa - 0.2}] [expr {$xa + 0.06}]]
    via1 [expr {$xb - 0.07}] $y_tb
    rect m2 [expr {$xa + 0.265}] [expr {$y_tb - 0.18}] [expr {$xb + 0.06}] [expr {$y_tb + 0.18}]
    via1 [expr {$xs + 0.72}] $yg
    rect m2 [expr {$xb + 0.265}] [expr {$yg - 0.18}] [expr {$xb + 0.525}] $yp
}

# RAILS
rect m3 $xmin [expr {$ytop_sw - 2.5}] [expr {$xv + 0.3}] [expr {$yp + 1.0}]
rect m3 [expr {$xl - 0.3}] [expr {$yn - 0.8}] $xmax [expr {$yn + 1.0}]
box [expr {$xl - 0.085}]um 0um [expr {$xl + 0.085}]um [expr {$lmax + 4.0}]um
sky130::mcon_draw
rect m1 [expr {$xl - 0.15}] -0.65 [expr {$xl + 0.15}] [expr {$yn + 0.3}]
via1 $xl $yn
via2 $xl $yn

# PORTS
pin VDD m2 [expr {$xv - 0.25}] 40 [expr {$xv + 0.25}] 41
pin VSS m1 [expr {$xl - 0.15}] 40 [expr {$xl + 0.15}] 41
foreach s {P N} {
    lassign $dbus($s) xa xb y
    set x [expr {($xa + $xb) / 2.0}]
    pin D$s m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
foreach bit {4 3 2 1 0} {
    lassign $tpin($bit) xa xb
    pin T$bit m2 $xa [expr {$y_pin - 0.4}] $xb $y_pin
}

select top cell
gds write build/layout/ctia_trim.gds
quit -noprompt
