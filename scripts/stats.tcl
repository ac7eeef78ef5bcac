# Mismatch statistics of sign-off rows

namespace eval stats {}

# Read the rows of a values.csv that signoff sim leaves
# Returns a list of {row corner sample value}, one per mismatch sample.
proc stats::read_values {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields row where value
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: row $row at $where has no number"
        }
        lappend result [list $row $corner $sample $value]
    }
    return $result
}

# Read the bounds of every [[spec]] row from configuration files
# Returns a dict of row name to {min|max bound}.
proc stats::bounds {paths} {
    set result {}
    foreach path $paths {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
            set start [lindex $block 1]
            set rest [string range $text $start+1 end]
            set next [string first {[[} $rest]
            if {$next >= 0} {
                set rest [string range $rest 0 $next-1]
            }
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} {
                error "$path: a spec row has no name"
            }
            if {[regexp -line {^(min|max)\s*=\s*(\S+)} $rest -> side bound]} {
                dict set result $name [list $side $bound]
            }
        }
    }
    return $result
}

# Mean, sample sigma and margin to the bound in sigma of one row at one corner
proc stats::summary {values bounds row corner} {
    set numbers {}
    foreach entry $values {
        lassign $entry name where sample value
        if {$name eq $row && $where eq $corner} {
            lappend numbers $value
        }
    }
    set count [llength $numbers]
    if {$count < 2} {
        error "row $row at $corner has $count samples"
    }
    if {![dict exists $bounds $row]} {
        error "row $row has no bound"
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    lassign [dict get $bounds $row] side bound
    if {$side eq "max"} {
        set distance [expr {$bound - $mean}]
        set worst [tcl::mathfunc::max {*}$numbers]
    } else {
        set distance [expr {$mean - $bound}]
        set worst [tcl::mathfunc::min {*}$numbers]
    }
    set margin [expr {$sigma > 0 ? $distance / $sigma : ($distance >= 0 ? "inf" : "-inf")}]
    return [dict create count $count mean $mean sigma $sigma worst $worst side $side bound $bound margin $margin]
}

# Print one line per row and corner
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: stats.tcl VALUES.csv CONFIG.toml ..."
        exit 2
    }
    if {[catch {
        set values [stats::read_values [lindex $argv 0]]
        set bounds [stats::bounds [lrange $argv 1 end]]
        set pairs {}
        foreach entry $values {
            set pair [lrange $entry 0 1]
            if {$pair ni $pairs} {
                lappend pairs $pair
            }
        }
        if {$pairs eq {}} {
            error "no mismatch sample in [lindex $argv 0]"
        }
        puts [format "%-22s %-8s %7s %10s %10s %10s %10s %8s" row corner samples mean sigma worst bound margin]
        foreach pair [lsort $pairs] {
            lassign $pair row corner
            set summary [stats::summary $values $bounds $row $corner]
            dict with summary {
                set margin [expr {[string is double -strict $margin] ? [format %.2f $margin] : $margin}]
                puts [format "%-22s %-8s %7d %10.4g %10.4g %10.4g %10s %8s" \
                    $row $corner $count $mean $sigma $worst "$side $bound" $margin]
            }
        }
    } message]} {
        puts stderr "stats.tcl: $message"
        exit 1
    }
}
