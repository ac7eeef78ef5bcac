# Extracted wiring capacitance per net

namespace eval wiring {}

# Convert a SPICE value with an optional scale suffix to a number
proc wiring::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    regexp {^c=(.*)$} $text -> text
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+0-9.e]+?)(meg|[tgkmunpf])[a-z]*$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales $suffix]}]
    }
    error "'$text' is not a capacitance"
}

# Join a netlist's continuation lines and drop comments and blank lines
proc wiring::lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read every two-terminal capacitor of a netlist, by subcircuit
# Returns a dict of cell name to a list of {name net net farads}.
proc wiring::load {path} {
    set lines [lines $path]

    set result {}
    set cell {}
    set count 0
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $tokens 1]
            dict set result $cell {}
            continue
        }
        if {$first eq ".ends"} {
            set cell {}
            continue
        }
        if {[string index $first 0] ne "c"} {
            continue
        }
        if {[llength $tokens] < 4} {
            error "$path: capacitor [lindex $tokens 0] has no value"
        }
        lassign $tokens name plus minus text
        if {[catch {wiring::value $text} farads]} {
            error "$path: capacitor $name: $farads"
        }
        dict lappend result $cell [list $name $plus $minus $farads]
        incr count
    }
    if {$count == 0} {
        error "$path holds no capacitor"
    }
    return $result
}

# Sum the capacitors of one cell that touch a net
proc wiring::total {capacitors cell net} {
    if {![dict exists $capacitors $cell]} {
        error "no cell $cell in the netlist"
    }
    set sum 0.0
    set count 0
    foreach entry [dict get $capacitors $cell] {
        lassign $entry name plus minus farads
        if {$plus eq $net || $minus eq $net} {
            set sum [expr {$sum + $farads}]
            incr count
        }
    }
    if {$count == 0} {
        error "no capacitor touches $net in $cell"
    }
    return $sum
}

# Sum a node made of nets in several cells, written CELL:NET+CELL:NET
proc wiring::node {capacitors spec} {
    set sum 0.0
    foreach part [split $spec +] {
        if {![regexp {^([^:]+):(\S+)$} $part -> cell net]} {
            error "'$part' is not CELL:NET"
        }
        set sum [expr {$sum + [wiring::total $capacitors $cell $net]}]
    }
    return $sum
}

# Print NAME_wiring_ff for each NAME=CELL:NET+... argument
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: wiring.tcl NETLIST NAME=CELL:NET\[+CELL:NET\] ..."
        exit 2
    }
    if {[catch {
        set path [lindex $argv 0]
        set capacitors [wiring::load $path]
        set count 0
        dict for {cell entries} $capacitors {
            incr count [llength $entries]
        }
        puts "wiring: $count capacitors in $path"
        foreach argument [lrange $argv 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $argument -> name spec]} {
                error "'$argument' is not NAME=CELL:NET"
            }
            puts [format "%s_wiring_ff = %.3f" $name [expr {1e15 * [wiring::node $capacitors $spec]}]]
        }
    } message]} {
        puts stderr "wiring.tcl: $message"
        exit 1
    }
}
