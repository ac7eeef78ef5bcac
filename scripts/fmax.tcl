# Highest input frequency search

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set low 500e6
set high 2000e6
set trials 6

# Take the range bench without its title, cell includes and end line
proc bench_body {} {
    global root
    set lines {}
    foreach line [lrange [split [post::slurp [file join $root benches range.sp]] \n] 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend lines $line
    }
    set body [join $lines \n]
    if {![regexp {\.param fin=\S+} $body]} {
        error "benches/range.sp sets no fin in a .param line"
    }
    if {[regsub {\n\.control\n} $body "\n.control\nset num_threads=1\n" body] != 1} {
        error "benches/range.sp has no control block"
    }
    return $body
}

# Run one trial at a frequency and return its wrong periods and ck extremes
proc trial {index frequency body} {
    regsub {\.param fin=\S+} $body ".param fin=$frequency" body
    post::simulate trial$index "Vesta highest frequency trial $index at [format %.1f [expr {$frequency / 1e6}]] MHz" $body range.dat

    lassign [post::clocked range {}] data vdd time period from
    lassign [post::divide $data $vdd $period $from [lindex $time end]] errors ckLow ckHigh
    puts [format "trial %d: %.1f MHz, %d wrong periods, ck %.3f to %.3f V" \
        $index [expr {$frequency / 1e6}] $errors $ckLow $ckHigh]
    flush stdout
    return $errors
}

# Bisect between a dividing low and a failing high frequency
proc search {} {
    global low high trials
    set body [bench_body]
    set passed 0
    set failed 0
    for {set index 1} {$index <= $trials} {incr index} {
        set frequency [expr {0.5 * ($low + $high)}]
        if {[trial $index $frequency $body] == 0} {
            set low $frequency
            incr passed
        } else {
            set high $frequency
            incr failed
        }
    }
    if {!$passed} {
        puts "no trial divided; [format %.0f [expr {$low / 1e6}]] MHz is the bottom of the search and was not simulated"
    }
    if {!$failed} {
        puts "every trial divided, so fmax lies above the last trial and under the top of the search"
    }
    post::report fmax_mhz [expr {$low / 1e6}]
}

# Work in the run folder, where wrdata writes
if {[catch {cd [post::setting DIR]; search} message]} {
    puts stderr "fmax.tcl: $message"
    exit 1
}
