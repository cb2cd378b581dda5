# algid-ctia, the whole macro: the nine drawn blocks placed about the differential axis x = 145 um
# and the routes between them. Run after the blocks' scripts (make layout): it reads their GDS from
# build/layout and writes build/layout/ctia.gds and build/layout/ctia.lef.
#
# Floorplan, bottom to top on the axis: INP/INN pins, pseudo-resistor, C1/C2 array (turned so that its
# X bars run up the axis), OTA (upside down: its input pair faces the array, its compensation caps face
# the output pair), output pair, common-mode servo, trim array with the TRIM pins on the top edge.
# Bias bank to the left of the OTA, CMFB to the right, the three switched compensations in the free
# corners. VSS and VDD run up both edges on metal4 and
# reach each block by a metal5 strap.
#
# Routing: metal3 runs across, metal4 runs up and down, so any two routes may cross; metal5 carries the
# supply straps, the two bias lines that cross the axis above the X nets, and RANGE above the output
# pair. No strap or bias line
# crosses X: the X nets run on metal4 up the axis between the pseudo-resistor and the OTA's input bars,
# and down through the pseudo-resistor to their pins on the bottom edge.
drc off

proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A straight wire of width w between two points on one line; its ends run on by w/2.
proc wire {layer x0 y0 x1 y1 {w 0.5}} {
    set h [expr {$w / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } elseif {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } else {
        error "wire $layer: ($x0,$y0) to ($x1,$y1) is not straight"
    }
}

proc cut {name x y half} {
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${name}_draw
}

# Vias from metal lo up to metal hi at one point, with a pad on every metal in between.
proc stack {x y lo hi} {
    set pad {2 0.23 3 0.25 4 0.25 5 0.8}
    for {set m [expr {max($lo, 2)}]} {$m <= $hi} {incr m} {
        set h [dict get $pad $m]
        if {$m == 4 && $hi == 5} { set h 0.59 }
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            1 { cut via1 $x $y 0.13 }
            2 { cut via2 $x $y 0.14 }
            3 { cut via3 $x $y 0.16 }
            4 { cut via4 $x $y 0.59 }
        }
    }
}

# A supply tap: a stack from the block's metal up to metal5 at (x, y), and a metal5 strap from the
# trunk at xt.
proc tap {xt x y lo} {
    stack $x $y $lo 5
    stack $xt $y 4 5
    wire m5 $xt $y $x $y 2.0
}

proc pin {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# THE BLOCKS
# Each block's GDS holds the kit's device cells under generated names, which may repeat between
# blocks; each block's own are renamed with its name as they are read.
foreach b {ota cmfb outpair trim cfb bias cmservo pseudores rcomp} {
    set before [cellname list allcells]
    gds read build/layout/ctia_$b.gds
    foreach c [cellname list allcells] {
        if {[lsearch -exact $before $c] < 0 && [string match sky130_fd_pr__* $c]} {
            cellname rename $c ${b}_$c
        }
    }
}
load ctia -silent

proc place {cell x y orient} {
    box 0um 0um 0um 0um
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    select clear
}

# Origins; the comments give each block's box in the macro.
set AX 145.0
place ctia_cmservo   $AX    366.0  0     ;# 101.3..188.7 x 366.0..417.5
place ctia_pseudores $AX     20.93 h     ;# 54.7..235.3 x 8.0..42.3, mirrored: XP and SP on the right
place ctia_cfb       103.75 139.1  90    ;# 99.2..190.8 x 50.0..143.9, X bars up the axis, SP on the right
place ctia_ota       $AX    265.03 v     ;# 127.2..162.8 x 152.0..272.5, input bars at 215
place ctia_outpair   $AX    349.6  180   ;# 121.0..169.0 x 280.0..357.9, GP, SP and DP on the right
place ctia_trim      80.8   429.65 0     ;# 84.6..205.4 x 426.0..527.9
place ctia_bias      104.0  152.6  h     ;# 12.8..109.0 x 152.0..256.0, outputs on its right edge
place ctia_cmfb      181.0  130.0  0     ;# 180.0..277.2 x 127.5..285.0, inputs on its left
place ctia_rcomp     20.0   277.5  0     ;# 20.0..46.0 x 277.5..295.5, on GN
place ctia_rcomp     270.0  289.0  h     ;# 244.0..270.0 x 289.0..307.0, on GP, above the CMFB
place ctia_rcomp     266.0  340.0  h     ;# 240.0..266.0 x 340.0..358.0, on VREF

# X: THE OTA'S INPUTS, C2 AND THE PSEUDO-RESISTOR
# The array's bars (XP at 144.6, XN at 145.4, 0.3 apart) run on past its top edge and step onto
# metal4 lines 2.4 um apart, which climb over the OTA's tail to its input bars (INN at 215.13, INP at
# 215.83): 72 um each, alike. At the bottom the two cross once, X over X, to reach the
# pseudo-resistor's mirrored inputs, and run on down the axis to the pins.
wire m3 144.6 143.7 144.6 145.2
cut via3 144.6 145.2 0.16
wire m4 144.6 145.2 143.8 145.2
wire m4 143.8 145.2 143.8 215.83
stack 143.8 215.83 2 4
wire m3 145.4 143.7 145.4 146.7
cut via3 145.4 146.7 0.16
wire m4 145.4 146.7 146.2 146.7
wire m4 146.2 146.7 146.2 215.13
stack 146.2 215.13 2 4

wire m3 144.6 50.0 144.6 46.3
cut via3 144.6 46.3 0.16
wire m4 144.6 46.3 146.0 46.3
wire m4 146.0 46.3 146.0 0.3
stack 146.0 39.06 2 4
wire m3 145.4 50.0 145.4 43.3
wire m3 145.4 43.3 144.0 43.3
cut via3 144.0 43.3 0.16
wire m4 144.0 43.3 144.0 0.3
stack 144.0 39.06 2 4

# S: THE ARRAY'S SN BAR (LEFT) AND SP BAR (RIGHT) TO THE PSEUDO-RESISTOR'S ENDS, THE OUTPUT PAIR AND THE SERVO
foreach {xbar xend} {100.35 56.0 189.65 234.0} {
    stack $xend 39.06 2 3
    wire m3 $xend 39.06 $xend 48.0
    wire m3 $xend 48.0 $xbar 48.0
    wire m3 $xbar 48.0 $xbar 51.7
    wire m3 $xbar 142.6 $xbar 147.5
}
# SN up the left channel, to the output pair's SN strip, then round the servo's left edge to its pad
wire m3 100.35 147.5 114.5 147.5
cut via3 114.5 147.5 0.16
wire m4 114.5 147.5 114.5 320.0
wire m3 114.5 320.0 122.5 320.0
cut via3 114.5 320.0 0.16
cut via3 122.5 320.0 0.16
wire m4 122.5 320.0 124.5 320.0
cut via3 124.5 320.0 0.16
wire m3 114.5 306.0 97.0 306.0
cut via3 114.5 306.0 0.16
cut via3 97.0 306.0 0.16
wire m4 97.0 306.0 97.0 421.0
cut via3 97.0 421.0 0.16
wire m3 97.0 421.0 152.0 421.0
cut via3 152.0 421.0 0.16
wire m4 152.0 421.0 152.0 384.7
cut via3 152.0 384.7 0.16
# SP the mirror image, up the right channel
wire m3 189.65 147.5 172.0 147.5
cut via3 172.0 147.5 0.16
wire m4 172.0 147.5 172.0 364.0
wire m3 172.0 320.0 167.5 320.0
cut via3 172.0 320.0 0.16
cut via3 167.5 320.0 0.16
wire m4 167.5 320.0 165.5 320.0
cut via3 165.5 320.0 0.16
wire m3 172.0 364.0 193.0 364.0
cut via3 172.0 364.0 0.16
cut via3 193.0 364.0 0.16
wire m4 193.0 364.0 193.0 423.0
cut via3 193.0 423.0 0.16
wire m3 193.0 423.0 138.0 423.0
cut via3 138.0 423.0 0.16
wire m4 138.0 423.0 138.0 384.7
cut via3 138.0 384.7 0.16

# G: THE OTA'S OUTPUT STRIPS (OUTP = GN on the left, OUTN = GP on the right) TO M1'S GATES AND THE CMFB
wire m3 127.2 255.0 125.6 255.0
cut via3 125.6 255.0 0.16
wire m4 125.6 255.0 125.6 296.8
stack 125.6 296.8 2 4
wire m3 125.6 276.0 189.86 276.0
cut via3 125.6 276.0 0.16
# GN lands on the CMFB's own metal3 pad at the top of its GN pin
wire m3 189.86 276.0 189.86 269.0
wire m3 162.8 250.0 168.2 250.0
cut via3 168.2 250.0 0.16
wire m4 168.2 250.0 168.2 296.8
stack 168.2 296.8 2 4
wire m3 162.8 240.0 185.06 240.0
cut via2 185.06 240.0 0.14

# D: THE OUTPUTS, ROUND THE SERVO TO THE TRIM ARRAY'S BARS AND THE PINS
stack 122.0 299.6 2 3
wire m3 122.0 299.6 92.0 299.6
cut via3 92.0 299.6 0.16
wire m4 92.0 299.6 92.0 512.25
wire m4 92.0 512.25 123.8 512.25
stack 123.8 512.25 2 4
stack 92.0 440.0 3 4
wire m3 92.0 440.0 0.25 440.0
stack 168.0 299.6 2 3
wire m3 168.0 299.6 198.0 299.6
cut via3 198.0 299.6 0.16
wire m4 198.0 299.6 198.0 510.25
wire m4 198.0 510.25 163.5 510.25
stack 163.5 510.25 2 4
stack 198.0 440.0 3 4
wire m3 198.0 440.0 289.75 440.0

# TRIM PINS: the array's gate stubs run on to the top edge
foreach {x} {150.26 159.70 124.31 197.47 86.55} {
    rect m2 [expr {$x - 0.13}] 527.0 [expr {$x + 0.13}] 532.0
}

# BIAS LINES
# The bank's outputs leave its right edge on metal3 bars 1 um apart; each climbs a metal4 line of
# its own in the channel between the bank and the OTA.
# VBP: straight on into the OTA's tail gates, and up to the output pair and the servo
wire m3 109.0 175.1 135.35 175.1
wire m3 135.35 175.1 135.35 173.66
stack 135.35 173.66 1 3
cut via3 117.5 175.1 0.16
wire m4 117.5 175.1 117.5 304.0
wire m3 117.5 304.0 100.5 304.0
cut via3 117.5 304.0 0.16
cut via3 100.5 304.0 0.16
wire m4 100.5 304.0 100.5 416.34
cut via3 100.5 416.34 0.16
wire m3 100.5 416.34 118.77 416.34
stack 118.77 416.34 1 3
cut via3 100.5 362.0 0.16
wire m3 100.5 362.0 145.8 362.0
cut via3 145.8 362.0 0.16
wire m4 145.8 362.0 145.8 311.19
stack 145.8 311.19 2 4
# VBN1C: to the output pair's sink cascode
wire m3 109.0 170.1 119.0 170.1
cut via3 119.0 170.1 0.16
wire m4 119.0 170.1 119.0 360.5
cut via3 119.0 360.5 0.16
wire m3 119.0 360.5 137.0 360.5
cut via3 137.0 360.5 0.16
wire m4 137.0 360.5 137.0 309.88
stack 137.0 309.88 2 4
# VBN1: to the output pair's sinks, and on metal5 over the OTA to the CMFB's VB
wire m3 109.0 171.1 120.5 171.1
cut via3 120.5 171.1 0.16
wire m4 120.5 171.1 120.5 359.0
cut via3 120.5 359.0 0.16
wire m3 120.5 359.0 150.0 359.0
cut via3 150.0 359.0 0.16
wire m4 150.0 359.0 150.0 341.87
stack 150.0 341.87 1 4
stack 120.5 229.0 4 5
wire m5 120.5 229.0 212.0 229.0 1.6
stack 212.0 229.0 4 5
wire m4 212.0 229.0 212.0 253.5
cut via3 212.0 253.5 0.16
# VBPC: to the OTA's top cascodes, and on metal5 to the CMFB
wire m3 109.0 176.1 122.0 176.1
cut via3 122.0 176.1 0.16
wire m4 122.0 176.1 122.0 232.2
stack 122.0 232.2 4 5
wire m5 122.0 232.2 224.0 232.2 1.6
# down to the OTA's VBPC pin at both its ends, one drop beside each X line
stack 142.37 232.2 4 5
wire m4 142.37 232.2 142.37 195.9
stack 142.37 195.9 1 4
stack 147.63 232.2 4 5
wire m4 147.63 232.2 147.63 195.9
stack 147.63 195.9 1 4
stack 224.0 232.2 4 5
wire m4 224.0 232.2 224.0 258.5
cut via3 224.0 258.5 0.16
# VBN: to the OTA's sinks, over its OUTP strip on metal4
wire m3 109.0 173.1 123.5 173.1
cut via3 123.5 173.1 0.16
wire m4 123.5 173.1 123.5 253.64
wire m4 123.5 253.64 133.52 253.64
stack 133.52 253.64 1 4
# VBNC: to the OTA's bottom cascodes
wire m3 109.0 177.1 125.0 177.1
cut via3 125.0 177.1 0.16
wire m4 125.0 177.1 125.0 237.05
wire m4 125.0 237.05 142.9 237.05
stack 142.9 237.05 1 4
# IREF: down past the bank to its pin on the left edge
wire m3 109.0 172.1 110.5 172.1
cut via3 110.5 172.1 0.16
wire m4 110.5 172.1 110.5 149.5
cut via3 110.5 149.5 0.16
wire m3 110.5 149.5 0.25 149.5
# VPR: down the left of the array to the pseudo-resistor's gate rail
wire m3 109.0 180.1 111.5 180.1
cut via3 111.5 180.1 0.16
wire m4 111.5 180.1 111.5 151.2
cut via3 111.5 151.2 0.16
wire m3 111.5 151.2 87.5 151.2
cut via3 87.5 151.2 0.16
wire m4 87.5 151.2 87.5 23.56
stack 87.5 23.56 1 4
# VCM: from the bank's top to the servo's VCM bar and the pin on the left edge
stack 78.0 255.7 2 4
wire m4 78.0 255.7 78.0 400.0
cut via3 78.0 400.0 0.16
wire m3 78.0 400.0 145.0 400.0
cut via3 145.0 400.0 0.16
wire m4 145.0 400.0 145.0 385.7
cut via3 145.0 385.7 0.16
cut via3 78.0 270.0 0.16
wire m3 78.0 270.0 0.25 270.0

# RANGE AND THE ARRAY'S SUPPLY
# RANGE enters on the left edge level with the array's RANGE pin, and VDD reaches the array's pin from
# the left trunk, both on metal3 under the trunks and VPR.
wire m3 0.25 139.1 97.75 139.1
stack 6.5 136.1 3 4
wire m3 6.5 136.1 97.75 136.1

# SWITCHED COMPENSATION ON G AND VREF
# One ctia_rcomp a side on G, and one on the servo's VREF line. GN leaves its metal4 line below the
# output pair; GP steps over the CMFB's top edge. RANGE climbs the left edge and crosses on metal5
# above the output pair's VDD strap.
wire m3 45.35 278.5 125.6 278.5
cut via3 125.6 278.5 0.16
wire m3 168.2 278.5 176.0 278.5
cut via3 168.2 278.5 0.16
cut via3 176.0 278.5 0.16
wire m4 176.0 278.5 176.0 290.0
cut via3 176.0 290.0 0.16
wire m3 176.0 290.0 244.65 290.0
cut via3 10.5 139.1 0.16
wire m4 10.5 139.1 10.5 312.0
stack 10.5 312.0 4 5
wire m5 10.5 312.0 268.15 312.0 1.6
wire m3 236.0 341.0 240.65 341.0
cut via3 236.0 341.0 0.16
foreach {x y} {21.85 285.15 268.15 296.65 264.15 347.65} {
    stack $x 312.0 4 5
    wire m4 $x $y $x 312.0
    cut via3 $x $y 0.16
}

# SHIELDS: grounded metal4 lines either side of SN where it climbs beside the bias lines, tied to the
# VSS straps over them
wire m4 113.0 149.0 113.0 320.0
wire m4 116.0 149.0 116.0 320.0
stack 113.0 250.78 4 5
stack 116.0 250.78 4 5
wire m4 98.75 306.0 98.75 418.5
stack 98.75 349.95 4 5
# and either side of SP in the right channel, so that the two sides' S nets see alike
wire m4 170.0 149.0 170.0 362.0
wire m4 174.0 149.0 174.0 362.0
stack 170.0 349.95 4 5
stack 174.0 349.95 4 5

# CMFB: CMC from the OTA's tail, VREF from the servo's capacitor, both up to the CMFB's bars
stack 148.0 174.28 2 3
wire m3 148.0 174.28 178.0 174.28
cut via3 178.0 174.28 0.16
wire m4 178.0 174.28 178.0 226.0
cut via3 178.0 226.0 0.16
wire m3 178.0 226.0 218.0 226.0
cut via3 218.0 226.0 0.16
wire m4 218.0 226.0 218.0 257.5
cut via3 218.0 257.5 0.16
wire m4 175.0 393.0 175.0 398.0
cut via3 175.0 398.0 0.16
wire m3 175.0 398.0 236.0 398.0
cut via3 236.0 398.0 0.16
wire m4 236.0 398.0 236.0 254.5
wire m4 236.0 254.5 232.7 254.5
cut via3 232.7 254.5 0.16

# SUPPLIES
# Metal4 trunks up both edges (VSS outside), joined across the top on metal5; a metal5 strap from a
# trunk to each block's tap. No strap crosses the axis below y = 238, where X runs.
rect m4 1.0 2.0 4.0 531.0
rect m4 5.0 2.0 8.0 527.0
rect m4 282.0 2.0 285.0 527.0
rect m4 286.0 2.0 289.0 531.0
rect m5 1.0 529.5 289.0 531.5
rect m5 5.0 525.0 285.0 527.0
foreach x {2.5 286.5} { stack $x 530.5 4 5 }
foreach x {6.5 283.5} { stack $x 526.0 4 5 }
# VSS taps: pseudo-resistor, array, bank, OTA, output pair, servo, trim array (from the left trunk);
# CMFB (from the right)
foreach {x y lo} {60.02 13.16 1  96.0 60.0 3  29.98 152.5 1  158.95 250.78 1  161.54 349.95 1  145.02 372.25 1  84.91 470.0 1} {
    tap 2.5 $x $y $lo
}
wire m5 161.54 349.95 174.0 349.95 2.0
tap 2.5 23.7 278.5 3
tap 287.5 266.3 290.0 3
tap 287.5 262.3 341.0 3
wire m3 99.45 60.0 96.0 60.0
tap 287.5 230.0 235.94 1
# VDD taps: bank (from the left trunk); pseudo-resistor, OTA, output pair, servo, trim array, CMFB
# (from the right)
tap 6.5 15.99 202.53 1
foreach {x y lo} {230.02 25.9 1  156.52 207.02 1  150.0 294.5 2  172.6 406.2 1  204.95 470.0 2  226.3 283.05 1} {
    tap 283.5 $x $y $lo
}
tap 6.5 23.7 289.8 3
tap 283.5 266.3 301.3 3
tap 283.5 262.3 352.3 3

# PINS, in the subcircuit's order: on metal at the edge of the 290 x 532 um outline; VDD and VSS are
# the right-hand trunks
pin VDD m4 282.0 2.0 285.0 527.0 inout power
pin VSS m4 286.0 2.0 289.0 531.0 inout ground
pin INP m4 145.7 0.0 146.3 1.0 input signal
pin INN m4 143.7 0.0 144.3 1.0 input signal
pin OUTP m3 289.0 439.75 290.0 440.25 output signal
pin OUTN m3 0.0 439.75 1.0 440.25 output signal
pin VCM m3 0.0 269.75 1.0 270.25 output signal
pin IREF m3 0.0 149.25 1.0 149.75 input signal
pin TRIM4 m2 150.13 531.0 150.39 532.0 input signal
pin TRIM3 m2 159.57 531.0 159.83 532.0 input signal
pin TRIM2 m2 124.18 531.0 124.44 532.0 input signal
pin TRIM1 m2 197.34 531.0 197.60 532.0 input signal
pin TRIM0 m2 86.42 531.0 86.68 532.0 input signal
pin RANGE m3 0.0 138.85 1.0 139.35 input signal

select top cell
file mkdir build/layout
gds write build/layout/ctia.gds
property LEFclass BLOCK
lef write build/layout/ctia.lef -hide
quit -noprompt
