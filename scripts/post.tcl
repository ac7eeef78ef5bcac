# Bench figures from ngspice data

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval post {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a whole file
proc post::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take a deck's text without its title, includes and end line
proc post::body {path} {
    set lines {}
    foreach line [lrange [split [slurp $path] \n] 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write a trial deck around the IP, run it, and return its log
# The data file that the deck writes is removed first, so a failed run
# cannot leave an old one behind. A deck that prints its figures in the log
# passes an empty data name.
proc post::simulate {name title body data} {
    variable root
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include [setting HEADER]"
    puts $channel ".include [setting NETLIST]"
    puts $channel ".include [file join $root cells vesta_core.spice]"
    puts $channel ".include [file join $root cells vesta_prescaler.spice]"
    puts $channel $body
    puts $channel ".end"
    close $channel

    if {$data ne ""} {
        file delete -force [file join $folder $data]
    }
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck << "" > $log 2>@1} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    set text [slurp $log]
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "$name: ngspice reported '$line', see $log"
    }
    return $text
}

# Print one figure as the sign-off tool reads it
proc post::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Take -name value pairs, with defaults, failing on unknown names
proc post::options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        if {$value eq ""} {
            error "option $name has no value"
        }
        dict set options $key $value
    }
    foreach {key value} $options {
        if {$value eq "required"} {
            error "option -$key is required"
        }
    }
    return $options
}

# Fetch a setting of the run from the environment
proc post::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# Read a bench's data file from the run folder
proc post::load {name} {
    return [edges::read [file join [setting DIR] $name.dat]]
}

# Supply voltage of the run
proc post::vdd {} {
    set vdd [setting VDD]
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD is '$vdd', not a number"
    }
    return $vdd
}

# Columns other than time
proc post::outputs {data} {
    set result {}
    foreach name [dict keys $data] {
        if {$name ne "time"} {
            lappend result $name
        }
    }
    if {$result eq {}} {
        error "no output column"
    }
    return $result
}

# Input frequency from the constant fin column
proc post::frequency {data} {
    set fin [lindex [edges::column $data fin] 0]
    if {$fin <= 0} {
        error "fin is $fin"
    }
    return $fin
}

# Wrong output periods of out (in/4) and of the PFD flip-flop (in/8)
# Returns the error count, the extremes of ck and the transitions of out.
proc post::divide {data vdd period from to} {
    set time [edges::column $data time]
    set out [edges::logic $time [edges::column $data out] $vdd]
    set pfd [edges::logic $time [edges::column $data pfdq] $vdd]
    set errors [expr {
        [edges::divide_errors [edges::times $out 1] $from $to $period 4] +
        [edges::divide_errors [edges::times $pfd 1] $from $to $period 8]
    }]
    lassign [edges::extremes $time [edges::column $data ck] $from $to] low high
    return [list $errors $low $high $out]
}

# Print the division figures and return the transitions of out
proc post::divide_figures {data vdd period from to} {
    lassign [divide $data $vdd $period $from $to] errors low high out
    report errors $errors
    report ck_min_v $low
    report ck_max_v $high
    return $out
}

# Mean supply power of a branch current over a span, in uW
proc post::power {data column vdd from to} {
    set current [edges::mean [edges::column $data time] [edges::column $data $column] $from $to]
    return [expr {-$current * $vdd * 1e6}]
}

# Load a sine-driven bench's data with its period and judged start
# The first settle input periods are not judged.
proc post::clocked {bench arguments} {
    set options [options $arguments {settle 12}]
    set data [load $bench]
    set period [expr {1.0 / [frequency $data]}]
    return [list $data [vdd] [edges::column $data time] $period [expr {[dict get $options settle] * $period}]]
}

# Span from the first to the last rising edge of out after from
proc post::whole_periods {out from} {
    set rises [edges::times $out 1]
    set first [lindex $rises [lsearch -exact -real -bisect $rises $from]+1]
    set last [lindex $rises end]
    if {$first eq "" || $last <= $first} {
        error "no whole output period after [format %.4g $from] s"
    }
    return [list $first $last]
}

# Delay hops from the falling crossing of in to each edge of out
# The input's mid level and swing are taken over whole output periods
# (first to last). Returns the mean hops in to ck, ck to q1, q1 to q2 and q2
# to out.
proc post::hops {data vdd period from to out first last} {
    set time [edges::column $data time]
    set input [edges::column $data input]
    set mid [edges::mean $time $input $first $last]
    lassign [edges::extremes $time $input $first $last] low high
    set band [expr {0.25 * ($high - $low)}]
    set inFalls [edges::times [edges::transitions $time $input [expr {$mid - $band}] $mid [expr {$mid + $band}]] -1]
    set ckRises [edges::times [edges::logic $time [edges::column $data ck] $vdd] 1]
    set q1Rises [edges::times [edges::logic $time [edges::column $data q1] $vdd] 1]
    set q2Edges [edges::times [edges::logic $time [edges::column $data q2] $vdd]]
    # in to ck may take a whole input period, because the receiver at ss_cold
    # on the extraction takes 910 ps at 600 MHz. The rest keep half.
    set chain [list \
        [list $inFalls 0] \
        [list $ckRises [expr {1.0 * $period}]] \
        [list $q1Rises [expr {0.5 * $period}]] \
        [list $q2Edges [expr {1.0 * $period}]] \
        [list [edges::times $out] [expr {2.0 * $period}]]]
    return [edges::hops $chain $from $to]
}

# Main bench: division, delay hops and power at one frequency
proc post::main {arguments} {
    lassign [clocked main $arguments] data vdd time period from
    set to [lindex $time end]

    set out [divide_figures $data $vdd $period $from $to]

    # Average over whole output periods
    lassign [whole_periods $out $from] first last
    set total [power $data idd $vdd $first $last]
    report power_uw $total
    set split 0.0
    foreach {column name} {irx rx_uw idiv1 div1_uw idiv2 div2_uw idrv outdrv_uw} {
        set share [power $data $column $vdd $first $last]
        report $name $share
        set split [expr {$split + $share}]
    }
    report split_error_pct [expr {100.0 * abs($split - $total) / $total}]

    # Sum the hops from the falling crossing of in
    set hops [hops $data $vdd $period $from $to $out $first $last]
    set sum 0.0
    foreach name {delay_in_ck_ps delay_ck_q1_ps delay_q1_q2_ps delay_q2_out_ps} hop $hops {
        report $name [expr {$hop * 1e12}]
        set sum [expr {$sum + $hop}]
    }
    report delay_ps [expr {$sum * 1e12}]
}

# Print the slowest rise and fall of a signal from 20% to 80% of VDD
# A signal that never swings that far gets no figure, so a row on it fails.
proc post::slowest_edges {data name vdd from} {
    set time [edges::column $data time]
    set values [edges::column $data $name]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    foreach sense {rise fall} durations [list \
        [edges::rise_times $time $values $low $high $from] \
        [edges::fall_times $time $values $high $low $from]] {
        if {$durations eq {}} {
            puts "$name never makes a full $sense between 20% and 80% of VDD, so ${name}_${sense}_ps is not given"
            continue
        }
        report ${name}_${sense}_ps [expr {1e12 * [tcl::mathfunc::max {*}$durations]}]
    }
}

# Range bench: division and the clock's swing and edges at one frequency
proc post::range {arguments} {
    lassign [clocked range $arguments] data vdd time period from
    divide_figures $data $vdd $period $from [lindex $time end]
    slowest_edges $data ck $vdd $from
    slowest_edges $data x2 $vdd $from
}

# Frequency-step bench: wrong output periods counted in input cycles
# Each output period must span exactly four input cycles (eight for the
# PFD's flip-flop), the cycles read from the source's phase. A ck rise may
# lead the source's falling crossing by lead input periods, because at 50 MHz
# on a fast corner ck follows that crossing by under 0.01 periods. Output
# edges traced to the last tail cycles are not judged, because their periods
# may not have ended.
proc post::fstep {arguments} {
    set options [options $arguments {settle 12 tail 2 lead 0.1}]
    set data [load fstep]
    set vdd [vdd]
    set time [edges::column $data time]
    set phase [edges::column $data phase]
    set settle [dict get $options settle]
    set lead [dict get $options lead]
    set start [edges::reach $time $phase $settle]
    if {$start eq ""} {
        error "the source never reaches cycle $settle"
    }
    set last [expr {int(floor([lindex $phase end] - 0.5)) - [dict get $options tail]}]
    if {$last - $settle < 16} {
        error "only [expr {$last - $settle}] input cycles are judged"
    }

    # Trace out and the PFD back to the source
    set ckRises [edges::times [edges::logic $time [edges::column $data ck] $vdd] 1]
    set q1Rises [edges::times [edges::logic $time [edges::column $data q1] $vdd] 1]
    set q2Edges [edges::times [edges::logic $time [edges::column $data q2] $vdd]]
    set outRises [edges::times [edges::logic $time [edges::column $data out] $vdd] 1]
    set pfdRises [edges::times [edges::logic $time [edges::column $data pfdq] $vdd] 1]
    set outCycles [edges::cycles [list $ckRises $q1Rises $q2Edges $outRises] $time $phase $start $lead]
    set pfdCycles [edges::cycles [list $ckRises $q1Rises $q2Edges $outRises $pfdRises] $time $phase $start $lead]
    puts "judged input cycles $settle to $last, [llength $outCycles] out rises traced"

    set outErrors [edges::divide_errors $outCycles $settle $last 1 4]
    set pfdErrors [edges::divide_errors $pfdCycles $settle $last 1 8]
    puts "out: $outErrors wrong periods, PFD: $pfdErrors"
    report errors [expr {$outErrors + $pfdErrors}]

    # Show how far each ck rise lags the falling crossing, in input periods.
    # Near -lead or 1 - lead a rise could be read in the wrong cycle.
    set lags {}
    foreach rise $ckRises {
        if {$rise >= $start} {
            set cycles [expr {[edges::value_at $time $phase $rise] - 0.5 + $lead}]
            lappend lags [expr {$cycles - floor($cycles) - $lead}]
        }
    }
    if {$lags eq {}} {
        error "ck never rises after cycle $settle"
    }
    report ck_lag_min [tcl::mathfunc::min {*}$lags]
    report ck_lag_max [tcl::mathfunc::max {*}$lags]
}

# Supply-step bench: short and wrong output periods while vdd steps
# The tolerance is in input periods.
proc post::vstep {arguments} {
    set options [options $arguments {settle 12 tolerance 0.5}]
    lassign [clocked vstep [list -settle [dict get $options settle]]] data vdd time period from
    set to [lindex $time end]
    lassign [edges::extremes $time [edges::column $data supply] $from $to] low high
    report supply_min_v $low
    report supply_max_v $high

    set out [divide_figures $data $vdd $period $from $to]
    lassign [edges::short_and_missed [edges::times $out 1] $from $to $period 4 [dict get $options tolerance]] short missed
    report short_periods $short
    report missed_periods $missed
}

# Core bench: wrong periods of q, the first divider's output (in/2)
proc post::core {arguments} {
    lassign [clocked core $arguments] data vdd time period from
    set to [lindex $time end]
    set q [edges::logic $time [edges::column $data q] $vdd]
    report errors [edges::divide_errors [edges::times $q 1] $from $to $period 2]
    lassign [edges::extremes $time [edges::column $data ck] $from $to] low high
    report ck_min_v $low
    report ck_max_v $high
}

# Ripple bench: division with a sine on the supply
proc post::ripple {arguments} {
    lassign [clocked ripple $arguments] data vdd time period from
    divide_figures $data $vdd $period $from [lindex $time end]
}

# Mid-rail bench: most output transitions in any two input cycles
proc post::midrail {arguments} {
    set options [options $arguments {from required window required}]
    set data [load midrail]
    set vdd [vdd]
    set time [edges::column $data time]
    set worst 0
    foreach name [outputs $data] {
        set count [edges::most_in_window [edges::times [edges::logic $time [edges::column $data $name] $vdd]] \
            [dict get $options from] [dict get $options window]]
        puts "$name: $count transitions at most in a window"
        set worst [expr {max($worst, $count)}]
    }
    report transitions $worst
}

# DC-level bench: transitions after the settling time of each level
proc post::dclevel {arguments} {
    set options [options $arguments {from required hold required levels required settle required}]
    set data [load dclevel]
    set vdd [vdd]
    set time [edges::column $data time]
    set last [expr {[dict get $options from] + [dict get $options levels] * [dict get $options hold]}]
    if {[lindex $time end] < $last - 1e-12} {
        error "the data end at [lindex $time end] s, before the last level ends at $last s"
    }
    set total 0
    foreach name [outputs $data] {
        set count [edges::late [edges::times [edges::logic $time [edges::column $data $name] $vdd]] \
            [dict get $options from] [dict get $options hold] [dict get $options levels] [dict get $options settle]]
        puts "$name: $count late transitions"
        incr total $count
    }
    report late_transitions $total
}

# Time from an event to lasting division by 4, or the whole span if none
proc post::settle {label rises start stop period minimum} {
    set wake [edges::wake $rises $start $stop $period 4 $minimum]
    if {$wake eq ""} {
        puts "$label at [format %.4g $start] s: no correct division before [format %.4g $stop] s"
        return [expr {$stop - $start}]
    }
    puts "$label at [format %.4g $start] s: correct from [format %.4g [expr {$start + $wake}]] s"
    return $wake
}

# Mean supply current over whole input periods that end at a time
# A window of a whole number of periods keeps the sine's coupled current out
# of the mean.
proc post::standby {data period stop window} {
    set span [expr {floor($window / $period + 1e-9) * $period}]
    if {$span <= 0} {
        error "a window of [format %.4g $window] s holds no whole input period"
    }
    set from [expr {$stop - $span}]
    return [expr {-[edges::mean [edges::column $data time] [edges::column $data idd] $from $stop]}]
}

# Wake bench: time to correct division after each release of pd
# The standby current is read at the end of the first power-down and at the
# end of the last, which follows a run and must last two windows. Returns
# the worse standby current in A and the worst wake time in s.
proc post::wake {arguments} {
    set options [options $arguments {fast_start 60e-9 minimum 8 pd_window 100e-9 window 100e-9}]
    set data [load wake]
    set vdd [vdd]
    set time [edges::column $data time]
    set period [expr {1.0 / [frequency $data]}]
    set end [lindex $time end]
    set window [dict get $options window]
    set pd [edges::logic $time [edges::column $data pd] $vdd]
    set out [edges::logic $time [edges::column $data out] $vdd]
    set rises [edges::times $out 1]
    set outEdges [edges::times $out]
    set releases [edges::times $pd -1]
    set asserts [edges::times $pd 1]
    if {$releases eq {}} {
        error "pd is never released"
    }
    if {[lindex [edges::column $data pd] 0] < 0.5 * $vdd} {
        error "pd is low at the start, so the run does not start from power-down"
    }
    set lastAssert [lindex $asserts end]
    if {$lastAssert eq "" || $lastAssert < [lindex $releases end] || $end - $lastAssert < 2 * $window} {
        error "the run does not end in a power-down of at least [format %.4g [expr {2 * $window}]] s"
    }

    # Standby current at the end of the first and the last power-down
    # The first window ends one input period before pd falls, because the
    # current that the release draws would otherwise reach into it.
    set settled [expr {[lindex $releases 0] - $period}]
    set first [post::standby $data $period $settled $window]
    set last [post::standby $data $period $end $window]
    set before [post::standby $data $period [expr {$end - $window}] $window]
    report standby_start_na [expr {$first * 1e9}]
    report standby_stop_na [expr {$last * 1e9}]
    report standby_drift_na [expr {($last - $before) * 1e9}]
    report standby_na [expr {max($first, $last) * 1e9}]

    # Highest level of out in the same windows, and its edges after pd rises
    set level -inf
    foreach stop [list $settled $end] {
        lassign [edges::extremes $time [edges::column $data out] [expr {$stop - $window}] $stop] low high
        set level [expr {max($level, $high)}]
    }
    report out_pd_v $level
    report pd_rise_edges [edges::after_each $outEdges $asserts $releases [dict get $options pd_window]]

    set worst 0.0
    foreach release $releases {
        set next $end
        foreach assert $asserts {
            if {$assert > $release} {
                set next $assert
                break
            }
        }
        set wake [settle release $rises $release $next $period [dict get $options minimum]]
        set worst [expr {max($worst, $wake)}]
    }
    report wake_ns [expr {$worst * 1e9}]
    report fast_start_edges [edges::after_each $outEdges $releases {} [dict get $options fast_start]]
    return [dict create standby [expr {max($first, $last)}] wake $worst]
}

# Power-on bench: time from vdd at 90% to the end of the last wrong period
proc post::powerup {arguments} {
    set options [options $arguments {minimum 8}]
    set data [load powerup]
    set vdd [vdd]
    set time [edges::column $data time]
    set period [expr {1.0 / [frequency $data]}]
    set end [lindex $time end]
    set ready [edges::reach $time [edges::column $data supply] [expr {0.9 * $vdd}]]
    if {$ready eq ""} {
        error "the supply never reaches 90% of $vdd V"
    }
    set releases [edges::times [edges::logic $time [edges::column $data pd] $vdd] -1]
    if {$releases ne {}} {
        puts "pd released at [format %.4g [lindex $releases end]] s"
    }

    set rises [edges::times [edges::logic $time [edges::column $data out] $vdd] 1]
    set wake [settle "supply at 90%" $rises $ready $end $period [dict get $options minimum]]
    report powerup_ns [expr {$wake * 1e9}]
}

# Read the name = value lines that ngspice's print writes
proc post::totals {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number is not a name = number line"
        }
        dict set values $name $value
    }
    return $values
}

# Jitter bench: resistor noise at x1, summed over every resistor entry
# The _thermal and _1overf entries are parts of their resistor's total.
proc post::jitter {arguments} {
    options $arguments {}
    set totals [totals [file join [setting DIR] jitter_totals.txt]]
    set squares 0.0
    set count 0
    foreach {name value} $totals {
        if {[string match onoise_total_r* $name] && ![regexp {_(thermal|1overf)$} $name]} {
            set squares [expr {$squares + $value * $value}]
            incr count
        }
    }
    if {$count == 0 || $squares <= 0} {
        error "no resistor makes noise at x1 ($count resistor entries)"
    }
    puts "$count resistor entries"
    report resistor_noise_mv [expr {1e3 * sqrt($squares)}]
}

# Quiet and hold benches: output transitions after a time
proc post::quiet {arguments} {
    set options [options $arguments {from required data quiet}]
    set data [load [dict get $options data]]
    set vdd [vdd]
    set time [edges::column $data time]
    set count 0
    foreach name [outputs $data] {
        foreach edge [edges::times [edges::logic $time [edges::column $data $name] $vdd]] {
            if {$edge >= [dict get $options from]} {
                incr count
            }
        }
    }
    report transitions $count
}

# Weak bench: short and missed output periods while the amplitude steps up
# The tolerance is in input periods.
proc post::weak {arguments} {
    set options [options $arguments {from required tolerance 0.5}]
    set data [load weak]
    set vdd [vdd]
    set time [edges::column $data time]
    set period [expr {1.0 / [frequency $data]}]
    set from [dict get $options from]
    set to [lindex $time end]
    if {$to <= $from} {
        error "the data end at $to s, before the judged window starts at $from s"
    }

    set rises [edges::times [edges::logic $time [edges::column $data out] $vdd] 1]
    lassign [edges::short_and_missed $rises $from $to $period 4 [dict get $options tolerance]] short missed
    set kept 0
    foreach rise $rises {
        if {$rise >= $from} {
            incr kept
        }
    }
    puts "$kept rising edges of out after [format %.4g $from] s"
    report short_periods $short
    report missed_periods $missed
}

# Run one bench's figures, failing loudly on any error
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {main range fstep vstep core ripple midrail dclevel jitter wake powerup quiet weak}} {
        puts stderr "usage: post.tcl main|range|fstep|vstep|core|ripple|midrail|dclevel|jitter|wake|powerup|quiet|weak ?-option value ...?"
        exit 2
    }
    if {[catch {post::$bench [lrange $argv 1 end]} message]} {
        puts stderr "post.tcl $bench: $message"
        exit 1
    }
}
