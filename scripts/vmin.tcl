# Minimum input amplitude search

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval vmin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable low 25.0
    variable high 300.0
    variable trials 6
}

# Take the search deck, with extra parameters such as another fin
# A .param line at the end overrides the deck's own values.
proc vmin::body {{parameters {}}} {
    variable root
    set body [post::body [file join $root benches vmin.sp]]
    if {[dict size $parameters] > 0} {
        set pairs {}
        dict for {name value} $parameters {
            lappend pairs $name=$value
        }
        append body "\n.param [join $pairs]"
    }
    return $body
}

# Run one trial at an amplitude and return errors, ck extremes and the bias of gn
proc vmin::trial {name label amplitude body} {
    # Print gn at the operating point, which the mismatch draw moves but the amplitude does not
    append body "\n.param vpp=[expr {$amplitude / 1000.0}]"
    append body "\n.control\nlet bias = v(xdut.xcore.xrx.gn)\[0\]\nprint bias\n.endc"
    set text [post::simulate $name "Vesta minimum amplitude $label at $amplitude mVpp" $body vmin.dat]
    if {![regexp -line {^bias = (\S+)} $text -> bias] || ![string is double -strict $bias]} {
        error "$label: no bias of gn printed"
    }

    lassign [post::clocked vmin {}] data vdd time period from
    lassign [post::divide $data $vdd $period $from [lindex $time end]] errors ckLow ckHigh
    puts "$label: $amplitude mVpp, $errors wrong periods, ck $ckLow to $ckHigh V"
    flush stdout
    return [list $errors $ckLow $ckHigh $bias]
}

# Bisect between a failing low and a passing high amplitude
# Returns the lowest passing amplitude (the top of the search when none
# passed), whether a trial passed, ck's extremes and gn's bias in each trial.
proc vmin::search {prefix title body} {
    variable low
    variable high
    variable trials
    set failing $low
    set passing $high
    set passed {}
    set biases {}
    for {set index 1} {$index <= $trials} {incr index} {
        set amplitude [expr {0.5 * ($failing + $passing)}]
        set label [string trimleft "$title trial $index"]
        lassign [trial $prefix$index $label $amplitude $body] errors ckLow ckHigh bias
        lappend biases $bias
        if {$errors == 0} {
            set passing $amplitude
            set passed [list $ckLow $ckHigh]
        } else {
            set failing $amplitude
        }
    }
    set found [expr {$passed ne {}}]
    if {!$found} {
        puts "no trial passed; $passing mVpp is the top of the search and was not simulated, and ck is from the last trial"
        set passed [list $ckLow $ckHigh]
    }
    return [dict create vmin $passing found $found ck_min [lindex $passed 0] ck_max [lindex $passed 1] biases $biases]
}

# Search at 405 MHz, or at the frequency of the row, and print the bench's figures
proc vmin::main {} {
    set parameters {}
    if {[info exists ::env(SIGNOFF_FIN)]} {
        dict set parameters fin [post::setting FIN]
    }
    set result [search trial "" [body $parameters]]
    post::report vmin_mvpp [dict get $result vmin]
    post::report ck_min_v [dict get $result ck_min]
    post::report ck_max_v [dict get $result ck_max]

    # Show that every trial simulated the same mismatch draw
    set biases [dict get $result biases]
    post::report gn_bias_mv [expr {1000 * [lindex $biases 0]}]
    set drift [expr {1e6 * ([tcl::mathfunc::max {*}$biases] - [tcl::mathfunc::min {*}$biases])}]
    post::report gn_bias_drift_uv $drift
}

# Work in the run folder, where wrdata writes
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cd [post::setting DIR]; vmin::main} message]} {
        puts stderr "vmin.tcl: $message"
        exit 1
    }
}
