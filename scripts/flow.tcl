# Build and sign-off targets

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join [file dirname [file normalize [info script]]] shell.tcl]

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
    set count 0
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            puts "  $line"
            incr count
        }
    }
    close $channel
    if {$count == 0} {
        puts "  (none)"
    }
}

# Run a command and fail with a message on a non-zero exit
proc step {message args} {
    lassign [run {*}$args] code
    if {$code != 0} {
        error $message
    }
}

# Run the unit tests of the project's own measurements
proc unit {} {
    step "unit tests failed" tclsh tests/run.tcl
}

# Sign off every configuration and fail on a failing verdict
# The configurations run at once, each into a log of its own that is printed
# when it ends, because the core's 60 s would otherwise add to CI's wall time.
proc signoff_all {} {
    file mkdir build
    set runs {}
    foreach config [configurations] {
        set log build/[file rootname [file tail $config]].signoff.log
        file delete -force $log
        puts "+ signoff run $config > $log"
        flush stdout
        set channel [open "|[list signoff run $config] > $log 2>@1" w]
        lappend runs [list $config $channel $log [clock seconds]]
    }

    # Wait for each run, print its log and judge its last line
    set failures {}
    foreach run $runs {
        lassign $run config channel log start
        set code [catch {close $channel}]
        set lines {}
        if {[file exists $log]} {
            set file [open $log r]
            set lines [split [string trimright [read $file]] \n]
            close $file
            puts [join $lines \n]
        }
        set verdict [lindex $lines end]
        if {[file exists $log]} {
            puts [format "%s took %d s: %s" $config [expr {[file mtime $log] - $start}] $verdict]
        } else {
            puts "$config wrote no log"
        }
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
    step "bench $name failed at $corner" signoff sim signoff/vesta.toml $name --corner $corner
}

# Run benches of the sweep configuration and show the table that signoff leaves
proc sweep {name benches options} {
    set out build/sweeps/$name
    lassign [run signoff sim sweeps/vesta.toml {*}$benches -j [jobs] --out $out {*}$options] code
    set table $out/spec/table.md
    if {![file exists $table]} {
        error "signoff sim left no table in $out"
    }
    set channel [open $table r]
    puts [read $channel]
    close $channel
    return $code
}

# Cores for a sweep, from JOBS or the machine
proc jobs {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        return $::env(JOBS)
    }
    return [exec nproc]
}

# Run the shortest bench of each block, and main, at the crossing corners
proc crossings {} {
    set corners {ss_hot ff_hot_low sf_cold fs_cold sf_hot fs_hot ss_cold_low_rc ff_hot_high_rc}
    set code [sweep crossings {rx thresholds midrail dclevel quiet main} [list --corner [join $corners ,]]]
    if {$code != 0} {
        error "a row was missed or a run failed at a crossing, see the table above"
    }
}

# Draw 100 mismatch samples at tt and ss_cold and state each margin in sigma
proc mismatch {} {
    set code [sweep mismatch {thresholds vmin rx} {--corner tt,ss_cold --samples 100}]
    lassign [run tclsh scripts/stats.tcl build/sweeps/mismatch/spec/values.csv \
        signoff/vesta.limits.toml signoff/vesta.toml sweeps/vesta.toml] statsCode
    if {$code != 0 || $statsCode != 0} {
        error "a sample missed its row or a run failed, see above"
    }
}

# Search the highest input frequency at the three corners
# The search is in sweeps/, so CI does not run it.
proc fmax {} {
    step "fmax search failed" signoff sim sweeps/vesta.toml fmax --corner tt,ss_cold,ff_hot -j [jobs] --out build/sweeps/fmax
}

# Sweep the tolerated supply ripple at the three corners, one at a time
proc ripple {} {
    step "the ripple sweep failed" signoff sim sweeps/vesta.toml ripple_sweep --corner tt,ss_cold,ff_hot -j [jobs] --out build/sweeps/ripple
}

# Step the amplitude from 5 to 200 mVpp in 5 mV steps of 48 cycles at the three corners
# The CI case of the weak bench covers 10 to 120 mVpp in steps of 12 cycles.
proc weak {} {
    set code [sweep weak weak {--corner tt,ss_cold,ff_hot}]
    if {$code != 0} {
        error "a short period was found or a run failed, see the table above"
    }
}

# Render the datasheet plots from the model run and the drawn core
# PLOTS sets the output folder and MODEL_RUN the run, so that CI can render
# into build/ without touching doc/img.
proc plots {names} {
    global env
    source scripts/plots.tcl
    set all {sensitivity vmin current layout}
    if {$names eq {}} {
        set names $all
    }
    foreach name $names {
        if {$name ni $all} {
            error "unknown plot '$name', expected one of: $all"
        }
    }
    set folder doc/img
    if {[info exists env(PLOTS)] && $env(PLOTS) ne ""} {
        set folder $env(PLOTS)
    }
    set run build/signoff/vesta/spec/model
    if {[info exists env(MODEL_RUN)] && $env(MODEL_RUN) ne ""} {
        set run $env(MODEL_RUN)
    }
    set gds build/gds/vesta_core.gds
    file mkdir $folder build/plots

    # Read every corner before drawing anything
    if {[lsearch -all -inline -not -exact $names layout] ne {}} {
        set data [plots::read_run $run]
        puts "read $run: [join [dict keys $data] {, }]"
    }
    if {"layout" in $names && ![file exists $gds]} {
        error "$gds is missing, run make layout first"
    }

    foreach name $names {
        set output [file normalize [file join $folder $name.png]]
        file delete -force $output

        # Draw the core in KLayout, or the curves in gnuplot
        if {$name eq "layout"} {
            set command [list klayout -b -rd gds=$gds -rd cell=vesta_core -rd png=$output]
            if {[info exists env(PDK_ROOT)]} {
                lappend command -rd lyp=[file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
            }
            lassign [run {*}$command -r scripts/layout_png.py] code
        } else {
            set script build/plots/$name.gp
            set channel [open $script w]
            puts -nonewline $channel [plots::${name}_script $data $output]
            close $channel
            lassign [run gnuplot $script] code
        }

        # Check that the image was written
        if {$code != 0} {
            error "$name.png failed with exit code $code"
        }
        if {![file exists $output] || [file size $output] == 0} {
            error "$output was not written"
        }
        puts "wrote $output ([file size $output] bytes)"
    }
}

# Run the model's own testbench on every committed parameter set
proc model_test {} {
    step "the model's testbench failed" tclsh scripts/model_test.tcl
}

# Start the model's testbench beside the sign-off, with its output to a log
# It takes a core for about 90 s, which the sign-off's runs hardly miss. The
# pipe is opened for writing, so that close waits for it and gives its status.
proc model_test_start {} {
    file mkdir build/model
    set log build/model/model_test.log
    file delete -force $log
    puts "+ tclsh scripts/model_test.tcl > $log (beside the sign-off)"
    flush stdout
    return [open "|[list tclsh scripts/model_test.tcl] > $log 2>@1" w]
}

# Wait for the model's testbench, print its log and fail if it failed
proc model_test_end {channel} {
    set failed [catch {close $channel} message]
    set log build/model/model_test.log
    puts "the model's testbench, from $log:"
    if {[file exists $log]} {
        set file [open $log r]
        puts -nonewline [read $file]
        close $file
    } else {
        puts "  (no log was written)"
        set failed 1
    }
    if {$failed} {
        error "the model's testbench failed"
    }
}

# Copy each corner's parameter set from the last sign-off run into model/
# Nothing is copied unless all three sets are present, to avoid mixing runs in model/.
proc model {} {
    set sets {}
    foreach corner {tt ss_cold ff_hot} {
        set path build/signoff/vesta/spec/model/$corner/vesta_prescaler_$corner.sv
        if {![file exists $path]} {
            error "$path is missing (run signoff run signoff/vesta.toml first)"
        }
        lappend sets $path
    }
    foreach path $sets {
        file copy -force $path model/
        puts "copied $path to model/"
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
            set testbench [model_test_start]
            set failed [catch {
                layout
                signoff_all
            } message]
            model_test_end $testbench
            if {$failed} {
                error $message
            }
            set env(PLOTS) build/plots
            plots {}
        }
        pending {show_pending}
        crossings {crossings}
        mismatch {mismatch}
        fmax {fmax}
        ripple {ripple}
        weak {weak}
        plots {plots [lrange $argv 1 end]}
        model {model}
        modeltest {model_test}
        default {error "unknown target '$target'"}
    }
} message]} {
    puts stderr "flow.tcl $target: $message"
    exit 1
}
