# Build and sign-off targets

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Run a command, echoing its output as it comes, and return its exit code
proc run {args} {
    puts "+ [join $args]"
    flush stdout
    set channel [open "|[list {*}$args] 2>@1" r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        } else {
            puts stderr $message
            set code 1
        }
    }
    return [list $code $lines]
}

# Configurations to sign off, without the locked limits they include
proc configurations {} {
    set result {}
    foreach path [lsort [glob -nocomplain signoff/*.toml]] {
        if {![string match *.limits.toml $path]} {
            lappend result $path
        }
    }
    if {$result eq {}} {
        error "no configuration in signoff/"
    }
    return $result
}

# Show the open items that signoff/pending lists
proc show_pending {} {
    puts "open items in signoff/pending:"
    if {![file exists signoff/pending]} {
        puts "  (none)"
        return
    }
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            puts "  $line"
        }
    }
    close $channel
}

# Run the unit tests of the project's own measurements
proc unit {} {
    lassign [run tclsh tests/run.tcl] code
    if {$code != 0} {
        error "unit tests failed"
    }
}

# Sign off every configuration and fail on a failing verdict
proc signoff_all {} {
    set failures {}
    foreach config [configurations] {
        set start [clock milliseconds]
        lassign [run signoff run $config] code lines
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set verdict [lindex $lines end]
        puts [format "%s took %.0f s: %s" $config $seconds $verdict]
        if {$code != 0 || ![regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
            lappend failures $config
        }
    }
    show_pending
    if {$failures ne {}} {
        error "sign-off failed for [join $failures {, }]"
    }
}

# Run one bench at one corner, as while designing
proc bench {name corner} {
    lassign [run signoff sim signoff/vesta.toml $name --corner $corner] code
    if {$code != 0} {
        error "bench $name failed at $corner"
    }
}

# Sweep the tolerated supply ripple at the three corners, one at a time
proc ripple {} {
    lassign [run signoff sim sweeps/vesta.toml ripple_sweep --corner tt,ss_cold,ff_hot -j 1] code
    if {$code != 0} {
        error "the ripple sweep failed"
    }
}

set target [lindex $argv 0]
if {[catch {
    switch -- $target {
        main {bench main tt}
        bench {bench [lindex $argv 1] [lindex $argv 2]}
        unit {unit}
        signoff {signoff_all}
        test {
            unit
            signoff_all
        }
        pending {show_pending}
        ripple {ripple}
        default {error "unknown target '$target'"}
    }
} message]} {
    puts stderr "flow.tcl $target: $message"
    exit 1
}
