# Measurement cache

namespace eval ::test::cache {
    namespace import ::tcltest::test
    variable folder [file join $::root build test cache]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]

    test cache-store {a stored value is found under its key, and another key finds nothing} {
        set key [::char::cache::key {a b}]
        ::char::cache::put $folder $key {delay 1e-11}
        list [::char::cache::get $folder $key] [::char::cache::get $folder [::char::cache::key {a c}]]
    } {{delay 1e-11} {}}

    test cache-key-parts {keys tell apart parts that join to the same text} {
        expr {[::char::cache::key {ab c}] ne [::char::cache::key {a bc}]}
    } 1

    # Give the key of one inverter point after a change to the run
    proc key {{settings {}} {overrides {}} {change {}}} {
        variable header
        set saved $::char::settings
        set ::char::settings [dict merge $::char::settings $settings]
        try {
            set context [::char::context $header $overrides]
            set chain [lindex [::char::chains sky130_fd_sc_hd__inv_1 {inputs {A} outputs {Y "(!A)"}} $header $context] 1]
            if {$change ne ""} {
                set chain [dict merge $chain $change]
            }
            return [::char::key $chain 0.0530 0.0035 3000 $context]
        } finally {
            set ::char::settings $saved
        }
    }

    variable base [key]

    test cache-same {an unchanged point has the same key} {
        expr {[key] eq $base}
    } 1

    test cache-measure {a changed measure misses the cache} {
        expr {[key {} {} {levels {0.5 0.5 0.1 0.9}}] ne $base}
    } 1

    test cache-analysis {a changed maximum step misses the cache} {
        expr {[key {step_divisor 200}] ne $base}
    } 1

    test cache-second-setting {a changed rerun step misses the cache} {
        expr {[key {rerun_divisor 8}] ne $base}
    } 1

    test cache-options {a changed options line misses the cache} {
        expr {[key {options {method=gear reltol=1e-3}}] ne $base}
    } 1

    test cache-model {a changed model line misses the cache} {
        expr {[key {section ff}] ne $base}
    } 1

    test cache-netlist {a changed cell netlist misses the cache} {
        set netlists [file join $folder cells]
        file mkdir $netlists
        set channel [open [file join $::root cells sky130_fd_sc_hd__inv_1.spice] r]
        set text [read $channel]
        close $channel
        set channel [open [file join $netlists sky130_fd_sc_hd__inv_1.spice] w]
        puts -nonewline $channel [string map {w=0.65 w=0.66} $text]
        close $channel
        expr {[key {} [dict create netlists $netlists]] ne $base}
    } 1

    test cache-spiceinit {a changed .spiceinit misses the cache} {
        expr {[key {} {spiceinit "set num_threads=2\n"}] ne $base}
    } 1

    test cache-version {another ngspice version misses the cache} {
        expr {[key {} {version "ngspice-46"}] ne $base}
    } 1

    test cache-kit {changed model files miss the cache} {
        expr {[key {} {kit 0123}] ne $base}
    } 1

    test cache-simulator {another ngspice binary misses the cache} {
        expr {[key {} {simulator 0123}] ne $base}
    } 1

    test cache-kit-files {the model section's files and the kit's build record enter the key} {
        set files [::char::kit_files]
        list [llength $files] [file tail [lindex $files 0]] [file tail [lindex $files end]] \
            [expr {[file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice] in $files}]
    } {15 sky130.lib.spice nodeinfo.json 1}

    test cache-unreadable {a file that cannot be read for a key fails} -body {
        ::char::cache::files [list [file join $folder absent.spice]]
    } -returnCodes error -match glob -result {*cannot be read for the cache key*}

    test cache-folder {the run and cache folders do not enter the key} {
        expr {[key {} [dict create runs [file join $folder elsewhere] cache [file join $folder other]]] eq $base}
    } 1

    test cache-second-run {a second characterisation simulates nothing and writes the same Liberty} {
        set built [file join $::root build lib [::char::setting library].lib]
        set again [file join $folder again.lib]
        set output [exec tclsh [file join $::root char characterise.tcl] -cached-only -out $again -runs [file join $folder runs] 2>@1]
        set channel [open $built r]
        set first [read $channel]
        close $channel
        set channel [open $again r]
        set second [read $channel]
        close $channel
        list [regexp {\m0 points simulated} $output] [expr {$first eq $second}]
    } {1 1}
}
