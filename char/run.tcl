# ngspice batch runner

namespace eval ::char::run {
    variable simulator {stdbuf -oL -eL ngspice -b}
    variable running 0
    variable status
}

# Run each job, a dict of folder, deck and name, as one ngspice process in
# its own folder, at most workers at a time. The log goes to deck.log beside
# the deck. Gives a dict from each name to the process's exit status.
proc ::char::run::batch {jobs workers} {
    variable running
    variable status
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the number of workers is '$workers'; give a count of 1 or more"
    }
    array unset status
    set waiting $jobs
    set running 0
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $workers && [llength $waiting] > 0} {
            set waiting [lassign $waiting job]
            start $job
        }
        vwait ::char::run::running
    }
    return [array get status]
}

# Start one job with its output written to a log.
proc ::char::run::start {job} {
    variable simulator
    variable running
    set folder [dict get $job folder]
    set deck [dict get $job deck]
    set name [dict get $job name]
    set log [open [file join $folder [file rootname [file tail $deck]].log] w]
    set command [concat $simulator [list [file tail $deck] 2>@1]]
    set here [pwd]
    cd $folder
    try {
        set channel [open |$command r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::char::run::finish $channel $log $name]
    incr running
}

# Copy a process's output to its log, and when it ends keep its exit status.
proc ::char::run::finish {channel log name} {
    variable running
    variable status
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        }
    }
    set status($name) $code
    incr running -1
}
