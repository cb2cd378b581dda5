drc off
load ctia_rcomp -silent

# HELPERS
set pins {}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} { box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]; sky130::via1_draw }
proc via2 {x y} { box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]; sky130::via2_draw }
proc via3 {x y} { box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]; sky130::via3_draw }

# pins are painted where drawn and labelled at the end, in port order
proc pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    dict set pins $name [list $layer $x0 $y0 $x1 $y1]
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

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    select clear
}

# tap ring on contact centrelines, with metal1 over its whole length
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

# gate pad stretched left to a via1, so that the gate line clears the drain's via
proc gate {x y} {
    rect m1 [expr {$x - 0.93}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    via1 [expr {$x - 0.75}] $y
}

# MIM SIZE
# Read from the schematic, so that the two cannot drift apart
set netlist [open ip/ctia_rcomp.sp]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^XCQ .* w=([0-9.]+)} $line -> side]} break
}
close $netlist
if {![info exists side]} { error "ip/ctia_rcomp.sp: MIM size not found" }

# DEVICES
# The generator's w is per finger. Diffusion sits 0.155 (nfet, pads on top) or 0.18 (pfet, pads
# below) off the cell origin. Stripes are at x -+ 0.22.
set nbuf   [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set pbuf   [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set nsw    [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
set psw    [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set cap    [device sky130_fd_pr__cap_mim_m3_1 w $side l $side]

# FLOORPLAN
# Three columns: the two buffer inverters and the switch pair (XSG under XSH). NMOS diffusions
# share their top edge and PMOS diffusions their bottom edge, so the gate pads line up. The MIM
# stands to the right, its bottom-plate strip on the far side.
set x_inv1 2.6
set x_inv2 4.8
set x_sw   7.0
set x_ring_l 1.0
set x_ring_r 8.2

set ring_sub_bot 1.0
set y_ntop       5.7            ;# NMOS diffusion top
set ring_sub_top 6.9
set y_link       7.65           ;# links between columns
set ring_well_bot 8.4
set y_pbot       9.3            ;# PMOS diffusion bottom
set ring_well_top 12.3
set y_npad [expr {$y_ntop + 0.275}]
set y_ppad [expr {$y_pbot - 0.32}]

# The MIM's bottom plate reaches 0.2 um past the capm, and 1.66 um on the side of its strip.
set x_plate 9.2                 ;# bottom plate's lower-left corner
set y_plate 2.7
set x_cap [expr {$x_plate + ($side + 1.86) / 2.0}]
set y_cap [expr {$y_plate + ($side + 0.4) / 2.0}]
set x_top [expr {$x_plate + 0.395 + $side - 0.39}]      ;# top plate's right edge
set width [expr {$x_plate + $side + 1.86 + 0.64}]
set height [expr {$y_plate + $side + 0.4 + 0.6}]

ring sub  $x_ring_l $ring_sub_bot  $x_ring_r $ring_sub_top
ring well $x_ring_l $ring_well_bot $x_ring_r $ring_well_top

# BUFFER
# RANGE -> RB -> R; sources on the stripe at x - 0.22 run straight to the rings
foreach x [list $x_inv1 $x_inv2] {
    place $nbuf $x [expr {$y_ntop - 0.5 + 0.155}]
    place $pbuf $x [expr {$y_pbot + 1.0 - 0.18}]
    rect m1 [expr {$x - 0.335}] [expr {$ring_sub_bot + 0.1}] [expr {$x - 0.105}] [expr {$y_ntop - 1.0}]
    rect m1 [expr {$x - 0.335}] [expr {$y_pbot + 2.0}] [expr {$x - 0.105}] [expr {$ring_well_top - 0.1}]

    gate $x $y_npad
    gate $x $y_ppad
    rect m2 [expr {$x - 0.88}] $y_npad [expr {$x - 0.62}] $y_ppad

    via1 [expr {$x + 0.22}] [expr {$y_ntop - 0.5}]
    via1 [expr {$x + 0.22}] [expr {$y_pbot + 1.0}]
    rect m2 [expr {$x + 0.09}] [expr {$y_ntop - 0.5}] [expr {$x + 0.35}] [expr {$y_pbot + 1.0}]
}
foreach a [list $x_inv1 $x_inv2] b [list $x_inv2 $x_sw] {
    rect m2 [expr {$a + 0.09}] [expr {$y_link - 0.13}] [expr {$b - 0.62}] [expr {$y_link + 0.13}]
}

# SWITCHES
# XSG: K on the left stripe, VSS on the right. XSH: K on the left, G on the right. The two vias
# on XSH are staggered, because side by side their metal1 would be 0.08 um apart.
place $nsw $x_sw [expr {$y_ntop - 2.0 + 0.155}]
place $psw $x_sw [expr {$y_pbot + 0.5 - 0.18}]
rect m1 [expr {$x_sw + 0.105}] [expr {$ring_sub_bot + 0.1}] [expr {$x_sw + 0.335}] [expr {$y_ntop - 4.0}]
gate $x_sw $y_npad
gate $x_sw $y_ppad
rect m2 [expr {$x_sw - 0.88}] $y_npad [expr {$x_sw - 0.62}] $y_ppad

set y_k_sh [expr {$y_pbot + 0.15}]
set y_g_sh [expr {$y_pbot + 0.85}]
via1 [expr {$x_sw - 0.22}] [expr {$y_ntop - 0.5}]
via1 [expr {$x_sw - 0.22}] $y_k_sh
rect m2 [expr {$x_sw - 0.35}] [expr {$y_ntop - 0.5}] [expr {$x_sw - 0.09}] $y_k_sh
via1 [expr {$x_sw + 0.22}] $y_g_sh

# K TO THE BOTTOM PLATE
# A met3 tab off the plate's left edge, clear of the capm
set x_kvia 8.6
rect m2 [expr {$x_sw - 0.35}] [expr {$y_link - 0.13}] [expr {$x_kvia + 0.14}] [expr {$y_link + 0.13}]
via2 $x_kvia $y_link
rect m3 [expr {$x_kvia - 0.2}] [expr {$y_link - 0.3}] [expr {$x_plate + 0.1}] [expr {$y_link + 0.3}]

# MIM
# top plate (G) on met4, 0.395 um inside the bottom plate
place $cap $x_cap $y_cap

# G TO THE TOP PLATE
# Magic keeps unrelated met3 1.34 um from the capm (capm.11), so the via stack stays in the ring.
set x_gvia 7.7
rect m2 [expr {$x_sw + 0.09}] [expr {$y_g_sh - 0.13}] [expr {$x_gvia + 0.14}] [expr {$y_g_sh + 0.13}]
via2 $x_gvia $y_g_sh
rect m3 [expr {$x_gvia - 0.3}] [expr {$y_g_sh - 0.3}] [expr {$x_gvia + 0.3}] [expr {$y_g_sh + 0.3}]
via3 $x_gvia $y_g_sh
rect m4 [expr {$x_gvia - 0.2}] [expr {$y_g_sh - 0.25}] [expr {$x_plate + 0.6}] [expr {$y_g_sh + 0.25}]

# G TO THE PIN
# met4 tab down from the top plate, met3 along the bottom edge
set x_gtab [expr {$x_top - 1.5}]
set y_gline 1.0
rect m4 [expr {$x_gtab - 0.5}] [expr {$y_gline - 0.3}] [expr {$x_gtab + 0.5}] [expr {$y_plate + 0.6}]
via3 $x_gtab $y_gline
rect m3 [expr {$x_gtab - 0.3}] [expr {$y_gline - 0.3}] $width [expr {$y_gline + 0.3}]

# SUPPLY STACKS
# via1 and via2 onto the ring's top or bottom side, under a met3 pad
set x_supply 3.7
foreach y [list $ring_sub_bot $ring_well_top] {
    rect m2 [expr {$x_supply - 0.5}] [expr {$y - 0.15}] [expr {$x_supply + 0.5}] [expr {$y + 0.15}]
    foreach dx {-0.3 0.3} {
        via1 [expr {$x_supply + $dx}] $y
        via2 [expr {$x_supply + $dx}] $y
    }
}

# RANGE
via2 [expr {$x_inv1 - 0.75}] $y_link

# PORTS
pin VDD m3 [expr {$x_supply - 0.6}] [expr {$ring_well_top - 0.6}] [expr {$x_supply + 0.6}] [expr {$ring_well_top + 0.6}]
pin VSS m3 [expr {$x_supply - 0.6}] [expr {$ring_sub_bot - 0.6}] [expr {$x_supply + 0.6}] [expr {$ring_sub_bot + 0.6}]
pin G m3 [expr {$width - 1.2}] [expr {$y_gline - 0.6}] $width [expr {$y_gline + 0.6}]
pin RANGE m3 [expr {$x_inv1 - 1.35}] [expr {$y_link - 0.6}] [expr {$x_inv1 - 0.15}] [expr {$y_link + 0.6}]
foreach {name where} $pins {
    lassign $where layer x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# OUTLINE
# The abutment box goes into the GDS as the kit's boundary layer (235/4). Magic reads the
# property in its display units, so they are set to internal ones first.
box 0um 0um [um $width] [um $height]
units internal
property FIXED_BBOX [box values]

select top cell
file mkdir build/layout
gds write build/layout/ctia_rcomp.gds
quit -noprompt
