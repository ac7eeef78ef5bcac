# Minimum input amplitude search

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set low 25.0
set high 300.0
set trials 6

# Run one trial at an amplitude and return errors, ck extremes and the bias of g
proc trial {index amplitude body} {
    # Print g at the operating point, which the mismatch draw moves but the amplitude does not
    append body "\n.param vpp=[expr {$amplitude / 1000.0}]"
    append body "\n.control\nlet bias = v(xdut.xcore.xrx.g)\[0\]\nprint bias\n.endc"
    set text [post::simulate trial$index "Vesta minimum amplitude trial $index at $amplitude mVpp" $body vmin.dat]
    if {![regexp -line {^bias = (\S+)} $text -> bias] || ![string is double -strict $bias]} {
        error "trial $index: no bias of g printed"
    }

    lassign [post::clocked vmin {}] data vdd time period from
    lassign [post::divide $data $vdd $period $from [lindex $time end]] errors ckLow ckHigh
    puts "trial $index: $amplitude mVpp, $errors wrong periods, ck $ckLow to $ckHigh V"
    return [list $errors $ckLow $ckHigh $bias]
}

# Bisect between a failing low and a passing high amplitude
proc search {} {
    global low high trials root
    set body [join [lrange [split [post::slurp [file join $root benches vmin.sp]] \n] 1 end] \n]
    set body [regsub {\n\.end\s*$} $body ""]
    set passed {}
    set biases {}
    for {set index 1} {$index <= $trials} {incr index} {
        set amplitude [expr {0.5 * ($low + $high)}]
        lassign [trial $index $amplitude $body] errors ckLow ckHigh bias
        lappend biases $bias
        if {$errors == 0} {
            set high $amplitude
            set passed [list $ckLow $ckHigh]
        } else {
            set low $amplitude
        }
    }
    if {$passed eq {}} {
        puts "no trial passed; $high mVpp is the top of the search and was not simulated, and ck is from the last trial"
        set passed [list $ckLow $ckHigh]
    }
    post::report vmin_mvpp $high
    post::report ck_min_v [lindex $passed 0]
    post::report ck_max_v [lindex $passed 1]

    # Show that every trial simulated the same mismatch draw
    post::report g_bias_mv [expr {1000 * [lindex $biases 0]}]
    set drift [expr {1e6 * ([tcl::mathfunc::max {*}$biases] - [tcl::mathfunc::min {*}$biases])}]
    post::report g_bias_drift_uv $drift
}

# Work in the run folder, where wrdata writes
if {[catch {cd [post::setting DIR]; search} message]} {
    puts stderr "vmin.tcl: $message"
    exit 1
}
