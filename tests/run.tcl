# Tests of the edge measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts edges.tcl]
set cases [file join $root tests cases]

set passed 0
set failed 0
set misses {}

# Run one test body, which returns an empty string or a complaint
proc check {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} result]} {
        set result "error: $result"
    }
    if {$result eq ""} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $result"
    }
}

# Compare a number with its expected value
proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected within $tolerance"
    }
    return ""
}

# Expect a script to fail with a message matching a pattern
proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        return "did not fail"
    }
    if {![string match $pattern $message]} {
        return "failed with '$message', not '$pattern'"
    }
    return ""
}

# Build a trapezoidal logic signal from its edge times
# Each edge takes rise seconds and is centred on its listed time.
proc square {edges start level rise} {
    set times [list 0.0]
    set values [list $level]
    foreach edge $edges {
        set other [expr {$level > 0 ? 0.0 : $::vdd}]
        lappend times [expr {$edge - 0.5 * $rise}] [expr {$edge + 0.5 * $rise}]
        lappend values $level $other
        set level $other
    }
    return [list $times $values]
}

# Sample piecewise-linear signals on one time base
proc resample {base signal} {
    lassign $signal times values
    set result {}
    set index 0
    set count [llength $times]
    foreach time $base {
        while {$index < $count - 2 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set leftTime [lindex $times $index]
        set rightTime [lindex $times $index+1]
        set leftValue [lindex $values $index]
        set rightValue [lindex $values $index+1]
        if {$rightTime eq "" || $time >= $rightTime} {
            lappend result [lindex $values end]
        } elseif {$time <= $leftTime} {
            lappend result $leftValue
        } else {
            lappend result [expr {$leftValue + ($rightValue - $leftValue) * ($time - $leftTime) / ($rightTime - $leftTime)}]
        }
    }
    return $result
}

# Evenly spaced sample times from 0, count steps long
proc timebase {count step} {
    set times {}
    for {set sample 0} {$sample <= $count} {incr sample} {
        lappend times [expr {$sample * $step}]
    }
    return $times
}

# Compare figures of a post.tcl run that must have succeeded
# expected lists name, value and tolerance for each figure.
proc figures_near {code output expected} {
    if {$code != 0} {
        return $output
    }
    foreach {name value tolerance} $expected {
        set complaint [near [figure $output $name] $value $tolerance]
        if {$complaint ne ""} {
            return "$name: $complaint"
        }
    }
    return ""
}

# Write columns as wrdata does with wr_singlescale and wr_vecnames
proc write_data {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        foreach column $columns {
            lappend line [format %.10e [lindex $column $row]]
        }
        puts $channel " [join $line {  }]"
    }
    close $channel
}

# Run post.tcl on a folder and return its exit code and output
proc post {folder arguments} {
    global root
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $::vdd
    set code [catch {exec tclsh [file join $root scripts post.tcl] {*}$arguments 2>@1} output]
    return [list $code $output]
}

# Expect post.tcl to fail on a folder
proc check_fails {name folder arguments} {
    lassign [post $folder $arguments] code output
    check $name {
        expr {$code != 0 ? "" : "passed: $output"}
    }
}

# Pick a printed figure out of post.tcl's output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

source [file join $root scripts wiring.tcl]

# List {cell device model} for every device that the netlists instantiate
# An instance of a subcircuit defined in one of the files is wiring, not a
# device. Ideal resistors and capacitors (a value, not a model) are left out.
proc device_models {paths} {
    set own {}
    foreach path $paths {
        foreach line [wiring::lines $path] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                lappend own [string tolower $name]
            }
        }
    }
    set result {}
    foreach path $paths {
        set cell {}
        foreach line [wiring::lines $path] {
            set tokens [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $tokens 0]]
            if {$first eq ".subckt"} {
                set cell [lindex $tokens 1]
                continue
            }
            if {$first eq ".ends"} {
                set cell {}
                continue
            }
            if {[string index $first 0] eq "."} {
                continue
            }
            set positional [lsearch -all -inline -not -glob $tokens *=*]
            switch -- [string index $first 0] {
                x {set model [lindex $positional end]}
                m {set model [lindex $positional 5]}
                d {set model [lindex $positional 3]}
                r - c - l {
                    set model [lindex $positional 3]
                    if {![regexp {^[A-Za-z_]} $model]} {
                        continue
                    }
                }
                default {set model {}}
            }
            if {$cell eq ""} {
                error "[file tail $path]: [lindex $tokens 0] lies outside any subcircuit"
            }
            if {$model eq "" || [llength $positional] < 3} {
                error "[file tail $path]: $cell [lindex $tokens 0] names no model"
            }
            if {[string tolower $model] ni $own} {
                lappend result [list $cell [lindex $tokens 0] $model]
            }
        }
        if {$cell ne ""} {
            error "[file tail $path]: subcircuit $cell has no .ends"
        }
    }
    return $result
}

# Name every device whose model is outside the standard device set
proc foreign_devices {devices} {
    set kit {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_high_po}
    set foreign {}
    foreach device $devices {
        lassign $device cell name model
        set model [string tolower $model]
        if {$model ni $kit && ![regexp {^sky130_fd_pr__res_high_po_(0p35|0p69|1p41|2p85|5p73)$} $model]} {
            lappend foreign "$cell $name $model"
        }
    }
    return $foreign
}

set vdd 1.8
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

puts "reading data files"

check "read a good file" {
    set data [edges::read [file join $cases good.dat]]
    set result [near [lindex [dict get $data v(out)] 2] 1.8 1e-12]
    if {[llength [dict get $data time]] != 4} {
        set result "expected 4 samples"
    }
    set result
}
check "missing file fails" {
    fails {edges::read [file join $cases absent.dat]} "cannot read*"
}
check "garbled number fails" {
    fails {edges::read [file join $cases garbled.dat]} "*is not a number"
}
check "short row fails" {
    fails {edges::read [file join $cases ragged.dat]} "*fields, not 3"
}
check "file without header fails" {
    fails {edges::read [file join $cases headless.dat]} "*no header*"
}
check "missing column fails" {
    set data [edges::read [file join $cases good.dat]]
    fails {edges::column $data v(q2)} "no column v(q2)*"
}

puts "device set"

check "kit devices are listed and pass" {
    set devices [device_models [list [file join $cases devices_kit.spice]]]
    set complaint ""
    if {[llength $devices] != 6} {
        set complaint "listed $devices"
    } elseif {[lsearch -index 2 $devices kit_load] >= 0} {
        set complaint "took the cell's own subcircuit for a device"
    } elseif {[foreign_devices $devices] ne {}} {
        set complaint "refused [foreign_devices $devices]"
    }
    set complaint
}
check "a made-up and a low-threshold model are named" {
    set foreign [foreign_devices [device_models [list [file join $cases devices_nokit.spice]]]]
    set expected [list "nokit_cell xmn nokit_nfet" "nokit_cell xml sky130_fd_pr__nfet_01v8_lvt" "nokit_cell m1 nokit_mos"]
    expr {$foreign eq $expected ? "" : "got $foreign"}
}
check "a device outside a subcircuit fails" {
    fails {device_models [list [file join $cases devices_garbled.spice]]} "*lies outside any subcircuit"
}
check "a missing netlist fails" {
    fails {device_models [list [file join $cases absent.spice]]} "*no such file*"
}
# The present receiver and divider still hold low- and high-threshold
# devices, so this check fails until their standard-device versions land.
check "every device in cells/ is of the standard set" {
    set paths [lsort [glob -nocomplain [file join $root cells *.spice]]]
    set devices [device_models $paths]
    set foreign [foreign_devices $devices]
    if {$devices eq {}} {
        set complaint "no device found in [llength $paths] files"
    } elseif {$foreign ne {}} {
        set complaint "[llength $foreign] devices outside the set: [join $foreign {; }]"
    } else {
        puts "  [llength $devices] devices in [llength $paths] files"
        set complaint ""
    }
    set complaint
}

puts "counting transitions"

check "edge times and directions" {
    lassign [square {10e-9 20e-9 30e-9} 0 0.0 100e-12] times values
    set found [edges::logic $times $values $vdd]
    set result ""
    foreach item $found expected {{10e-9 1} {20e-9 -1} {30e-9 1}} {
        lassign $item time sense
        lassign $expected wantTime wantSense
        if {$sense != $wantSense || abs($time - $wantTime) > 1e-12} {
            set result "got $found"
        }
    }
    if {[llength $found] != 3} {
        set result "got [llength $found] transitions"
    }
    set result
}
check "ringing inside the band adds no edge" {
    set times {0 1 2 3 4 5 6}
    set values {0 0.85 0.95 0.85 0.95 1.8 1.8}
    set found [edges::logic $times $values $vdd]
    if {[llength $found] != 1} {
        return "got $found"
    }
    near [lindex $found 0 0] 3.5 1e-9
}
check "only rising edges kept" {
    lassign [square {1 2 3 4} 0 0.0 0.1] times values
    near [llength [edges::times [edges::logic $times $values $vdd] 1]] 2 0
}

puts "windows and levels"

check "densest window, cluster last" {
    near [edges::most_in_window {1 5 9 20 20.5 21 21.4} 0 2] 4 0
}
check "densest window, cluster first" {
    near [edges::most_in_window {1 1.5 2 2.4 10 15 20} 0 2] 4 0
}
check "edges before the start are ignored" {
    near [edges::most_in_window {1 1.5 2 2.4 10 15 20} 3 2] 1 0
}
check "late transitions per level" {
    # levels of 100 ns from 1 us, settling 10 ns
    near [edges::late {1.005e-6 1.012e-6 1.101e-6 1.150e-6 1.2e-6 2.2e-6} 1e-6 100e-9 11 10e-9] 2 0
}

puts "division"

set period 10e-9

# Rising edges of a clean division by ratio over a count of output periods
proc divided_by {ratio count} {
    global period
    set edges {}
    for {set edge 0} {$edge < $count} {incr edge} {
        lappend edges [expr {($ratio * $edge + 0.3) * $period}]
    }
    return $edges
}

set divided [divided_by 4 20]
check "clean divide by 4 has no error" {
    near [edges::divide_errors $divided 0 [expr {80 * $period}] $period 4] 0 0
}
check "divide by 2 is caught" {
    set errors [edges::divide_errors [divided_by 2 40] 0 [expr {80 * $period}] $period 4]
    expr {$errors >= 19 ? "" : "only $errors errors"}
}
check "divide by 8 against 4 is caught" {
    near [edges::divide_errors [divided_by 8 10] 0 [expr {80 * $period}] $period 4] 19 0
}
check "one missing edge counts the two periods it joins" {
    set dropped [lreplace $divided 7 7]
    near [edges::divide_errors $dropped 0 [expr {80 * $period}] $period 4] 2 0
}
check "one extra edge is caught" {
    set glitched [lsort -real [linsert $divided 5 [expr {18.3 * $period}]]]
    set errors [edges::divide_errors $glitched 0 [expr {80 * $period}] $period 4]
    expr {$errors >= 2 ? "" : "only $errors errors"}
}
check "output that stops in its last period is caught" {
    near [edges::divide_errors [divided_by 4 20] 0 [expr {82 * $period}] $period 4] 1 0
}
check "output that runs to the window's end is clean" {
    near [edges::divide_errors [divided_by 4 21] 0 [expr {82 * $period}] $period 4] 0 0
}
check "output that starts late is caught" {
    set late {}
    foreach edge [lrange [divided_by 4 21] 2 end] {
        lappend late [expr {$edge + 1.2 * $period}]
    }
    near [edges::divide_errors $late 0 [expr {84 * $period}] $period 4] 2 0
}
check "dead output counts every period" {
    near [edges::divide_errors {} 0 [expr {80 * $period}] $period 4] 19 0
}

puts "short and missed periods"

check "clean divide by 4 has no short or missed period" {
    lassign [edges::short_and_missed $divided 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 0 && $missed == 0 ? "" : "got $short short, $missed missed"}
}
check "one extra edge gives two short periods" {
    set glitched [lsort -real [linsert $divided 5 [expr {18.3 * $period}]]]
    lassign [edges::short_and_missed $glitched 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 2 && $missed == 0 ? "" : "got $short short, $missed missed"}
}
check "divide by 3 is short, within no tolerance" {
    lassign [edges::short_and_missed [divided_by 3 26] 0 [expr {78 * $period}] $period 4 0.5] short missed
    expr {$short == 25 ? "" : "got $short short"}
}
check "a period 0.4 input periods short is kept" {
    set early [lreplace $divided 6 6 [expr {[lindex $divided 6] - 0.4 * $period}]]
    lassign [edges::short_and_missed $early 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 0 ? "" : "got $short short"}
}
check "a gap of three output periods misses two" {
    set gapped [lreplace $divided 8 9]
    lassign [edges::short_and_missed $gapped 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 0 && $missed == 2 ? "" : "got $short short, $missed missed"}
}
check "a late start and an early stop are missed" {
    set middle [lrange $divided 5 14]
    lassign [edges::short_and_missed $middle 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 0 && $missed == 10 ? "" : "got $short short, $missed missed"}
}
check "a dead output misses every period" {
    lassign [edges::short_and_missed {} 0 [expr {80 * $period}] $period 4 0.5] short missed
    expr {$short == 0 && $missed == 20 ? "" : "got $short short, $missed missed"}
}
check "an empty window fails" {
    fails {edges::short_and_missed $divided 10e-9 10e-9 $period 4 0.5} "empty window*"
}

puts "wake-up"

check "wake after wrong periods" {
    # release at 100 ns, two short periods, then clean division
    set rises {105e-9 110e-9}
    for {set edge 0} {$edge < 20} {incr edge} {
        lappend rises [expr {130e-9 + 4 * $edge * $period}]
    }
    near [edges::wake $rises 100e-9 [expr {130e-9 + 80 * $period}] $period 4 8] 30e-9 1e-15
}
check "no wake when the output stops" {
    set rises {}
    for {set edge 0} {$edge < 10} {incr edge} {
        lappend rises [expr {130e-9 + 4 * $edge * $period}]
    }
    expr {[edges::wake $rises 100e-9 1e-6 $period 4 8] eq "" ? "" : "claimed a wake"}
}

puts "supply and power-down windows"

check "supply reaches a level on a ramp" {
    near [edges::reach {0 1e-6 2e-6} {0 1.8 1.8} 1.62] 0.9e-6 1e-15
}
check "supply that never reaches the level gives nothing" {
    expr {[edges::reach {0 1e-6} {0 1.5} 1.62] eq "" ? "" : "claimed a crossing"}
}
check "edges after each start, busy window last" {
    near [edges::after_each {1 2 11 12 13 14} {0 10} {5 20} 4.5] 4 0
}
check "edges after each start, busy window first" {
    near [edges::after_each {1 2 3 4 11 12} {0 10} {5 20} 4.5] 4 0
}
check "a stop cuts the window short" {
    near [edges::after_each {1 2 3 4} {0} {2.5} 10] 2 0
}

puts "delay hops"

check "hops sum from the input" {
    set inputs {}
    set clocks {}
    set firsts {}
    set seconds {}
    set outputs {}
    for {set cycle 0} {$cycle < 32} {incr cycle} {
        set base [expr {$cycle * $period}]
        lappend inputs $base
        lappend clocks [expr {$base + 100e-12}]
        if {$cycle % 2 == 0} {
            lappend firsts [expr {$base + 300e-12}]
        }
        if {$cycle % 4 == 0} {
            lappend seconds [expr {$base + 600e-12}]
            lappend outputs [expr {$base + 1000e-12}]
        }
    }
    set chain [list [list $inputs 0] [list $clocks 5e-9] [list $firsts 5e-9] [list $seconds 10e-9] [list $outputs 20e-9]]
    set hops [edges::hops $chain 50e-9 300e-9]
    set result ""
    foreach hop $hops expected {100e-12 200e-12 300e-12 400e-12} {
        if {abs($hop - $expected) > 1e-15} {
            set result "got $hops"
        }
    }
    set result
}
check "a hop over its span fails" {
    set chain [list [list {0 10e-9} 0] [list {6e-9} 5e-9] [list {6.5e-9} 5e-9]]
    fails {edges::hops $chain 0 20e-9} "*over its span of 5e-09 s"
}

puts "averages and edges"

check "mean of a ramp" {
    near [edges::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
}
check "mean outside the samples fails" {
    fails {edges::mean {0 1 2} {0 1 2} 0.5 3} "samples cover*"
}
check "rise time of a known ramp" {
    set rises [edges::rise_times {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} 0.36 1.44 0]
    near [lindex $rises 0] 0.6e-9 1e-15
}
check "fall time of a known ramp, rises left out" {
    set falls [edges::fall_times {0 1e-9 2e-9 3e-9 5e-9 6e-9} {0 0 1.8 1.8 0 0} 1.44 0.36 0]
    expr {[llength $falls] == 1 ? [near [lindex $falls 0] 1.2e-9 1e-15] : "got $falls"}
}
check "value between samples" {
    near [edges::value_at {0 1 3} {0 2 10} 2] 6 1e-12
}
check "value outside the samples fails" {
    fails {edges::value_at {0 1 3} {0 2 10} 3.5} "*outside the samples"
}

puts "bench figures"

# Write the main bench's data for a known chain
proc main_case {folder fin current} {
    global vdd
    set period [expr {1.0 / $fin}]
    set cycles 48
    set stop [expr {$cycles * $period}]
    set ckEdges {}
    set q1Edges {}
    set q2Edges {}
    set outEdges {}
    set pfdEdges {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set fall [expr {($cycle + 0.5) * $period}]
        lappend ckEdges [expr {$fall + 100e-12}] [expr {$fall + 0.5 * $period}]
        lappend q1Edges [expr {$fall + 300e-12}]
        if {$cycle % 2 == 0} {
            lappend q2Edges [expr {$fall + 600e-12}]
            lappend outEdges [expr {$fall + 1000e-12}]
            if {$cycle % 4 == 0} {
                lappend pfdEdges [expr {$fall + 1100e-12}]
            }
        }
    }
    set base [timebase [expr {$cycles * 200}] [expr {$period / 200}]]
    set input {}
    set fins {}
    foreach time $base {
        lappend input [expr {0.15 * sin(2 * acos(-1) * $fin * $time)}]
        lappend fins $fin
    }
    set columns [list $base $input $fins]
    foreach edges [list $ckEdges $q1Edges $q2Edges $outEdges $pfdEdges] {
        lappend columns [resample $base [square $edges 0 0.0 40e-12]]
    }
    foreach share {1.0 0.6 0.2 0.1 0.1} {
        set column {}
        foreach time $base {
            lappend column [expr {-$share * $current}]
        }
        lappend columns $column
    }
    write_data [file join $folder main.dat] \
        {time input fin ck q1 q2 out pfdq idd irx idiv1 idiv2 idrv} $columns
}

set folder [file join $scratch main]
file mkdir $folder
main_case $folder 100e6 100e-6
lassign [post $folder main] code output
check "main figures of a known chain" {
    figures_near $code $output {
        errors 0 0 power_uw 180 0.01 rx_uw 108 0.01 split_error_pct 0 1e-6
        delay_in_ck_ps 100 0.5 delay_ck_q1_ps 200 0.5 delay_q1_q2_ps 300 0.5 delay_q2_out_ps 400 0.5
        delay_ps 1000 1 ck_min_v 0 1e-9 ck_max_v 1.8 1e-9
    }
}

set folder [file join $scratch midrail]
file mkdir $folder
foreach {name order} {"quiet first" {qa qb} "busy first" {qb qa}} {
    set base [timebase 4000 1e-9]
    set quiet [resample $base [square {500e-9} 0 0.0 1e-9]]
    set busy [resample $base [square {500e-9 1200e-9 1300e-9 1400e-9} 0 0.0 1e-9]]
    set columns [dict create qa $quiet qb $busy]
    write_data [file join $folder midrail.dat] [list time v([lindex $order 0]) v([lindex $order 1])] \
        [list $base [dict get $columns [lindex $order 0]] [dict get $columns [lindex $order 1]]]
    lassign [post $folder {midrail -from 200e-9 -window 2e-6}] code output
    check "midrail takes the worst output, $name" {
        figures_near $code $output {transitions 4 0}
    }
}

set folder [file join $scratch dclevel]
file mkdir $folder
set base [timebase 1300 1e-9]
write_data [file join $folder dclevel.dat] {time v(qa) v(qb)} [list $base \
    [resample $base [square {205e-9 455e-9} 0 0.0 1e-9]] \
    [resample $base [square {302e-9} 0 0.0 1e-9]]]
lassign [post $folder {dclevel -from 200e-9 -hold 100e-9 -levels 11 -settle 10e-9}] code output
check "dclevel counts only late transitions" {
    figures_near $code $output {late_transitions 1 0}
}
lassign [post $folder {dclevel -from 200e-9 -hold 100e-9 -levels 12 -settle 10e-9}] code output
check "dclevel fails when the data end early" {
    expr {$code != 0 ? "" : "passed on short data: $output"}
}

# Write the wake bench's data: two releases, each with wrong periods first
# pd starts high, is released at 300 and 695 ns and rises at 675 and 998 ns,
# the last time for good. out toggles pulse times after each rise of pd. The supply draws
# start and stop amperes in the last 100 ns of the first and the last
# power-down, 2 uA in the 100 ns before that, 10 mA for 1 ns as pd falls
# first, and a sine at the input rate on top of every level.
proc wake_case {folder first second pulses startCurrent stopCurrent {outEdges {150e-9 160e-9}}} {
    global vdd period
    set pdEdges {300e-9 675e-9 695e-9 998e-9}
    foreach release {300e-9 695e-9} settle [list $first $second] stop {675e-9 998e-9} rise {675e-9 998e-9} \
        count $pulses {
        lappend outEdges [expr {$release + 5e-9}] [expr {$release + 7e-9}]
        for {set time [expr {$release + $settle}]} {$time < $stop} {set time [expr {$time + 4 * $period}]} {
            lappend outEdges $time [expr {$time + 2 * $period}]
        }
        for {set pulse 1} {$pulse <= $count} {incr pulse} {
            lappend outEdges [expr {$rise + $pulse * 2e-9}]
        }
    }
    set base [timebase 12000 0.1e-9]
    set fins {}
    set currents {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
        if {$time <= 299.9e-9} {
            set level $startCurrent
        } elseif {$time < 301e-9} {
            set level 10e-3
        } elseif {$time < 1000e-9} {
            set level 100e-6
        } elseif {$time <= 1100e-9} {
            set level 2e-6
        } else {
            set level $stopCurrent
        }
        lappend currents [expr {-$level - 1e-6 * sin(2 * acos(-1) * $time / $period)}]
    }
    write_data [file join $folder wake.dat] {time fin pd out idd} [list $base $fins \
        [resample $base [square $pdEdges 0 $vdd 0.2e-9]] [resample $base [square $outEdges 0 0.0 0.1e-9]] $currents]
}

set folder [file join $scratch wake]
file mkdir $folder
foreach {name first second pulses start stop} {
    "slow first" 60e-9 30e-9 {2 4} 1e-6 3e-6
    "slow second" 30e-9 60e-9 {4 2} 3e-6 1e-6
} {
    wake_case $folder $first $second $pulses $start $stop
    lassign [post $folder {wake -minimum 4}] code output
    check "wake takes the slower release and the higher standby, $name" {
        figures_near $code $output [list wake_ns 60 0.01 standby_na 3000 1 standby_start_na [expr {$start * 1e9}] 1 \
            standby_stop_na [expr {$stop * 1e9}] 1 standby_drift_na [expr {($stop - 2e-6) * 1e9}] 1 \
            out_pd_v 0 1e-9 pd_rise_edges 4 0]
    }
}
lassign [post $folder {wake -minimum 4 -pd_window 5e-9}] code output
check "wake counts pd edges inside the window only" {
    figures_near $code $output {pd_rise_edges 2 0}
}
lassign [post $folder {wake -minimum 4 -window 95e-9}] code output
check "wake averages the standby current over whole input periods" {
    figures_near $code $output {standby_start_na 3000 1 standby_stop_na 1000 1}
}
wake_case $folder 60e-9 30e-9 {2 3} 1e-6 3e-6
lassign [post $folder {wake -minimum 4}] code output
check "out left high at the end of the last power-down is shown" {
    figures_near $code $output {out_pd_v 1.8 1e-9}
}
wake_case $folder 60e-9 30e-9 {2 4} 1e-6 3e-6 {250e-9 260e-9}
lassign [post $folder {wake -minimum 4}] code output
check "out high at the end of the first power-down is shown" {
    figures_near $code $output {out_pd_v 1.8 1e-9}
}
lassign [post $folder {wake -minimum 4 -window 150e-9}] code output
check "wake fails when the last power-down is too short" {
    expr {$code != 0 && [string match "*does not end in a power-down*" $output] ? "" : "gave: $output"}
}
set data [edges::read [file join $folder wake.dat]]
set low [lmap value [dict get $data pd] {expr {$vdd - $value}}]
write_data [file join $folder wake.dat] {time fin pd out idd} [list [dict get $data time] [dict get $data fin] $low \
    [dict get $data out] [dict get $data idd]]
check_fails "wake fails when pd starts low" $folder {wake -minimum 4}
file delete [file join $folder wake.dat]
check_fails "wake fails without its data" $folder wake

# Write the power-on data: a 1 us ramp, wrong periods, then division from settled
proc powerup_case {folder settled top} {
    global vdd period
    set base [timebase 20000 0.1e-9]
    set outEdges {950e-9 960e-9 970e-9 980e-9 1000e-9 1010e-9 1020e-9 1030e-9}
    for {set time $settled} {$time < 2e-6} {set time [expr {$time + 4 * $period}]} {
        lappend outEdges $time [expr {$time + 2 * $period}]
    }
    set fins {}
    set pd {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
        lappend pd 0.0
    }
    write_data [file join $folder powerup.dat] {time fin supply pd out} [list $base $fins \
        [resample $base [list {0 1e-6 2e-6} [list 0.0 $top $top]]] $pd \
        [resample $base [square $outEdges 0 0.0 0.1e-9]]]
}

set folder [file join $scratch powerup]
file mkdir $folder
powerup_case $folder 1100e-9 $vdd
lassign [post $folder powerup] code output
check "powerup from 90% of the supply to the first good period" {
    figures_near $code $output {powerup_ns 200 0.01}
}
powerup_case $folder 1300e-9 $vdd
lassign [post $folder powerup] code output
check "powerup follows a later start" {
    figures_near $code $output {powerup_ns 400 0.01}
}
powerup_case $folder 2.5e-6 $vdd
lassign [post $folder powerup] code output
check "powerup with no good division gives the whole window" {
    figures_near $code $output {powerup_ns 1100 0.01}
}
powerup_case $folder 1100e-9 1.5
check_fails "powerup fails when the supply stays low" $folder powerup
file delete [file join $folder powerup.dat]
check_fails "powerup fails without its data" $folder powerup

# Write the ripple bench's data, dropping one output period when asked
proc ripple_case {folder drop} {
    global vdd period
    set base [timebase 6100 0.1e-9]
    set outEdges {}
    for {set toggle 0} {$toggle < 31} {incr toggle} {
        if {$drop && ($toggle == 16 || $toggle == 17)} {
            continue
        }
        lappend outEdges [expr {1e-9 + 2 * $toggle * $period}]
    }
    set pfdEdges {}
    for {set toggle 0} {$toggle < 15} {incr toggle} {
        lappend pfdEdges [expr {1e-9 + 4 * $toggle * $period}]
    }
    set ckEdges {}
    for {set toggle 0} {$toggle < 120} {incr toggle} {
        lappend ckEdges [expr {0.5e-9 + 0.5 * $toggle * $period}]
    }
    set fins {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
    }
    write_data [file join $folder ripple.dat] {time fin ck out pfdq} [list $base $fins \
        [resample $base [square $ckEdges 0 0.0 0.1e-9]] [resample $base [square $outEdges 0 0.0 0.1e-9]] \
        [resample $base [square $pfdEdges 0 0.0 0.1e-9]]]
}

set folder [file join $scratch ripple]
file mkdir $folder
ripple_case $folder 0
lassign [post $folder ripple] code output
check "ripple counts no error on clean division" {
    figures_near $code $output {errors 0 0 ck_max_v 1.8 1e-9}
}
ripple_case $folder 1
lassign [post $folder ripple] code output
check "ripple counts a dropped output period" {
    figures_near $code $output {errors 2 0}
}
file delete [file join $folder ripple.dat]
check_fails "ripple fails without its data" $folder ripple

# Write the range bench's data with one slow edge of each kind
# ck rises in 100 ps and falls in 100 ps, and x2, its inverse, rises in
# 200 ps and falls in 100 ps, each edge taken from 0 V to VDD. One ck rise
# takes 300 ps, one ck fall 500 ps, one x2 rise 400 ps and one x2 fall 250 ps,
# early or late in the run.
proc range_case {folder slowFirst} {
    global vdd period
    set base [timebase 40000 0.01e-9]
    set ck [list 0.0]
    set ckValues [list 0.0]
    set x2 [list 0.0]
    set x2Values [list $vdd]
    set outEdges {}
    set slow [expr {$slowFirst ? {15 16 17 18} : {35 34 33 32}}]
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        set start [expr {$cycle * $period + 1e-9}]
        set fall [expr {$start + 0.5 * $period}]
        set ckRise [expr {$cycle == [lindex $slow 0] ? 300e-12 : 100e-12}]
        set ckFall [expr {$cycle == [lindex $slow 1] ? 500e-12 : 100e-12}]
        set x2Rise [expr {$cycle == [lindex $slow 2] ? 400e-12 : 200e-12}]
        set x2Fall [expr {$cycle == [lindex $slow 3] ? 250e-12 : 100e-12}]
        lappend ck $start [expr {$start + $ckRise}] $fall [expr {$fall + $ckFall}]
        lappend ckValues 0.0 $vdd $vdd 0.0
        lappend x2 [expr {$start - 0.3e-9}] [expr {$start - 0.3e-9 + $x2Fall}] [expr {$fall - 0.5e-9}] [expr {$fall - 0.5e-9 + $x2Rise}]
        lappend x2Values $vdd 0.0 0.0 $vdd
        if {$cycle % 2 == 0} {
            lappend outEdges [expr {$start + 2e-9}]
        }
    }
    set pfdEdges {}
    foreach edge [lrange $outEdges 0 end] index [lsearch -all $outEdges *] {
        if {$index % 2 == 0} {
            lappend pfdEdges [expr {$edge + 1e-9}]
        }
    }
    set fins {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
    }
    write_data [file join $folder range.dat] {time fin ck x2 out pfdq} [list $base $fins \
        [resample $base [list $ck $ckValues]] [resample $base [list $x2 $x2Values]] \
        [resample $base [square $outEdges 0 0.0 0.05e-9]] [resample $base [square $pfdEdges 0 0.0 0.05e-9]]]
}

set folder [file join $scratch range]
file mkdir $folder
foreach {name slowFirst} {"slow edges early" 1 "slow edges late" 0} {
    range_case $folder $slowFirst
    lassign [post $folder range] code output
    check "range takes the slowest rise and fall of ck and x2, $name" {
        figures_near $code $output {ck_rise_ps 180 0.5 ck_fall_ps 300 0.5 x2_rise_ps 240 0.5 x2_fall_ps 150 0.5 errors 0 0}
    }
}
set data [edges::read [file join $folder range.dat]]
write_data [file join $folder range.dat] {time fin ck out pfdq} [lmap name {time fin ck out pfdq} {dict get $data $name}]
check_fails "range fails without x2" $folder range
set flat [lmap value [dict get $data x2] {expr {0.5 * $vdd}}]
write_data [file join $folder range.dat] {time fin ck x2 out pfdq} [list [dict get $data time] [dict get $data fin] \
    [dict get $data ck] $flat [dict get $data out] [dict get $data pfdq]]
lassign [post $folder range] code output
check "x2 that never swings gets no edge figure" {
    if {$code != 0} {
        return $output
    }
    expr {[regexp -line {^x2_(rise|fall)_ps} $output] ? "printed: $output" : ""}
}

# Write the frequency-step bench's data
# segments lists {frequency cycles} of the source. ck rises 0.9 ns after each
# falling crossing of the source, or leads it by the time that leads gives
# for a frequency, except in the dropped cycles, and glitches
# add short ck pulses just after a ck fall. q1 toggles on every ck rise,
# q2 on every rise of q1 (every second when divider is 2), out follows q2
# and the PFD toggles on every rise of out.
proc fstep_case {folder segments {dropped {}} {glitches {}} {divider 1} {leads {}}} {
    global vdd
    set times {0.0}
    set phases {0.0}
    foreach segment $segments {
        lassign $segment frequency cycles
        lappend times [expr {[lindex $times end] + $cycles / $frequency}]
        lappend phases [expr {[lindex $phases end] + $cycles}]
    }
    set crossings {}
    for {set cycle 0} {$cycle + 0.5 < [lindex $phases end]} {incr cycle} {
        set index [lsearch -exact -real -bisect $phases [expr {$cycle + 0.5}]]
        set left [lindex $times $index]
        set fraction [expr {($cycle + 0.5 - [lindex $phases $index]) / ([lindex $phases $index+1] - [lindex $phases $index])}]
        lappend crossings [expr {$left + $fraction * ([lindex $times $index+1] - $left)}]
    }
    set ck {}
    for {set cycle 0} {$cycle < [llength $crossings] - 1} {incr cycle} {
        set crossing [lindex $crossings $cycle]
        set spacing [expr {[lindex $crossings $cycle+1] - $crossing}]
        set delay 0.9e-9
        foreach {frequency lead} $leads {
            if {abs($spacing * $frequency - 1) < 1e-6} {
                set delay [expr {-$lead}]
            }
        }
        if {$cycle ni $dropped} {
            lappend ck [expr {$crossing + $delay}] [expr {$crossing + $delay + 0.4 * $spacing}]
        }
        if {$cycle in $glitches} {
            lappend ck [expr {$crossing + $delay + 0.45 * $spacing}] [expr {$crossing + $delay + 0.5 * $spacing}]
        }
    }
    set q1 {}
    foreach {rise fall} $ck {
        lappend q1 [expr {$rise + 0.3e-9}]
    }
    set q2 {}
    set count 0
    foreach {rise fall} $q1 {
        if {[incr count] % $divider == 0} {
            lappend q2 [expr {$rise + 0.3e-9}]
        }
    }
    set out [lmap edge $q2 {expr {$edge + 0.2e-9}}]
    set pfd {}
    foreach {rise fall} $out {
        lappend pfd [expr {$rise + 0.15e-9}]
    }
    set base [timebase [expr {int([lindex $times end] / 20e-12)}] 20e-12]
    set columns [list $base [resample $base [list $times $phases]]]
    foreach edges [list $ck $q1 $q2 $out $pfd] {
        lappend columns [resample $base [square $edges 0 0.0 40e-12]]
    }
    write_data [file join $folder fstep.dat] {time phase ck q1 q2 out pfdq} $columns
}

set folder [file join $scratch fstep]
file mkdir $folder
set steps {{200e6 24} {500e6 24} {100e6 8} {200e6 16}}
fstep_case $folder $steps
lassign [post $folder fstep] code output
check "fstep counts no error through the steps" {
    figures_near $code $output {errors 0 0 ck_lag_min 0.09 1e-3 ck_lag_max 0.45 1e-3}
}
fstep_case $folder [lreverse $steps]
lassign [post $folder fstep] code output
check "fstep lags with the steps in reverse" {
    figures_near $code $output {errors 0 0 ck_lag_min 0.09 1e-3 ck_lag_max 0.45 1e-3}
}
fstep_case $folder $steps {} {} 1 {100e6 0.5e-9}
lassign [post $folder fstep] code output
check "fstep reads a ck rise that leads the source in its own cycle" {
    figures_near $code $output {errors 0 0 ck_lag_min -0.05 1e-3 ck_lag_max 0.45 1e-3}
}
lassign [post $folder {fstep -lead 0}] code output
check "fstep without a lead reads that rise in the cycle before" {
    if {$code != 0} {
        return $output
    }
    set errors [figure $output errors]
    expr {$errors >= 2 ? "" : "only $errors errors"}
}
fstep_case $folder $steps 30
lassign [post $folder fstep] code output
check "fstep counts a cycle that ck misses" {
    figures_near $code $output {errors 2 0}
}
fstep_case $folder $steps {} 50
lassign [post $folder fstep] code output
check "fstep counts a glitch on ck" {
    figures_near $code $output {errors 2 0}
}
fstep_case $folder $steps {} {} 2
lassign [post $folder fstep] code output
check "fstep catches division by 8" {
    if {$code != 0} {
        return $output
    }
    set errors [figure $output errors]
    expr {$errors >= 10 ? "" : "only $errors errors"}
}
lassign [post $folder {fstep -settle 60}] code output
check "fstep fails when too few cycles are judged" {
    expr {$code != 0 && [string match "*input cycles are judged*" $output] ? "" : "gave: $output"}
}
set data [edges::read [file join $folder fstep.dat]]
write_data [file join $folder fstep.dat] {time phase ck q1 q2 out pfdq} [list [dict get $data time] \
    [lmap value [dict get $data phase] {expr {-$value}}] \
    {*}[lmap name {ck q1 q2 out pfdq} {dict get $data $name}]]
check_fails "fstep fails on a phase that runs backwards" $folder fstep
write_data [file join $folder fstep.dat] {time ck q1 q2 out pfdq} [lmap name {time ck q1 q2 out pfdq} {dict get $data $name}]
check_fails "fstep fails without the source's phase" $folder fstep
file copy -force [file join $cases garbled.dat] [file join $folder fstep.dat]
check_fails "fstep fails on garbled data" $folder fstep

# Write the supply-step bench's data: vdd steps down and back, out divides
proc vstep_case {folder {extra {}}} {
    global vdd
    set period 2.5e-9
    set base [timebase 18000 0.01e-9]
    set outEdges {}
    for {set cycle 0} {$cycle < 18} {incr cycle} {
        set rise [expr {(4 * $cycle + 0.3) * $period}]
        lappend outEdges $rise [expr {$rise + 2 * $period}]
    }
    set outEdges [lsort -real [concat $outEdges $extra]]
    set pfdEdges {}
    for {set cycle 0} {$cycle < 9} {incr cycle} {
        lappend pfdEdges [expr {(8 * $cycle + 0.5) * $period}] [expr {(8 * $cycle + 4.5) * $period}]
    }
    set fins [lmap time $base {expr {1.0 / $period}}]
    set supply [resample $base [list {0 50e-9 51e-9 110e-9 111e-9 180e-9} [list $vdd $vdd 1.75 1.75 $vdd $vdd]]]
    write_data [file join $folder vstep.dat] {time fin supply ck out pfdq} [list $base $fins $supply \
        [resample $base [list {0 180e-9} {0.1 1.7}]] \
        [resample $base [square $outEdges 0 0.0 0.05e-9]] [resample $base [square $pfdEdges 0 0.0 0.05e-9]]]
}

set folder [file join $scratch vstep]
file mkdir $folder
vstep_case $folder
lassign [post $folder vstep] code output
check "vstep counts nothing on clean division" {
    figures_near $code $output {short_periods 0 0 errors 0 0 supply_min_v 1.75 1e-9 supply_max_v 1.8 1e-9}
}
vstep_case $folder {107e-9 108e-9}
lassign [post $folder vstep] code output
check "vstep counts an extra output edge as two short periods" {
    if {$code != 0} {
        return $output
    }
    set complaint [near [figure $output short_periods] 2 0]
    if {$complaint eq "" && [figure $output errors] < 2} {
        set complaint "only [figure $output errors] errors"
    }
    set complaint
}
set data [edges::read [file join $folder vstep.dat]]
write_data [file join $folder vstep.dat] {time fin ck out pfdq} [lmap name {time fin ck out pfdq} {dict get $data $name}]
check_fails "vstep fails without the supply" $folder vstep

# Write the core bench's data: ck at the input rate and q divided by ratio
proc core_case {folder ratio {extra {}}} {
    global vdd period
    set base [timebase 40000 0.01e-9]
    set ck [list 0.0]
    set ckValues [list 0.2]
    set qEdges {}
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        set start [expr {$cycle * $period + 1e-9}]
        lappend ck $start [expr {$start + 100e-12}] [expr {$start + 0.5 * $period}] [expr {$start + 0.5 * $period + 100e-12}]
        lappend ckValues 0.2 1.7 1.7 0.2
        if {$cycle % $ratio == 0} {
            lappend qEdges [expr {$start + 0.3e-9}] [expr {$start + 0.3e-9 + 0.5 * $ratio * $period}]
        }
    }
    set qEdges [lsort -real [concat $qEdges $extra]]
    set fins {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
    }
    write_data [file join $folder core.dat] {time fin ck q} [list $base $fins \
        [resample $base [list $ck $ckValues]] [resample $base [square $qEdges 0 0.0 0.05e-9]]]
}

set folder [file join $scratch core]
file mkdir $folder
core_case $folder 2
lassign [post $folder core] code output
check "core q at in/2 has no error" {
    figures_near $code $output {errors 0 0 ck_min_v 0.2 1e-9 ck_max_v 1.7 1e-9}
}
core_case $folder 4
lassign [post $folder core] code output
check "core q at in/4 is caught" {
    if {$code != 0} {
        return $output
    }
    set errors [figure $output errors]
    expr {$errors >= 12 ? "" : "only $errors errors"}
}
core_case $folder 2 {200.5e-9 200.7e-9}
lassign [post $folder core] code output
check "core q with one glitch is caught" {
    if {$code != 0} {
        return $output
    }
    set errors [figure $output errors]
    expr {$errors >= 1 ? "" : "no error"}
}
write_data [file join $folder core.dat] {time fin ck} [list {0 1e-9 2e-9} {1e8 1e8 1e8} {0 1.8 0}]
check_fails "core data without q fails" $folder core

set folder [file join $scratch quiet]
file mkdir $folder
set base [timebase 400 1e-9]
write_data [file join $folder quiet.dat] {time q1 q2 out} [list $base \
    [resample $base [square {20e-9 300e-9} 0 0.0 1e-9]] \
    [resample $base [square {} 0 0.0 1e-9]] \
    [resample $base [square {60e-9 70e-9 80e-9} 0 0.0 1e-9]]]
lassign [post $folder {quiet -from 50e-9}] code output
check "quiet counts transitions after the start" {
    figures_near $code $output {transitions 4 0}
}

# Write the weak bench's data: silence, then a short period, then division
proc weak_case {folder} {
    global vdd
    set period 2.5e-9
    set outEdges {}
    foreach rise {100e-9 106e-9} {
        lappend outEdges $rise [expr {$rise + 2 * $period}]
    }
    for {set cycle 0} {$cycle < 19} {incr cycle} {
        set rise [expr {200e-9 + 4 * $cycle * $period}]
        lappend outEdges $rise [expr {$rise + 2 * $period}]
    }
    set base [timebase 4050 0.1e-9]
    set fins {}
    foreach time $base {
        lappend fins [expr {1.0 / $period}]
    }
    write_data [file join $folder weak.dat] {time fin out} \
        [list $base $fins [resample $base [square [lsort -real $outEdges] 0 0.0 0.1e-9]]]
}

set folder [file join $scratch weak]
file mkdir $folder
weak_case $folder
lassign [post $folder {weak -from 25e-9}] code output
check "weak counts a short period and the silence" {
    figures_near $code $output {short_periods 1 0 missed_periods 17 0}
}
lassign [post $folder {weak -from 195e-9}] code output
check "weak judges only after its start" {
    figures_near $code $output {short_periods 0 0 missed_periods 2 0}
}
check_fails "weak without a start fails" $folder {weak}

set folder [file join $scratch jitter]
file mkdir $folder
foreach {name source} {good totals_good.txt silent totals_silent.txt garbled totals_garbled.txt} {
    file copy -force [file join $cases $source] [file join $folder jitter_totals.txt]
    set outcome($name) [post $folder jitter]
}
check "jitter sums every resistor entry once" {
    lassign $outcome(good) code output
    figures_near $code $output {resistor_noise_mv 0.5 1e-6}
}
check "jitter fails with no resistor noise" {
    lassign $outcome(silent) code output
    expr {$code != 0 && [string match "*no resistor makes noise*" $output] ? "" : "gave: $output"}
}
check "jitter fails on a garbled total" {
    lassign $outcome(garbled) code output
    expr {$code != 0 ? "" : "passed: $output"}
}
file delete [file join $folder jitter_totals.txt]
check_fails "jitter fails without its totals" $folder jitter

puts "ripple trial decks"

namespace eval sweep {
    source [file join $::root scripts ripple.tcl]
}
set template "Title\n.include \"x.spice\"\n.param fin=405e6 settle=12 fripple=10e6 ripple=0.025\nvdd vdd 0 sin({vdd} {ripple/2} {fripple})\n.end"
check "ripple trial sets both parameters" {
    set text [sweep::body $template 20e6 40.0]
    set complaint ""
    if {![string match "*fripple=20e6 ripple=0.04\n*" $text]} {
        set complaint "got: $text"
    } elseif {[string match "*.include*" $text] || [string match "*Title*" $text] || [regexp -line {^\.end} $text]} {
        set complaint "kept the title, an include or .end: $text"
    }
    set complaint
}
check "ripple trial fails without its parameters" {
    fails {sweep::body "Title\n.param fin=405e6\n.end" 20e6 40.0} "*no fripple= and ripple=*"
}

set folder [file join $scratch broken]
file mkdir $folder
file copy -force [file join $cases garbled.dat] [file join $folder main.dat]
check_fails "garbled bench data fails" $folder main
check_fails "missing bench data fails" $folder quiet
check_fails "missing weak data fails" $folder {weak -from 20e-9}
file copy -force [file join $cases garbled.dat] [file join $folder weak.dat]
check_fails "garbled weak data fails" $folder {weak -from 20e-9}
check_fails "unknown option fails" $folder {main -bogus 1}

# Mismatch statistics
source [file join $root scripts stats.tcl]
set values [stats::read_values [file join $cases values.csv]]
set bounds [stats::bounds [list [file join $cases bounds.toml]]]
foreach {row corner expected} {
    spread_high tt {mean 6 sigma 2 worst 8 margin 2}
    spread_high ss_cold {mean 8 sigma 1.41421 worst 9 margin 1.41421}
    spread_low tt {mean 20 sigma 10 worst 10 margin 1.5}
} {
    check "statistics of $row at $corner" {
        set summary [stats::summary $values $bounds $row $corner]
        set complaint ""
        foreach {name value} $expected {
            set complaint [near [dict get $summary $name] $value 1e-4]
            if {$complaint ne ""} {
                set complaint "$name: $complaint"
                break
            }
        }
        set complaint
    }
}
check "statistics skip a line without a sample" {
    fails {stats::summary $values $bounds spread_low ss_cold} "*has 0 samples"
}
check "statistics need a bound" {
    fails {stats::summary $values {} spread_high tt} "*has no bound"
}
check "garbled values fail" {
    fails {stats::read_values [file join $cases values_garbled.csv]} "*has no number"
}
check "missing values fail" {
    fails {stats::read_values [file join $cases absent.csv]} "*no such file*"
}
check "headless values fail" {
    fails {stats::read_values [file join $cases bounds.toml]} "*values header"
}

# Extracted wiring per net
puts "wiring per net"
set capacitors [wiring::load [file join $cases wiring.spice]]
foreach {spec expected} {
    cell_a:out 2.0e-15
    cell_a:in 1.25e-15
    cell_b:in 3.5e-15
    cell_a:out+cell_b:in 5.5e-15
} {
    check "wiring of $spec" {
        near [wiring::node $capacitors $spec] $expected 1e-21
    }
}
check "wiring fails on a net without capacitors" {
    fails {wiring::node $capacitors cell_a:vdd2} "no capacitor touches vdd2 in cell_a"
}
check "wiring fails on an unknown cell" {
    fails {wiring::node $capacitors cell_c:out} "no cell cell_c*"
}
check "wiring fails on a malformed node" {
    fails {wiring::node $capacitors out} "'out' is not CELL:NET"
}
check "wiring fails on a garbled value" {
    fails {wiring::load [file join $cases wiring_garbled.spice]} "*capacitor Cw1*not a capacitance"
}
check "wiring fails on a missing netlist" {
    fails {wiring::load [file join $cases absent.spice]} "*no such file*"
}
check "wiring fails on a netlist without capacitors" {
    fails {wiring::load [file join $cases devices_garbled.spice]} "*holds no capacitor"
}
check "wiring command prints each node" {
    set output [exec tclsh [file join $root scripts wiring.tcl] [file join $cases wiring.spice] out=cell_a:out]
    near [figure $output out_wiring_ff] 2.0 1e-6
}
check "wiring command fails on a missing net" {
    expr {[catch {exec tclsh [file join $root scripts wiring.tcl] [file join $cases wiring.spice] out=cell_a:nowhere 2>@1}] ? "" : "did not fail"}
}

# Datasheet plots
puts "datasheet plots"
source [file join $root scripts plots.tcl]
set run [file join $cases model_run]
set known [plots::read_characterisation [file join $run tt characterisation.csv]]
check "characterisation of a known corner" {
    set complaint ""
    foreach {name value tolerance} {vdd 1.8 1e-9 c_eff 66e-15 1e-20 i0 115e-6 1e-12 t_wake 42e-9 1e-15} {
        set complaint [near [dict get $known $name] $value $tolerance]
        if {$complaint ne ""} {
            set complaint "$name: $complaint"
            break
        }
    }
    set complaint
}
check "series sorted by frequency" {
    set vmin [dict get $known vmin]
    set idd [dict get $known idd]
    set complaint ""
    if {$vmin ne {50000000.0 0.0352 405000000.0 0.0293 900000000.0 0.0815}} {
        set complaint "vmin read as $vmin"
    } elseif {[llength $idd] != 8 || [lindex $idd 0] != 50e6 || [lindex $idd end] != 221.3e-6} {
        set complaint "idd read as $idd"
    }
    set complaint
}
check "vmin kinds from the search's bounds" {
    set complaint ""
    foreach {value expected} {0.0293 floor 0.0294 measured 0.0586 measured 0.3 top 0.15 measured} {
        if {[plots::vmin_kind $value] ne $expected} {
            set complaint "$value V read as [plots::vmin_kind $value], expected $expected"
            break
        }
    }
    set complaint
}
foreach order {{low high} {high low}} {
    check "worst vmin over corners, [lindex $order 0] first" {
        set curves [dict create low {50e6 0.0293 405e6 0.1 900e6 0.3} high {50e6 0.0293 405e6 0.12 900e6 0.08}]
        set data {}
        foreach name $order {
            dict set data $name vmin [dict get $curves $name]
        }
        set worst [plots::worst_points $data]
        set expected {{50e6 0.0293 floor} {405e6 0.12 measured high} {900e6 0.3 top low}}
        set complaint ""
        foreach row $worst want $expected {
            lassign $row frequency value kind corner
            lassign $want wantFrequency wantValue wantKind wantCorner
            set complaint [near $value $wantValue 1e-9]
            if {$complaint eq "" && ($frequency != $wantFrequency || $kind ne $wantKind || ($wantCorner ne "" && $corner ne $wantCorner))} {
                set complaint "got $row"
            }
            if {$complaint ne ""} {
                set complaint "at $wantFrequency Hz: $complaint"
                break
            }
        }
        set complaint
    }
}
set example [plots::read_run $run]
check "sensitivity points from the worst corner, no line between them" {
    set text [plots::sensitivity_script $example /dev/null]
    expr {[string match "*\$worst_measured << EOD\n50 121.4\n405 188.3\n900 291.2\nEOD*" $text]
        && ![string match "*with lines ls*" $text] && ![string match "*worst_floor*" $text] ? "" : "points wrong: $text"}
}
check "vmin plot marks the floor as a bound" {
    set text [plots::vmin_script $example /dev/null]
    expr {[string match "*\$tt_floor << EOD\n405 29.3\nEOD*" $text] && [string match "*\$tt_measured << EOD\n50 35.2\n900 81.5\nEOD*" $text]
        && [string match "*\$ff_hot_floor using 1:2 with points pt 11*" $text] ? "" : "bounds wrong: $text"}
}
check "current fit in uA against MHz" {
    set text [plots::current_script $example /dev/null]
    expr {[string match "*115 + 0.1188 \\* x with lines*" $text] && [string match "*\n405 163.2\n*" $text] ? "" : "fit or points wrong: $text"}
}
check "garbled characterisation fails" {
    fails {plots::read_characterisation [file join $cases characterisation_garbled.csv]} "*vmin has no number*"
}
check "characterisation without its unit column fails" {
    fails {plots::read_characterisation [file join $cases characterisation_no_unit.csv]} "*does not start with the header*"
}
check "missing characterisation fails" {
    fails {plots::read_characterisation [file join $cases absent.csv]} "*no such file"
}

# Derive broken runs from the example
set broken [file join $scratch model_run]
foreach corner {tt ss_cold} {
    file mkdir [file join $broken $corner]
    file copy -force [file join $run $corner characterisation.csv] [file join $broken $corner]
}
check "run without a corner fails" {
    fails {plots::read_run $broken} "*ff_hot*no such file"
}
proc edited {name pattern replacement} {
    global known run scratch
    set channel [open [file join $run tt characterisation.csv] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name.csv]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $path
}
foreach {name pattern replacement message} {
    short_row {^idd,100e6,.*$} {idd,100e6,0.0001266} "*expected 4 fields*"
    no_vmin_point {^vmin,900e6,.*$} {} "*no vmin at 900e6 Hz"
    no_scalar {^c_eff,.*$} {} "*no c_eff"
    wrong_unit {^i0,,0.000115,A$} {i0,,115,uA} "*i0 is in 'uA', expected 'A'"
    unknown {^k,,} {kk,,} "*unknown quantity 'kk'"
    twice {^vdd,,1.8,V$} "vdd,,1.8,V\nvdd,,1.62,V" "*vdd is given twice"
    scalar_frequency {^t0,,} {t0,1e6,} "*t0 is a scalar but has a frequency"
    not_a_number {^k,,0.02,V$} {k,,nan,V} "*k has no number ('nan')"
    bad_frequency {^idd,405e6,} {idd,inf,} "*idd has no frequency ('inf')"
} {
    set path [edited $name $pattern $replacement]
    check "characterisation with $name fails" {
        fails {plots::read_characterisation $path} $message
    }
}

puts "model fits and files"

source [file join $root scripts model.tcl]

check "line through exact points" {
    lassign [model::fit_line {1 2 3} {5 8 11}] intercept slope
    set complaint [near $intercept 2 1e-12]
    if {$complaint eq ""} {
        set complaint [near $slope 3 1e-12]
    }
    set complaint
}
check "least-squares line through scattered points" {
    lassign [model::fit_line {0 1 2 3} {1 3 2 4}] intercept slope
    set complaint [near $intercept 1.3 1e-12]
    if {$complaint eq ""} {
        set complaint [near $slope 0.8 1e-12]
    }
    set complaint
}
check "current fit recovers I0 and C_EFF" {
    set frequencies {50e6 100e6 405e6 900e6}
    set currents {}
    foreach frequency $frequencies {
        lappend currents [expr {80e-6 + 50e-15 * 1.8 * $frequency}]
    }
    lassign [model::fit_current $frequencies $currents 1.8] i0 cEff
    set complaint [near $i0 80e-6 1e-12]
    if {$complaint eq ""} {
        set complaint [near $cEff 50e-15 1e-20]
    }
    set complaint
}
check "delay fit takes the crossing time off" {
    # T0 = 700 ps and K = 30 mV at 300 mVpp, with crossings of 150 and 20 ps
    set delays {}
    foreach frequency {100e6 900e6} crossing {150e-12 20e-12} {
        lappend delays [expr {700e-12 + 0.03 / (acos(-1) * $frequency * 0.3) + $crossing}]
    }
    lassign [model::fit_delay {100e6 900e6} $delays {150e-12 20e-12} 0.3] t0 k
    set complaint [near $t0 700e-12 1e-15]
    if {$complaint eq ""} {
        set complaint [near $k 0.03 1e-6]
    }
    set complaint
}
check "delay fit fails when the crossing outlasts the delay" {
    fails {model::fit_delay {100e6 900e6} {1e-9 1e-9} {1.2e-9 0.1e-9} 0.3} "*crossing time*is not below*"
}
check "phase delay of the model's filters" {
    # At the pole the low-pass lags by an eighth of a period, and the high-pass leads
    set complaint [near [model::phase_delay 200e6 1e-3 200e6] [expr {1.0 / (8 * 200e6)}] 1e-18]
    if {$complaint eq ""} {
        set lead [expr {atan(4e6 / 100e6) / (2 * acos(-1) * 100e6)}]
        set complaint [near [model::phase_delay 100e6 4e6 1e15] [expr {-$lead}] 1e-15]
    }
    set complaint
}
check "part folders are named by kind and frequency" {
    set names [list [model::folder vmin 405e6] [model::folder wake {}]]
    expr {$names eq {vmin_405m wake} ? "" : "got $names"}
}
check "a part that fails fails the parallel runs" {
    # An unknown kind makes the child exit 1 before it simulates anything
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) [file join $scratch parallel]
    file mkdir $env(SIGNOFF_DIR)
    set complaint [fails {model::parallel {{nokind {}}}} "nokind failed*"]
    if {$complaint eq "" && ![string match "*unknown part 'nokind'*" $model::outputs(nokind)]} {
        set complaint "the child did not say why: $model::outputs(nokind)"
    }
    set env(SIGNOFF_DIR) $saved
    set complaint
}
check "pole fit finds the pole from two hops" {
    # 250 ps and a pole at 250 MHz behind a 4 MHz high-pass
    set hops [lmap frequency {100e6 900e6} {expr {250e-12 + [model::phase_delay $frequency 4e6 250e6]}}]
    near [model::fit_pole {100e6 900e6} $hops 4e6] 250e6 0.25e6
}
check "pole fit takes the frequencies in either order" {
    set hops [lmap frequency {900e6 100e6} {expr {250e-12 + [model::phase_delay $frequency 4e6 120e6]}}]
    near [model::fit_pole {900e6 100e6} $hops 4e6] 120e6 0.12e6
}
check "pole fit fails when the hop rises too steeply" {
    fails {model::fit_pole {100e6 900e6} {500e-12 800e-12} 4e6} "no pole from 1 MHz to 100 GHz*"
}
check "pole fit fails on a garbled hop" {
    fails {model::fit_pole {100e6 900e6} {500e-12 x} 4e6} "*got 'x', not a positive number"
}
check "pole fit fails on one frequency twice" {
    fails {model::fit_pole {100e6 100e6} {500e-12 400e-12} 4e6} "*two different frequencies"
}
check "a line needs two points" {
    fails {model::fit_line {1} {2}} "*needs two points*"
}
check "a line through one x fails" {
    fails {model::fit_line {1e8 1e8} {1 2}} "every point lies at*"
}
check "a garbled point fails" {
    fails {model::fit_line {1 x} {2 3}} "*not a pair of numbers"
}
check "a missing current fails" {
    fails {model::fit_current {50e6 100e6 405e6} {1e-4 2e-4} 1.8} "3 x values but 2*"
}

check "thresholds read from an ngspice log" {
    set text [post::slurp [file join $cases thresholds.log]]
    set complaint [near [model::printed $text vt_plus_mv] 1234.112 1e-9]
    if {$complaint eq ""} {
        set complaint [near [model::printed $text vt_minus_mv] 686.4952 1e-9]
    }
    set complaint
}
check "model delay read from the testbench" {
    near [model::printed [post::slurp [file join $cases delay_tb.log]] model_delay_ps] 1161.547 1e-9
}
check "a failed measure fails" {
    fails {model::printed [post::slurp [file join $cases thresholds_failed.log]] vt_plus_mv} "*is 'failed', not a number"
}
check "a testbench that stopped fails" {
    fails {model::printed [post::slurp [file join $cases delay_tb_fatal.log]] model_delay_ps} "no line 'model_delay_ps = number'*"
}
check "a longer name is not read" {
    fails {model::printed "vt_plus_margin_mv = 2.3e+02" vt_plus_mv} "no line*"
}

check "deck body drops the title, includes and end" {
    set deck [file join $scratch body.sp]
    set channel [open $deck w]
    puts $channel "Title line\n.include \"\$ROOT/cells/vesta_core.spice\"\n.param fin=50e6\nvdd vdd 0 {vdd}\n.endc\n.end"
    close $channel
    set text [post::body $deck]
    expr {$text eq ".param fin=50e6\nvdd vdd 0 {vdd}\n.endc\n" ? "" : "got: $text"}
}
check "deck body of a missing deck fails" {
    fails {post::body [file join $cases absent.sp]} "*no such file*"
}

set parameters [dict create VDD 1.62 F_HP 3.1e6 F_LP 150e6 VT_PLUS 1.1 VT_MINUS 0.55 VMIN_50M 0.04 VMIN_405M 0.19 \
    VMIN_900M 0.3 T0 700e-12 K 0.03 I0 80e-6 C_EFF 50e-15 I_PD 190e-9 T_WAKE 48e-9]
check "parameter set holds every parameter once" {
    set text [model::parameter_set ss_cold "extracted IP" $parameters]
    set lines [split $text \n]
    set complaint ""
    if {![string match "// Generated by scripts/model.tcl from the extracted IP at ss_cold*" [lindex $lines 0]]} {
        set complaint "first line is '[lindex $lines 0]'"
    } elseif {![regexp -line {^module vesta_prescaler_ss_cold \($} $text]} {
        set complaint "no module vesta_prescaler_ss_cold"
    } elseif {[regexp -all {\.[A-Z_0-9]+\(} $text] != 14} {
        set complaint "[regexp -all {\.[A-Z_0-9]+\(} $text] parameters set"
    } elseif {![string match "*.T0(7e-10),*.K(0.03),*.T_WAKE(4.8e-08)\n*" $text]} {
        set complaint "values not written: $text"
    } elseif {![string match "*) model (.in_v(in_v), .pd(pd), .out(out), .idd(idd));\nendmodule\n" $text]} {
        set complaint "no instance named model: $text"
    }
    set complaint
}
check "parameter set fails without a parameter" {
    fails {model::parameter_set tt "extracted IP" [dict remove $parameters K]} "parameter K has no value"
}
check "parameter set fails on a garbled value" {
    fails {model::parameter_set tt "extracted IP" [dict replace $parameters T0 nan]} "parameter T0 is 'nan'*"
}
check "parameter set fails on an infinite value" {
    fails {model::parameter_set tt "extracted IP" [dict replace $parameters K inf]} "parameter K is 'inf'*"
}
check "parameter set fails on an unknown parameter" {
    fails {model::parameter_set tt "extracted IP" [dict replace $parameters VT 0.9]} "*has no parameter VT"
}

check "characterisation table" {
    set text [model::table {{delay 405e6 1.2e-9 s} {vmin 50e6 0.0293 Vpp} {t0 "" 7e-10 s} {delay_error_pct "" 4.2 %}}]
    set expected "quantity,frequency_hz,value,unit\ndelay,405e6,1.2e-09,s\nvmin,50e6,0.0293,Vpp\nt0,,7e-10,s\ndelay_error_pct,,4.2,%\n"
    expr {$text eq $expected ? "" : "got: $text"}
}
check "table fails on a missing value" {
    fails {model::table {{delay 405e6 "" s}}} "delay: value '' is not a number"
}
check "table fails on a short row" {
    fails {model::table {{idd 405e6 1e-4}}} "*does not have four fields"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
