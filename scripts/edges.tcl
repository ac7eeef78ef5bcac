# Edge measurements on ngspice wrdata output

namespace eval edges {}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc edges::read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path has no header line starting with time"
    }
    set width [llength $names]
    foreach name $names {
        dict set data $name {}
    }

    set previous -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict lappend data $name [expr {double($value)}]
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path line $number: time runs backwards"
        }
        set previous $time
    }
    return $data
}

# Fetch one column, failing on a missing name
proc edges::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name (have [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# List transitions as {time direction}
# A transition is counted once the signal has passed from below low to above
# high (or back); its time is the last crossing of mid on the way, so ringing
# inside the band neither adds edges nor moves them.
proc edges::transitions {times values low mid high} {
    set result {}
    set state [expr {[lindex $values 0] >= $mid ? 1 : -1}]
    set crossing {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time $times value $values {
        if {($lastValue - $mid) * ($value - $mid) < 0 || ($value == $mid && $lastValue != $mid)} {
            set crossing [expr {$lastTime + ($mid - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        if {$state < 0 && $value > $high} {
            lappend result [list $crossing 1]
            set state 1
        } elseif {$state > 0 && $value < $low} {
            lappend result [list $crossing -1]
            set state -1
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

# Transitions of a logic signal about VDD/2 with 10% of VDD of hysteresis
proc edges::logic {times values vdd} {
    return [transitions $times $values [expr {0.4 * $vdd}] [expr {0.5 * $vdd}] [expr {0.6 * $vdd}]]
}

# Keep the times of transitions in one direction (0 keeps both)
proc edges::times {transitions {direction 0}} {
    set result {}
    foreach item $transitions {
        lassign $item time sense
        if {$direction == 0 || $sense == $direction} {
            lappend result $time
        }
    }
    return $result
}

# Most transitions in any window of the given length starting at or after from
proc edges::most_in_window {times from window} {
    set kept {}
    foreach time $times {
        if {$time >= $from} {
            lappend kept $time
        }
    }
    set most 0
    set count [llength $kept]
    for {set first 0} {$first < $count} {incr first} {
        set end [expr {[lindex $kept $first] + $window}]
        set inside 0
        for {set index $first} {$index < $count && [lindex $kept $index] < $end} {incr index} {
            incr inside
        }
        if {$inside > $most} {
            set most $inside
        }
    }
    return $most
}

# Transitions later than settle after the start of each held level
proc edges::late {times from hold levels settle} {
    set late 0
    foreach time $times {
        set offset [expr {$time - $from}]
        if {$offset < 0 || $offset >= $levels * $hold} {
            continue
        }
        set level [expr {int(floor($offset / $hold))}]
        if {$offset - $level * $hold > $settle} {
            incr late
        }
    }
    return $late
}

# Wrong periods of a divided signal from its rising edges
# An interval is good within half an input period of ratio input periods.
# Missing intervals count as errors, so a dead output fails as well as a
# glitching one, and an interval that spans several output periods counts
# each of them. A window can hold one interval more than it expects, so an
# output that stops or starts late is also counted from the gaps at the
# window's ends.
proc edges::divide_errors {rises from to period ratio} {
    set expected [expr {int(floor(($to - $from) / ($ratio * $period))) - 1}]
    set kept {}
    foreach time $rises {
        if {$time >= $from && $time <= $to} {
            lappend kept $time
        }
    }
    # Count a long interval once for each output period it spans
    set span [expr {$ratio * $period}]
    set good 0
    set bad 0
    foreach earlier [lrange $kept 0 end-1] later [lrange $kept 1 end] {
        set interval [expr {$later - $earlier}]
        if {abs($interval - $span) < 0.5 * $period} {
            incr good
        } else {
            incr bad [expr {max(1, int(round($interval / $span)))}]
        }
    }
    set missing [expr {$expected - $good - $bad}]

    # Count whole output periods lost at either end
    set ends 0
    if {$kept ne {}} {
        foreach gap [list [expr {[lindex $kept 0] - $from}] [expr {$to - [lindex $kept end]}]] {
            incr ends [expr {max(0, int(floor(($gap - 0.5 * $period) / $span)))}]
        }
    }
    return [expr {$bad + max($missing, $ends, 0)}]
}

# Short and missed periods of a divided signal that may stop
# A period shorter than ratio input periods by more than tolerance input
# periods is short. Each whole output period that has no rising edge, from
# the start of the window to its end, is missed.
proc edges::short_and_missed {rises from to period ratio tolerance} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set span [expr {$ratio * $period}]
    set kept {}
    foreach time $rises {
        if {$time >= $from && $time <= $to} {
            lappend kept $time
        }
    }
    if {$kept eq {}} {
        return [list 0 [expr {int(floor(($to - $from) / $span))}]]
    }
    set short 0
    set missed [expr {int(floor(([lindex $kept 0] - $from) / $span))}]
    foreach earlier [lrange $kept 0 end-1] later [lrange $kept 1 end] {
        set interval [expr {$later - $earlier}]
        if {$interval < $span - $tolerance * $period} {
            incr short
        } elseif {$interval > $span + $tolerance * $period} {
            incr missed [expr {max(1, int(round($interval / $span)) - 1)}]
        }
    }
    incr missed [expr {int(floor(($to - [lindex $kept end]) / $span))}]
    return [list $short $missed]
}

# Time from release until the output divides correctly to the end
# Returns the offset of the rising edge that opens the first good period
# after which every period up to the end of the window is good, or {} when no
# such run of at least minimum periods exists.
proc edges::wake {rises release to period ratio minimum} {
    set kept {}
    foreach time $rises {
        if {$time >= $release && $time <= $to} {
            lappend kept $time
        }
    }
    set count [llength $kept]
    set start {}
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        set interval [expr {[lindex $kept $index+1] - [lindex $kept $index]}]
        if {abs($interval - $ratio * $period) >= 0.5 * $period} {
            break
        }
        set start $index
    }
    if {$start eq ""} {
        return {}
    }
    set last [lindex $kept end]
    if {$count - 1 - $start < $minimum} {
        return {}
    }
    if {$to - $last > ($ratio + 0.5) * $period} {
        return {}
    }
    return [expr {[lindex $kept $start] - $release}]
}

# First time a signal rises to a level, interpolated, or {} when it never does
proc edges::reach {times values level} {
    set lastTime {}
    foreach time $times value $values {
        if {$value >= $level} {
            if {$lastTime eq ""} {
                return $time
            }
            return [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return {}
}

# Count the times inside each window after a start, and return the most
# A window ends after length seconds or at the next stop, whichever is first.
proc edges::after_each {times starts stops length} {
    set most 0
    foreach start $starts {
        set end [expr {$start + $length}]
        foreach stop $stops {
            if {$stop > $start} {
                set end [expr {min($end, $stop)}]
                break
            }
        }
        set count 0
        foreach time $times {
            if {$time > $start && $time < $end} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

# Latest time in a sorted list before a limit, or {} when none
proc edges::before {times limit} {
    set found {}
    foreach time $times {
        if {$time >= $limit} {
            break
        }
        set found $time
    }
    return $found
}

# Delay hops back from each output edge
# chain lists {times span} per stage from the input to the output, where
# times are the edges that clock the next stage and span is the longest the
# hop into this stage may take. Each hop pairs an edge with the latest edge of
# the stage before, so a hop shorter than that edge spacing is read unwrapped.
# Returns the mean of each hop over the output edges in the window.
proc edges::hops {chain from to} {
    set stages [llength $chain]
    set outputs [lindex $chain end 0]
    set sums [lrepeat [expr {$stages - 1}] 0.0]
    set used 0
    foreach edge $outputs {
        if {$edge < $from || $edge > $to} {
            continue
        }
        set later $edge
        set delays {}
        for {set stage [expr {$stages - 2}]} {$stage >= 0} {incr stage -1} {
            set times [lindex $chain $stage 0]
            set span [lindex $chain $stage+1 1]
            set earlier [before $times $later]
            if {$earlier eq ""} {
                error "no stage $stage edge before [format %.4g $later] s"
            }
            set delay [expr {$later - $earlier}]
            if {$delay >= $span} {
                error "hop into stage [expr {$stage + 1}] at [format %.4g $later] s takes [format %.4g $delay] s, over its span of [format %.4g $span] s"
            }
            set delays [linsert $delays 0 $delay]
            set later $earlier
        }
        set index 0
        foreach delay $delays {
            lset sums $index [expr {[lindex $sums $index] + $delay}]
            incr index
        }
        incr used
    }
    if {$used == 0} {
        error "no output edge between [format %.4g $from] and [format %.4g $to] s"
    }
    set means {}
    foreach sum $sums {
        lappend means [expr {$sum / $used}]
    }
    return $means
}

# Mean of a sampled signal over a time span, by trapezoids
proc edges::mean {times values from to} {
    if {$to <= $from} {
        error "empty span from $from to $to"
    }
    set area 0.0
    set lastTime {}
    foreach time $times value $values {
        if {$lastTime ne ""} {
            set left [expr {max($lastTime, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set slope [expr {($value - $lastValue) / ($time - $lastTime)}]
                set atLeft [expr {$lastValue + $slope * ($left - $lastTime)}]
                set atRight [expr {$lastValue + $slope * ($right - $lastTime)}]
                set area [expr {$area + 0.5 * ($atLeft + $atRight) * ($right - $left)}]
            }
        }
        set lastTime $time
        set lastValue $value
    }
    if {$lastTime < $to || [lindex $times 0] > $from} {
        error "samples cover [lindex $times 0] to $lastTime, not $from to $to"
    }
    return [expr {$area / ($to - $from)}]
}

# Durations of every full rise from low to high after a given time
proc edges::rise_times {times values low high from} {
    set result {}
    set start {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time $times value $values {
        if {$time < $from} {
            set lastTime $time
            set lastValue $value
            continue
        }
        if {$lastValue < $low && $value >= $low} {
            set start [expr {$lastTime + ($low - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        if {$start ne "" && $value < $low} {
            set start {}
        }
        if {$start ne "" && $lastValue < $high && $value >= $high} {
            set end [expr {$lastTime + ($high - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            lappend result [expr {$end - $start}]
            set start {}
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

# Smallest and largest sample within a span
proc edges::extremes {times values from to} {
    set low inf
    set high -inf
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == inf} {
        error "no sample between $from and $to"
    }
    return [list $low $high]
}

# Value of a sampled signal at a time, interpolated
proc edges::value_at {times values time} {
    set index [lsearch -exact -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error "[format %.4g $time] s lies outside the samples"
    }
    set leftTime [lindex $times $index]
    set leftValue [lindex $values $index]
    if {$index == [llength $times] - 1 || $time == $leftTime} {
        return $leftValue
    }
    set rightTime [lindex $times $index+1]
    set rightValue [lindex $values $index+1]
    return [expr {$leftValue + ($rightValue - $leftValue) * ($time - $leftTime) / ($rightTime - $leftTime)}]
}

# Input cycle of each output edge, read from the source's phase in cycles
# chain lists the edge times of each stage from ck to the output. Each output
# edge is traced back to the latest edge of every stage before it, down to a
# ck rise. That rise belongs to cycle k when it comes between lead cycles
# before the falling crossing of the source (phase k + 0.5) and one cycle
# less lead after it, so the receiver may take up to 1 - lead input periods
# from in to ck. Output edges before from that cannot be traced are dropped;
# any later one fails.
proc edges::cycles {chain times phase from lead} {
    set previous -inf
    foreach value $phase {
        if {$value < $previous} {
            error "the phase runs backwards"
        }
        set previous $value
    }
    set result {}
    foreach edge [lindex $chain end] {
        set later $edge
        for {set stage [expr {[llength $chain] - 2}]} {$stage >= 0 && $later ne ""} {incr stage -1} {
            set later [before [lindex $chain $stage] $later]
        }
        if {$later eq ""} {
            if {$edge >= $from} {
                error "no chain of edges before the output edge at [format %.4g $edge] s"
            }
            continue
        }
        lappend result [expr {int(floor([value_at $times $phase $later] - 0.5 + $lead))}]
    }
    return $result
}

# Fall times of every full fall from high to low after a given time
proc edges::fall_times {times values high low from} {
    set negated [lmap value $values {expr {-$value}}]
    return [rise_times $times $negated [expr {-$high}] [expr {-$low}] $from]
}
