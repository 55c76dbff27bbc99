# ngspice batch runner and the abort rerun

namespace eval ::test::run {
    namespace import ::tcltest::test
    variable folder [file join $::root build test run]
    variable stub [list tclsh [file join $::root tests ngspice_stub.tcl]]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]

    # Run body with the stand-in simulator and the given environment
    proc with_stub {environment body} {
        variable stub
        set saved $::char::run::simulator
        set ::char::run::simulator $stub
        foreach {name value} $environment {
            set ::env($name) $value
        }
        try {
            return [uplevel 1 $body]
        } finally {
            set ::char::run::simulator $saved
            foreach {name value} $environment {
                unset ::env($name)
            }
        }
    }

    # Give the test capacitor's chains with the named cache and run folder,
    # and forget the points measured so far
    proc chains {name} {
        variable folder
        variable header
        array unset ::char::results
        set context [::char::context $header [dict create \
            netlists [file join $::root tests cases cells] \
            cache [file join $folder $name cache] runs [file join $folder $name runs] workers 2]]
        set chains [::char::chains jetra_test_capacitor {inputs {A} outputs {Y "(!A)"}} $header $context]
        return [list $chains $context]
    }

    test run-batch {jobs run at most two at a time, each with its log and status} {
        set shared [file join $folder batch running]
        file mkdir $shared
        set jobs {}
        foreach name {one two three four} code {0 0 4 0} {
            set place [file join $folder batch $name]
            file mkdir $place
            set channel [open [file join $place deck.sp] w]
            puts $channel [string map [list @SHARED@ $shared @NAME@ $name @CODE@ $code] {
                set mark [file join {@SHARED@} @NAME@]
                close [open $mark w]
                puts "running [llength [glob -directory {@SHARED@} *]]"
                after 500
                file delete $mark
                puts "ran @NAME@"
                exit @CODE@
            }]
            close $channel
            lappend jobs [dict create folder $place deck deck.sp name $name]
        }
        set saved $::char::run::simulator
        set ::char::run::simulator tclsh
        try {
            set status [::char::run::batch $jobs 2]
        } finally {
            set ::char::run::simulator $saved
        }
        set peak 0
        foreach name {one two three four} {
            set channel [open [file join $folder batch $name deck.log] r]
            set log [read $channel]
            close $channel
            regexp {running (\d+)} $log -> count
            set peak [expr {max($peak, $count)}]
        }
        list [lsort -stride 2 $status] [expr {$peak <= 2}] [string trim [lindex [split [string trim $log] \n] end]]
    } {{four 0 one 0 three 4 two 0} 1 {ran four}}

    test run-workers {a worker count of zero fails} -body {
        ::char::run::batch {} 0
    } -returnCodes error -match glob -result {*give a count of 1 or more*}

    test run-plain {points that do not abort are measured in one deck each} {
        lassign [chains plain] chains context
        with_stub {} {
            ::char::simulate [list [list [lindex $chains 0] 0.05 0.001 1000] [list [lindex $chains 1] 0.05 0.001 1000]] plain plain $context
        }
        list [dict get [::char::entries [lindex $chains 0] 0.05 0.001 1000 $context] delay] \
            [file exists [file join [dict get $context runs] jetra_test_capacitor A-Y-rise plain-rerun]]
    } {1.5E-11 0}

    test run-abort-once {a point that aborts once is run again with the smaller step} {
        lassign [chains once] chains context
        set chain [lindex $chains 1]
        with_stub {JETRA_STUB_ABORT 0.05:0.001} {
            ::char::simulate [list [list $chain 0.05 0.001 1000] [list $chain 0.1 0.001 1000]] once once $context
        }
        set deck [file join [dict get $context runs] jetra_test_capacitor A-Y-fall once-rerun deck.sp]
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        set first [::char::lines $chain 0.05 0.001 1000 [::char::setting step_divisor] $context]
        set second [::char::lines $chain 0.05 0.001 1000 [expr {[::char::setting step_divisor] * [::char::setting rerun_divisor]}] $context]
        list [dict get [::char::entries $chain 0.05 0.001 1000 $context] transition] \
            [regexp -all {jetra begin} $text] [string match "*[lindex $second 3]*" $text] [string match "*[lindex $first 3]*" $text]
    } {2e-11 1 1 0}

    test run-abort-cached {the point that needed the rerun above is found in the cache next time} {
        lassign [chains once] chains context
        with_stub {JETRA_STUB_CRASH 1} {
            ::char::simulate [list [list [lindex $chains 1] 0.05 0.001 1000]] cached cached $context
        }
        dict get [::char::entries [lindex $chains 1] 0.05 0.001 1000 $context] delay
    } 1.5E-11

    test run-abort-twice {a point that aborts with both settings stops the run with its name} -body {
        lassign [chains twice] chains context
        with_stub {JETRA_STUB_ABORT_ALWAYS 0.1:0.002} {
            ::char::simulate [list [list [lindex $chains 0] 0.05 0.001 1000] [list [lindex $chains 0] 0.1 0.002 1000]] twice twice $context
        }
    } -returnCodes error -result {jetra_test_capacitor A fall Y rise at slew 0.1, load 0.002: ngspice aborted with both step settings}

    test run-crash {a deck that stops without an abort fails with its log named} -body {
        lassign [chains crash] chains context
        with_stub {JETRA_STUB_CRASH 1} {
            ::char::simulate [list [list [lindex $chains 0] 0.05 0.001 1000]] crash crash $context
        }
    } -returnCodes error -match glob -result {*at slew 0.05, load 0.001: no output for this point (see */crash/deck.log)}

    test run-exit-status {a deck that measures every point and still exits with an error fails} -body {
        lassign [chains status] chains context
        with_stub {JETRA_STUB_EXIT 3} {
            ::char::simulate [list [list [lindex $chains 0] 0.05 0.001 1000]] status status $context
        }
    } -returnCodes error -match glob -result {*ngspice exited with status 3 (see */status/deck.log)}

    test run-cached-only {a point missing from the cache fails when only the cache may be used} -body {
        lassign [chains only] chains context
        dict set context cached_only 1
        ::char::simulate [list [list [lindex $chains 0] 0.05 0.001 1000]] only only $context
    } -returnCodes error -match glob -result {*1 points are not in the cache*}
}
