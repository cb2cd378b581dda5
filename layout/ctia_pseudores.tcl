drc off
load ctia_pseudores -silent

# HELPERS
# Every u below is measured outward from the centre line, from the current column's origin org;
# sgn picks the side (P -1, N +1).
set sgn 1
set org 0.0
set pins {}

proc span {u0 u1} {
    global sgn org
    set a [expr {$sgn * ($org + $u0)}]
    set b [expr {$sgn * ($org + $u1)}]
    if {$a > $b} { return [list $b $a] }
    return [list $a $b]
}

proc rect {layer u0 y0 u1 y1} {
    lassign [span $u0 $u1] a b
    box ${a}um ${y0}um ${b}um ${y1}um
    paint $layer
}

proc cut {kind u y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    lassign [span [expr {$u - $half}] [expr {$u + $half}]] a b
    box ${a}um [expr {$y - $half}]um ${b}um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc mcon {u0 y0 u1 y1} {
    lassign [span $u0 $u1] a b
    box ${a}um ${y0}um ${b}um ${y1}um
    sky130::mcon_draw
}

# li, mcon and m1 up to m3 at one point
proc stack {u y {top via2}} {
    mcon [expr {$u - 0.085}] [expr {$y - 0.085}] [expr {$u + 0.085}] [expr {$y + 0.085}]
    cut via1 $u $y
    if {$top eq "via2"} { cut via2 $u $y }
}

proc pin {name layer u0 y0 u1 y1} {
    global pins
    rect $layer $u0 $y0 $u1 $y1
    dict set pins $name [concat $layer [lindex [span $u0 $u1] 0] $y0 [lindex [span $u0 $u1] 1] $y1]
}

# MOS centred at (u, y) with its gate pads on one side (top or bot). The offsets of the diffusion
# and the pads from the centre were measured from the generator's output.
proc mos {kind name w l nf u y side} {
    global sgn org geo
    set pitch [expr {$l + 0.29}]
    set bx [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$kind eq "nfet"} {
        set by [expr {$w / 2.0 + 0.63}]; set off 0.155; set pad 0.005
    } else {
        set by [expr {$w / 2.0 + 0.655}]; set off 0.18; set pad 0.025
    }
    set s [expr {$side eq "top" ? 1 : -1}]
    set cx [expr {$sgn * ($org + $u)}]
    box [expr {$cx - $bx}]um [expr {$y - $by}]um [expr {$cx - $bx}]um [expr {$y - $by}]um
    if {$side eq "top"} {
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 topc 0 botc 1
    }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$u + ($i - $nf / 2.0) * $pitch}]
    }
    set yd [expr {$y - $s * $off}]
    set p0 [expr {$y + $s * ($w / 2.0 + $pad)}]
    set p1 [expr {$y + $s * ($w / 2.0 + $pad + 0.23)}]
    set geo($name) [list w $w xs $xs yd $yd y0 [expr {$yd - $w / 2.0}] y1 [expr {$yd + $w / 2.0}] \
        p0 [expr {min($p0, $p1)}] p1 [expr {max($p0, $p1)}] side $side bx $bx by $by]
    return $xs
}

proc geom {name key} {
    global geo
    return [dict get $geo($name) $key]
}

proc stripe {name i} {
    return [lindex [geom $name xs] $i]
}

# gate bar over every pad, 0.33 tall away from the channel so that a via1 lands on it
proc gatebar {name} {
    set xs [geom $name xs]
    if {[geom $name side] eq "top"} {
        set b0 [geom $name p0]; set b1 [expr {$b0 + 0.33}]
    } else {
        set b1 [geom $name p1]; set b0 [expr {$b1 - 0.33}]
    }
    rect m1 [expr {[lindex $xs 0] + 0.165}] $b0 [expr {[lindex $xs end] - 0.165}] $b1
    return [expr {($b0 + $b1) / 2.0}]
}

# drain tied to the gate bar on m1
proc diode {name i} {
    set u [stripe $name $i]
    if {[geom $name side] eq "top"} {
        rect m1 [expr {$u - 0.115}] [expr {[geom $name y1] - 0.1}] [expr {$u + 0.115}] [expr {[geom $name p0] + 0.33}]
    } else {
        rect m1 [expr {$u - 0.115}] [expr {[geom $name p1] - 0.33}] [expr {$u + 0.115}] [expr {[geom $name y0] + 0.1}]
    }
}

# li strap from an outer stripe to the ring beside it
proc strap {name i} {
    set xs [geom $name xs]
    set u [lindex $xs $i]
    set mid [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set ring [expr {$i == 0 ? $mid - [geom $name bx] : $mid + [geom $name bx]}]
    set yd [geom $name yd]
    set h [expr {[geom $name w] < 1 ? 0.17 : 0.3}]
    rect li [expr {min($u, $ring) - 0.085}] [expr {$yd - $h}] [expr {max($u, $ring) + 0.085}] [expr {$yd + $h}]
}

# li strap from a stripe down or up to the ring on the side without pads
proc drop {name i y_ring} {
    set u [stripe $name $i]
    set yd [geom $name yd]
    rect li [expr {$u - 0.085}] [expr {min($yd, $y_ring)}] [expr {$u + 0.085}] [expr {max($yd, $y_ring)}]
}

# FLOORPLAN
# Four columns a side, pair 1 next to the centre line. Each column holds, from the top: the pair's
# tile (deep n-well on W, isolated p-wells T and B), the well follower MW in the tile's n-well, the
# sources P2 and P1, the driver's n-well island at A beside MSW, and the sinks N1 and N2.
set pitch 21.72
set first 3.2
set tile_w 15.32
set edge [expr {$first + 4 * $pitch}]

# row centres below the tiles
set y_p2 3.785
set y_p1 1.475
set y_mos -4.185
set y_n1 -8.73
set y_n2 -11.59
set y_vdd_top 4.94
set y_vdd_bot 0.32
set y_vss -7.6

# tile rows; the deep n-well sits 4.5 um above P2's n-well (nwell.7)
set y_dnw 9.705
set y_dnw_top 20.965
set y_b1 12.385
set y_b2 14.145
set y_t 18.285
set y_mim 14.235

# follower rows: MW under the tile, MSW beside the island
set y_mw 7.935
set y_msw -3.305
set u_mw 7.66
set u_msw 2.5
set u_vpr 1.2
set u_vss 3.79

# riser columns within a column
set u_g 9.5
set u_rise 0.57
set u_b 12.0
set u_a 10.86
set u_nb 20.0
set u_t 7.66

# SINKS, SOURCES AND DRIVER
# P2: MPC and MPB (G VDD NB), its gate pads down; P1: MPA pair (VDD A VDD), pads up, so that the
# VPR band covers both. N1: MNS pair (VSS B VSS); N2: MNB diode on the right half. Rings of
# neighbouring columns coincide. N2's ring is kept 0.6 um off N1's, and MW's off the deep n-well's
# tap, because coinciding rings of unequal width put their contacts out of step.
proc column {side j} {
    global y_p2 y_p1 y_mos y_n1 y_n2 y_vdd_top y_vdd_bot y_vss u_rise u_b u_a u_nb
    set n [string tolower $side]$j

    mos pfet p2_$n 1 10 2 10.86 $y_p2 bot
    drop p2_$n 1 $y_vdd_top
    set yd [geom p2_$n yd]
    cut via1 $u_rise $yd
    cut via1 [stripe p2_$n 2] $yd
    rect m2 $u_nb [expr {$yd - 0.15}] [stripe p2_$n 2] [expr {$yd + 0.15}]
    cut via2 $u_nb $yd

    mos pfet p1_$n 1 10 2 10.86 $y_p1 top
    strap p1_$n 0
    strap p1_$n 2

    # follower MF and level shift MP2 on their own n-well at A
    mos pfet mf_$n 4 2 1 9.145 $y_mos top
    mos pfet mp2_$n 4 2 1 12.575 $y_mos top
    strap mf_$n 1
    strap mp2_$n 0
    gatebar mf_$n
    set y_bar [gatebar mp2_$n]
    rect m1 [stripe mp2_$n 0] [expr {$y_bar - 0.165}] [expr {[stripe mp2_$n 1] + 0.115}] [expr {$y_bar + 0.165}]
    diode mp2_$n 1
    set u [stripe mf_$n 0]
    rect m1 [expr {$u - 0.115}] [expr {$y_vss - 0.17}] [expr {$u + 0.115}] [expr {[geom mf_$n y0] + 0.3}]

    # A from the sources to the island's ring
    set y_ring [expr {$y_mos + [geom mf_$n by]}]
    set yd [geom p1_$n yd]
    cut via1 $u_a $yd
    rect m2 [expr {$u_a - 0.15}] $y_ring [expr {$u_a + 0.15}] $yd
    stack $u_a $y_ring via1

    mos nfet n1_$n 1 10 2 10.86 $y_n1 bot
    strap n1_$n 0
    strap n1_$n 2
    set yd [geom n1_$n yd]
    cut via1 [stripe n1_$n 1] $yd
    rect m2 [stripe n1_$n 1] [expr {$yd - 0.15}] $u_b [expr {$yd + 0.15}]
    cut via2 $u_b $yd

    mos nfet n2_$n 1 10 1 16.005 $y_n2 top
    strap n2_$n 1
    diode n2_$n 0
    rect li 15.0 [expr {$y_n2 + 1.13}] 15.4 [expr {$y_n1 - 1.13}]

    # NB from MPB down to the band between N1 and N2
    set y_nb [expr {([geom n2_$n p0] + [geom n1_$n p1]) / 2.0}]
    rect m3 [expr {$u_nb - 0.15}] $y_nb [expr {$u_nb + 0.15}] [geom p2_$n yd]
    cut via2 $u_nb $y_nb
    cut via1 $u_nb $y_nb

    # ring contacts on the rails
    foreach y [list $y_vss $y_vdd_top $y_vdd_bot] {
        mcon 0.4 [expr {$y - 0.085}] 21.32 [expr {$y + 0.085}]
    }
}

# PAIR TILE
proc tile {side j} {
    global sgn org geo tile_w pitch
    global y_dnw y_dnw_top y_b1 y_b2 y_t y_mim u_g u_rise u_b u_t
    set n [string tolower $side]$j

    # deep n-well, its ring on W
    lassign [span 0 $tile_w] a b
    box ${a}um ${y_dnw}um ${b}um ${y_dnw_top}um
    sky130::deep_nwell_draw

    # n-well over the rest of the deep n-well, so that each p-well hugs its ring. Every square
    # micron of p-well puts 0.12 fF from T or B onto W.
    set u0 [expr {7.66 - 5.86 - 0.35}]
    set u1 [expr {7.66 + 5.86 + 0.35}]
    set y_low_b [expr {$y_b1 - 0.88 - 0.35}]
    set y_high_b [expr {$y_b2 + 0.88 + 0.35}]
    set y_low_t [expr {$y_t - 0.88 - 0.35}]
    set y_high_t [expr {$y_t + 0.88 + 0.35}]
    rect nwell 0 $y_dnw $u0 $y_dnw_top
    rect nwell $u1 $y_dnw $tile_w $y_dnw_top
    rect nwell $u0 $y_dnw $u1 $y_low_b
    rect nwell $u0 $y_high_b $u1 $y_low_t
    rect nwell $u0 $y_high_t $u1 $y_dnw_top

    # replicas, gate and drain at G, body at B
    foreach dev [list b1_$n b2_$n] y [list $y_b1 $y_b2] {
        mos nfet $dev 0.5 5 2 7.66 $y top
        strap $dev 0
        strap $dev 2
        diode $dev 1
    }
    set yb1 [gatebar b1_$n]
    set yb2 [gatebar b2_$n]

    # stack pair, body at T
    mos nfet t_$n 0.5 5 2 7.66 $y_t top
    set ytg [gatebar t_$n]
    set y_ring [expr {$y_t - [geom t_$n by]}]
    drop t_$n 1 $y_ring

    # G joins the bars, the MIM's top plate and the riser from MPC
    rect m2 [expr {$u_g - 0.15}] $yb1 [expr {$u_g + 0.15}] $ytg
    foreach y [list $yb1 $yb2 $ytg] { cut via1 $u_g $y }
    cut via2 $u_g $yb1
    cut via3 $u_g $yb1
    rect m3 [expr {$u_g - 0.15}] [expr {$yb1 - 0.45}] [expr {$u_g + 0.15}] [expr {$yb1 + 0.45}]
    set yd [geom p2_$n yd]
    rect m2 [expr {$u_rise - 0.15}] [expr {$yd - 0.15}] [expr {$u_rise + 0.15}] $yb1
    rect m1 [expr {$u_rise - 0.13}] [expr {$yb1 - 0.165}] 2.7 [expr {$yb1 + 0.165}]
    cut via1 $u_rise $yb1

    # T to the MF gate and the MIM's bottom plate
    set y_pg [expr {[geom mf_$n p0] + 0.165}]
    set u_pg [expr {[stripe mf_$n 0] + 1.145}]
    stack $u_t $y_ring via1
    rect m2 [expr {$u_t - 0.15}] [expr {$y_pg - 0.15}] [expr {$u_t + 0.15}] $y_ring
    rect m2 $u_t [expr {$y_pg - 0.15}] $u_pg [expr {$y_pg + 0.15}]
    cut via1 $u_pg $y_pg
    cut via2 $u_t [expr {$y_mim + 0.9}]

    # B from the sinks to MP2 and the replicas' ring
    rect m3 [expr {$u_b - 0.15}] [geom n1_$n yd] [expr {$u_b + 0.15}] [expr {$y_b1 - 0.88}]
    cut via1 $u_b $y_pg
    cut via2 $u_b $y_pg
    stack $u_b [expr {$y_b1 - 0.88}]

    # MIM, G on top and T below
    set uc [expr {$sgn * ($org + 4.48)}]
    box [expr {$uc - 4.18}]um ${y_mim}um [expr {$uc - 4.18}]um ${y_mim}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_$n w 6.5 l 6.5
    if {$sgn < 0} {
        select cell c_$n
        sideways
        select clear
    }
    rect m4 6.2 [expr {$yb1 - 0.25}] 6.8 [expr {$y_mim + 0.5}]
    rect m4 6.2 [expr {$yb1 - 0.25}] [expr {$u_g + 0.25}] [expr {$yb1 + 0.25}]

    # stack ends
    set yd [geom t_$n yd]
    cut via1 [stripe t_$n 0] $yd
    cut via1 [stripe t_$n 2] $yd
    if {$j == 1} {
        pin X$side m2 -2.7 [expr {$yd - 0.15}] [stripe t_$n 0] [expr {$yd + 0.15}]
    }
    if {$j < 4} {
        rect m2 [stripe t_$n 2] [expr {$yd - 0.15}] [expr {$pitch + [stripe t_$n 0]}] [expr {$yd + 0.15}]
    } else {
        rect m2 [stripe t_$n 2] [expr {$yd - 0.15}] $pitch [expr {$yd + 0.15}]
        pin S$side m2 [expr {$pitch - 1.0}] [expr {$yd - 0.15}] $pitch [expr {$yd + 0.15}]
    }
}

# WELL FOLLOWER
# MW (VSS T W) sits below the tile in the n-well at W, MSW (W VPR VDD) on the left of the driver's
# island in an n-well joined to P1's.
proc follower {side j} {
    global y_dnw y_dnw_top y_mw y_msw y_vss y_vdd_bot u_mw u_msw u_vpr u_vss u_t tile_w
    set n [string tolower $side]$j

    # The n-well at W reaches 1.9 um past the tile's sides, as far as nwell.7 allows towards the
    # next tile, so that the fringe of the MIM's plates lands on W rather than on the substrate.
    rect nwell -1.9 [expr {$y_mw - 1.42}] [expr {$tile_w + 1.9}] $y_dnw
    rect nwell -1.9 $y_dnw 0 [expr {$y_dnw_top + 0.4}]
    rect nwell $tile_w $y_dnw [expr {$tile_w + 1.9}] [expr {$y_dnw_top + 0.4}]

    # MW, gate on T
    mos pfet mw_$n 1 1 8 $u_mw $y_mw top
    set y_bar [gatebar mw_$n]
    cut via1 $u_t $y_bar
    set y_ring [expr {$y_mw - [geom mw_$n by]}]
    set y0 [geom mw_$n y0]
    foreach i {0 2 4 6 8} {
        drop mw_$n $i $y_ring
    }

    # MW's drains down to VSS
    set y_vss_bar [expr {$y0 - 0.255}]
    foreach i {1 3 5 7} {
        set u [stripe mw_$n $i]
        rect m1 [expr {$u - 0.115}] [expr {$y_vss_bar - 0.115}] [expr {$u + 0.115}] [expr {$y0 + 0.1}]
    }
    rect m1 [expr {[stripe mw_$n 1] - 0.115}] [expr {$y_vss_bar - 0.115}] \
        [expr {[stripe mw_$n 7] + 0.115}] [expr {$y_vss_bar + 0.115}]
    cut via1 $u_vss $y_vss_bar
    cut via2 $u_vss $y_vss_bar
    rect m3 [expr {$u_vss - 0.15}] $y_vss [expr {$u_vss + 0.15}] $y_vss_bar
    cut via2 $u_vss $y_vss
    cut via1 $u_vss $y_vss

    # MW's ring to the deep n-well's
    set y_top [expr {$y_mw + [geom mw_$n by]}]
    foreach u {4.4 10.9} {
        rect li [expr {$u - 0.2}] [expr {$y_top - 0.085}] [expr {$u + 0.2}] [expr {$y_dnw - 0.03}]
    }

    # MSW, its ring joined to P1's on VDD
    mos pfet msw_$n 1 1 2 $u_msw $y_msw top
    strap msw_$n 0
    strap msw_$n 2
    set y_gate [gatebar msw_$n]
    set y_top [expr {$y_msw + [geom msw_$n by]}]
    foreach u {0.8 4.2} {
        rect li [expr {$u - 0.2}] [expr {$y_top - 0.085}] [expr {$u + 0.2}] $y_vdd_bot
    }

    # VPR up to the band, W up to MW
    set y_band [expr {([geom p1_$n p0] + [geom p2_$n p1]) / 2.0}]
    cut via1 $u_vpr $y_gate
    rect m2 [expr {$u_vpr - 0.15}] $y_gate [expr {$u_vpr + 0.15}] $y_band
    cut via1 $u_vpr $y_band
    set yd [geom msw_$n yd]
    cut via1 $u_msw $yd
    rect m2 [expr {$u_msw - 0.15}] $yd [expr {$u_msw + 0.15}] [geom mw_$n yd]
    cut via1 $u_msw [geom mw_$n yd]
}

foreach {side s} {P -1 N 1} {
    set sgn $s
    for {set j 1} {$j <= 4} {incr j} {
        set org [expr {$first + ($j - 1) * $pitch}]
        column $side $j
        tile $side $j
        follower $side $j
    }
}

# RAILS AND BANDS
# Full width on m1: VSS on N1's top ring, NB and VPR over the shared rings, VDD on both P rings.
set sgn 1
set org 0.0
set w [expr {-$edge}]
rect m1 $w [expr {$y_vss - 0.17}] $edge [expr {$y_vss + 0.17}]
rect m1 $w [expr {$y_vdd_top - 0.17}] $edge [expr {$y_vdd_top + 0.17}]
rect m1 $w [expr {$y_vdd_bot - 0.17}] $edge [expr {$y_vdd_bot + 0.17}]
rect m1 $w [geom n2_n1 p0] $edge [geom n1_n1 p1]
rect m1 $w [geom p1_n1 p0] $edge [geom p2_n1 p1]

# VDD rails joined at the centre
cut via1 -1.0 $y_vdd_top
cut via1 -1.0 $y_vdd_bot
rect m2 -1.15 $y_vdd_bot -0.85 $y_vdd_top

# PORTS
pin VDD m1 -0.3 [expr {$y_vdd_top - 0.17}] 0.3 [expr {$y_vdd_top + 0.17}]
pin VSS m1 -0.3 [expr {$y_vss - 0.17}] 0.3 [expr {$y_vss + 0.17}]
pin VPR m1 -0.3 [geom p1_n1 p0] 0.3 [geom p2_n1 p1]
foreach name {VDD VSS XP XN SP SN VPR} {
    lassign [dict get $pins $name] layer x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

select top cell
gds write build/layout/ctia_pseudores.gds
quit -noprompt
