# Kit Liberty header

namespace eval ::test::header {
    namespace import ::tcltest::test
    variable kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable folder [file join $::root build test header]
    file delete -force $folder
    file mkdir $folder

    # Copy the kit's header up to its first cell, leaving out lines that match drop
    proc copy {drop {change {}}} {
        variable kit
        variable folder
        set in [open $kit r]
        set path [file join $folder header-[incr ::test::header::count].lib]
        set out [open $path w]
        while {[gets $in line] >= 0} {
            if {[regexp {^\s*cell\s*\(} $line]} {
                break
            }
            if {$drop ne "" && [regexp $drop $line]} {
                continue
            }
            puts $out [string map $change $line]
        }
        puts $out "    cell (\"end\") \{\n    \}\n\}"
        close $in
        close $out
        return $path
    }

    test header-kit {the kit's header gives the units, thresholds and conditions} {
        set header [::char::header::read $kit]
        list [dict get $header time_unit] [dict get $header capacitive_load_unit] \
            [::char::header::seconds $header] [::char::header::farads $header] [::char::header::volts $header] \
            [::char::header::fraction $header input_threshold_pct_rise] \
            [::char::header::fraction $header slew_lower_threshold_pct_fall] \
            [::char::header::fraction $header slew_upper_threshold_pct_rise] \
            [::char::header::number $header slew_derate_from_library] \
            [::char::header::number $header default_max_transition] \
            [lindex [dict get $header operating_conditions] 0] \
            [dict get [::char::header::supplies $header] VPWR]
    } {{"1ns"} {1.0000000000, "pf"} 1e-9 1e-12 1 0.5 0.2 0.8 1.0000000000 1.5000000000 tt_025C_1v80 1.8000000000}

    test header-copy {a copy of the header up to the first cell reads the same} {
        expr {[::char::header::read [copy ""]] eq [::char::header::read $kit]}
    } 1

    foreach key {slew_derate_from_library time_unit nom_voltage default_max_transition slew_upper_threshold_pct_fall} {
        test header-missing-$key "a header without $key fails" -body {
            ::char::header::read [copy "^\\s*$key\\s*:"]
        } -returnCodes error -match glob -result "*has no $key in its header*"
    }

    test header-missing-operating-conditions {a header without operating_conditions fails} -body {
        ::char::header::read [copy {} {{operating_conditions (} {other_group (}}]
    } -returnCodes error -match glob -result {*has no operating_conditions*}

    test header-missing-file {a missing kit Liberty fails} -body {
        ::char::header::read [file join $folder absent.lib]
    } -returnCodes error -match glob -result {*cannot be read*}

    test header-garbled-time-unit {a time unit that is not one fails} -body {
        ::char::header::seconds [::char::header::read [copy {} {{"1ns"} {"1nX"}}]]
    } -returnCodes error -match glob -result {*not a unit of s*}

    test header-garbled-capacitance-unit {a capacitance unit without its scale fails} -body {
        ::char::header::farads [::char::header::read [copy {} {{1.0000000000, "pf"} {"pf"}}]]
    } -returnCodes error -match glob -result {*capacitive_load_unit*}

    test header-garbled-number {a threshold that is not a number fails} -body {
        ::char::header::fraction [::char::header::read [copy {} {{input_threshold_pct_rise : 50.000000000} {input_threshold_pct_rise : fifty}}]] input_threshold_pct_rise
    } -returnCodes error -match glob -result {*not a number*}

    test header-threshold-range {a threshold of 100 percent fails} -body {
        ::char::header::fraction [dict create slew_upper_threshold_pct_rise 100.0] slew_upper_threshold_pct_rise
    } -returnCodes error -match glob -result {*outside 0 to 100*}

    test header-other-units {units with other prefixes convert} {
        list [::char::header::unit 1ps s time_unit] [::char::header::unit 10ns s time_unit] [::char::header::farads {capacitive_load_unit {1, "ff"}}]
    } {1e-12 1e-8 1e-15}
}
