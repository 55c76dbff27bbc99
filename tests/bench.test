# The benchmark's parsing and arithmetic

source [file join $::root study bench.tcl]

namespace eval ::test::bench {
    namespace import ::tcltest::test
    variable sample [::char::slurp [file join $::root tests cases bench ngspice_acct.txt]]
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable seconds [::char::header::seconds $header]

    # Give the sample with its analysis-time line replaced
    proc replaced {line} {
        variable sample
        return [regsub -line {^Transient analysis time = .*$} $sample $line]
    }

    # Give a row of a net for the workload figures
    proc row {workload nodes jetra analysis {used two_segment}} {
        return [dict create workload $workload nodes $nodes model two_segment used $used \
            jetra $jetra analysis $analysis ratio [expr {$analysis / $jetra}] difference [expr {$nodes / 10.0}]]
    }

    puts "bench: ngspice's .option acct report"

    test bench-acct {the transient analysis time is read from a captured report of the 47-node case} -body {
        variable sample
        ::study::bench::acct $sample
    } -result 0.222094

    test bench-acct-missing {a report without the analysis-time line fails} -body {
        ::study::bench::acct [replaced ""]
    } -returnCodes error -result {the log has no line 'Transient analysis time = ...' of .option acct}

    test bench-acct-garbled {an analysis time that is no number, or zero, fails} -body {
        set found {}
        foreach value {x "" 0 -0.1} {
            catch {::study::bench::acct [replaced "Transient analysis time = $value"]} message
            lappend found $message
        }
        set found
    } -result {{the transient analysis time 'x' is no positive number} {the transient analysis time '' is no positive number} {the transient analysis time '0' is no positive number} {the transient analysis time '-0.1' is no positive number}}

    test bench-acct-twice {a report with two analysis-time lines fails} -body {
        ::study::bench::acct [replaced "Transient analysis time = 0.1\nTransient analysis time = 0.2"]
    } -returnCodes error -result {the log has 2 lines 'Transient analysis time = ...', where one run gives one}

    puts "bench: ngspice's measures"

    test bench-measures {the captured report gives each of the 23 sinks a positive delay, in the order of the measures} -body {
        variable sample
        set delays [::study::bench::measured $sample 23]
        list [llength $delays] [lindex $delays 0] [llength [lmap delay $delays {expr {$delay > 0.0 ? 1 : [continue]}}]]
    } -result {23 2.522790e-09 23}

    test bench-measure-failed {a sink that does not reach 90% within the transient fails with ngspice's error} -body {
        variable sample
        set failed "Error: measure  settle_23  when(WHEN) : out of interval\n .meas tran settle_23 when v(sink23_a)=0.9 rise=1 failed!"
        ::study::bench::measured [regsub -line {^settle_23 .*$} $sample $failed] 23
    } -returnCodes error -result {ngspice: Error: measure  settle_23  when(WHEN) : out of interval}

    test bench-measure-missing {a sink without its measure fails} -body {
        variable sample
        ::study::bench::measured [regsub -line {^delay_7 .*$} $sample ""] 23
    } -returnCodes error -result {the log has no number for the measure delay_7}

    puts "bench: medians, worst ratios and times a node"

    test bench-summary {the median and the worst, the lowest, ratio are the same in both orders of unequal values} -body {
        set found {}
        foreach ratios {{4.0 1.0 3.0 2.0} {2.0 3.0 1.0 4.0} {0.5 3.0 2.0} {2.0 3.0 0.5}} {
            set summary [::study::bench::summary $ratios]
            lappend found [dict get $summary median] [dict get $summary worst]
        }
        set found
    } -result {2.5 1.0 2.5 1.0 2.0 0.5 2.0 0.5}

    test bench-summary-empty {a summary of no ratios fails} -body {
        ::study::bench::summary {}
    } -returnCodes error -result {a summary of no ratios}

    test bench-workloads {a workload's time a node is its total time over its nodes, the worst delay difference is its largest, and each pin model and workload stands apart} -body {
        set rows [list [row met1 3 3e-3 6e-3] [row thesis018 10 1e-3 8e-3] [row met1 7 1e-2 5e-3 pi] \
            [dict merge [row met1 9 9.0 9.0] {model pi used pi}]]
        set figures [::study::bench::workloads $rows two_segment]
        set met1 [dict get $figures met1]
        list [lsort [dict keys $figures]] [dict get $met1 nets] [dict get $met1 nodes] \
            [format %.6g [dict get $met1 edm_node]] [format %.6g [dict get $met1 ngspice_node]] \
            [dict get $met1 median] [dict get $met1 worst] [dict get $met1 fallback] [dict get $met1 difference]
    } -result {{met1 thesis018} 2 10 0.0013 0.0011 1.25 0.5 1 0.7}

    puts "bench: decks"

    test bench-deck {the deck of the 47-node case drives net.sp's driver pin through Rd and measures each of its 23 sinks} -body {
        variable seconds
        set net [::study::bench::committed [file join $::root tests cases] met1/s23_1018785_heavy_fast $seconds]
        set deck [split [::study::bench::deck $net] \n]
        set tran [lsearch -inline -glob $deck .tran*]
        list [dict get $net nodes] [expr {".option acct" in $deck}] [lsearch -inline -glob $deck rsource*] \
            [lsearch -inline -glob $deck vsource*] [llength [lsearch -all -glob $deck {.meas tran delay_*}]] \
            [llength [lsearch -all -glob $deck {.meas tran settle_*}]] [lindex $tran 1] \
            [expr {[lindex $tran 2] >= 3.0 * [dict get $net moments sink1:A1 elmore]}]
    } -result {47 1 {rsource source driver_Y 3000} {vsource source 0 exp(0 1 0 2e-11 1 1)} 23 23 1e-12 1}

    test bench-required {the required net at 2 fF has every sink's capacitor at 2 fF in its deck, and its deck cut at 3 ns measures the delays and no 90% crossing} -body {
        variable seconds
        set net [::study::bench::committed [file join $::root tests cases] met1/s23_1018785_heavy_fast $seconds 2e-15]
        set loads [lsearch -all -inline -glob [dict get $net lines] cpin_*]
        set values [lsort -unique [lmap line $loads {lindex $line end}]]
        dict set net settles 0
        dict set net stop 3e-9
        set deck [split [::study::bench::deck $net] \n]
        list [dict get $net name] [dict get $net workload] [llength $loads] $values \
            [llength [lsearch -all -glob $deck {.meas tran delay_*}]] [llength [lsearch -all -glob $deck {.meas tran settle_*}]] \
            [lindex [lsearch -inline -glob $deck .tran*] 2]
    } -result {{met1/s23_1018785_heavy_fast at 2 fF} required 23 2e-15 23 0 3e-09}

    test bench-measures-short {a report without 90% measures parses where none were asked for, and fails where they were} -body {
        variable sample
        set short [regsub -all -line {^\s*settle_\d+\s*=.*$} $sample ""]
        list [llength [::study::bench::measured $short 23 0]] [catch {::study::bench::measured $short 23 1} message] $message
    } -result {23 1 {the log has no number for the measure settle_1}}

    test bench-fixture {each fixture net's deck holds one resistor a SPEF resistor and one load a sink} -body {
        set path [file join $::root [::study::bench::setting fixture]]
        set spef [dict get [::jetra::spef::read $path] nets]
        set misses {}
        foreach net [::study::bench::fixture $path] {
            set record [dict get $spef [string range [dict get $net name] [string length fixture/] end]]
            set resistors [llength [lsearch -all -regexp [dict get $net lines] {^r\d}]]
            set loads [llength [lsearch -all -glob [dict get $net lines] cpin_*]]
            if {$resistors != [llength [dict get $record resistors]] || $loads != [llength [dict get $record sinks]]} {
                lappend misses "[dict get $net name]: $resistors resistors, $loads loads"
            }
        }
        set misses
    } -result {}
}

namespace delete ::test::bench
