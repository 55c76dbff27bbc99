# Pin capacitance against a known capacitor

namespace eval ::test::capacitance {
    namespace import ::tcltest::test
    variable folder [file join $::root build test capacitance]
    file delete -force $folder

    test capacitance-known {the bench measures a 2 fF capacitor within 1% on both edges} {
        array unset ::char::results
        set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
        set context [::char::context $header [dict create \
            netlists [file join $::root tests cases cells] \
            cache [file join $folder cache] runs [file join $folder runs] workers 2]]
        set chains [::char::chains jetra_test_capacitor {inputs {A} outputs {Y "(!A)"}} $header $context]
        set slew [lindex [::char::grid::geometric [::char::setting first_slew] 1.5 [::char::setting points]] 3]
        set requests {}
        foreach chain $chains {
            lappend requests [list $chain $slew [::char::setting first_load] 1000]
        }
        ::char::simulate $requests known known $context
        set found {}
        foreach chain $chains {
            set farads [dict get [::char::entries $chain $slew [::char::setting first_load] 1000 $context] capacitance]
            lappend found [dict get $chain in_edge] [expr {abs($farads / 2e-15 - 1) < 0.01}]
        }
        set found
    } {fall 1 rise 1}
}
