# Command runner for the flow scripts

# Run a command, echoing its output as it comes, and return its exit code and lines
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
