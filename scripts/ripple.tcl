# Supply ripple tolerance sweep

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set frequencies {1e6 2e6 5e6 10e6 20e6 30e6 50e6 100e6}
set low 0.0
set high 100.0
set trials 5

# Turn the ripple bench into a trial body with the given ripple
proc body {template frequency amplitude} {
    set lines [lrange [split $template \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[string match -nocase {.include*} $line] || [string match -nocase {.end} [string trim $line]]} {
            continue
        }
        lappend kept $line
    }
    set text [join $kept \n]
    set count 0
    incr count [regsub {\mfripple=\S+} $text "fripple=$frequency" text]
    incr count [regsub {\mripple=\S+} $text "ripple=[expr {$amplitude / 1000.0}]" text]
    if {$count != 2} {
        error "benches/ripple.sp has no fripple= and ripple= parameters to set"
    }
    return $text
}

# Run one trial and return the count of wrong output periods
proc trial {name frequency amplitude template} {
    post::simulate $name "Vesta ripple trial $name, $amplitude mVpp at $frequency Hz" \
        [body $template $frequency $amplitude] ripple.dat

    lassign [post::clocked ripple {}] data vdd time period from
    lassign [post::divide $data $vdd $period $from [lindex $time end]] errors
    puts "$name: [format %.4g $amplitude] mVpp at [format %.4g [expr {$frequency / 1e6}]] MHz, $errors wrong periods"
    flush stdout
    return $errors
}

# Bisect the largest ripple that divides correctly at each frequency
proc sweep {} {
    global root frequencies low high trials
    set template [post::slurp [file join $root benches ripple.sp]]
    set worst {}
    foreach frequency $frequencies {
        set passed $low
        set failed $high
        set topPassed 0
        for {set index 1} {$index <= $trials} {incr index} {
            set amplitude [expr {0.5 * ($passed + $failed)}]
            set name "f[format %g [expr {$frequency / 1e6}]]m_trial$index"
            if {[trial $name $frequency $amplitude $template] == 0} {
                set passed $amplitude
            } else {
                set failed $amplitude
            }
        }
        set label [string map {. p} [format %g [expr {$frequency / 1e6}]]]
        post::report tolerated_mvpp_${label}mhz $passed
        if {$worst eq "" || $passed < [lindex $worst 1]} {
            set worst [list $frequency $passed]
        }
    }
    post::report worst_fripple_mhz [expr {[lindex $worst 0] / 1e6}]
    post::report worst_tolerated_mvpp [lindex $worst 1]
}

# Work in the run folder, where wrdata writes
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cd [post::setting DIR]; sweep} message]} {
        puts stderr "ripple.tcl: $message"
        exit 1
    }
}
