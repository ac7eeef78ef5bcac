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

# Draw the schematic's parallel fingers of one device as a single device on
# shared diffusion, named after them
# The fingers are the devices whose names are the stem and one letter.
proc merge {stem {fingers {}}} {
    global sizes
    if {$fingers eq {}} {
        set fingers [fingers $stem]
    }
    if {$fingers eq {}} {
        error "$stem: no such device"
    }
    lassign [dict get $sizes [lindex $fingers 0]] w l model
    foreach finger $fingers {
        if {[lrange [dict get $sizes $finger] 0 2] ne [list $w $l $model]} {
            error "$finger: not the size of the other fingers of $stem"
        }
    }
    # Below 0.26 um the generator puts every second gate contact on the far
    # side, where the columns' straps run.
    if {[llength $fingers] > 1 && $l < 0.26} {
        error "$stem: fingers shorter than 0.26 um cannot share diffusion here"
    }
    dict set sizes $stem [list $w $l $model [llength $fingers]]
}

# Fingers of a device, one unless merge drew it on shared diffusion
proc finger_count {name} {
    global sizes
    set fingers [lindex [dict get $sizes $name] 3]
    expr {$fingers eq {} ? 1 : $fingers}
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
# The orientation is 0, 90 (clockwise), 270 or h (mirrored). Returns the placed layers.
proc place {cell instance orient left bottom} {
    set placed [dict map {layer rects} [read_mag $cell] {
        lmap rect $rects {
            lassign $rect x1 y1 x2 y2
            switch $orient {
                90 {list $y1 [expr {-$x2}] $y2 [expr {-$x1}]}
                270 {list [expr {-$y2}] $x1 [expr {-$y1}] $x2}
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
# bottom is given. Its diffusion columns become pins NAME.0 to NAME.N for N
# fingers, and its gate pin NAME.g ends an m1 bar 0.45 um right of the last
# column, across every finger's contact, or with gate c
# sits on the first contact. The script stops when a resized device no longer fits.
proc device {name side left {bottom {}} {gate r}} {
    global sizes cell ntop pbottom pin rail vddBottom rowEnd
    lassign [dict get $sizes $name] w l model
    set fingers [finger_count $name]
    set made [make_device $model w [expr {double($w)}] l $l nf $fingers guard 0 topc [expr {$side eq "n"}] botc [expr {$side eq "p"}]]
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
    set index 0
    foreach column [lsort -integer -index 0 [dict get $layers ${side}diffc]] {
        lassign $column c1 r1 c2 r2
        # The via sits at the channel end of the column, 0.16 um from the gate bar.
        set y [expr {$side eq "n" ? max(($r1 + $r2) / 2, $r2 - 32) : min(($r1 + $r2) / 2, $r1 + 32)}]
        set pin($name.$index) [list [expr {($c1 + $c2) / 2}] $y v $side $r1 $r2]
        incr index
    }
    lassign [lindex [lsort -integer -index 0 [dict get $layers polycont]] 0] g1 h1 g2 h2
    set y [expr {($h1 + $h2) / 2}]
    if {$gate eq "c"} {
        set pin($name.g) [list [expr {($g1 + $g2) / 2}] $y h $side]
        return
    }
    set x [expr {[lindex $pin($name.$fingers) 0] + [um 0.45]}]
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
    return [expr {($x2 - $x1) / 200.0}]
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

# Place devices side by side from an offset, each 0.67 um past the last
# That leaves room for the gate bar on the right of each device.
proc pack {side start names} {
    set left [at $start]
    foreach name $names {
        set left [expr {$left + [device $name $side $left] + 0.67}]
    }
    return [expr {$left - [at 0]}]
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
# The script stops where risers of two nets would touch, because a riser
# from the p row and one from the n row can meet in the channel. Risers of
# one track share a net.
proc riser {x y1 y2 {metal1 v} {net {}}} {
    global risers cell
    if {$net eq {}} {
        set net [incr ::nets]
    }
    set low [expr {min($y1, $y2) - [um 0.18]}]
    set high [expr {max($y1, $y2) + [um 0.18]}]
    foreach {other from to owner} [expr {[info exists risers($cell)] ? $risers($cell) : {}}] {
        if {$owner ne $net && $other != $x && abs($other - $x) < [um 0.34] && $from < $high && $to > $low} {
            error "risers at [expr {$x / 200.0}] ($net) and [expr {$other / 200.0}] um ($owner) would touch"
        }
    }
    lappend risers($cell) $x $low $high $net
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
    set net [expr {[llength $pins] > 0 ? "track of [lindex $pins 0]" : [incr ::nets]}]
    foreach name $pins {
        lassign $pin($name) x from metal1
        riser $x $from $y $metal1 $net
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

# Join columns in m2 at the channel end or the far end and name the via of
# the middle column, or of the first or last, TAG
# At the far end the bar runs at the lowest height that every column reaches.
proc gather {tag end pins {tie middle}} {
    global pin
    set ys {}
    foreach name $pins {
        lassign $pin($name) x y metal1 side r1 r2
        if {$end eq "far"} {
            set y [expr {$side eq "n" ? $r1 + 32 : $r2 - 32}]
        }
        lappend ys $y
    }
    set y [expr {$side eq "n" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
    set xs {}
    foreach name $pins {
        lassign $pin($name) x
        via1 $x $y v
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    paint_box m2 [expr {[lindex $xs 0] - [um 0.13]}] [expr {$y - [um 0.13]}] [expr {[lindex $xs end] + [um 0.13]}] [expr {$y + [um 0.13]}]
    set index [switch $tie {first {expr 0} last {expr {[llength $xs] - 1}} default {expr {[llength $xs] / 2}}}]
    set pin($tag) [list [lindex $xs $index] $y v $side $r1 $r2]
}

# Devices drawn from the schematic's fingers of one stem, in order
proc fingers {stem} {
    global sizes
    lsort [lsearch -all -inline -regexp [dict keys $sizes] "^$stem\[a-z\]?\$"]
}

# One column of each device
proc column {index names} {
    lmap name $names {string cat $name . $index}
}

# Columns of a device from a first one, every second one
proc columns {name first} {
    set names {}
    for {set index $first} {$index <= [finger_count $name]} {incr index 2} {
        lappend names $name.$index
    }
    return $names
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

# Kit cell of a schematic resistor in segments
proc resistor_block {name segments} {
    global sizes
    lassign [dict get $sizes $name] w l
    make_device sky130_fd_pr__res_high_po_0p35 w $w l [expr {$l / double($segments)}] nx $segments guard 0
}

# Height of a resistor block in um, its width once turned
proc resistor_height {name segments} {
    lassign [bounds [read_mag [resistor_block $name $segments]]] x1 y1 x2 y2
    expr {($y2 - $y1) / 200.0}
}

# Serpentine res_high_po of a schematic resistor, in segments joined alternately
# Returns the two free ends as points in internal units, the end of the
# lowest (or leftmost) segment first. Orientation 0 leaves both ends at the
# bottom, 90 at the right and 270 at the left, for an even count.
proc resistor {name segments orient left bottom} {
    set made [resistor_block $name $segments]
    set layers [place $made $name $orient $left $bottom]
    lassign [bounds $layers] x1 y1 x2 y2
    set ::extent($name) [list $x1 $y1 $x2 $y2]

    # Sort the contact heads along the row, split by the side they sit on
    set across [expr {$orient eq "0" ? 0 : 1}]
    set along [expr {1 - $across}]
    set middle [expr {$across == 0 ? ($y1 + $y2) / 2 : ($x1 + $x2) / 2}]
    set near {}
    set far {}
    foreach head [lsort -integer -index $across [dict get $layers viali]] {
        lassign $head a b c d
        set pad [list [expr {$a - 6}] [expr {$b - 6}] [expr {$c + 6}] [expr {$d + 6}]]
        set position [expr {$across == 0 ? ($b + $d) / 2 : ($a + $c) / 2}]
        if {($orient eq "0" && $position > $middle) || ($orient eq "90" && $position < $middle) || ($orient eq "270" && $position > $middle)} {
            lappend near $pad
        } else {
            lappend far $pad
        }
    }
    if {[llength $far] != $segments || [llength $near] != $segments} {
        error "$name: [llength $far] and [llength $near] contacts, expected $segments each"
    }

    # Join neighbours, first on the inner side, so both ends stay outside
    for {set index 0} {$index < $segments - 1} {incr index} {
        set pads [expr {$index % 2 == 0 ? $near : $far}]
        lassign [lindex $pads $index] a b c d
        lassign [lindex $pads $index+1] e f g h
        paint_box m1 [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]
    }
    lmap pad [list [lindex $far 0] [lindex $far end]] {
        lassign $pad a b c d
        list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
    }
}

# Stack of via2 at a point and via3 0.7 um left of it, with m4 from a plate
# edge on the left
proc plate_via {x y edge} {
    set via3 [expr {$x - [um 0.7]}]
    box values {*}[around $x $y [um 0.14] [um 0.14]]
    sky130::via2_draw
    paint_box m3 [expr {$via3 - [um 0.21]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.19]}] [expr {$y + [um 0.19]}]
    box values {*}[around $via3 $y [um 0.16] [um 0.16]]
    sky130::via3_draw
    paint_box m4 $edge [expr {$y - [um 0.4]}] [expr {$via3 + [um 0.2]}] [expr {$y + [um 0.4]}]
}

# via1, via2 and via3 stacked at a point
proc stack {x y} {
    via1 $x $y h
    paint_box m3 {*}[around $x $y [um 0.25] [um 0.25]]
    box values {*}[around $x $y [um 0.14] [um 0.14]]
    sky130::via2_draw
    box values {*}[around $x $y [um 0.16] [um 0.16]]
    sky130::via3_draw
}

# m2 from a pin up to a height, where a via2 meets metal 3
proc lift {name y} {
    global pin
    lassign $pin($name) x from metal1
    via1 $x $from $metal1
    paint_box m2 [expr {$x - [um 0.1]}] $from [expr {$x + [um 0.1]}] $y
    box values {*}[around $x $y [um 0.14] [um 0.14]]
    sky130::via2_draw
}

# Riser from a pin up to a height, then m2 across to a resistor end at x
# It crosses another resistor's metal 1 joins without touching them.
proc reach_over {name x y} {
    global pin
    lassign $pin($name) column from metal1
    via1 $column $from $metal1
    paint_box m2 [expr {$column - [um 0.13]}] $from [expr {$column + [um 0.13]}] [expr {$y + [um 0.13]}]
    paint_box m2 $x [expr {$y - [um 0.13]}] $column [expr {$y + [um 0.13]}]
    via1 $x $y h
}

# Metal 3 from a pin up to a height, over the rows' metal 2
proc climb {name y} {
    global pin
    lassign $pin($name) x from metal1
    via1 $x $from $metal1
    box values {*}[around $x $from [um 0.14] [um 0.14]]
    sky130::via2_draw
    paint_box m3 [expr {$x - [um 0.15]}] $from [expr {$x + [um 0.15]}] $y
}

# Receiver
begin vesta_rx
set ring 0.1

# Cn at the left, bottom-plate contact at the left edge
lassign [dict get $sizes xcn] w l
set capacitor [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
set layers [place $capacitor xcn h [um [expr {$ring + 1.0}]] [um [expr {$rail + 0.8}]]]
lassign [lmap value [bounds $layers] {expr {$value / 200.0}}] cnLeft cnBottom cnRight cnTop
tag in m3 [um [expr {$cnLeft + 0.1}] [expr {$cnBottom + 1}] [expr {$cnLeft + 1}] [expr {$cnBottom + 2}]] 1
set cnPlate [lindex [dict get $layers mimcapcontact] 0]

# Rows start 7.2 um right of Cn, which leaves room for Rref and gn's vias
set x0 [expr {$cnRight + 7.2}]
set pitch 0.5
set pbottom [expr {[level 15] + 0.6}]

# Loop pfets and stage 1 on shared drains, stage 1's nfet split in two
# around the replica, with dummies the size of a finger at both ends
merge xp1
merge xm3
merge xm4
set stage1 [fingers xn1]
set half [expr {([llength $stage1] + 1) / 2}]
merge xn1l [lrange $stage1 0 $half-1]
merge xn1r [lrange $stage1 $half end]
foreach name {xdummya xdummyb} {
    dict set sizes $name [dict get $sizes [lindex $stage1 0]]
}
set switch1 [fingers xsw1]
set switch2 [fingers xsw2]
set stage2 [fingers xp2]
set replica [fingers xn2]
set ckp [fingers xp3]
set ckn [fingers xn3]

# n row: pd delay, reference, then the signal block: fast-start gates,
# stage 1 around the replica, clamp, gp2's gate and the ck stage
set end [pack n 0.4 {xdin xlaten xbleed xhcap xnandn1 xnandn2 xfn}]
set end [pack n [expr {$end + 1.8}] {xkick xsense xsoff xparkl xm1 xm2a xm2b xm2c xm2d xm5a xm5b xm5c xparkp}]
set nGates $end

# p row: pd delay and start-up, reference, then the mirrored pfets in one
# row after the fast-start gates, and the ck stage
set end [pack p 0.4 {xdip xlatep xhold xnandp1 xnandp2 xfp xsupcut xsup}]
set end [pack p [expr {$end + 0.4}] {xsw3 xm3 xsw4 xm4 xsw6 xm6}]
set signal [expr {max($end, $nGates) + 0.4}]
# Stage 1's switch stands left of the block, so x1 and x2 stay short, and
# no switch rail crosses the risers of the fast-start gates to Rfb and Rbp,
# the ck stage's nfets stand under its pfets, so ck does too.
set block [pack p $signal $switch1]
set pEnd [pack p $block [list xp1 xtnp xtpp {*}$switch2 {*}$stage2 xlift xtqp]]
set nEnd [pack n [expr {$block + 1.0}] [list xtqn xtnn xtpn xdummya xn1l {*}$replica xn1r xdummyb xclamp]]
set ckStart [expr {max($pEnd, $nEnd)}]
set end [expr {max([pack p $ckStart $ckp], [pack n $ckStart $ckn])}]

# Supplies, neighbours and the dummies' gates
strap xdin.1 xlaten.1 xbleed.1 xhcap.0 xhcap.1 xnandn2.1 xfn.1 xsense.1 xsoff.1 xkick.1 xparkl.1
strap xm1.1 xm5a.0 xm5b.1 xm5c.0 xparkp.1 xdummya.0 xdummya.1 xdummyb.0 xdummyb.1 xclamp.1
strap {*}[column 0 $replica] {*}[columns xn1l 0] {*}[columns xn1r 0] {*}[column 0 $ckn] {*}[column 0 $ckp]
strap xdip.1 xlatep.1 xhold.0 xnandp1.1 xnandp2.0 xfp.1 xsupcut.0 xsw3.0 xsw4.0 xsw6.0 xlift.0
strap {*}[column 0 $switch1] {*}[column 0 $switch2]
bridge {xnandn1.1 xnandn2.0} {xsupcut.1 xsup.0} {xsw3.1 xm3.0} {xsw4.1 xm4.0} {xsw6.1 xm6.0} {xm2a.1 xm2b.0}
bridge {xm2b.1 xm2c.0} {xm2c.1 xm2d.0} {xm5a.1 xm5b.0}
foreach name {xdummya xdummyb} {
    lassign $pin($name.g) x y
    paint_box m1 [expr {$x - 23}] [um $rail] [expr {$x + 23}] $y
}

# Switch rails at the far end of the columns, drains at the channel end
# The loop pfets' outer sources meet over their shared drain.
gather rail3 far {xm3.0 xm3.2}
gather rail4 far {xm4.0 xm4.2}
gather rail1 far [concat [column 1 $switch1] [columns xp1 0]]
gather rail2 far [concat [column 0 $stage2] [column 1 $switch2]]
gather x1p near [concat [columns xp1 1] xtnp.0]
gather x1l near [columns xn1l 1]
gather x1r near [columns xn1r 1]
gather x2p near [column 1 $stage2] first
gather x2n near [column 1 $replica]
gather ckp near [column 1 $ckp]
gather ckn near [column 1 $ckn]

# Channel
# x1 and x2 keep a level of their own over the signal block, and x2 stays
# two levels from ck.
# The cell ends past the ck stage or past Rfb and R2 over the signal block,
# which start 0.8 um right of the fast-start gates.
set right [expr {max([at [expr {$end + 1.6}]], [lindex $pin(xtpp.1) 0] / 200.0 + 2.4 + [resistor_height xrfb 16] + [resistor_height xr2 16] + 0.6)}]
tag ck m1 [track [level 0] {ckn ckp} {} $right] 1
track [level 0] {xbleed.0 xhcap.g xnandn1.g xhold.1 xnandp1.g}
track [level 3] {xkick.0 xparkl.0 xm2a.0 xm2b.1 xm2d.1 xm3.1 xm3.g xm4.g}
tag x1 m1 [track [level 1] [list xtnn.1 x1l x1r {*}[column g $replica] xclamp.0 x1p]]
tag x2 m1 [track [level 3] [list x2n x2p xlift.1 {*}[column g $ckn] {*}[column g $ckp]]]
track [level 1] {xsup.1 xsense.0 xsoff.0 xkick.g}
# gn leaves Cn on level 2 and climbs to level 8 before the signal block,
# away from x1 and x2
set gnJog [expr {[at $signal] - 0.35}]
tag gn m1 [track [level 2] {} [expr {$x0 - 0.6}] [expr {$gnJog + 0.13}]]
riser [um $gnJog] [um [level 2]] [um [level 8]] h
track [level 8] {xtnn.0 xtnp.1 xn1l.g xn1r.g} [expr {$gnJog - 0.13}]
tag nbias m1 [track [level 0] {xm4.1 xm1.0 xm1.g xm2a.g xm2b.g xm2c.g xm2d.g xm5a.g xm5b.g xm5c.g xsense.g}]
track [level 4] {xfn.0 xfp.0 xtnn.g xtpn.g xtqn.g}
tag pbias m1 [track [level 5] {xm6.1 xm6.g xm5a.1 xm5c.1 xparkp.0 xtpn.1 xtpp.1 xtqn.1 xtqp.1}]
track [level 6] {xnandp1.0 xnandp2.1 xnandn1.0 xfn.g xfp.g xtnp.g xtpp.g xtqp.g}
track [level 7] {xdin.0 xdip.0 xlaten.g xlatep.g xhold.g xbleed.g xnandp2.g xnandn2.g xlift.g}
track [level 10] [list xlaten.0 xlatep.0 xsw3.g xsw4.g xsw6.g {*}[column g $switch1] {*}[column g $switch2]]

# pd drops near the right edge to level 5, where the divider's pd meets it
set jog [expr {$right - 0.6}]
tag pd m1 [track [level 11] {xdin.g xdip.g xsoff.g xparkl.g xparkp.g xsupcut.g xclamp.g} {} [expr {$jog + 0.13}]]
riser [um $jog] [um [level 11]] [um [level 5]] h
tag pd m1 [um [expr {$jog - 0.13}] [expr {[level 5] - 0.13}] $right [expr {[level 5] + 0.13}]] 1

tag gp m1 [track [level 15] {xtpn.0 xtpp.0 xp1.g}]
tag gp2 m1 [track [level 13] [list xtqn.0 xtqp.0 {*}[column g $stage2]]]
track [level 5] {xhcap.1 xsup.g}

# Rref upright between Cn and the rows, both ends at the bottom
# Its vss end drops to the rail, and degen rises to its own level.
lassign [resistor xrref 6 0 [um [expr {$cnRight + 0.6}]] [um [expr {$rail + 0.6}]]] groundEnd degenEnd
lassign $groundEnd x y
paint_box m1 [expr {$x - 20}] [um $rail] [expr {$x + 20}] $y
set pin(xrref.1) [concat $degenEnd v n]
track [level 13] {xrref.1 xm2a.1 xm2c.1}

# gn from Cn's top plate down to its level
set x [um [expr {$x0 - 0.5}]]
set y [um [level 2]]
plate_via $x $y [expr {[lindex $cnPlate 2] - [um 1]}]
via1 $x $y h

# Cp over the p row of the pd delay and the reference, bottom plate on the left
lassign [dict get $sizes xcp] w l
set capacitor [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
set layers [place $capacitor xcp h [um [at 0.4]] [um [expr {$pbottom + 0.2}]]]
lassign [lmap value [bounds $layers] {expr {$value / 200.0}}] cpLeft cpBottom cpRight cpTop
set cpPlate [lindex [dict get $layers mimcapcontact] 0]
# Join Cp's bottom plate to Cn's, down Cn's right edge to its lowest
# micron, so that the joint follows Cn's size
rect m3 [expr {$cnRight - 1.5}] [expr {$cnBottom + 1}] [expr {$cnRight - 1}] [expr {$cpTop - 0.5}]
rect m3 [expr {$cnRight - 1.5}] [expr {$cpTop - 2}] [expr {$cpLeft + 1}] [expr {$cpTop - 0.5}]

# Resistors above the vdd rail: Rbp left of the fast-start gates, ends on
# the right, and Rfb over stage 1, ends on the left
set band [expr {$vddBottom + $rail + 1.0}]
lassign [resistor xrbp 6 90 [um [expr {$cpRight + 1.5}]] [um $band]] end1 end2
lassign $end1 x y
reach xtpp.0 $x $y
lassign $end2 x y
reach xtpp.1 $x $y

# Rfb sits 0.42 um above the rows of Rbp, so that no two ends
# reach across at one height
lassign [resistor xrfb 16 270 [expr {[lindex $pin(xtpp.1) 0] + [um 0.8]}] [um [expr {$band + 0.42}]]] rfbX1 end2
lassign $end2 x y
reach xtnp.1 $x $y

# R2 right of Rfb, ends on the left, reached in m2 over Rfb's joins
# The lower end takes the column nearer R2, so neither route crosses the other.
lassign [resistor xr2 16 270 [expr {[lindex $extent(xrfb) 2] + [um 0.8]}] [um $band]] end1 end2
lassign $end1 x y
reach_over xtqp.1 $x $y
lassign $end2 x y
reach_over xtqp.0 $x $y

# gp from Cp's top plate, over the resistors in metal 4
lassign $pin(xtpp.0) x
set y [um [expr {$cpTop - 1.2}]]
lift xtpp.0 $y
plate_via $x $y [expr {[lindex $cpPlate 2] - [um 1]}]

# Cc2 over the resistors, top plate on x1 and bottom plate on gp2, so the
# bottom plate's parasitic loads gp2 rather than x1
# x1 rises in metal 4 from stage 1's drains, left of the plate, and gp2
# climbs in metal 3 at stage 2's gate and runs across to the plate. The
# plate is not mirrored, so its bottom-plate tap faces gp2.
lassign [dict get $sizes xcc2] w l
set capacitor [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
lassign $pin(x1p) column from
set layers [place $capacitor xcc2 0 [expr {$column + [um 1.6]}] [um [expr {$band + 2.2}]]]
lassign [bounds $layers] a b c d
set plate [lindex [dict get $layers mimcapcontact] 0]
set middle [expr {($b + $d) / 2}]
lassign $pin([lindex $stage2 end].g) x
if {$x < $c + [um 0.5]} {
    error "xcc2: gp2's climb would land on the capacitor"
}
stack $column $from
paint_box m4 [expr {$column - [um 0.15]}] $from [expr {$column + [um 0.15]}] [expr {$middle + [um 0.4]}]
paint_box m4 [expr {$column - [um 0.15]}] [expr {$middle - [um 0.4]}] [expr {[lindex $plate 0] + [um 1]}] [expr {$middle + [um 0.4]}]
climb [lindex $stage2 end].g [expr {$middle + [um 0.15]}]
paint_box m3 [expr {$c - [um 0.5]}] [expr {$middle - [um 0.15]}] [expr {$x + [um 0.15]}] [expr {$middle + [um 0.15]}]

# Rfb's x1 end joins x1's metal 4 across the fast-start risers
lassign $rfbX1 endX endY
stack $column $endY
paint_box m1 $column [expr {$endY - 23}] $endX [expr {$endY + 23}]

# Rails, well and the substrate ring
set top [expr {max($cnTop + 0.8, $cpTop + 0.8, max([lindex $extent(xrfb) 3], [lindex $extent(xr2) 3]) / 200.0 + 1.5)}]
if {[lindex $extent(xr2) 2] > [um [expr {$right - 0.5}]]} {
    error "xr2: runs past the cell's right edge"
}
rails $right [at 0.2] [expr {$right - 1.0}] [expr {$vddBottom + $rail + 0.4}]
tap_ring $ring 0 [expr {$right - $ring}] $top
set rxRight $right
save $cell

# Divider
begin vesta_div2
set x0 0

# n row: n1 hold with its inverter beside it, stage 1's nfet, stage 2,
# stage 3, then the q keeper and the pd switch
set nRight [pack n 0.4 {xmh2 xmh1 xmhn xm3 xm6 xm5 xmn1 xm9 xm8 xmkn xmin xmpd}]

# p row over a channel of five levels, placed so that no two risers crowd
# pd leaves m1 at the left edge and runs in metal 3, so it needs no level.
set pitch 0.5
set pbottom [expr {[level 4] + 0.6}]
row p {xmhp 1.3 xm2 2.7 xm1 4.15 xm4 5.75 xmp1 8.8 xm7 10.2 xmip 12.55 xmkp 13.95}

# Keeper limiters above the vdd rail, gates to vss
device xmlp2 p 12.0 [expr {$vddBottom + $rail + 0.2}] c
device xmlp p 12.0 [expr {$vddBottom + $rail + 1.6}] c

# Supplies and neighbours
strap xmh2.0 xm3.1 xmhn.1 xm6.0 xm9.0 xmin.0 xmpd.1 xmhp.1 xm1.1 xm4.0 xmp1.1 xm7.0 xmip.0
bridge {xmh2.1 xmh1.0} {xm6.1 xm5.0} {xm5.1 xmn1.0} {xm9.1 xm8.0} {xm8.1 xmkn.0} {xm2.1 xm1.0} {xm4.1 xmp1.0}

# Channel, ck lowest to meet the receiver
tag ck m1 [track [level 0] {xmh2.g xm8.g xm6.g xm2.g xm4.g} 0] 1
track [level 1] {xmhn.0 xmhp.0 xmh1.g}
tag x2 m1 [track [level 1] {xm5.0 xmn1.1}]
track [level 1] {xmin.1 xmkn.g xmip.1 xmkp.g}
tag n1 m1 [track [level 2] {xmh1.1 xm3.0 xmhn.g xmhp.g xm2.0 xm5.g}]
tag n3 m1 [track [level 2] {xmn1.g xm9.1 xmkn.1}]
tag n2 m1 [track [level 3] {xmn1.0 xm9.g xmp1.0 xm7.g}]
tag q m1 [track [level 4] {xm3.g xm1.g xmp1.g xm7.1 xm8.1 xmin.g xmip.g xmkp.0 xmpd.0}] 1

# pd from the left edge in metal 3, down past the n row to its switch
# It runs under the n row to keep it off q, which lies over the channel.
set y [um [level 5]]
set low [um 2.6]
rect m1 0 [expr {[level 5] - 0.13}] 0.7 [expr {[level 5] + 0.13}]
via1 [um 0.5] $y h
box values {*}[around [um 0.5] $y [um 0.14] [um 0.14]]
sky130::via2_draw
lift xmpd.g $low
paint_box m3 [um 0.35] [expr {$y + [um 0.19]}] [um 0.65] [expr {$low - [um 0.15]}]
paint_box m3 [um 0.35] [expr {$low - [um 0.15]}] [expr {[lindex $pin(xmpd.g) 0] + [um 0.19]}] [expr {$low + [um 0.15]}]
tag pd m1 [um 0 [expr {[level 5] - 0.13}] 0.3 [expr {[level 5] + 0.13}]] 1

# Limiters: kp2 between their left columns, kp down to xmkp, gates to vss
# Their gate contacts run the whole length, so the columns are reached in m2.
lassign $pin(xmlp.0) x y
riser $x [lindex $pin(xmlp2.0) 1] $y
lassign $pin(xmlp2.1) x y
riser $x $y [um [expr {$vddBottom + $rail / 2}]]
lassign $pin(xmlp.1) x y
reach xmkp.1 $x $y
set right [expr {$nRight + 0.6}]
set x [um [expr {$right - 0.3}]]
riser $x [um [expr {$rail / 2}]] [lindex $pin(xmlp.g) 1] h
via1 $x [lindex $pin(xmlp2.g) 1] h
foreach name {xmlp xmlp2} {
    set y [lindex $pin($name.g) 1]
    paint_box m1 [lindex $pin($name.g) 0] [expr {$y - 23}] $x [expr {$y + 23}]
}

# Rails and well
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
