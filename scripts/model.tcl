# Model characterisation at one corner

source [file join [file dirname [file normalize [info script]]] vmin.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vpp 0.3
    variable pi [expr {acos(-1)}]

    # Input cycles to settle and to judge in each transistor run
    # 50 MHz gets the fewest, because the 20 ps step cap makes its cycles the
    # slowest to simulate.
    variable lengths {
        50e6 {6 24} 100e6 {8 32} 405e6 {12 48}
        600e6 {12 48} 750e6 {12 48} 900e6 {12 48}
    }

    # Fit points above 405 MHz, in the order tried
    variable highs {900e6 750e6 600e6}

    variable order {VDD F_HP F_LP VT_PLUS VT_MINUS VMIN_50M VMIN_405M VMIN_900M T0 K I0 C_EFF I_PD T_WAKE}

    # Processes that run parts at once, each one ngspice of one thread
    # Three end the ten parts with the longest, vmin at 50 MHz (about 200 s
    # at tt on the extraction), and keep the corners' models within the cores
    # that the other benches leave.
    variable width 3
}

# Whole megahertz of a frequency, for names
proc model::megahertz {frequency} {
    return [format %.0f [expr {$frequency / 1e6}]]
}

# Read a figure printed as name = number in a log
proc model::printed {text name} {
    if {![regexp -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "no line '$name = number' was printed"
    }
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Least-squares line through points, returned as intercept and slope
proc model::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count x values but [llength $ys] y values"
    }
    if {$count < 2} {
        error "a line needs two points, not $count"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "point ($x, $y) is not a pair of numbers"
        }
    }
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 1e-18 * $meanX * $meanX} {
        error "every point lies at x = $meanX"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$meanY - $slope * $meanX}] $slope]
}

# Fit I(f) = I0 + C_EFF VDD f, returned as I0 and C_EFF
proc model::fit_current {frequencies currents vdd} {
    set xs {}
    foreach frequency $frequencies {
        lappend xs [expr {$vdd * $frequency}]
    }
    return [fit_line $xs $currents]
}

# Phase delay of the model's high-pass at fHp and low-pass at fLp
proc model::phase_delay {frequency fHp fLp} {
    variable pi
    return [expr {(atan($frequency / $fLp) - atan($fHp / $frequency)) / (2 * $pi * $frequency)}]
}

# Fit the receiver's pole to the in-to-ck hop at two frequencies
# The hop falls faster with frequency than the high-pass alone explains, and
# a single pole whose phase delay falls by the same amount is found by
# bisection in log f between 1 MHz and 100 GHz, 80 steps.
proc model::fit_pole {frequencies hops fHp} {
    if {[llength $frequencies] != 2 || [llength $hops] != 2} {
        error "the pole fit needs two frequencies and two hops"
    }
    foreach value [list {*}$frequencies {*}$hops $fHp] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the pole fit got '$value', not a positive number"
        }
    }
    lassign $frequencies fLow fHigh
    lassign $hops hopLow hopHigh
    if {$fLow > $fHigh} {
        lassign [list $fHigh $fLow $hopHigh $hopLow] fLow fHigh hopLow hopHigh
    }
    if {$fHigh == $fLow} {
        error "the pole fit needs two different frequencies"
    }

    # Bisect on the drop that a pole gives, less the hop's drop
    set drop [expr {$hopLow - $hopHigh}]
    set lower 1e6
    set upper 1e11
    set missLower [expr {[phase_delay $fLow $fHp $lower] - [phase_delay $fHigh $fHp $lower] - $drop}]
    set missUpper [expr {[phase_delay $fLow $fHp $upper] - [phase_delay $fHigh $fHp $upper] - $drop}]
    if {$missLower * $missUpper > 0} {
        error [format "no pole from 1 MHz to 100 GHz gives the hop's drop of %.1f ps from %s to %s MHz" \
            [expr {$drop * 1e12}] [megahertz $fLow] [megahertz $fHigh]]
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        set missMiddle [expr {[phase_delay $fLow $fHp $middle] - [phase_delay $fHigh $fHp $middle] - $drop}]
        if {$missLower * $missMiddle <= 0} {
            set upper $middle
        } else {
            set lower $middle
            set missLower $missMiddle
        }
    }
    return [expr {sqrt($lower * $upper)}]
}

# Fit t_d = T0 + K / (pi f Vpp) to the transistor delay less the model's crossing time
# Returns T0 and K. The difference must be positive at every point, because
# t_d is the part of the delay that the model adds after its own crossing.
proc model::fit_delay {frequencies delays crossings vpp} {
    variable pi
    if {[llength $delays] != [llength $frequencies] || [llength $crossings] != [llength $frequencies]} {
        error "the delay fit needs one transistor delay and one crossing time at each frequency"
    }
    set xs {}
    set ys {}
    foreach frequency $frequencies delay $delays crossing $crossings {
        set rest [expr {$delay - $crossing}]
        if {$rest <= 0} {
            error [format "at %s MHz the model's crossing time (%.1f ps) is not below the transistor delay (%.1f ps)" \
                [megahertz $frequency] [expr {$crossing * 1e12}] [expr {$delay * 1e12}]]
        }
        lappend xs [expr {1.0 / ($pi * $frequency * $vpp)}]
        lappend ys $rest
    }
    return [fit_line $xs $ys]
}

# Text of a parameter set, one module around vesta_prescaler
proc model::parameter_set {corner source parameters} {
    variable order
    set lines [list "// Generated by scripts/model.tcl from the $source at $corner. Do not edit." \
        "module vesta_prescaler_$corner (" \
        "    input real in_v," "    input logic pd," "    output logic out," "    output real idd" ");" \
        "    vesta_prescaler #("]
    set settings {}
    foreach name $order {
        if {![dict exists $parameters $name]} {
            error "parameter $name has no value"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || !($value == $value && abs($value) < 1e300)} {
            error "parameter $name is '$value', not a finite number"
        }
        lappend settings [format "        .%s(%.6g)" $name $value]
    }
    foreach name [dict keys $parameters] {
        if {$name ni $order} {
            error "vesta_prescaler has no parameter $name"
        }
    }
    lappend lines [join $settings ",\n"]
    lappend lines "    ) model (.in_v(in_v), .pd(pd), .out(out), .idd(idd));" "endmodule"
    return "[join $lines \n]\n"
}

# Write a file, failing with its path
proc model::write {path text} {
    if {[catch {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        error "cannot write $path: $message"
    }
}

# Text of characterisation.csv from rows of quantity, frequency, value and unit
proc model::table {rows} {
    set lines [list quantity,frequency_hz,value,unit]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "row '$row' does not have four fields"
        }
        lassign $row quantity frequency value unit
        if {![regexp {^[a-z][a-z0-9_]*$} $quantity]} {
            error "'$quantity' is not a quantity name"
        }
        if {$frequency ne "" && ![string is double -strict $frequency]} {
            error "$quantity: frequency '$frequency' is not a number"
        }
        if {![string is double -strict $value]} {
            error "$quantity: value '$value' is not a number"
        }
        if {$unit eq "" || [string first , $unit] >= 0} {
            error "$quantity: unit '$unit' is empty or holds a comma"
        }
        set label $frequency
        if {$frequency ne "" && fmod($frequency, 1e6) == 0} {
            set label [megahertz $frequency]e6
        }
        lappend lines [format "%s,%s,%.6g,%s" $quantity $label $value $unit]
    }
    return "[join $lines \n]\n"
}

# Run the whole IP at one frequency and 300 mVpp
# Returns the wrong periods and, from a run that divides, the supply current
# over whole output periods and the delay, unless a hop is over its span.
proc model::transistor {frequency} {
    variable root
    variable lengths
    variable vpp
    lassign [dict get $lengths $frequency] settle cycles
    set mhz [megahertz $frequency]
    set body [post::body [file join $root benches delay.sp]]
    append body "\n.param fin=$frequency vpp=$vpp settle=$settle cycles=$cycles"
    post::simulate run_${mhz}m "Vesta model characterisation at $mhz MHz" $body delay.dat

    lassign [post::clocked delay [list -settle $settle]] data vdd time period from
    if {abs($period * $frequency - 1.0) > 1e-6} {
        error "the run at $mhz MHz simulated [format %.6g [expr {1.0 / $period}]] Hz"
    }
    set to [lindex $time end]
    lassign [post::divide $data $vdd $period $from $to] errors ckLow ckHigh out
    post::report errors_$mhz $errors
    set result [dict create errors $errors]
    if {$errors > 0} {
        puts "$mhz MHz: $errors wrong periods, so this run gives no delay or current for the fits"
        return $result
    }

    lassign [post::whole_periods $out $from] first last
    set current [expr {-[edges::mean $time [edges::column $data idd] $first $last]}]
    post::report idd_${mhz}_ua [expr {$current * 1e6}]
    dict set result idd $current
    if {[catch {post::hops $data $vdd $period $from $to $out $first $last} hops]} {
        puts "$mhz MHz: no delay, because $hops"
        return $result
    }
    set delay [tcl::mathop::+ {*}$hops]
    puts [format "%s MHz: hops of %s ps" $mhz [join [lmap hop $hops {format %.1f [expr {$hop * 1e12}]}] {, }]]
    post::report delay_${mhz}_ps [expr {$delay * 1e12}]
    dict set result delay $delay
    dict set result hop [lindex $hops 0]
    return $result
}

# Run the model in Icarus at one frequency and return its delay
proc model::icarus {name corner set frequency} {
    variable root
    variable vpp
    set folder [post::setting DIR]
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $image
    set sources [list [file join $root model vesta_prescaler.sv] $set [file join $root model delay_tb.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "$name: cannot read $source"
        }
    }
    if {[catch {exec iverilog -g2012 -DVESTA_MODEL=vesta_prescaler_$corner \
            -Pdelay_tb.FREQUENCY=$frequency -Pdelay_tb.VPP=$vpp -o $image {*}$sources > $log 2>@1} message]} {
        error "$name: iverilog failed ($message), see $log"
    }
    if {[catch {exec vvp -n $image >> $log 2>@1} message]} {
        error "$name: vvp failed ($message), see $log"
    }
    set text [post::slurp $log]
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $text line]} {
        error "$name: Icarus reported '$line', see $log"
    }
    return [expr {1e-12 * [printed $text model_delay_ps]}]
}

# Minimum amplitude at one frequency by the vmin bench's search
proc model::vmin {frequency} {
    variable lengths
    lassign [dict get $lengths $frequency] settle cycles
    set mhz [megahertz $frequency]
    set body [vmin::body [dict create fin $frequency settle $settle cycles $cycles]]
    set result [vmin::search vmin${mhz}m_trial "vmin at $mhz MHz" $body]
    post::report vmin_${mhz}_mvpp [dict get $result vmin]
    post::report vmin_${mhz}_found [dict get $result found]
    return [expr {[dict get $result vmin] / 1000.0}]
}

# Run one part in this process and write its result to result.txt
# The part runs in its own folder, so that its decks' data files are its own.
proc model::part {kind argument} {
    variable root
    switch -- $kind {
        transistor {
            set result [transistor $argument]
        }
        vmin {
            set result [dict create vmin [vmin $argument]]
        }
        thresholds {
            set text [post::simulate thresholds "Vesta model thresholds" [post::body [file join $root benches thresholds.sp]] ""]
            set result [dict create vt_plus [expr {[printed $text vt_plus_mv] / 1000.0}] \
                vt_minus [expr {[printed $text vt_minus_mv] / 1000.0}]]
        }
        rx {
            set text [post::simulate rx "Vesta model high-pass corner" [post::body [file join $root benches rx.sp]] ""]
            set result [dict create f_hp [expr {[printed $text f_hp_mhz] * 1e6}]]
        }
        wake {
            post::simulate wake "Vesta model wake-up" [post::body [file join $root benches wake.sp]] wake.dat
            set wake [post::wake {}]
            set result [dict create standby [dict get $wake standby] wake [dict get $wake wake]]
        }
        default {
            error "unknown part '$kind'"
        }
    }
    write [file join [post::setting DIR] result.txt] $result
}

# Folder name of a part
proc model::folder {kind argument} {
    if {$argument eq ""} {
        return $kind
    }
    return ${kind}_[megahertz $argument]m
}

# Gather a child's output until it ends
proc model::collect {name channel} {
    variable outputs
    variable ended
    append outputs($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ended($name) [catch {close $channel} message]
        if {$ended($name)} {
            append outputs($name) "$name: $message\n"
        }
        set ::model::event $name
    }
}

# Run parts, each a {kind argument} pair, at most width at once
# Each part's output is printed whole, in the order of the list, and the
# result is a dict of part folder to the part's result. A part that fails
# fails the characterisation.
proc model::parallel {parts} {
    variable root
    variable width
    variable outputs
    variable ended
    array unset outputs
    array unset ended
    set folder [post::setting DIR]
    set queue $parts
    set started 0
    while {[llength $queue] > 0 || $started > [array size ended]} {
        while {$started - [array size ended] < $width && [llength $queue] > 0} {
            set queue [lassign $queue part]
            lassign $part kind argument
            set name [folder $kind $argument]
            set sub [file join $folder $name]
            file delete -force $sub
            file mkdir $sub
            set outputs($name) ""
            set saved $::env(SIGNOFF_DIR)
            set ::env(SIGNOFF_DIR) $sub
            set command [list [info nameofexecutable] [file join $root scripts model.tcl] part $kind $argument 2>@1]
            set failed [catch {open |$command r} channel]
            set ::env(SIGNOFF_DIR) $saved
            if {$failed} {
                error "$name: cannot start ($channel)"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model::collect $name $channel]
            incr started
        }
        vwait ::model::event
    }
    set results [dict create]
    foreach part $parts {
        set name [folder {*}$part]
        puts -nonewline $outputs($name)
        if {$ended($name)} {
            error "$name failed, see its output above"
        }
        set path [file join $folder $name result.txt]
        if {![file readable $path]} {
            error "$name wrote no result"
        }
        dict set results $name [post::slurp $path]
    }
    flush stdout
    return $results
}

# Characterise the corner, fit the model and compare its delay
proc model::main {} {
    variable root
    variable highs
    variable vpp
    variable pi
    set corner [post::setting CORNER]
    set vdd [post::vdd]
    set folder [post::setting DIR]
    set netlist [post::slurp [post::setting NETLIST]]
    set source "schematic"
    if {[regexp {vesta_rx, extracted} $netlist] && [regexp {vesta_div2, extracted} $netlist]} {
        set source "extracted IP"
    }
    puts "characterising the $source at $corner"
    post::report vdd_v $vdd
    set rows [list [list vdd "" $vdd V]]

    # Every part that needs no other part's result, longest first
    set frequencies {50e6 100e6 405e6 900e6}
    set parts [list {vmin 50e6} {wake {}} {vmin 405e6} {vmin 900e6}]
    foreach frequency $frequencies {
        lappend parts [list transistor $frequency]
    }
    lappend parts {thresholds {}} {rx {}}
    set results [parallel $parts]

    # Thresholds of the first divider and the high-pass corner of the receiver
    set vtPlus [dict get $results thresholds vt_plus]
    set vtMinus [dict get $results thresholds vt_minus]
    set fHp [dict get $results rx f_hp]
    post::report vt_plus_mv [expr {$vtPlus * 1000}]
    post::report vt_minus_mv [expr {$vtMinus * 1000}]
    post::report f_hp_mhz [expr {$fHp / 1e6}]
    lappend rows [list vt_plus "" $vtPlus V] [list vt_minus "" $vtMinus V] [list f_hp "" $fHp Hz]

    # Delay and current at 300 mVpp
    set runs [dict create]
    foreach frequency $frequencies {
        dict set runs $frequency [dict get $results [folder transistor $frequency]]
    }

    # Substitute a lower high fit point when 900 MHz gives no delay
    set high {}
    foreach frequency $highs {
        if {![dict exists $runs $frequency]} {
            puts "trying [megahertz $frequency] MHz as the high fit point"
            set more [parallel [list [list transistor $frequency]]]
            dict set runs $frequency [dict get $more [folder transistor $frequency]]
        }
        if {[dict exists $runs $frequency delay]} {
            set high $frequency
            post::report fit_high_mhz [megahertz $high]
            break
        }
    }
    foreach frequency [lsort -real [dict keys $runs]] {
        set run [dict get $runs $frequency]
        if {[dict exists $run delay]} {
            lappend rows [list delay $frequency [dict get $run delay] s]
        }
        if {[dict exists $run idd]} {
            lappend rows [list idd $frequency [dict get $run idd] A]
        }
    }

    # Minimum amplitude at three frequencies
    set vmins [dict create]
    foreach frequency {50e6 405e6 900e6} {
        dict set vmins $frequency [dict get $results [folder vmin $frequency] vmin]
        lappend rows [list vmin $frequency [dict get $vmins $frequency] Vpp]
    }

    # Standby current and wake-up time
    set iPd [dict get $results wake standby]
    set tWake [dict get $results wake wake]
    post::report i_pd_na [expr {$iPd * 1e9}]
    post::report t_wake_ns [expr {$tWake * 1e9}]
    lappend rows [list i_pd "" $iPd A] [list t_wake "" $tWake s]

    # Check the runs that the delay fit and the comparison need
    if {$high eq ""} {
        error "none of [join [lmap frequency $highs {megahertz $frequency}] {, }] MHz gives a delay, so t_d has no high fit point"
    }
    foreach frequency {100e6 405e6} {
        if {![dict exists $runs $frequency delay]} {
            error "the run at [megahertz $frequency] MHz gives no delay"
        }
    }
    set transistorDelay [dict get $runs 405e6 delay]
    post::report delay_ps [expr {$transistorDelay * 1e12}]

    # Fit the supply current to every run that divides
    set frequencies {}
    set currents {}
    foreach frequency [lsort -real [dict keys $runs]] {
        if {[dict exists $runs $frequency idd]} {
            lappend frequencies $frequency
            lappend currents [dict get $runs $frequency idd]
        }
    }
    lassign [fit_current $frequencies $currents $vdd] i0 cEff
    post::report i0_ua [expr {$i0 * 1e6}]
    post::report c_eff_ff [expr {$cEff * 1e15}]

    # Fit the receiver's pole to the in-to-ck hop
    set fitted [list 100e6 $high]
    set hops [lmap frequency $fitted {dict get $runs $frequency hop}]
    set fLp [fit_pole $fitted $hops $fHp]
    post::report f_lp_mhz [expr {$fLp / 1e6}]
    lappend rows [list f_lp "" $fLp Hz]

    set parameters [dict create VDD $vdd F_HP $fHp F_LP $fLp VT_PLUS $vtPlus VT_MINUS $vtMinus \
        VMIN_50M [dict get $vmins 50e6] VMIN_405M [dict get $vmins 405e6] VMIN_900M [dict get $vmins 900e6] \
        T0 0.0 K 0.0 I0 $i0 C_EFF $cEff I_PD $iPd T_WAKE $tWake]

    # Measure the model's own crossing time with no added delay
    set bare [file join $folder crossing]
    file mkdir $bare
    set bareSet [file join $bare vesta_prescaler_$corner.sv]
    write $bareSet [parameter_set $corner $source $parameters]
    set crossings {}
    set delays {}
    foreach frequency $fitted {
        set mhz [megahertz $frequency]
        set crossing [icarus crossing_$mhz $corner $bareSet $frequency]
        post::report crossing_${mhz}_ps [expr {$crossing * 1e12}]
        lappend crossings $crossing
        lappend delays [dict get $runs $frequency delay]
    }

    # Fit t_d away from 405 MHz
    lassign [fit_delay $fitted $delays $crossings $vpp] t0 k
    foreach frequency {50e6 900e6} {
        set added [expr {$t0 + $k / ($pi * $frequency * $vpp)}]
        if {$added < 0} {
            error [format "t_d is %.1f ps at %s MHz and %g Vpp" [expr {$added * 1e12}] [megahertz $frequency] $vpp]
        }
    }
    post::report t0_ps [expr {$t0 * 1e12}]
    post::report k_mv [expr {$k * 1000}]
    dict set parameters T0 $t0
    dict set parameters K $k

    # Write the parameter set
    set setPath [file join $folder vesta_prescaler_$corner.sv]
    write $setPath [parameter_set $corner $source $parameters]
    puts "wrote $setPath"

    # Compare the model with the transistors at 405 MHz
    set modelDelay [icarus delay_405 $corner $setPath 405e6]
    set errorPct [expr {100.0 * abs($modelDelay - $transistorDelay) / $transistorDelay}]
    post::report model_delay_ps [expr {$modelDelay * 1e12}]

    lappend rows [list t0 "" $t0 s] [list k "" $k V] [list i0 "" $i0 A] [list c_eff "" $cEff F] \
        [list fit_high "" $high Hz] [list transistor_delay "" $transistorDelay s] \
        [list model_delay "" $modelDelay s] [list delay_error_pct "" $errorPct %]
    set table [file join $folder characterisation.csv]
    write $table [table $rows]
    puts "wrote $table"
    post::report delay_error_pct $errorPct
}

# Work in the run folder, where the decks write
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "part"} {
        if {[llength $argv] != 3} {
            puts stderr "model.tcl: usage: model.tcl part KIND ARGUMENT"
            exit 1
        }
        if {[catch {cd [post::setting DIR]; model::part {*}[lrange $argv 1 end]} message]} {
            puts stderr "model.tcl: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {cd [post::setting DIR]; model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
