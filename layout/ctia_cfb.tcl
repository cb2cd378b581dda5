drc off
load ctia_cfb -silent

# UNIT ARRAY
# 12 x 10 active units (57 C1 and 3 C2 a side) inside a ring of dummies, 14 x 12 in all. Each column
# carries one side's S on a met4 line, so the column pattern is mirrored about the centre. The pitch
# keeps 1.2 um between bottom plates (capm.2b) and leaves the gap between the middle rows for X.
set unit 3.39
set px 6.5
set py 7.5
set columns "DPNPNPNNPNPNPD"
# C2 units in rows 5 and 6 over columns 4 to 9, P at columns 5, 5, 8 and N at 4, 7, 7, so that
# both sides' C2 share one centroid (column 6.0, row 5.33)
set c2rows {5 "NP.NP." 6 ".P.N.."}
set c2col 4
set ncol [string length $columns]
set nrow 12

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ROLES
# D dummy, P or N a C1 unit, p or n a C2 unit
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set side [string index $columns $c]
        if {$r == 0 || $r == $nrow - 1} { set side D }
        set role($c,$r) $side
    }
}
foreach {r pattern} $c2rows {
    for {set k 0} {$k < [string length $pattern]} {incr k} {
        set ch [string index $pattern $k]
        if {$ch ne "."} { set role([expr {$c2col + $k}],$r) [string tolower $ch] }
    }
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

# BUS POSITIONS
set ytop [expr {($nrow - 1) * $py}]
set ysp [expr {$ytop + 3.4}]
set yvt [expr {$ytop + 4.3}]
set ysn -3.4
set yvb -4.3
set yxp [expr {5 * $py + 3.35}]
set yxn [expr {5 * $py + 4.15}]

# COLUMN LINES
# met4 a column: S left of the units at x - 3.31..-2.81, off the bottom plates and midway between the
# plate and the next strip, so that it adds little to S; VSS on the bottom-plate strips, broken at C2
# units
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px}]
    set side [string index $columns $c]

    set y0 [expr {$yvb - 0.25}]
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$r * $py}]
        if {[string is lower $role($c,$r)]} {
            if {![string is lower $role($c,[expr {$r - 1}])]} {
                rect m4 [expr {$x + 2.125}] $y0 [expr {$x + 2.605}] [expr {$y - 2.95}]
            }
            set y0 [expr {$y + 2.95}]
        }
    }
    rect m4 [expr {$x + 2.125}] $y0 [expr {$x + 2.605}] [expr {$yvt + 0.25}]
    via3 [expr {$x + 2.365}] $yvt
    via3 [expr {$x + 2.365}] $yvb

    if {$side eq "P"} {
        rect m4 [expr {$x - 3.31}] [expr {$py - 1.5}] [expr {$x - 2.81}] [expr {$ysp + 0.25}]
        via3 [expr {$x - 3.06}] $ysp
    } elseif {$side eq "N"} {
        rect m4 [expr {$x - 3.31}] [expr {$ysn - 0.25}] [expr {$x - 2.81}] [expr {$ytop - $py + 1.5}]
        via3 [expr {$x - 3.06}] $ysn
    }

    # stubs: C1 top plate to S, C2 strip to S round the plate, dummy plate to its own strip
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$r * $py}]
        switch -- $role($c,$r) {
            P - N { rect m4 [expr {$x - 2.81}] [expr {$y - 0.5}] [expr {$x - 2.23}] [expr {$y + 0.5}] }
            p - n {
                set s [expr {$r == 5 ? -1 : 1}]
                set ya [expr {$y + $s * 1.835}]
                set yb [expr {$y + $s * 2.55}]
                rect m4 [expr {$x + 2.125}] [expr {min($ya, $yb)}] [expr {$x + 2.605}] [expr {max($ya, $yb)}]
                rect m4 [expr {$x - 2.81}] [expr {min($yb, $y + $s * 2.15)}] [expr {$x + 2.605}] [expr {max($yb, $y + $s * 2.15)}]
            }
            D { rect m4 [expr {$x + 0.77}] [expr {$y - 0.5}] [expr {$x + 2.125}] [expr {$y + 0.5}] }
        }
    }
}

# X LINES
# met3 in the gap between rows 5 and 6; each C2 top plate reaches its line by a met4 tab
set xl [expr {-4.6}]
set xr [expr {($ncol - 1) * $px + 4.6}]
rect m3 $xl [expr {$yxp - 0.25}] $xr [expr {$yxp + 0.25}]
rect m3 $xl [expr {$yxn - 0.25}] $xr [expr {$yxn + 0.25}]
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set ch $role($c,$r)
        if {![string is lower $ch]} continue
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set yline [expr {$ch eq "p" ? $yxp : $yxn}]
        if {$yline > $y} {
            rect m4 [expr {$x - 1.2}] [expr {$y + 1.0}] [expr {$x - 0.2}] [expr {$yline + 0.25}]
        } else {
            rect m4 [expr {$x - 1.2}] [expr {$yline - 0.25}] [expr {$x - 0.2}] [expr {$y - 1.0}]
        }
        via3 [expr {$x - 0.7}] $yline
    }
}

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

# PORTS
pin VSS m3 [expr {$xbl - 1.2}] [expr {$yvb - 0.25}] [expr {$xbl - 0.2}] [expr {$yvb + 0.25}]
pin XP m3 $xl [expr {$yxp - 0.25}] [expr {$xl + 0.5}] [expr {$yxp + 0.25}]
pin XN m3 [expr {$xr - 0.5}] [expr {$yxn - 0.25}] $xr [expr {$yxn + 0.25}]
pin SP m3 $xbl [expr {$ysp - 0.25}] [expr {$xbl + 0.5}] [expr {$ysp + 0.25}]
pin SN m3 $xbl [expr {$ysn - 0.25}] [expr {$xbl + 0.5}] [expr {$ysn + 0.25}]

select top cell
gds write build/layout/ctia_cfb.gds
quit -noprompt
