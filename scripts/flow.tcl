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

# Draw the core in Magic and check that every layout was written
# Magic exits with 0 even when the script stops on an error, so the GDS files
# are removed first and must all be present afterwards.
proc layout {} {
    global env
    set cells {vesta_rx vesta_div2 vesta_core}
    file mkdir build/gds
    foreach cell $cells {
        file delete -force build/gds/$cell.gds
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [run magic -dnull -noconsole -rcfile $rc layout/vesta_core.tcl] code lines
    if {$code != 0} {
        error "magic exited with $code"
    }
    foreach line $lines {
        if {[string match {Error parsing*} $line]} {
            error "the layout script failed: $line"
        }
    }
    foreach cell $cells {
        if {![file exists build/gds/$cell.gds]} {
            error "build/gds/$cell.gds was not written"
        }
    }
    puts "wrote [join $cells {, }] to build/gds"
}

# Run one bench at one corner, as while designing
proc bench {name corner} {
    lassign [run signoff sim signoff/vesta.toml $name --corner $corner] code
    if {$code != 0} {
        error "bench $name failed at $corner"
    }
}

set target [lindex $argv 0]
if {[catch {
    switch -- $target {
        main {bench main tt}
        bench {bench [lindex $argv 1] [lindex $argv 2]}
        layout {layout}
        unit {unit}
        signoff {
            layout
            signoff_all
        }
        test {
            unit
            layout
            signoff_all
        }
        pending {show_pending}
        default {error "unknown target '$target'"}
    }
} message]} {
    puts stderr "flow.tcl $target: $message"
    exit 1
}
