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

# Placement of each device
# Sizes come from the schematic in cells/. A row lists devices from left to
# right as name or {name fingers}.
set plan(vesta_rx,prow) {xp1a xp1b xp1c xtgp xswa xswb xswc xrep2 xp2 xp3 xdip xhold xfbp xfp}
set plan(vesta_rx,nrow) {xn1a xn1b xn1c xtgn xclamp xn2 xn3 xdin xbleed xhcap xfbn xfn}
set plan(vesta_div2,prow) {xm4 xm2 xm1 xmp1 xm7 xmip xmkp xmlp xmlp2}
set plan(vesta_div2,nrow) {xm6 xm8 xm5 xm3 xmn1 xm9 xmin xmkn}

# Channel tracks from the n row up
# ck takes the lowest track in both cells, so the two abut. g lies between
# grounded tracks at the far side from ck. In the divider a grounded track
# separates n2 from q, because 2 fF between them made the extracted cell
# divide by three at ss_cold.
set plan(vesta_rx,tracks) {ck x2 fast hold pdb pd x1 vss g vss fastb top2 top}
set plan(vesta_div2,tracks) {ck x2 n3 n1 n2 vss q qn kp kp2 x1 vss}

# Labels on inner nets that benches probe
set plan(vesta_rx,probes) {g x1 x2}
set plan(vesta_div2,probes) {n1 n2 n3}

# Rfb segments in series, an even count so both ends lie on one side
set rfbSegments 12

# Common dimensions
set railHeight [um 0.48]
set trackPitch [um 0.46]
set trackWidth [um 0.26]
set viaSize [um 0.26]
set deviceGap [um 0.5]
set gateReach [um 0.45]
set rowStart [um 0.8]

# Read device lines of a schematic into name -> {nets model w l}
proc read_schematic {cell} {
    global root
    set channel [open [file join $root cells $cell.spice] r]
    set devices [dict create]
    foreach line [split [read $channel] \n] {
        if {![regexp -nocase {^(x\S+)\s+(.*)$} [string trim $line] -> name rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        set nets {}
        set model ""
        set sizes [dict create]
        foreach field $fields {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set sizes $key $value
            } elseif {[string match sky130_* $field]} {
                set model $field
            } elseif {$model eq ""} {
                lappend nets $field
            }
        }
        if {$model eq "" || ![dict exists $sizes w] || ![dict exists $sizes l]} {
            error "$cell.spice: cannot read device $name"
        }
        dict set devices [string tolower $name] [list $nets $model [dict get $sizes w] [dict get $sizes l]]
    }
    close $channel
    return $devices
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

# Orientation matrices as Magic's transform
proc orientation {name} {
    return [dict get {0 {1 0 0 1} 90 {0 1 -1 0} h {-1 0 0 1}} $name]
}

# Transform a rectangle of a child into the parent
proc transform {rect matrix dx dy} {
    lassign $rect x1 y1 x2 y2
    lassign $matrix a b d e
    set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
    set v1 [expr {$d * $x1 + $e * $y1 + $dy}]
    set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
    set v2 [expr {$d * $x2 + $e * $y2 + $dy}]
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# Bounding box of a layer dictionary
proc bounds {layers} {
    set box {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach rect $rects {
            if {$box eq {}} {
                set box $rect
            } else {
                lassign $box a b c d
                lassign $rect x1 y1 x2 y2
                set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
        }
    }
    return $box
}

# Place a child with its bounding box at a lower-left corner
# Returns the child's layers in parent coordinates.
proc place {cell instance orient left bottom} {
    set matrix [orientation $orient]
    set layers [read_mag $cell]
    lassign [transform [bounds $layers] $matrix 0 0] x1 y1
    set dx [expr {$left - $x1}]
    set dy [expr {$bottom - $y1}]
    box values $dx $dy $dx $dy
    getcell $cell $orient child 0 0 parent $dx $dy
    identify $instance
    set placed [dict create]
    dict for {layer rects} $layers {
        foreach rect $rects {
            dict lappend placed $layer [transform $rect $matrix $dx $dy]
        }
    }
    return $placed
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw via1 centred on a point
# m2 is carried 0.05 um beyond it vertically, and m1 along the wire below it,
# across (h) or up and down (v).
proc via1 {x y metal1} {
    global viaSize
    set half [expr {$viaSize / 2}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box m2 [expr {$x - $half}] [expr {$y - $half - 10}] [expr {$x + $half}] [expr {$y + $half + 10}]
    if {$metal1 eq "h"} {
        paint_box m1 [expr {$x - $half - 10}] [expr {$y - $half}] [expr {$x + $half + 10}] [expr {$y + $half}]
    } else {
        paint_box m1 [expr {$x - $half}] [expr {$y - $half - 10}] [expr {$x + $half}] [expr {$y + $half + 10}]
    }
}

# Draw a minimum-width m2 wire with a via1 at each end, the second on a track
proc riser {x y1 y2 {metal1 h}} {
    global viaSize
    set half [expr {$viaSize / 2}]
    via1 $x $y1 $metal1
    via1 $x $y2 h
    paint_box m2 [expr {$x - [um 0.07]}] [expr {min($y1, $y2)}] [expr {$x + [um 0.07]}] [expr {max($y1, $y2)}]
}

# Stack via2 and via3 beside each other at a point of m2, reaching m4 to the left
proc stack_m4 {x y} {
    set half [um 0.14]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via2_draw
    set left [expr {$x - [um 0.7]}]
    paint_box m3 [expr {$left - [um 0.21]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.19]}] [expr {$y + [um 0.19]}]
    set half [um 0.16]
    box values [expr {$left - $half}] [expr {$y - $half}] [expr {$left + $half}] [expr {$y + $half}]
    sky130::via3_draw
    return $left
}

# Put a label on a metal rectangle and make it a port if it is one
proc tag {name layer x1 y1 x2 y2 {port 0}} {
    global ports
    paint_box $layer $x1 $y1 $x2 $y2
    if {$port} {
        set ports([cellname list self],$name) [list $layer $x1 $y1 $x2 $y2]
    }
    label $name FreeSans 40 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# Supply rail with its tap strip
proc rail {net x1 x2 bottom {tapLeft {}} {tapRight {}}} {
    global railHeight
    set top [expr {$bottom + $railHeight}]
    set middle [expr {($bottom + $top) / 2}]
    if {$net eq "vdd"} {
        set diffusion nsubdiff
        set contact nsc
    } else {
        set diffusion psubdiff
        set contact psc
    }
    if {$tapLeft eq {}} {
        set tapLeft [expr {$x1 + [um 0.3]}]
        set tapRight [expr {$x2 - [um 0.3]}]
    }
    paint_box $diffusion $tapLeft [expr {$middle - [um 0.205]}] $tapRight [expr {$middle + [um 0.205]}]
    paint_box $contact [expr {$tapLeft + [um 0.12]}] [expr {$middle - [um 0.085]}] [expr {$tapRight - [um 0.12]}] [expr {$middle + [um 0.085]}]
    paint_box li [expr {$tapLeft + [um 0.04]}] [expr {$middle - [um 0.085]}] [expr {$tapRight - [um 0.04]}] [expr {$middle + [um 0.085]}]
    paint_box mcon [expr {$tapLeft + [um 0.12]}] [expr {$middle - [um 0.085]}] [expr {$tapRight - [um 0.12]}] [expr {$middle + [um 0.085]}]
    paint_box m1 $x1 $bottom $x2 $top
}

# Generate every device cell of one schematic
proc make_devices {cell} {
    global plan devices
    set schematic [read_schematic $cell]
    foreach side {p n} {
        foreach entry $plan($cell,${side}row) {
            if {[string is double -strict $entry]} {
                continue
            }
            lassign $entry name fingers
            if {$fingers eq ""} {
                set fingers 1
            }
            lassign [dict get $schematic $name] nets model w l
            if {$fingers > 1 && $l < 0.26} {
                error "$name: fingers below l = 0.26 um get alternating gate contacts"
            }
            set width [expr {$w / double($fingers)}]
            if {$side eq "n"} {
                set contacts {topc 1 botc 0}
            } else {
                set contacts {topc 0 botc 1}
            }
            set devices($cell,$name) [list [make_device $model w $width l $l nf $fingers guard 0 {*}$contacts] $nets $side]
        }
    }
    return $schematic
}

# Tallest device of a row over both cells
proc row_height {side} {
    global plan devices
    set tallest 0
    foreach cell {vesta_rx vesta_div2} {
        foreach entry $plan($cell,${side}row) {
            if {[string is double -strict $entry]} {
                continue
            }
            set name [lindex $entry 0]
            lassign [bounds [read_mag [lindex $devices($cell,$name) 0]]] x1 y1 x2 y2
            set tallest [expr {max($tallest, $y2 - $y1)}]
        }
    }
    return $tallest
}

# Risers and rail straps of one device at a trial position
# Returns {risers straps bar}: risers as {net x y}, straps as m1 boxes down or
# up to the row's rail, and the m1 bar that joins the gate contacts.
proc device_wiring {layers side nets} {
    global rows viaSize gateReach
    lassign $nets drain gate source
    set rail [expr {$side eq "n" ? "vss" : "vdd"}]
    set columns [lsort -integer -index 0 [dict get $layers ${side}diffc]]
    set gates [lsort -integer -index 0 [dict get $layers polycont]]
    set risers {}
    set straps {}
    set index 0
    foreach column $columns {
        lassign $column c1 r1 c2 r2
        set x [expr {($c1 + $c2) / 2}]
        set y [expr {($r1 + $r2) / 2}]
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        if {$net ne $rail} {
            lappend risers [list $net $x $y v]
        } elseif {$side eq "n"} {
            lappend straps [list [expr {$x - 23}] $rows(vsstop) [expr {$x + 23}] $y]
        } else {
            lappend straps [list [expr {$x - 23}] $y [expr {$x + 23}] $rows(vddbottom)]
        }
        incr index
    }
    set last [lindex $columns end]
    set gateX [expr {([lindex $last 0] + [lindex $last 2]) / 2 + $gateReach}]
    lassign [lindex $gates 0] g1 h1 g2 h2
    set gateY [expr {($h1 + $h2) / 2}]
    lappend risers [list $gate $gateX $gateY h]
    set bar [list [expr {$g1 - 12}] [expr {$h1 - 6}] [expr {$gateX + $viaSize / 2 + 10}] [expr {$h2 + 6}]]
    return [list $risers $straps $bar]
}

# Move a layer dictionary
proc shift {layers dx dy} {
    set moved [dict create]
    dict for {layer rects} $layers {
        foreach rect $rects {
            dict lappend moved $layer [transform $rect {1 0 0 1} $dx $dy]
        }
    }
    return $moved
}

# Vertical extent of a riser from its terminal to its track
proc span {cell riser} {
    global plan rows trackPitch
    lassign $riser net x y metal1
    set index [lsearch -exact $plan($cell,tracks) $net]
    if {$index < 0} {
        error "$cell: net $net has no channel track"
    }
    return [list $net $x $y [expr {$rows(track0) + $index * $trackPitch}] $metal1]
}

# Two risers closer than the m2 pitch
# Risers of one net may share a line but not sit slightly apart, which
# leaves notches in m2.
proc collide {first second} {
    global viaSize
    lassign $first net x y1 y2
    lassign $second other u v1 v2
    if {($net eq $other && $x == $u) || abs($x - $u) >= $viaSize + [um 0.14]} {
        return 0
    }
    set low [expr {max(min($y1, $y2), min($v1, $v2)) - $viaSize}]
    set high [expr {min(max($y1, $y2), max($v1, $v2)) + $viaSize}]
    return [expr {$low < $high}]
}

# Draw the two rows and the channel risers of one cell
# Devices sit against the channel, which keeps the risers short, and straps
# carry their supply columns to the rails. The row that lags takes the next
# device, which slides right in 0.05 um steps until its risers clear those
# already drawn.
# Returns the x extent of each track and the right edge of the rows.
proc draw_rows {cell left} {
    global plan devices rows deviceGap viaSize
    set drawn {}
    set cursor(n) $left
    set cursor(p) $left
    set queue(n) $plan($cell,nrow)
    set queue(p) $plan($cell,prow)
    while {$queue(n) ne {} || $queue(p) ne {}} {
        if {$queue(p) eq {} || ($queue(n) ne {} && $cursor(n) <= $cursor(p))} {
            set side n
        } else {
            set side p
        }
        set entry [lindex $queue($side) 0]
        set queue($side) [lrange $queue($side) 1 end]
        if {[string is double -strict $entry]} {
            set cursor($side) [expr {$cursor($side) + [um $entry]}]
            continue
        }
        set name [lindex $entry 0]
        lassign $devices($cell,$name) made nets
        set layers [read_mag $made]
        lassign [bounds $layers] x1 y1 x2 y2
        set bottom [expr {$side eq "n" ? $rows(ntop) - ($y2 - $y1) : $rows(pbottom)}]
        for {set step 0} {$step < 400} {incr step} {
            set trial [shift $layers [expr {$cursor($side) - $x1}] [expr {$bottom - $y1}]]
            lassign [device_wiring $trial $side $nets] risers straps bar
            set spans {}
            foreach riser $risers {
                lappend spans [span $cell $riser]
            }
            set clear 1
            foreach new $spans {
                foreach old $drawn {
                    if {[collide $new $old]} {
                        set clear 0
                    }
                }
            }
            if {$clear} {
                break
            }
            set cursor($side) [expr {$cursor($side) + [um 0.05]}]
        }
        if {!$clear} {
            error "$cell: no room for the risers of $name"
        }
        place $made $name 0 $cursor($side) $bottom
        foreach strap [concat $straps [list $bar]] {
            paint_box m1 {*}$strap
        }
        lappend drawn {*}$spans
        set gateRight [expr {[lindex $bar 2] - 10}]
        set cursor($side) [expr {max($x2 - $x1 + $cursor($side), $gateRight) + $deviceGap}]
    }
    set edge [expr {max($cursor(n), $cursor(p))}]

    set extents [dict create]
    foreach item $drawn {
        lassign $item net x y trackY metal1
        riser $x $y $trackY $metal1
        set index [lsearch -exact $plan($cell,tracks) $net]
        if {[dict exists $extents $index]} {
            lassign [dict get $extents $index] a b
            dict set extents $index [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set extents $index [list $x $x]
        }
    }
    return [list $extents $edge]
}

# Draw the channel tracks, tie the grounded ones to vss and label the probes
proc draw_tracks {cell extents left right tie} {
    global plan rows trackPitch trackWidth
    set tracks $plan($cell,tracks)
    set half [expr {$trackWidth / 2}]
    set vssTop {}
    set first {}
    set last {}
    dict for {index span} $extents {
        lassign $span a b
        set first [expr {$first eq {} ? $a : min($first, $a)}]
        set last [expr {$last eq {} ? $b : max($last, $b)}]
    }
    set index 0
    foreach net $tracks {
        set y [expr {$rows(track0) + $index * $trackPitch}]
        if {$net eq "ck"} {
            lassign [dict get $extents $index] a b
            if {$cell eq "vesta_rx"} {
                set a [expr {$a - [um 0.2]}]
                set b $right
            } else {
                set a $left
                set b [expr {$b + [um 0.2]}]
            }
            tag ck m1 $a [expr {$y - $half}] $b [expr {$y + $half}] 1
        } elseif {$net eq "vss"} {
            set a [expr {min($tie, $first)}]
            set b [expr {max($tie, $last)}]
            paint_box m1 [expr {$a - [um 0.3]}] [expr {$y - $half}] [expr {$b + [um 0.3]}] [expr {$y + $half}]
            set vssTop $y
        } else {
            if {![dict exists $extents $index]} {
                error "$cell: track $net has no riser"
            }
            lassign [dict get $extents $index] a b
            set a [expr {$a - [um 0.2]}]
            set b [expr {$b + [um 0.2]}]
            if {$net in $plan($cell,probes) || $net in {pd q}} {
                tag $net m1 $a [expr {$y - $half}] $b [expr {$y + $half}] [expr {$net in {pd q}}]
            } else {
                paint_box m1 $a [expr {$y - $half}] $b [expr {$y + $half}]
            }
        }
        incr index
    }
    if {$vssTop ne {}} {
        riser $tie $rows(vssmiddle) $vssTop
        set index 0
        foreach net $tracks {
            if {$net eq "vss"} {
                via1 $tie [expr {$rows(track0) + $index * $trackPitch}] h
            }
            incr index
        }
    }
}

# Rails, well and labels common to both cells
proc draw_supplies {cell left right wellLeft wellRight} {
    global rows railHeight
    rail vss $left $right 0
    rail vdd $left $right $rows(vddbottom) [expr {$wellLeft + [um 0.4]}] [expr {$wellRight - [um 0.4]}]
    paint_box nwell $wellLeft [expr {$rows(pbottom) - [um 0.4]}] $wellRight [expr {$rows(vddbottom) + $railHeight + [um 0.4]}]
    tag vss m1 $left 0 [expr {$left + [um 1]}] $railHeight 1
    tag vdd m1 $left $rows(vddbottom) [expr {$left + [um 1]}] [expr {$rows(vddbottom) + $railHeight}] 1
}

# Substrate tap ring inside a rectangle, on diffusion and local interconnect
# The vss rail's tap strip forms the bottom side. Contacts stop short of the
# corners so that the strips' contact arrays do not crowd each other.
proc tap_ring {x1 y1 x2 y2} {
    set width [um 0.41]
    set inset [um 0.12]
    set clear [um 0.7]
    paint_box psubdiff $x1 [expr {$y2 - $width}] $x2 $y2
    paint_box psubdiff $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box psubdiff [expr {$x2 - $width}] $y1 $x2 $y2
    paint_box psc [expr {$x1 + $clear}] [expr {$y2 - $width + $inset}] [expr {$x2 - $clear}] [expr {$y2 - $inset}]
    paint_box li [expr {$x1 + $clear - [um 0.08]}] [expr {$y2 - $width + $inset}] [expr {$x2 - $clear + [um 0.08]}] [expr {$y2 - $inset}]
    foreach left [list $x1 [expr {$x2 - $width}]] {
        paint_box psc [expr {$left + $inset}] [expr {$y1 + $clear}] [expr {$left + $width - $inset}] [expr {$y2 - $clear}]
        paint_box li [expr {$left + $inset}] [expr {$y1 + $clear - [um 0.08]}] [expr {$left + $width - $inset}] [expr {$y2 - $clear + [um 0.08]}]
    }
}

# Row geometry shared by both cells
load vesta_devices
foreach cell {vesta_rx vesta_div2} {
    set schematic($cell) [make_devices $cell]
}
set trackCount 0
foreach cell {vesta_rx vesta_div2} {
    set trackCount [expr {max($trackCount, [llength $plan($cell,tracks)])}]
}
set rows(vsstop) $railHeight
set rows(vssmiddle) [expr {$railHeight / 2}]
set rows(nbottom) $rowStart
set rows(ntop) [expr {$rows(nbottom) + [row_height n]}]
set rows(track0) [expr {$rows(ntop) + [um 0.5]}]
set rows(pbottom) [expr {$rows(track0) + ($trackCount - 1) * $trackPitch + [um 0.5]}]
set rows(ptop) [expr {$rows(pbottom) + [row_height p]}]
set rows(vddbottom) [expr {$rows(ptop) + [um 0.5]}]
set rows(vddtop) [expr {$rows(vddbottom) + $railHeight}]
puts "rows: [array get rows]"

# Receiver
load vesta_rx
box values 0 0 0 0
lassign [dict get $schematic(vesta_rx) xcc] ccNets ccModel ccWidth ccLength
lassign [dict get $schematic(vesta_rx) xrfb] rfbNets rfbModel rfbWidth rfbLength
set cc [make_device sky130_fd_pr__cap_mim_m3_1 w $ccWidth l $ccLength wmax 40 lmax 40]
set rfb [make_device sky130_fd_pr__res_high_po_0p35 w $rfbWidth l [expr {$rfbLength / double($rfbSegments)}] nx $rfbSegments guard 0]
load vesta_rx

# Coupling capacitor, bottom-plate contact to the left edge
set ring [um 0.1]
set ccLayers [place $cc xcc h [expr {$ring + [um 1.0]}] [expr {$rows(vsstop) + [um 0.8]}]]
lassign [bounds $ccLayers] ccLeft ccBottom ccRight ccTop
tag in m3 [expr {$ccLeft + [um 0.1]}] [expr {$ccBottom + [um 1]}] [expr {$ccLeft + [um 1]}] [expr {$ccBottom + [um 2]}] 1

# Columns between the capacitor and the rows for g and x1
set gateColumn [expr {$ccRight + [um 2.5]}]
set feedColumn [expr {$gateColumn + [um 1.2]}]
set rowsLeft [expr {$feedColumn + [um 1.0]}]

# Rows and channel
lassign [draw_rows vesta_rx $rowsLeft] extents rowsRight

# Feedback resistor above the vdd rail, segments running left to right
set rfbLayers [place $rfb xrfb 90 [expr {$feedColumn - [um 0.4]}] [expr {$rows(vddtop) + [um 1.2]}]]
lassign [bounds $rfbLayers] rfbLeft rfbBottom rfbRight rfbTop
set pads {}
foreach head [dict get $rfbLayers viali] {
    lassign $head x1 y1 x2 y2
    lappend pads [list [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]]
}
set leftPads {}
set rightPads {}
set middle [expr {($rfbLeft + $rfbRight) / 2}]
foreach pad [lsort -integer -index 1 $pads] {
    if {[lindex $pad 0] < $middle} {
        lappend leftPads $pad
    } else {
        lappend rightPads $pad
    }
}
if {[llength $leftPads] != $rfbSegments} {
    error "Rfb: found [llength $leftPads] end contacts on the left, expected $rfbSegments"
}

# Join the segments, alternately at the right and left ends
for {set segment 0} {$segment < $rfbSegments - 1} {incr segment} {
    set pads [expr {$segment % 2 == 0 ? $rightPads : $leftPads}]
    lassign [lindex $pads $segment] a b c d
    lassign [lindex $pads $segment+1] e f g h
    paint_box m1 [expr {max($a, $e)}] $b [expr {min($c, $g)}] $h
}

# Rfb ends: x1 at the lowest segment, g at the highest
lassign [lindex $leftPads 0] a b c d
set x1Y [expr {($b + $d) / 2}]
paint_box m1 [expr {$feedColumn - [um 0.2]}] [expr {$x1Y - [um 0.13]}] $c [expr {$x1Y + [um 0.13]}]
lassign [lindex $leftPads end] a b c d
set gY [expr {($b + $d) / 2}]
paint_box m1 [expr {$gateColumn - [um 0.2]}] [expr {$gY - [um 0.13]}] $c [expr {$gY + [um 0.13]}]

set tracks $plan(vesta_rx,tracks)
set gTrack [expr {$rows(track0) + [lsearch -exact $tracks g] * $trackPitch}]
set x1Track [expr {$rows(track0) + [lsearch -exact $tracks x1] * $trackPitch}]
riser $gateColumn $gY $gTrack
riser $feedColumn $x1Y $x1Track
dict set extents [lsearch -exact $tracks g] [list $gateColumn [lindex [dict get $extents [lsearch -exact $tracks g]] 1]]
dict set extents [lsearch -exact $tracks x1] [list $feedColumn [lindex [dict get $extents [lsearch -exact $tracks x1]] 1]]

# Top plate of Cc to the g column in metal 4
set stackY [expr {$gY - [um 1.5]}]
set stackLeft [stack_m4 $gateColumn $stackY]
lassign [lindex [dict get $ccLayers mimcapcontact] 0] a b c d
paint_box m4 [expr {$c - [um 1]}] [expr {$stackY - [um 0.4]}] [expr {$stackLeft + [um 0.2]}] [expr {$stackY + [um 0.4]}]

# Receiver outline, tracks, rails and ring
set cellRight [expr {max($rowsRight, $rfbRight) + [um 0.8]}]
set ringTop [expr {max($ccTop, $rfbTop) + [um 0.8]}]
draw_tracks vesta_rx $extents 0 $cellRight [expr {$rowsLeft - [um 0.5]}]
draw_supplies vesta_rx 0 $cellRight [expr {$rowsLeft - [um 0.6]}] [expr {$cellRight - [um 1.0]}]
tap_ring $ring 0 [expr {$cellRight - $ring}] $ringTop
save vesta_rx

# Divider
load vesta_div2
box values 0 0 0 0
lassign [draw_rows vesta_div2 [um 1.2]] extents rowsRight
set cellRight [expr {$rowsRight + [um 0.6]}]
draw_tracks vesta_div2 $extents 0 $cellRight [expr {$cellRight - [um 0.4]}]
draw_supplies vesta_div2 0 $cellRight [um 0.6] [expr {$cellRight - [um 0.2]}]
save vesta_div2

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
foreach cell [cellname list allcells] {
    if {$cell ne "vesta_scratch"} {
        cellname delete $cell
    }
}
gds readonly true
foreach cell {vesta_rx vesta_div2} {
    gds read [file join $build gds $cell.gds]
}
load vesta_core
box values 0 0 0 0
place vesta_rx xrx 0 0 0
set rxRight [lindex [bounds [dict create m1 [dict get [read_mag vesta_rx] metal1]]] 2]
place vesta_div2 xdiv 0 $rxRight 0

# Repeat the ports' labels in the core over the leaves' own shapes
foreach {name cell dx} [list in vesta_rx 0 pd vesta_rx 0 vdd vesta_rx 0 vss vesta_rx 0 q vesta_div2 $rxRight] {
    lassign $ports($cell,$name) layer x1 y1 x2 y2
    box values [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    label $name FreeSans 40 0 0 0 c $layer
    port make
}
gds write [file join $build gds vesta_core.gds]
quit -noprompt
