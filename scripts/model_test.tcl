# Model testbench runs

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts shell.tcl]

# List the generated parameter sets in model/
proc default_sets {} {
    set result {}
    foreach path [lsort [glob -nocomplain model/vesta_prescaler_*.sv]] {
        if {[file tail $path] ne "vesta_prescaler_tb.sv"} {
            lappend result $path
        }
    }
    return $result
}

# Compile and run the testbench on one set, and return a complaint or nothing
proc test_set {path} {
    set module [file rootname [file tail $path]]
    set folder build/model/$module
    puts "== $module ($path)"
    if {![file isfile $path]} {
        return "no file $path"
    }
    file mkdir $folder

    lassign [run iverilog -g2012 -DVESTA_MODEL=$module -o $folder/testbench.vvp \
        model/vesta_prescaler.sv $path model/vesta_prescaler_tb.sv] code
    if {$code != 0} {
        return "iverilog exited with $code"
    }

    lassign [run vvp -n $folder/testbench.vvp] code lines
    set channel [open $folder/testbench.log w]
    puts $channel [join $lines \n]
    close $channel

    # Read the closing line
    set closing ""
    foreach line $lines {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line closing passed failed]} {
            set closing $line
        }
    }
    if {$closing eq ""} {
        return "the testbench printed no closing line (vvp exited with $code)"
    }
    if {$failed > 0 || $passed == 0} {
        return $closing
    }
    if {$code != 0} {
        return "vvp exited with $code after '$closing'"
    }
    return ""
}

# Take sets from the command line, relative to where the script was called
set sets {}
foreach path $argv {
    lappend sets [file normalize $path]
}
cd $root
if {$sets eq {}} {
    set sets [default_sets]
}
if {$sets eq {}} {
    puts stderr "model_test.tcl: no parameter set model/vesta_prescaler_*.sv"
    exit 1
}

# Test every set and sum up
set failures {}
foreach path $sets {
    set start [clock milliseconds]
    set complaint [test_set $path]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set module [file rootname [file tail $path]]
    if {$complaint eq ""} {
        puts [format "%s passed in %.0f s" $module $seconds]
    } else {
        puts [format "%s FAILED in %.0f s: %s" $module $seconds $complaint]
        lappend failures $module
    }
}
if {$failures ne {}} {
    puts stderr "model_test.tcl: failed for [join $failures {, }]"
    exit 1
}
puts "model_test.tcl: every parameter set passed"
