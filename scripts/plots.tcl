# Datasheet plots of the model run

source [file join [file dirname [file normalize [info script]]] vmin.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable header quantity,frequency_hz,value,unit

    # Quantities read against frequency, with their units
    variable series {delay s idd A vmin Vpp}

    # Scalar quantities, with their units
    variable scalars {
        vdd V vt_plus V vt_minus V f_hp Hz f_lp Hz i_pd A t_wake s t0 s k V
        i0 A c_eff F fit_high Hz transistor_delay s model_delay s
        delay_error_pct %
    }

    # Frequencies at which the model takes vmin
    variable vmin_points {50e6 405e6 900e6}
}

# Whether a field is a finite decimal number
# string is double also takes NaN, Inf and hexadecimal, which a failed
# measurement can print, so the field is matched instead.
proc plots::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read one characterisation.csv of the model bench
# Returns a dict of each scalar's value and, for each series, a list of
# frequency and value pairs sorted by frequency.
proc plots::read_characterisation {path} {
    variable header
    variable series
    variable scalars
    variable vmin_points

    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path does not start with the header $header"
    }

    # Check each row against its quantity
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "$path:$number: expected 4 fields, got '$line'"
        }
        lassign [lmap field $fields {string trim $field}] quantity frequency value unit
        if {![number $value]} {
            error "$path:$number: $quantity has no number ('$value')"
        }
        if {[dict exists $series $quantity]} {
            set expected [dict get $series $quantity]
            if {![number $frequency] || $frequency <= 0} {
                error "$path:$number: $quantity has no frequency ('$frequency')"
            }
            if {[dict exists $result $quantity]} {
                foreach {known -} [dict get $result $quantity] {
                    if {abs($known - $frequency) <= 1e-6 * $frequency} {
                        error "$path:$number: $quantity at $frequency Hz is given twice"
                    }
                }
            }
            dict lappend result $quantity [expr {double($frequency)}] [expr {double($value)}]
        } elseif {[dict exists $scalars $quantity]} {
            set expected [dict get $scalars $quantity]
            if {$frequency ne ""} {
                error "$path:$number: $quantity is a scalar but has a frequency"
            }
            if {[dict exists $result $quantity]} {
                error "$path:$number: $quantity is given twice"
            }
            dict set result $quantity [expr {double($value)}]
        } else {
            error "$path:$number: unknown quantity '$quantity'"
        }
        if {$unit ne $expected} {
            error "$path:$number: $quantity is in '$unit', expected '$expected'"
        }
    }

    # Require every quantity and the vmin points
    foreach quantity [concat [dict keys $scalars] [dict keys $series]] {
        if {![dict exists $result $quantity]} {
            error "$path: no $quantity"
        }
    }
    foreach quantity [dict keys $series] {
        set pairs {}
        foreach {frequency value} [dict get $result $quantity] {
            lappend pairs [list $frequency $value]
        }
        dict set result $quantity [concat {*}[lsort -real -index 0 $pairs]]
    }
    if {[llength [dict get $result idd]] < 4} {
        error "$path: idd needs two frequencies or more"
    }
    foreach point $vmin_points {
        set found 0
        foreach {frequency value} [dict get $result vmin] {
            if {abs($frequency - $point) <= 1e-6 * $point} {
                set found 1
            }
        }
        if {!$found} {
            error "$path: no vmin at $point Hz"
        }
    }
    return $result
}

# Read every corner of a model run folder
proc plots::read_run {folder} {
    variable corners
    if {![file isdirectory $folder]} {
        error "$folder: no model run there"
    }
    set result {}
    foreach corner $corners {
        dict set result $corner [read_characterisation [file join $folder $corner characterisation.csv]]
    }
    return $result
}

# Whether a vmin is a measured value or a bound of the search
# A search in which every trial passed ends at its floor, so vmin is that
# or less. One in which none passed reports its top, which was not run.
proc plots::vmin_kind {value} {
    set floor [expr {($vmin::low + ($vmin::high - $vmin::low) / 2.0 ** $vmin::trials) / 1000.0}]
    set top [expr {$vmin::high / 1000.0}]
    if {abs($value - $floor) < 0.05e-3} {
        return floor
    }
    if {abs($value - $top) < 0.05e-3} {
        return top
    }
    return measured
}

# Worst vmin over the corners at each frequency that the model bench searched
# Returns rows of frequency, vmin, kind and corner.
proc plots::worst_points {run} {
    variable vmin_points
    set result {}
    foreach point $vmin_points {
        set worst {}
        dict for {corner data} $run {
            foreach {frequency value} [dict get $data vmin] {
                if {abs($frequency - $point) <= 1e-6 * $point && ($worst eq {} || $value > [lindex $worst 1])} {
                    set worst [list $frequency $value [vmin_kind $value] $corner]
                }
            }
        }
        lappend result $worst
    }
    return $result
}

# Format rows as a gnuplot data block, scaled column by column
proc plots::block {name rows scales} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        set line {}
        foreach value $row scale $scales {
            lappend line [format %.6g [expr {$value * $scale}]]
        }
        append text "[join $line { }]\n"
    }
    return "${text}EOD\n"
}

# Split a flat list of pairs into rows
proc plots::rows {pairs} {
    set result {}
    foreach {x y} $pairs {
        lappend result [list $x $y]
    }
    return $result
}

# Settings shared by every curve plot
proc plots::preamble {output} {
    return [join [list \
        "set terminal pngcairo noenhanced size 640,520 font 'Sans,10'" \
        "set output '$output'" \
        "set border 3" \
        "set tics nomirror" \
        "set grid xtics ytics lc rgb '#dddddd'" \
        "set key top left box opaque" \
        "set xlabel 'Input frequency (MHz)'" \
        "set style line 1 lc rgb '#1f5fa8' lw 2 pt 7 ps 1" \
        "set style line 2 lc rgb '#b03a2e' lw 2 pt 5 ps 1" \
        "set style line 3 lc rgb '#2e8540' lw 2 pt 9 ps 1.2" \
        ""] \n]
}

# Log axes of frequency and amplitude
proc plots::log_axes {} {
    return [join [list \
        "set logscale xy" \
        "set xrange \[30:1500\]" \
        "set yrange \[9:500\]" \
        "set xtics ('50' 50, '100' 100, '200' 200, '405' 405, '900' 900)" \
        "set ytics ('10' 10, '20' 20, '50' 50, '100' 100, '200' 200, '300' 300, '500' 500)" \
        ""] \n]
}

# Point styles of measured values and of the search's bounds
proc plots::kind_styles {} {
    return {
        measured {7 1.2 "vmin"}
        floor {11 1.5 "search floor, vmin at or below"}
        top {9 1.5 "no trial passed, vmin above"}
    }
}

# Plot clauses for rows split by kind, one data block for each kind present
proc plots::kind_clauses {prefix rows color label} {
    set text ""
    set clauses {}
    dict for {kind style} [kind_styles] {
        lassign $style point size words
        set selected [lsearch -all -inline -index 2 $rows $kind]
        if {$selected eq {}} {
            continue
        }
        set block ${prefix}_$kind
        append text [block $block [lmap row $selected {lrange $row 0 1}] {1e-6 1e3}]
        lappend clauses "\$$block using 1:2 with points pt $point ps $size lc rgb '$color' title '$label$words'"
    }
    return [list $text $clauses]
}

# Worst vmin over the corners at the searched frequencies
# Only searched points are drawn, because nothing was run between them.
proc plots::sensitivity_script {run output} {
    set text [preamble $output]
    lassign [kind_clauses worst [worst_points $run] #1f5fa8 "worst "] blocks clauses
    append text $blocks
    append text [log_axes]
    lappend clauses "300 with lines dt 2 lw 2 lc rgb '#2e8540' title '300 mVpp test level'"
    lappend clauses "200 with lines dt 4 lw 2 lc rgb '#b03a2e' title '200 mVpp limit at 405 MHz'"
    append text "set ylabel 'Input amplitude (mVpp)'\nset key at screen 0.5, screen 0.01 center bottom maxrows 2 nobox width -2\nset bmargin 8\n"
    append text "plot [join $clauses ", \\\n     "]\n"
    return $text
}

# vmin at each corner, with the search's bounds marked
proc plots::vmin_script {run output} {
    variable corners
    set text [preamble $output]
    set clauses {}
    foreach corner $corners color {#1f5fa8 #b03a2e #2e8540} {
        set rows {}
        foreach {frequency value} [dict get $run $corner vmin] {
            lappend rows [list $frequency $value [vmin_kind $value]]
        }
        lassign [kind_clauses $corner $rows $color "$corner: "] blocks more
        append text $blocks
        lappend clauses {*}$more
    }
    append text [log_axes]
    append text "set ylabel 'vmin (mVpp)'\nset key at screen 0.5, screen 0.01 center bottom maxrows 2 nobox width -2\nset bmargin 8\n"
    lappend clauses "200 with lines dt 4 lw 2 lc rgb '#888888' title '200 mVpp limit at 405 MHz'"
    append text "plot [join $clauses ", \\\n     "]\n"
    return $text
}

# Supply current against frequency, points and fitted line
proc plots::current_script {run output} {
    variable corners
    set text [preamble $output]
    set plot {}
    set style 0
    foreach corner $corners {
        incr style
        set data [dict get $run $corner]
        append text [block $corner [rows [dict get $data idd]] {1e-6 1e6}]
        set offset [expr {[dict get $data i0] * 1e6}]
        set slope [expr {[dict get $data c_eff] * [dict get $data vdd] * 1e6 * 1e6}]
        lappend plot "\$$corner using 1:2 with points ls $style title '$corner'"
        lappend plot "[format %.6g $offset] + [format %.6g $slope] * x with lines ls $style notitle"
    }
    lappend plot "NaN with lines lw 2 lc rgb '#444444' title 'I0 + C_EFF VDD f'"
    append text [join [list \
        "set xrange \[0:1000\]" \
        "set yrange \[0:*\]" \
        "set ylabel 'Supply current (uA)'" \
        "set offsets 0, 0, graph 0.3, 0" \
        ""] \n]
    append text "plot [join $plot ", \\\n     "]\n"
    return $text
}
