# Vesta core layout

snap internal
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
# Start from an empty folder, because load would read an old cell back.
file delete -force [file join $build mag]
file mkdir [file join $build gds] [file join $build mag]
cd [file join $build mag]

# Geometry is in Magic's internal unit of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

# Rails and rows shared by both cells, in um
# n devices hang from ntop and ck runs at track0 in both cells. Each cell
# stands its p row on its own channel. The 4 um capacitor of the pd delay is
# the tallest n device and sets the height of the n row.
set rail 0.48
set ntop 5.4
set track0 5.9
set vddBottom 19.2

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint in um
proc rect {layer x1 y1 x2 y2} {
    paint_box $layer [um $x1] [um $y1] [um $x2] [um $y2]
}

# Read the model, w and l of every device of a schematic
proc read_sizes {cell} {
    global root
    set channel [open [file join $root cells $cell.spice] r]
    set sizes [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> name model w l]} {
            dict set sizes [string tolower $name] [list $w $l $model]
        }
    }
    close $channel
    return $sizes
}

# Read the rectangles of a saved cell, layer by layer
proc read_mag {cell} {
    set channel [open $cell.mag r]
    set layers [dict create]
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $layers
}

# Bounding box of a cell's layers
proc bounds {layers} {
    set box {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint nwell}} {
            continue
        }
        foreach rect $rects {
            if {$box eq {}} {
                set box $rect
                continue
            }
            lassign $box a b c d
            lassign $rect x1 y1 x2 y2
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

# Make one kit device and return its cell name
proc make_device {generator args} {
    global made
    set key [list $generator {*}$args]
    if {[info exists made($key)]} {
        return $made($key)
    }
    box values 0 0 0 0
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    load $name
    save $name
    set made($key) $name
    return $name
}

# Place a device cell with its bounding box at a lower-left corner
# The orientation is 0, 90 (clockwise) or h (mirrored). Returns the placed layers.
proc place {cell instance orient left bottom} {
    set layers [read_mag $cell]
    set placed [dict create]
    dict for {layer rects} $layers {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$orient eq "90"} {
                set rect [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
            } elseif {$orient eq "h"} {
                set rect [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
            }
            dict lappend placed $layer $rect
        }
    }
    lassign [bounds $placed] x1 y1
    set dx [expr {$left - $x1}]
    set dy [expr {$bottom - $y1}]
    box values $dx $dy $dx $dy
    getcell $cell $orient child 0 0 parent $dx $dy
    identify $instance
    set moved [dict create]
    dict for {layer rects} $placed {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $moved
}

# Place a transistor of the current cell at a left edge in um
# An n device hangs from ntop and a p device stands on pbottom, unless a
# bottom is given. Its diffusion columns become pins NAME.0, NAME.1 and so
# on from the left, and its gate contacts are joined by an m1 bar to the pin
# NAME.g, 0.45 um beyond the last column, or with gate c the pin is on the
# first contact. The script stops when a resized device no longer fits.
proc device {name side left {fingers 1} {bottom {}} {gate r}} {
    global sizes cell ntop pbottom pin rail vddBottom rowEnd
    lassign [dict get $sizes($cell) $name] w l model
    # The generator alternates the gate contacts of fingers shorter than
    # 0.26 um, and the bar would then short them to the diffusion columns.
    if {$fingers > 1 && $l < 0.26} {
        error "$name: fingers need l of 0.26 um or more"
    }
    set width [expr {$w / double($fingers)}]
    if {$side eq "n"} {
        set made [make_device $model w $width l $l nf $fingers guard 0 topc 1 botc 0]
    } else {
        set made [make_device $model w $width l $l nf $fingers guard 0 topc 0 botc 1]
    }
    load $cell
    lassign [bounds [read_mag $made]] x1 y1 x2 y2
    if {$bottom ne {}} {
        set y [um $bottom]
    } elseif {$side eq "n"} {
        set y [expr {[um $ntop] - ($y2 - $y1)}]
    } else {
        set y [um $pbottom]
    }
    if {$bottom eq {} && ($y < [um [expr {$rail + 0.3}]] || $y + $y2 - $y1 > [um [expr {$vddBottom - 0.3}]])} {
        error "$name: too tall for its row"
    }
    set layers [place $made $name 0 [um $left] $y]
    set index 0
    foreach column [lsort -integer -index 0 [dict get $layers ${side}diffc]] {
        lassign $column c1 r1 c2 r2
        # The via sits at the channel end of the column, 0.16 um from the gate bar.
        if {$side eq "n"} {
            set y [expr {max(($r1 + $r2) / 2, $r2 - 32)}]
        } else {
            set y [expr {min(($r1 + $r2) / 2, $r1 + 32)}]
        }
        set pin($name.$index) [list [expr {($c1 + $c2) / 2}] $y v $side $r1 $r2]
        incr index
    }
    set gates [lsort -integer -index 0 [dict get $layers polycont]]
    lassign [lindex $gates 0] g1 h1 g2 h2
    set y [expr {($h1 + $h2) / 2}]
    if {$gate eq "c"} {
        set pin($name.g) [list [expr {($g1 + $g2) / 2}] $y h $side]
        return
    }
    set x [expr {[lindex $pin($name.[expr {$index - 1}]) 0] + [um 0.45]}]
    set pin($name.g) [list $x $y h $side]
    paint_box m1 [expr {$g1 - 12}] [expr {$h1 - 6}] [expr {$x + [um 0.18]}] [expr {$h2 + 6}]

    # Check the spacing to the device on the left, diffusion and gate bar
    set right [expr {[um $left] + $x2 - $x1}]
    if {[info exists rowEnd($cell,$side)]} {
        lassign $rowEnd($cell,$side) diffusion bar
        if {[um $left] < $diffusion + [um 0.27] || $g1 - 12 < $bar + [um 0.14]} {
            error "$name: too close to the device on its left"
        }
    }
    set rowEnd($cell,$side) [list $right [expr {$x + [um 0.18]}]]
}

# via1 centred on a point, with m1 carried along a column (v) or a bar (h)
proc via1 {x y metal1} {
    set half [um 0.13]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box m2 [expr {$x - $half}] [expr {$y - $half - 10}] [expr {$x + $half}] [expr {$y + $half + 10}]
    if {$metal1 eq "h"} {
        paint_box m1 [expr {$x - $half - 10}] [expr {$y - $half}] [expr {$x + $half + 10}] [expr {$y + $half}]
    } else {
        paint_box m1 [expr {$x - $half}] [expr {$y - $half - 10}] [expr {$x + $half}] [expr {$y + $half + 10}]
    }
}

# m2 riser with a via1 at each end
proc riser {x y1 y2 {metal1 v}} {
    via1 $x $y1 $metal1
    via1 $x $y2 h
    paint_box m2 [expr {$x - [um 0.07]}] [expr {min($y1, $y2)}] [expr {$x + [um 0.07]}] [expr {max($y1, $y2)}]
}

# m1 track at a height in um with a riser from each pin
# The track runs 0.2 um past its outer risers, or to the edges given in um.
# Returns its rectangle.
proc track {height pins {left {}} {right {}}} {
    global pin
    set y [um $height]
    set xs {}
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
        if {$side eq "n"} {
            paint_box m1 [expr {$x - 23}] [um $rail] [expr {$x + 23}] $y
        } else {
            paint_box m1 [expr {$x - 23}] $y [expr {$x + 23}] [um $vddBottom]
        }
    }
}

# m1 across the gap between two neighbouring columns
# It lies at the channel end of the shorter column.
proc bridge {from to} {
    global pin
    lassign $pin($from) x1 y1 metal1 side r1 r2
    lassign $pin($to) x2 y2 metal1 side s1 s2
    set low [expr {max($r1, $s1)}]
    set high [expr {min($r2, $s2)}]
    if {$side eq "n"} {
        set low [expr {$high - 46}]
    } else {
        set high [expr {$low + 46}]
    }
    paint_box m1 [expr {$x1 - 23}] $low [expr {$x2 + 23}] $high
}

# Label a rectangle in um and make it a port if asked
proc tag {name layer x1 y1 x2 y2 {port 0}} {
    global ports cell
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 40 0 0 0 c $layer
    if {$port} {
        set ports($cell,$name) [list $layer $x1 $y1 $x2 $y2]
        port make
    }
}

# Label a track
proc tag_track {name box {port 0}} {
    lassign $box x1 y1 x2 y2
    tag $name m1 [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}] $port
}

# Supply rails of a cell from 0 to a right edge in um, with tap strips
# The vdd strip stays inside the well edges given.
proc rails {right wellLeft wellRight} {
    global rail vddBottom
    rect m1 0 0 $right $rail
    tap psubdiff psc 0.3 [expr {$right - 0.3}] [expr {$rail / 2}]
    rect m1 0 $vddBottom $right [expr {$vddBottom + $rail}]
    tap nsubdiff nsc [expr {$wellLeft + 0.4}] [expr {$wellRight - 0.4}] [expr {$vddBottom + $rail / 2}]
    tag vss m1 0 0 1 $rail 1
    tag vdd m1 0 $vddBottom 1 [expr {$vddBottom + $rail}] 1
}

# Tap strip on diffusion and local interconnect, centred at a height in um
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    foreach layer [list $contact li mcon] {
        rect $layer [expr {$x1 + ($layer eq "li" ? 0.04 : 0.12)}] [expr {$y - 0.085}] [expr {$x2 - ($layer eq "li" ? 0.04 : 0.12)}] [expr {$y + 0.085}]
    }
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
set cell vesta_rx
set sizes($cell) [read_sizes $cell]
load $cell
box values 0 0 0 0
set ring 0.1

# Coupling capacitor at the left, bottom-plate contact at the left edge
lassign [dict get $sizes($cell) xcc] w l
set capacitor [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
load $cell
set layers [place $capacitor xcc h [um [expr {$ring + 1.0}]] [um [expr {$rail + 0.8}]]]
lassign [lmap value [bounds $layers] {expr {$value / 200.0}}] ccLeft ccBottom ccRight ccTop
tag in m3 [expr {$ccLeft + 0.1}] [expr {$ccBottom + 1}] [expr {$ccLeft + 1}] [expr {$ccBottom + 2}] 1
set topPlate [lindex [dict get $layers mimcapcontact] 0]

# Rows start 1 um right of the capacitor
set x0 [expr {$ccRight + 1.0}]
set pbottom [expr {$track0 + 10 * 0.5 + 0.6}]
proc at {offset} {
    global x0
    return [expr {$x0 + $offset}]
}

# n row: pd delay and gate drive, then the fast-start gate and the three
# stages, each gate in line with the p device that shares it
device xbleed n [at 0.0]
device xhcap n [at 13.4]
device xdin n [at 18.6]
device xfbn n [at 20.0]
device xfn n [at 21.4]
device xtgn n [at 22.8]
device xclamp n [at 24.2]
device xn1a n [at 25.65]
device xn1b n [at 27.05]
device xn2a n [at 31.55]
device xn2b n [at 32.95]
device xn3 n [at 37.15]

# p row: the two stage-1 fingers between their switches, x1 shared in the
# middle, then stage 2 with its replica switch in the same orientation, and
# stage 3
device xdip p [at 1.0]
device xhold p [at 2.4]
device xfbp p [at 3.8]
device xfp p [at 5.2]
device xtgp p [at 22.8]
device xswa p [at 24.2]
device xp1a p [at 25.6]
device xp1b p [at 27.0]
device xswb p [at 28.7]
device xrep2a p [at 30.1]
device xp2a p [at 31.5]
device xp2b p [at 32.9]
device xrep2b p [at 34.6]
device xp3 p [at 37.1]

# Supplies and neighbours
strap xbleed.1 xhcap.0 xhcap.1 xdin.1 xfbn.0 xfn.1 xclamp.1 xn1a.0 xn1b.1 xn2a.0 xn2b.1 xn3.0
strap xdip.1 xhold.0 xfbp.1 xfp.0 xswa.0 xswb.1 xrep2a.0 xrep2b.1 xp3.0
bridge xtgn.1 xclamp.0
bridge xn1a.1 xn1b.0
bridge xswa.1 xp1a.0
bridge xp1a.1 xp1b.0
bridge xp1b.1 xswb.0
bridge xrep2a.1 xp2a.0
bridge xn2a.1 xn2b.0
bridge xp2a.1 xp2b.0
bridge xp2b.1 xrep2b.0

# Channel, ck lowest at the right edge, a grounded track between x1 and g
set right [at 39.3]
proc level {index} {
    global track0
    return [expr {$track0 + $index * 0.5}]
}
tag_track ck [track [level 0] {xn3.1 xp3.1} {} $right] 1

# Shield ck from x1 with a grounded m2 column between stages 2 and 3
# Without it 0.4 fF from ck to x1 closes a positive loop around the two
# DC-coupled stages, and the gain at x1 peaks near 60 MHz at ss_hot.
set shield [um [at 36.45]]
via1 $shield [um [expr {$rail / 2}]] h
paint_box m2 [expr {$shield - [um 0.15]}] [um [expr {$rail / 2}]] [expr {$shield + [um 0.15]}] [um [expr {$pbottom - 0.3}]]
tag_track x2 [track [level 1] {xn2a.1 xp2a.1 xn3.g xp3.g}]
set x1Track [track [level 2] {xtgn.1 xtgp.1 xn1a.1 xp1a.1 xn2a.g xp2a.g xn2b.g xp2b.g}]
tag_track x1 $x1Track
track [level 3] {xn1a.0 xrep2a.g xrep2b.g} [at 22.5] [at 35.6]
set gTrack [track [level 4] {xtgn.0 xtgp.0 xn1a.g xp1a.g xn1b.g xp1b.g}]
tag_track g $gTrack
tag_track pd [track [level 5] {xdip.g xdin.g xclamp.g xswa.g xswb.g}] 1
track [level 6] {xfp.1 xfn.0 xtgn.g}
track [level 7] {xfbp.0 xfbn.1 xfn.g xfp.g xtgp.g}
track [level 8] {xbleed.0 xhold.1 xhcap.g xfbn.g xfbp.g}
track [level 9] {xbleed.g xdin.0 xdip.0 xhold.g}
track [level 10] {xswa.1 xswb.0}
track [level 10] {xrep2a.1 xrep2b.0}

# Feedback resistor above the vdd rail, segments running left to right
# Its ends lie on the right, over stage 1, where x1 and g come up.
set segments 16
lassign [dict get $sizes($cell) xrfb] w l
set resistor [make_device sky130_fd_pr__res_high_po_0p35 w $w l [expr {$l / double($segments)}] nx $segments guard 0]
load $cell
lassign [bounds [read_mag $resistor]] x1 y1 x2 y2
set width [expr {($y2 - $y1) / 200.0}]
set layers [place $resistor xrfb 90 [um [expr {[at 25.7] - $width}]] [um [expr {$vddBottom + $rail + 1.2}]]]
lassign [bounds $layers] rfbLeft rfbBottom rfbRight rfbTop
set middle [expr {($rfbLeft + $rfbRight) / 2}]
set leftPads {}
set rightPads {}
foreach head [lsort -integer -index 1 [dict get $layers viali]] {
    lassign $head a b c d
    set pad [list [expr {$a - 6}] [expr {$b - 6}] [expr {$c + 6}] [expr {$d + 6}]]
    if {$a < $middle} {
        lappend leftPads $pad
    } else {
        lappend rightPads $pad
    }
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
lassign [lindex $rightPads 0] a b c d
set y [expr {($b + $d) / 2}]
lassign $pin(xp1a.1) x from
riser $x $from $y
paint_box m1 $a [expr {$y - 23}] $x [expr {$y + 23}]
lassign [lindex $rightPads end] a b c d
set gY [expr {($b + $d) / 2}]
lassign $pin(xp1b.g) x from
riser $x $from $gY
paint_box m1 $a [expr {$gY - 23}] $x [expr {$gY + 23}]

# Top plate of Cc to the g riser in metal 4
set y [expr {$gY - [um 1.5]}]
box values [expr {$x - [um 0.14]}] [expr {$y - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$y + [um 0.14]}]
sky130::via2_draw
set via3 [expr {$x - [um 0.7]}]
paint_box m3 [expr {$via3 - [um 0.21]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.19]}] [expr {$y + [um 0.19]}]
box values [expr {$via3 - [um 0.16]}] [expr {$y - [um 0.16]}] [expr {$via3 + [um 0.16]}] [expr {$y + [um 0.16]}]
sky130::via3_draw
lassign $topPlate a b c d
paint_box m4 [expr {$c - [um 1]}] [expr {$y - [um 0.4]}] [expr {$via3 + [um 0.2]}] [expr {$y + [um 0.4]}]

# Rails, well and the substrate ring
set top [expr {max($ccTop + 0.8, $rfbTop / 200.0 + 0.9)}]
rails $right [at 0.6] [expr {$right - 1.0}]
rect nwell [at 0.6] [expr {$pbottom - 0.2}] [expr {$right - 1.0}] [expr {$vddBottom + $rail + 0.4}]
tap_ring $ring 0 [expr {$right - $ring}] $top
set rxRight $right
save $cell

# Divider
set cell vesta_div2
set sizes($cell) [read_sizes $cell]
load $cell
box values 0 0 0 0

# n row, clocked devices at the left
device xm9 n 0.4
device xm8 n 1.8
device xm6 n 3.2
device xmn1 n 4.6
device xm5 n 6.0
device xm3 n 7.7
device xmkn n 9.1
device xmin n 10.5

# p row, clocked devices at the left, low over a channel of seven levels
set pitch 0.55
set pbottom [expr {$track0 + 6 * $pitch + 0.6}]
device xm2 p 0.85
device xm1 p 2.25
device xm4 p 3.3
device xmp1 p 4.9
device xm7 p 6.3
device xmip p 7.7
device xmkp p 9.1

# Keeper limiters above the vdd rail, gates to vss
device xmlp2 p 0.78 1 [expr {$vddBottom + $rail + 0.2}] c
device xmlp p 0.78 1 [expr {$vddBottom + $rail + 1.6}] c

# Supplies and neighbours
strap xm9.0 xm6.0 xm3.1 xmin.1 xm1.1 xm4.0 xmp1.1 xm7.0 xmip.0
bridge xm9.1 xm8.0
bridge xm6.1 xmn1.0
bridge xmn1.1 xm5.0
bridge xm2.1 xm1.0
bridge xm4.1 xmp1.0

# Channel, ck lowest to meet the receiver, a grounded track between n2 and q
tag_track ck [track $track0 {xm8.g xm6.g xm2.g xm4.g} 0] 1
# x2 and qn share a level at separate places
track [expr {$track0 + 1 * $pitch}] {xm6.1 xm5.1}
track [expr {$track0 + 1 * $pitch}] {xmip.1 xmkn.g xmkp.g xmin.0}
tag_track n3 [track [expr {$track0 + 2 * $pitch}] {xm9.1 xmn1.g xmkn.0}]
tag_track n1 [track [expr {$track0 + 3 * $pitch}] {xm5.g xm3.0 xm2.0}]
tag_track n2 [track [expr {$track0 + 4 * $pitch}] {xm9.g xmn1.1 xm4.1 xm7.g}]
set shield [track [expr {$track0 + 5 * $pitch}] {xm6.0} 2.6 7.6]
tag_track q [track [expr {$track0 + 6 * $pitch}] {xm8.1 xm3.g xmkn.1 xmin.g xm1.g xmp1.g xm7.1 xmip.g xmkp.0}] 1

# Limiters: kp2 between their left columns, kp down to xmkp, gates to the shield
# Their gate contacts run the whole length, so the columns are reached in m2.
lassign $pin(xmlp2.0) x from
lassign $pin(xmlp.0) x to
riser $x $from $to
lassign $pin(xmlp2.1) x from
riser $x $from [um [expr {$vddBottom + $rail / 2}]]
lassign $pin(xmlp.1) x y
lassign $pin(xmkp.1) column from
riser $column $from $y
paint_box m1 $x [expr {$y - 23}] $column [expr {$y + 23}]
set x [um 5.3]
lassign $pin(xmlp2.g) - y
lassign $pin(xmlp.g) - top
riser $x [expr {[lindex $shield 1] + [um 0.13]}] $top h
via1 $x $y h

# Rails and well
set right 12.2
rails $right 0.6 [expr {$right - 0.2}]
rect nwell 0.6 [expr {$pbottom - 0.2}] [expr {$right - 0.2}] [expr {$vddBottom + $rail + 3.4}]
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
foreach {name leaf dx} [list in vesta_rx 0 pd vesta_rx 0 vdd vesta_rx 0 vss vesta_rx 0 q vesta_div2 $rxRight] {
    lassign $ports($leaf,$name) layer x1 y1 x2 y2
    rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    label $name FreeSans 40 0 0 0 c $layer
    port make
}
gds write [file join $build gds vesta_core.gds]
quit -noprompt
