drc off
load ctia_cfb -silent

# UNIT ARRAY
# 12 x 10 active units (51 C1, 3 C2 and 6 switched units a side) inside a ring of dummies, 14 x 12 in
# all. Each column carries one side's S on a met4 line, so the column pattern is mirrored about the
# centre. The pitch keeps 1.2 um between bottom plates (capm.2b) and leaves the gap between the middle
# rows for X.
set unit 3.39
set px 6.5
set py 7.5
set columns "DPNPNPNNPNPNPD"
# C2 units in rows 5 and 6 over columns 4 to 9, P at columns 5, 5, 8 and N at 4, 7, 7, so that
# both sides' C2 share one centroid (column 6.0, row 5.33)
set c2rows {5 "NP.NP." 6 ".P.N.."}
set c2col 4
# Switched units in rows 5 and 6 over columns 1 to 12, P at (1,5) (1,6) (12,5) (12,6) (3,6) (10,5)
# and N at (2,5) (2,6) (11,5) (11,6) (4,6) (9,5): both sides' centroid at column 6.5, row 5.5
set swrows {5 "PN......NPNP" 6 "PNPN......NP"}
set swcol 1
set ncol [string length $columns]
set nrow 12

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

# MOS centred at (cx, cy), one finger, gate contacts above and below, its guard ring the body tap
proc mos {name type w l cx cy} {
    global dev
    set pitch [expr {$l + 0.29}]
    set hw [expr {$pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($type eq "p" ? 0.83 : 0.785)}]
    set gy [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    box [expr {$cx - $hw}]um [expr {$cy - $hh}]um [expr {$cx - $hw}]um [expr {$cy - $hh}]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf 1 guard 1
    set dev($name) [list $cx $cy $hw $hh $pitch $gy]
}
# a source or drain stripe's x (0 left, 1 right), a gate pad's y (top or bottom)
proc sx {name i} {
    lassign $::dev($name) cx cy hw hh pitch
    return [expr {$cx + ($i - 0.5) * $pitch}]
}
proc gy {name side} {
    lassign $::dev($name) cx cy hw hh pitch gy
    return [expr {$side eq "top" ? $cy + $gy : $cy - $gy}]
}
# a stripe tied on li to the nearer side of the device's own ring (a source on the body)
proc tie {name i} {
    lassign $::dev($name) cx cy hw
    set xr [expr {$i ? $cx + $hw : $cx - $hw}]
    set xs [sx $name $i]
    rect li [expr {min($xr, $xs)}] [expr {$cy - 0.15}] [expr {max($xr, $xs)}] [expr {$cy + 0.15}]
}
# a ring's right side taken on met1 to a supply drop at (xd, y)
proc ringtap {name y xd} {
    lassign $::dev($name) cx cy hw
    set xr [expr {$cx + $hw}]
    mcon [expr {$xr - 0.085}] [expr {$y - 0.25}] [expr {$xr + 0.085}] [expr {$y + 0.25}]
    rect m1 [expr {$xr - 0.115}] [expr {$y - 0.15}] [expr {$xd + 0.18}] [expr {$y + 0.15}]
}

# ROLES
# kind D dummy, C1, C2 or SW (switched); side P or N. A unit's bottom plate is on S unless it is C1.
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set s [string index $columns $c]
        set side($c,$r) $s
        set kind($c,$r) [expr {$s eq "D" || $r == 0 || $r == $nrow - 1 ? "D" : "C1"}]
    }
}
foreach {rows col k} [list $c2rows $c2col C2 $swrows $swcol SW] {
    foreach {r pattern} $rows {
        for {set i 0} {$i < [string length $pattern]} {incr i} {
            set ch [string index $pattern $i]
            if {$ch ne "."} {
                set kind([expr {$col + $i}],$r) $k
                set side([expr {$col + $i}],$r) $ch
            }
        }
    }
}
proc onS {c r} {
    return [expr {[lsearch {C2 SW} $::kind($c,$r)] >= 0}]
}

# DEVICES
# A unit's cell has its centre at the capm's centre less 0.73 um in x: plate met4 at -2.23..0.77,
# bottom-plate strip at 2.125..2.605, met3 at +-2.625 x +-1.895.
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        box [expr {$x - 2.625}]um [expr {$y - 1.895}]um [expr {$x - 2.625}]um [expr {$y - 1.895}]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${c}_${r} w $unit l $unit
    }
}

# BUS AND LINE POSITIONS
# Metal3 that is no plate keeps 1.34 um from every capm (capm.11), which leaves a band 1.43 um high
# in the middle of each gap between rows. X takes the band between rows 5 and 6; F takes the bands
# below and above it, FP on the upper edge of each and FN on the lower, 0.34 um wide and 0.72 um
# apart, since FP and FN face each other over the array's whole width.
set ytop [expr {($nrow - 1) * $py}]
set ysp [expr {$ytop + 3.4}]
set yvt [expr {$ytop + 4.3}]
set ysn -3.4
set yvb -4.3
set yxp [expr {5 * $py + 3.35}]
set yxn [expr {5 * $py + 4.15}]
set hf 0.17
foreach r {5 6} {
    set yb [expr {($r == 5 ? 4 : 6) * $py + $py / 2.0}]
    set yf(P,$r) [expr {$yb + 0.53}]
    set yf(N,$r) [expr {$yb - 0.53}]
}

# COLUMN LINES
# met4 a column: S left of the units at x - 3.31..-2.81, off the bottom plates and midway between the
# plate and the next strip, so that it adds little to S; VSS on the bottom-plate strips, broken at
# the units whose bottom plate is on S
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px}]
    set s [string index $columns $c]

    set y0 [expr {$yvb - 0.25}]
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$r * $py}]
        if {[onS $c $r]} {
            if {![onS $c [expr {$r - 1}]]} {
                rect m4 [expr {$x + 2.125}] $y0 [expr {$x + 2.605}] [expr {$y - 2.95}]
            }
            set y0 [expr {$y + 2.95}]
        }
    }
    rect m4 [expr {$x + 2.125}] $y0 [expr {$x + 2.605}] [expr {$yvt + 0.25}]
    via3 [expr {$x + 2.365}] $yvt
    via3 [expr {$x + 2.365}] $yvb

    if {$s eq "P"} {
        rect m4 [expr {$x - 3.31}] [expr {$py - 1.5}] [expr {$x - 2.81}] [expr {$ysp + 0.25}]
        via3 [expr {$x - 3.06}] $ysp
    } elseif {$s eq "N"} {
        rect m4 [expr {$x - 3.31}] [expr {$ysn - 0.25}] [expr {$x - 2.81}] [expr {$ytop - $py + 1.5}]
        via3 [expr {$x - 3.06}] $ysn
    }

    # stubs: C1 top plate to S; a C2 or switched unit's strip to S round the plate (a C2's away from
    # the X gap, a switched unit's towards it, so that its top plate is free on the other side);
    # dummy plate to its own strip
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$r * $py}]
        switch -- $kind($c,$r) {
            C1 { rect m4 [expr {$x - 2.81}] [expr {$y - 0.5}] [expr {$x - 2.23}] [expr {$y + 0.5}] }
            C2 - SW {
                set t [expr {$r == 5 ? -1 : 1}]
                if {$kind($c,$r) eq "SW"} { set t [expr {-$t}] }
                set ya [expr {$y + $t * 1.835}]
                set yb [expr {$y + $t * 2.55}]
                rect m4 [expr {$x + 2.125}] [expr {min($ya, $yb)}] [expr {$x + 2.605}] [expr {max($ya, $yb)}]
                rect m4 [expr {$x - 2.81}] [expr {min($yb, $y + $t * 2.15)}] [expr {$x + 2.605}] [expr {max($yb, $y + $t * 2.15)}]
            }
            D { rect m4 [expr {$x + 0.77}] [expr {$y - 0.5}] [expr {$x + 2.125}] [expr {$y + 0.5}] }
        }
    }
}

# X AND F LINES
# met3; each C2 top plate reaches its X line, and each switched top plate its F line, by a met4 tab.
# Each such unit also carries a trim: a met2 plate under its bottom plate, on its top plate's net,
# which adds about 1.2 fF to the unit, 5% of it, to make up for what S's wiring and the C2 and
# switched units' bottom plates add to S (the gain would otherwise read 21.2 and 7.05 at fast).
set trim 3.0
set xl [expr {-4.6}]
set xr [expr {($ncol - 1) * $px + 4.6}]
rect m3 $xl [expr {$yxp - 0.25}] $xr [expr {$yxp + 0.25}]
rect m3 $xl [expr {$yxn - 0.25}] $xr [expr {$yxn + 0.25}]
set xfl -2.6
set xfr [expr {($ncol - 2) * $px + 0.8}]
foreach k [array names yf] {
    rect m3 $xfl [expr {$yf($k) - $hf}] $xfr [expr {$yf($k) + $hf}]
}
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        switch -- $kind($c,$r) {
            C2 { set yline [expr {$side($c,$r) eq "P" ? $yxp : $yxn}] }
            SW { set yline $yf($side($c,$r),$r) }
            default continue
        }
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set h [expr {$kind($c,$r) eq "SW" ? $hf : 0.25}]
        if {$yline > $y} {
            rect m4 [expr {$x - 1.2}] [expr {$y + 1.0}] [expr {$x - 0.2}] [expr {$yline + $h}]
        } else {
            rect m4 [expr {$x - 1.2}] [expr {$yline - $h}] [expr {$x - 0.2}] [expr {$y - 1.0}]
        }
        via3 [expr {$x - 0.7}] $yline
        # trim plate: met2 under the bottom plate, on the top plate's line by a strap and via2
        set ya [expr {$yline > $y ? $y - 1.7 : $yline}]
        set yb [expr {$yline > $y ? $yline : $y + 1.7}]
        rect m2 [expr {$x - 0.73 - $trim / 2.0}] [expr {$y - 1.7}] [expr {$x - 0.73 + $trim / 2.0}] [expr {$y + 1.7}]
        rect m2 [expr {$x + 0.05}] $ya [expr {$x + 0.55}] $yb
        via2 [expr {$x + 0.3}] $yline
    }
}

# SWITCHES
# Under dummy column 0, the X pair in the gap: XSXP (FP | XP) and XSXN (XN | FN) side by side, rings
# abutting, with XSGP below XSXP and XSGN above XSXN. Each X stripe climbs straight to its line
# (via1 and via2), each F stripe joins its met2 line, which runs from the F line below the gap to
# the one above it. R on met1 across the pair's lower gate pads; RB on met2 down the left.
set xsp -1.6
set xsn [expr {$xsp + 1.93}]
set yg [expr {5 * $py + $py / 2.0}]
mos xsxp n 4 0.5 $xsp $yg
mos xsxn n 4 0.5 $xsn $yg
mos xsgp n 2 0.5 $xsp [expr {$yg - 2.785 - 1.785}]
mos xsgn n 2 0.5 $xsn [expr {$yg + 2.785 + 1.785}]
set xfp [sx xsxp 0]
set xfn [sx xsxn 1]
set xrb -2.9

# X: one stack a side
foreach {x y} [list [sx xsxp 1] $yxp [sx xsxn 0] $yxn] {
    via1 $x $y
    via2 $x $y
}
# F: met2 lines from the lower F line to the upper
foreach {x s names} [list $xfp P {xsxp xsgp} $xfn N {xsxn xsgn}] {
    rect m2 [expr {$x - 0.13}] $yf($s,5) [expr {$x + 0.13}] $yf($s,6)
    via2 $x $yf($s,5)
    via2 $x $yf($s,6)
    foreach name $names { via1 $x [lindex $dev($name) 1] }
}
# VSS: the shunts' source stripes tied to the rings; the rings to dummy (0,5)'s bottom plate
tie xsgp 1
tie xsgn 0
set xd 1.6
set ydsw [expr {5 * $py + 1.2}]
ringtap xsxn $ydsw $xd
via1 $xd $ydsw
via2 $xd $ydsw
# R: the pass switches' lower gate pads
set yr [gy xsxp bottom]
rect m1 [expr {$xsp - 0.23}] [expr {$yr - 0.115}] [expr {$xsn + 0.23}] [expr {$yr + 0.115}]
# RB: to the shunts' outer gate pads
foreach {name pad} {xsgp bottom xsgn top} {
    set y [gy $name $pad]
    lassign $dev($name) cx
    rect m1 [expr {$xrb - 0.18}] [expr {$y - 0.115}] [expr {$cx + 0.23}] [expr {$y + 0.115}]
    via1 $xrb $y
}

# RANGE BUFFER
# Under dummy (0,3) and (0,4): the two NMOS above the two PMOS, first inverter on the left; each
# source stripe tied to its ring, each gate joined on met1 between the rows, RB across on met2
set xb1 $xsp
set xb2 [expr {$xb1 + 1.58}]
set ybn [expr {4 * $py - 0.5}]
set ybp [expr {3 * $py + 2.5}]
mos xbn1 n 1 0.15 $xb1 $ybn
mos xbn2 n 1 0.15 $xb2 $ybn
mos xbp1 p 2 0.15 $xb1 $ybp
mos xbp2 p 2 0.15 $xb2 $ybp
foreach name {xbn1 xbn2 xbp1 xbp2} { tie $name 0 }
foreach {nn pp} {xbn1 xbp1 xbn2 xbp2} {
    lassign $dev($nn) cx
    rect m1 [expr {$cx - 0.145}] [expr {[gy $pp top] - 0.115}] [expr {$cx + 0.145}] [expr {[gy $nn bottom] + 0.115}]
}
set yrb [expr {($ybn + $ybp) / 2.0 + 0.25}]
set xj [expr {($xb1 + $xb2) / 2.0}]
set x [sx xbn1 1]
via1 $x $ybn
via1 $x $ybp
rect m2 [expr {$x - 0.13}] $ybp [expr {$x + 0.13}] $ybn
rect m2 [expr {$xrb - 0.13}] [expr {$yrb - 0.13}] [expr {$xj + 0.13}] [expr {$yrb + 0.13}]
via1 $xj $yrb
rect m1 [expr {$xj - 0.13}] [expr {$yrb - 0.115}] $xb2 [expr {$yrb + 0.115}]
rect m2 [expr {$xrb - 0.13}] $yrb [expr {$xrb + 0.13}] [gy xsgn top]
# the unused outer gate pads grown outwards to met1's least area
foreach {name pad} {xbn1 top xbn2 top xbp2 bottom} {
    lassign $dev($name) cx
    set y [gy $name $pad]
    set t [expr {$pad eq "top" ? 1 : -1}]
    rect m1 [expr {$cx - 0.145}] [expr {min($y - $t * 0.115, $y + $t * 0.185)}] [expr {$cx + 0.145}] [expr {max($y - $t * 0.115, $y + $t * 0.185)}]
}
# R: up from both output stripes to the pass switches' gate line
set x [sx xbn2 1]
via1 $x $ybn
via1 $x $ybp
rect m2 [expr {$x - 0.13}] $ybp [expr {$x + 0.13}] $yr
via1 $x $yr
# VSS: the NMOS rings to dummy (0,4)'s bottom plate
ringtap xbn2 $ybn $xd
via1 $xd $ybn
via2 $xd $ybn

# BUSES AND VSS RING
set xbl -3.6
set xbr [expr {($ncol - 1) * $px + 3.0}]
rect m3 $xbl [expr {$ysp - 0.25}] $xbr [expr {$ysp + 0.25}]
rect m3 $xbl [expr {$ysn - 0.25}] $xbr [expr {$ysn + 0.25}]
rect m3 [expr {$xbl - 1.2}] [expr {$yvt - 0.25}] [expr {$xbr + 1.2}] [expr {$yvt + 0.25}]
rect m3 [expr {$xbl - 1.2}] [expr {$yvb - 0.25}] [expr {$xbr + 1.2}] [expr {$yvb + 0.25}]
foreach xring [list [expr {$xbl - 0.7}] [expr {$xbr + 0.7}]] {
    rect m4 [expr {$xring - 0.3}] [expr {$yvb - 0.25}] [expr {$xring + 0.3}] [expr {$yvt + 0.25}]
    via3 $xring $yvt
    via3 $xring $yvb
}

# RANGE AND VDD
# Pins on met3 below the VSS bus; met2 under the buses and up dummy column 0 to the buffer: RANGE
# to the first inverter's lower PMOS gate pad, VDD to the PMOS rings' lower side
set ypin -6.0
set xrange 0.0
set xvdd 3.0
set xvc [expr {$xb2 + 0.52}]
set ybr [expr {$ybp - 4.0}]
via2 $xrange $ypin
rect m2 [expr {$xrange - 0.13}] $ypin [expr {$xrange + 0.13}] $ybr
rect m2 [expr {$xb1 - 0.13}] [expr {$ybr - 0.13}] [expr {$xrange + 0.13}] [expr {$ybr + 0.13}]
rect m2 [expr {$xb1 - 0.13}] $ybr [expr {$xb1 + 0.13}] [gy xbp1 bottom]
via1 $xb1 [gy xbp1 bottom]
set yj -2.4
set yring [expr {$ybp - [lindex $dev(xbp2) 3]}]
via2 $xvdd $ypin
rect m2 [expr {$xvdd - 0.13}] $ypin [expr {$xvdd + 0.13}] $yj
rect m2 [expr {$xvc - 0.13}] [expr {$yj - 0.13}] [expr {$xvdd + 0.13}] [expr {$yj + 0.13}]
rect m2 [expr {$xvc - 0.13}] $yj [expr {$xvc + 0.13}] $yring
mcon [expr {$xvc - 0.2}] [expr {$yring - 0.085}] [expr {$xvc + 0.2}] [expr {$yring + 0.085}]
via1 $xvc $yring

# PORTS, in the subcircuit's order
pin VDD m3 [expr {$xvdd - 0.5}] [expr {$ypin - 0.25}] [expr {$xvdd + 0.5}] [expr {$ypin + 0.25}]
pin VSS m3 [expr {$xbl - 1.2}] [expr {$yvb - 0.25}] [expr {$xbl - 0.2}] [expr {$yvb + 0.25}]
pin XP m3 $xl [expr {$yxp - 0.25}] [expr {$xl + 0.5}] [expr {$yxp + 0.25}]
pin XN m3 [expr {$xr - 0.5}] [expr {$yxn - 0.25}] $xr [expr {$yxn + 0.25}]
pin SP m3 $xbl [expr {$ysp - 0.25}] [expr {$xbl + 0.5}] [expr {$ysp + 0.25}]
pin SN m3 $xbl [expr {$ysn - 0.25}] [expr {$xbl + 0.5}] [expr {$ysn + 0.25}]
pin RANGE m3 [expr {$xrange - 0.5}] [expr {$ypin - 0.25}] [expr {$xrange + 0.5}] [expr {$ypin + 0.25}]

select top cell
gds write build/layout/ctia_cfb.gds
quit -noprompt
