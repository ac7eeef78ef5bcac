# Vesta core layout

snap internal
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
# Start from an empty folder, because load would read an old cell back.
file delete -force [file join $build mag]
file mkdir [file join $build gds] [file join $build mag]
cd [file join $build mag]

# Convert um to Magic's internal unit of 5 nm
proc um {args} {
    lmap value $args {expr {int(round($value * 200.0))}}
}

# Rails and rows shared by both cells, in um
# n devices hang from ntop and ck runs at track0 in both cells. Each cell
# stands its p row on its own channel. The 4 um capacitor of the pd delay is
# the tallest n device and sets the height of the n row.
set rail 0.48
set ntop 5.4
set track0 5.9
set vddBottom 19.2

# Paint in internal units and in um
proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc rect {layer args} {
    paint_box $layer {*}[um {*}$args]
}

# Rectangle of the given half sizes around a point
proc around {x y dx dy} {
    list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Open a cell and read the model, w and l of its devices from the schematic
proc begin {name} {
    global root cell sizes
    set cell $name
    set sizes [dict create]
    set channel [open [file join $root cells $name.spice] r]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> device model w l]} {
            dict set sizes [string tolower $device] [list $w $l $model]
        }
    }
    close $channel
    load $name
    box values 0 0 0 0
}

# Read the rectangles of a saved cell, layer by layer
proc read_mag {cell} {
    set channel [open $cell.mag r]
    set layers [dict create]
    set layer ""
    foreach line [split [read $channel] \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {[regexp {^rect (-?\d+ -?\d+ -?\d+ -?\d+)$} $line -> rect]} {
            dict lappend layers $layer $rect
        }
    }
    close $channel
    return $layers
}

# Bounding box of a cell's layers
proc bounds {layers} {
    foreach {x1 y1 x2 y2} [concat {*}[concat {*}[dict values [dict remove $layers checkpaint nwell]]]] {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Make one kit device, return to the current cell and return the device's name
proc make_device {generator args} {
    global made cell
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        set made($key) [magic::gencell_makecell sky130::$generator {*}$args]
        load $made($key)
        save $made($key)
    }
    load $cell
    return $made($key)
}

# Place a cell with its bounding box at a lower-left corner
# The orientation is 0, 90 (clockwise) or h (mirrored). Returns the placed layers.
proc place {cell instance orient left bottom} {
    set placed [dict map {layer rects} [read_mag $cell] {
        lmap rect $rects {
            lassign $rect x1 y1 x2 y2
            switch $orient {
                90 {list $y1 [expr {-$x2}] $y2 [expr {-$x1}]}
                h {list [expr {-$x2}] $y1 [expr {-$x1}] $y2}
                default {set rect}
            }
        }
    }]
    lassign [bounds $placed] x1 y1
    set dx [expr {$left - $x1}]
    set dy [expr {$bottom - $y1}]
    box values $dx $dy $dx $dy
    getcell $cell $orient child 0 0 parent $dx $dy
    identify $instance
    dict map {layer rects} $placed {
        lmap rect $rects {
            lassign $rect x1 y1 x2 y2
            list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
    }
}

# Place a transistor of the current cell at a left edge in um
# An n device hangs from ntop and a p device stands on pbottom, unless a
# bottom is given. Its diffusion columns become pins NAME.0 and NAME.1, and
# its gate pin NAME.g ends an m1 bar 0.45 um right of NAME.1, or with gate c
# sits on the first contact. The script stops when a resized device no longer fits.
proc device {name side left {bottom {}} {gate r}} {
    global sizes cell ntop pbottom pin rail vddBottom rowEnd
    lassign [dict get $sizes $name] w l model
    set made [make_device $model w [expr {double($w)}] l $l nf 1 guard 0 topc [expr {$side eq "n"}] botc [expr {$side eq "p"}]]
    lassign [bounds [read_mag $made]] x1 y1 x2 y2
    if {$bottom ne {}} {
        set y [um $bottom]
    } else {
        set y [expr {$side eq "n" ? [um $ntop] - ($y2 - $y1) : [um $pbottom]}]
        if {$y < [um [expr {$rail + 0.3}]] || $y + $y2 - $y1 > [um [expr {$vddBottom - 0.3}]]} {
            error "$name: too tall for its row"
        }
    }
    set layers [place $made $name 0 [um $left] $y]
    foreach index {0 1} column [lsort -integer -index 0 [dict get $layers ${side}diffc]] {
        lassign $column c1 r1 c2 r2
        # The via sits at the channel end of the column, 0.16 um from the gate bar.
        set y [expr {$side eq "n" ? max(($r1 + $r2) / 2, $r2 - 32) : min(($r1 + $r2) / 2, $r1 + 32)}]
        set pin($name.$index) [list [expr {($c1 + $c2) / 2}] $y v $side $r1 $r2]
    }
    lassign [lindex [lsort -integer -index 0 [dict get $layers polycont]] 0] g1 h1 g2 h2
    set y [expr {($h1 + $h2) / 2}]
    if {$gate eq "c"} {
        set pin($name.g) [list [expr {($g1 + $g2) / 2}] $y h $side]
        return
    }
    set x [expr {[lindex $pin($name.1) 0] + [um 0.45]}]
    set pin($name.g) [list $x $y h $side]
    set bar [expr {$x + [um 0.18]}]
    paint_box m1 [expr {$g1 - 12}] [expr {$h1 - 6}] $bar [expr {$h2 + 6}]

    # Check the spacing to the device on the left, diffusion and gate bar
    if {[info exists rowEnd($cell,$side)]} {
        lassign $rowEnd($cell,$side) diffusion end
        if {[um $left] < $diffusion + [um 0.27] || $g1 - 12 < $end + [um 0.14]} {
            error "$name: too close to the device on its left"
        }
    }
    set rowEnd($cell,$side) [list [expr {[um $left] + $x2 - $x1}] $bar]
}

# Offset in um from the left end of the rows
proc at {offset} {
    global x0
    expr {$x0 + $offset}
}

# Place a row of devices, given as names and offsets
proc row {side devices} {
    foreach {name offset} $devices {
        device $name $side [at $offset]
    }
}

# via1 centred on a point, with m1 carried along a column (v) or a bar (h)
proc via1 {x y metal1} {
    set half [um 0.13]
    set long [expr {$half + 10}]
    paint_box via1 {*}[around $x $y $half $half]
    paint_box m2 {*}[around $x $y $half $long]
    paint_box m1 {*}[expr {$metal1 eq "h" ? [around $x $y $long $half] : [around $x $y $half $long]}]
}

# m2 riser with a via1 at each end
proc riser {x y1 y2 {metal1 v}} {
    via1 $x $y1 $metal1
    via1 $x $y2 h
    paint_box m2 [expr {$x - [um 0.07]}] $y1 [expr {$x + [um 0.07]}] $y2
}

# Riser from a pin up to a height, then m1 across from x
proc reach {name x y} {
    global pin
    lassign $pin($name) column from
    riser $column $from $y
    paint_box m1 $x [expr {$y - 23}] $column [expr {$y + 23}]
}

# Channel level in um
proc level {index} {
    global track0 pitch
    expr {$track0 + $index * $pitch}
}

# m1 track at a height in um with a riser from each pin
# The track runs 0.2 um past its outer risers, or to the edges given in um.
# Returns its rectangle.
proc track {height pins {left {}} {right {}}} {
    global pin
    set y [um $height]
    foreach name $pins {
        lassign $pin($name) x from metal1
        riser $x $from $y $metal1
        lappend xs $x
    }
    set x1 [expr {$left eq {} ? [tcl::mathfunc::min {*}$xs] - [um 0.2] : [um $left]}]
    set x2 [expr {$right eq {} ? [tcl::mathfunc::max {*}$xs] + [um 0.2] : [um $right]}]
    set box [list $x1 [expr {$y - [um 0.13]}] $x2 [expr {$y + [um 0.13]}]]
    paint_box m1 {*}$box
    return $box
}

# m1 from columns to the rail of their row
proc strap {args} {
    global pin rail vddBottom
    foreach name $args {
        lassign $pin($name) x y metal1 side
        paint_box m1 [expr {$x - 23}] $y [expr {$x + 23}] [um [expr {$side eq "n" ? $rail : $vddBottom}]]
    }
}

# m1 across the gap between neighbouring columns, given in pairs
# It lies at the channel end of the shorter column.
proc bridge {args} {
    global pin
    foreach pair $args {
        lassign $pin([lindex $pair 0]) x1 y1 metal1 side r1 r2
        lassign $pin([lindex $pair 1]) x2 y2 metal1 side s1 s2
        set low [expr {$side eq "n" ? min($r2, $s2) - 46 : max($r1, $s1)}]
        paint_box m1 [expr {$x1 - 23}] $low [expr {$x2 + 23}] [expr {$low + 46}]
    }
}

# Label a rectangle in internal units and make it a port if asked
proc tag {name layer box {port 0}} {
    global ports cell
    paint_box $layer {*}$box
    label $name FreeSans 40 0 0 0 c $layer
    if {$port} {
        set ports($cell,$name) [list $layer {*}$box]
        port make
    }
}

# Tap strip on diffusion and local interconnect, centred at a height in um
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    foreach layer [list $contact li mcon] {
        set inset [expr {$layer eq "li" ? 0.04 : 0.12}]
        rect $layer [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    }
}

# Supply rails of a cell from 0 to a right edge in um, tap strips and n-well
# The vdd strip stays inside the well, which starts 0.2 um below the p row.
proc rails {right wellLeft wellRight wellTop} {
    global rail vddBottom pbottom
    rect m1 0 0 $right $rail
    tap psubdiff psc 0.3 [expr {$right - 0.3}] [expr {$rail / 2}]
    rect m1 0 $vddBottom $right [expr {$vddBottom + $rail}]
    tap nsubdiff nsc [expr {$wellLeft + 0.4}] [expr {$wellRight - 0.4}] [expr {$vddBottom + $rail / 2}]
    tag vss m1 [um 0 0 1 $rail] 1
    tag vdd m1 [um 0 $vddBottom 1 [expr {$vddBottom + $rail}]] 1
    rect nwell $wellLeft [expr {$pbottom - 0.2}] $wellRight $wellTop
}

# Substrate tap ring in um, open at the bottom, where the vss strip closes it
# Contacts stop 0.7 um short of the corners so that the strips' contact
# arrays do not crowd each other.
proc tap_ring {x1 y1 x2 y2} {
    set width 0.41
    rect psubdiff $x1 [expr {$y2 - $width}] $x2 $y2
    rect psubdiff $x1 $y1 [expr {$x1 + $width}] $y2
    rect psubdiff [expr {$x2 - $width}] $y1 $x2 $y2
    rect psc [expr {$x1 + 0.7}] [expr {$y2 - 0.29}] [expr {$x2 - 0.7}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.62}] [expr {$y2 - 0.29}] [expr {$x2 - 0.62}] [expr {$y2 - 0.12}]
    foreach left [list $x1 [expr {$x2 - $width}]] {
        rect psc [expr {$left + 0.12}] [expr {$y1 + 0.7}] [expr {$left + 0.29}] [expr {$y2 - 0.7}]
        rect li [expr {$left + 0.12}] [expr {$y1 + 0.62}] [expr {$left + 0.29}] [expr {$y2 - 0.62}]
    }
}

# Receiver
begin vesta_rx
set ring 0.1

# Coupling capacitor at the left, bottom-plate contact at the left edge
lassign [dict get $sizes xcc] w l
set capacitor [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
set layers [place $capacitor xcc h [um [expr {$ring + 1.0}]] [um [expr {$rail + 0.8}]]]
lassign [lmap value [bounds $layers] {expr {$value / 200.0}}] ccLeft ccBottom ccRight ccTop
tag in m3 [um [expr {$ccLeft + 0.1}] [expr {$ccBottom + 1}] [expr {$ccLeft + 1}] [expr {$ccBottom + 2}]] 1
set topPlate [lindex [dict get $layers mimcapcontact] 0]

# Rows start 1 um right of the capacitor
set x0 [expr {$ccRight + 1.0}]
set pitch 0.5
set pbottom [expr {[level 10] + 0.6}]

# n row: pd delay and gate drive, then the fast-start gate and the three
# stages, each gate in line with the p device that shares it
row n {
    xbleed 0.0 xhcap 13.4 xdin 18.6 xfbn 20.0 xfn 21.4 xtgn 22.8
    xclamp 24.2 xn1a 25.65 xn1b 27.05 xn2a 31.55 xn2b 32.95 xn3 37.15
}

# p row: the two stage-1 fingers between their switches, x1 shared in the
# middle, then stage 2 with its replica switch in the same orientation, and
# stage 3
row p {
    xdip 1.0 xhold 2.4 xfbp 3.8 xfp 5.2 xtgp 22.8 xswa 24.2 xp1a 25.6
    xp1b 27.0 xswb 28.7 xrep2a 30.1 xp2a 31.5 xp2b 32.9 xrep2b 34.6 xp3 37.1
}

# Supplies and neighbours
strap xbleed.1 xhcap.0 xhcap.1 xdin.1 xfbn.0 xfn.1 xclamp.1 xn1a.0 xn1b.1 xn2a.0 xn2b.1 xn3.0
strap xdip.1 xhold.0 xfbp.1 xfp.0 xswa.0 xswb.1 xrep2a.0 xrep2b.1 xp3.0
bridge {xtgn.1 xclamp.0} {xn1a.1 xn1b.0} {xswa.1 xp1a.0} {xp1a.1 xp1b.0} {xp1b.1 xswb.0}
bridge {xrep2a.1 xp2a.0} {xn2a.1 xn2b.0} {xp2a.1 xp2b.0} {xp2b.1 xrep2b.0}

# Channel, ck lowest at the right edge, a grounded track between x1 and g
set right [at 39.3]
tag ck m1 [track [level 0] {xn3.1 xp3.1} {} $right] 1

# Shield ck from x1 with a grounded m2 column between stages 2 and 3
# Without it 0.4 fF from ck to x1 closes a positive loop around the two
# DC-coupled stages, and the gain at x1 peaks near 60 MHz at ss_hot.
set shield [um [at 36.45]]
via1 $shield [um [expr {$rail / 2}]] h
paint_box m2 [expr {$shield - [um 0.15]}] [um [expr {$rail / 2}]] [expr {$shield + [um 0.15]}] [um [expr {$pbottom - 0.3}]]
tag x2 m1 [track [level 1] {xn2a.1 xp2a.1 xn3.g xp3.g}]
tag x1 m1 [track [level 2] {xtgn.1 xtgp.1 xn1a.1 xp1a.1 xn2a.g xp2a.g xn2b.g xp2b.g}]
track [level 3] {xn1a.0 xrep2a.g xrep2b.g} [at 22.5] [at 35.6]
tag g m1 [track [level 4] {xtgn.0 xtgp.0 xn1a.g xp1a.g xn1b.g xp1b.g}]
tag pd m1 [track [level 5] {xdip.g xdin.g xclamp.g xswa.g xswb.g} {} $right] 1
track [level 6] {xfp.1 xfn.0 xtgn.g}
track [level 7] {xfbp.0 xfbn.1 xfn.g xfp.g xtgp.g}
track [level 8] {xbleed.0 xhold.1 xhcap.g xfbn.g xfbp.g}
track [level 9] {xbleed.g xdin.0 xdip.0 xhold.g}
track [level 10] {xswa.1 xswb.0}
track [level 10] {xrep2a.1 xrep2b.0}

# Feedback resistor above the vdd rail, segments running left to right
# Its ends lie on the right, over stage 1, where x1 and g come up.
set segments 16
lassign [dict get $sizes xrfb] w l
set resistor [make_device sky130_fd_pr__res_high_po_0p35 w $w l [expr {$l / double($segments)}] nx $segments guard 0]
lassign [bounds [read_mag $resistor]] x1 y1 x2 y2
set layers [place $resistor xrfb 90 [expr {[um [at 25.7]] - ($y2 - $y1)}] [um [expr {$vddBottom + $rail + 1.2}]]]
lassign [bounds $layers] rfbLeft rfbBottom rfbRight rfbTop
set leftPads {}
set rightPads {}
foreach head [lsort -integer -index 1 [dict get $layers viali]] {
    lassign $head a b c d
    set group [expr {$a < ($rfbLeft + $rfbRight) / 2 ? "leftPads" : "rightPads"}]
    lappend $group [list [expr {$a - 6}] [expr {$b - 6}] [expr {$c + 6}] [expr {$d + 6}]]
}
if {[llength $rightPads] != $segments} {
    error "xrfb: [llength $rightPads] contacts on the right, expected $segments"
}

# Join the segments, alternately at the left and right ends
for {set index 0} {$index < $segments - 1} {incr index} {
    set pads [expr {$index % 2 == 0 ? $leftPads : $rightPads}]
    lassign [lindex $pads $index] a b c d
    lassign [lindex $pads $index+1] e f g h
    paint_box m1 [expr {max($a, $e)}] $b [expr {min($c, $g)}] $h
}

# x1 end down to xp1a, g end down to the gate of xp1b
foreach {end target} {0 xp1a.1 end xp1b.g} {
    lassign [lindex $rightPads $end] a b c d
    set y [expr {($b + $d) / 2}]
    reach $target $a $y
}

# Top plate of Cc to the g riser in metal 4
set x [lindex $pin(xp1b.g) 0]
set y [expr {$y - [um 1.5]}]
set via3 [expr {$x - [um 0.7]}]
box values {*}[around $x $y [um 0.14] [um 0.14]]
sky130::via2_draw
paint_box m3 [expr {$via3 - [um 0.21]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.19]}] [expr {$y + [um 0.19]}]
box values {*}[around $via3 $y [um 0.16] [um 0.16]]
sky130::via3_draw
paint_box m4 [expr {[lindex $topPlate 2] - [um 1]}] [expr {$y - [um 0.4]}] [expr {$via3 + [um 0.2]}] [expr {$y + [um 0.4]}]

# Rails, well and the substrate ring
set top [expr {max($ccTop + 0.8, $rfbTop / 200.0 + 0.9)}]
rails $right [at 0.6] [expr {$right - 1.0}] [expr {$vddBottom + $rail + 0.4}]
tap_ring $ring 0 [expr {$right - $ring}] $top
set rxRight $right
save $cell

# Divider
begin vesta_div2
set x0 0

# n row: n1 hold at the left edge with its inverter, then the clocked
# devices, stages 2 and 3, the q keeper and the pd switch
row n {
    xmhn 0.4 xmh2 1.8 xmh1 3.2 xm9 4.6 xm8 6.0 xm6 7.4 xmn1 8.8 xm5 10.2
    xm3 11.9 xmkn 13.3 xmin 14.7 xmpd 16.1
}

# p row, clocked devices at the left, low over a channel of eight levels
set pitch 0.5
set pbottom [expr {[level 7] + 0.6}]
row p {xmhp 0.85 xm2 5.05 xm1 6.45 xm4 7.6 xmp1 9.1 xm7 10.5 xmip 11.9 xmkp 13.3}

# Keeper limiters above the vdd rail, gates to vss
device xmlp2 p 4.98 [expr {$vddBottom + $rail + 0.2}] c
device xmlp p 4.98 [expr {$vddBottom + $rail + 1.6}] c

# Supplies and neighbours
strap xmhn.1 xmh2.0 xm9.0 xm6.0 xm3.1 xmin.1 xmpd.1 xmhp.1 xm1.1 xm4.0 xmp1.1 xm7.0 xmip.0
bridge {xmh2.1 xmh1.0} {xm9.1 xm8.0} {xm6.1 xmn1.0} {xmn1.1 xm5.0} {xm2.1 xm1.0} {xm4.1 xmp1.0}

# Channel, ck lowest to meet the receiver, pd at level 5 to meet it too
tag ck m1 [track [level 0] {xmh2.g xm8.g xm6.g xm2.g xm4.g} 0] 1
# x2 and qn share a level at separate places
track [level 1] {xm6.1 xm5.1}
track [level 1] {xmip.1 xmkn.g xmkp.g xmin.0}
tag n3 m1 [track [level 2] {xm9.1 xmn1.g xmkn.0}]
tag n1 m1 [track [level 3] {xmhn.g xmhp.g xmh1.1 xm5.g xm3.0 xm2.0}]
tag n2 m1 [track [level 4] {xm9.g xmn1.1 xm4.1 xm7.g}]
tag pd m1 [track [level 5] {xmpd.g} 0] 1
# n1b and a grounded shield between n2 and q share a level
track [level 6] {xmhn.0 xmhp.0 xmh1.g}
set shield [track [level 6] {xm6.0} 6.8 11.8]
tag q m1 [track [level 7] {xm8.1 xm3.g xmkn.1 xmin.g xm1.g xmp1.g xm7.1 xmip.g xmkp.0 xmpd.0}] 1

# Limiters: kp2 between their left columns, kp down to xmkp, gates to the shield
# Their gate contacts run the whole length, so the columns are reached in m2.
lassign $pin(xmlp.0) x y
riser $x [lindex $pin(xmlp2.0) 1] $y
lassign $pin(xmlp2.1) x y
riser $x $y [um [expr {$vddBottom + $rail / 2}]]
lassign $pin(xmlp.1) x y
reach xmkp.1 $x $y
set x [um 9.5]
riser $x [expr {[lindex $shield 1] + [um 0.13]}] [lindex $pin(xmlp.g) 1] h
via1 $x [lindex $pin(xmlp2.g) 1] h

# Rails and well
set right 17.8
rails $right 0.6 [expr {$right - 0.2}] [expr {$vddBottom + $rail + 3.4}]
save $cell

# Write the leaves
foreach cell {vesta_rx vesta_div2} {
    load $cell
    gds write [file join $build gds $cell.gds]
}

# Core: the two cells abut, ck and the rails meet at the shared edge
# The leaves are read back from their own GDS and copied unchanged, because
# Magic drops the resistor marker (86/20) of Rfb when it writes the receiver
# as a subcell from memory, and Rfb then extracts as res_generic_po.
load vesta_scratch
foreach name [cellname list allcells] {
    if {$name ne "vesta_scratch"} {
        cellname delete $name
    }
}
gds readonly true
foreach name {vesta_rx vesta_div2} {
    gds read [file join $build gds $name.gds]
}
load vesta_core
box values 0 0 0 0
getcell vesta_rx child 0 0 parent 0 0
identify xrx
set edge [um $rxRight]
box values $edge 0 $edge 0
getcell vesta_div2 child 0 0 parent $edge 0
identify xdiv

# Repeat the ports' labels in the core over the leaves' own shapes
set cell vesta_core
foreach {name leaf dx} [list in vesta_rx 0 pd vesta_rx 0 vdd vesta_rx 0 vss vesta_rx 0 q vesta_div2 $edge] {
    lassign $ports($leaf,$name) layer x1 y1 x2 y2
    tag $name $layer [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2] 1
}
gds write [file join $build gds vesta_core.gds]
quit -noprompt
