# ngspice reference runs of the cases

source [file join $::root study reference.tcl]
source [file join $::root tests segment.tcl]

namespace eval ::test::reference {
    namespace import ::tcltest::test
    variable folder [file join $::root build test reference]
    variable stub [list tclsh [file join $::root tests study_stub.tcl]]
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable cases [file join $::root tests cases]
    variable built [file join $::root build study reference]
    variable sample [::study::reference::listed [file join $::root study ci_cases.txt]]
    file delete -force $folder
    file mkdir $folder
    variable base [::study::reference::context $header [dict create]]

    # Give a context whose cache, run folders and results lie in a folder of
    # its own, emptied first
    proc context {name {overrides {}}} {
        variable folder
        variable base
        set place [file join $folder $name]
        file delete -force $place
        return [dict merge $base [dict create cache [file join $place cache] runs [file join $place runs] \
            out [file join $place out] workers 2] $overrides]
    }

    # Read a committed case
    proc case {name} {
        variable cases
        variable base
        return [::study::reference::case $cases $name [dict get $base seconds]]
    }

    # Give the fragments of a case of one kind
    proc kind {case kind context} {
        return [::study::reference::fragments $case $context [list $kind]]
    }

    # Run body with the stand-in simulator and the given environment, and
    # keep the runner's progress lines in said
    proc with_stub {environment body} {
        variable stub
        variable said {}
        set saved $::char::run::simulator
        set ::char::run::simulator $stub
        rename ::study::reference::say ::test::reference::said_by_runner
        proc ::study::reference::say {text} {
            lappend ::test::reference::said $text
        }
        foreach {name value} $environment {
            set ::env($name) $value
        }
        try {
            return [uplevel 1 $body]
        } finally {
            set ::char::run::simulator $saved
            rename ::study::reference::say {}
            rename ::test::reference::said_by_runner ::study::reference::say
            foreach {name value} $environment {
                unset ::env($name)
            }
        }
    }

    # Give the eight stage runs of two cases of the sample, an inverter and
    # the AOI21's B1 arc with its three side states
    proc eight {context} {
        set found {}
        foreach name {met1/s03_907919_light_fast thesis018/s05_1090056_heavy_slow} {
            lappend found {*}[kind [case $name] stage $context]
        }
        return $found
    }

    # Give a number's resolution as ngspice prints it, one unit of its sixth
    # significant digit
    proc resolution {value} {
        return [expr {10 ** (floor(log10(abs($value))) - 5)}]
    }

    ################################################################
    # Slowest side state

    test reference-slowest-orders {each node and quantity takes its largest value over the states, in both orders} -body {
        set first {
            driver_Y {delay 5e-11 slew_10_90 9e-11 slew_20_80 6e-11}
            sink1_A {delay 7e-11 slew_10_90 8e-11 slew_20_80 5e-11}
        }
        set second {
            driver_Y {delay 4e-11 slew_10_90 9.5e-11 slew_20_80 6e-11}
            sink1_A {delay 7.5e-11 slew_10_90 7e-11 slew_20_80 5.5e-11}
        }
        set one [::study::reference::slowest [list $first $second]]
        set two [::study::reference::slowest [list $second $first]]
        list [expr {$one eq $two}] $one
    } -result {1 {driver_Y {delay 5e-11 slew_10_90 9.5e-11 slew_20_80 6e-11} sink1_A {delay 7.5e-11 slew_10_90 8e-11 slew_20_80 5.5e-11}}}

    test reference-slowest-nodes {states that measured other nodes fail} -body {
        ::study::reference::slowest {{a {delay 1 slew_10_90 1 slew_20_80 1}} {b {delay 1 slew_10_90 1 slew_20_80 1}}}
    } -returnCodes error -result {side states measured the nodes b against a}

    test reference-slowest-garbled {a value that is no number fails} -body {
        ::study::reference::slowest {{a {delay 1 slew_10_90 1 slew_20_80 1}} {a {delay x slew_10_90 1 slew_20_80 1}}}
    } -returnCodes error -result {side state measured delay as 'x', which is not a number}

    ################################################################
    # Fragments and decks

    test reference-fragments-aoi21 {the AOI21's B1 arc runs at each of its three side states and each edge, with a step run and an ideal-source run of each edge} -body {
        variable base
        set case [case met1/s03_488031]
        set fragments [::study::reference::fragments $case $base]
        set found {}
        foreach fragment $fragments {
            set sides [lsearch -all -inline -regexp [dict get $fragment lines] {^vside_}]
            lappend found [list [dict get $fragment kind] [dict get $fragment edge] [lmap line $sides {lrange $line 1 end}]]
        }
        list [dict get $case driver] $found
    } -result {{cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}} {{stage rise {{side_a1 0 0} {side_a2 0 0}}} {stage rise {{side_a1 0 1.8} {side_a2 0 0}}} {stage rise {{side_a1 0 0} {side_a2 0 1.8}}} {step rise {}} {ideal rise {}} {stage fall {{side_a1 0 0} {side_a2 0 0}}} {stage fall {{side_a1 0 1.8} {side_a2 0 0}}} {stage fall {{side_a1 0 0} {side_a2 0 1.8}}} {step fall {}} {ideal fall {}}}}

    test reference-ramp {the input ramp lasts the net.sdc slew over 0.6 from 20 ps, rising for a falling output} -body {
        variable base
        set case [case met1/s03_907919_light_fast]
        set found {}
        foreach fragment [kind $case stage $base] {
            set line [lsearch -inline [dict get $fragment lines] {vin *}]
            regexp {pwl\((.*)\)} $line -> wave
            lassign $wave - - begin first end last
            lappend found [dict get $fragment edge] [format %.4f [expr {($end - $begin) * 1e12}]] $first $last
        }
        list [format %.4f [expr {[dict get $case slew] / 0.6 * 1e12}]] $found
    } -result {22.3202 {rise 22.3202 1.8 0 fall 22.3202 0 1.8}}

    test reference-step-edge {a step run is a PWL edge of 1 fs at the driver pin, with every sink measured from its crossing} -body {
        variable base
        set case [case met1/s03_907919_light_fast]
        set fragment [lindex [kind $case step $base] 0]
        set line [lsearch -inline [dict get $fragment lines] {vstep *}]
        regexp {pwl\((.*)\)} $line -> wave
        lassign $wave - - begin - end
        set trigger [lsearch -inline [dict get $fragment control] "meas tran *_sink2_a_delay *"]
        list [lindex $line 1] [format %.3g [expr {$end - $begin}]] [dict get $fragment nodes] [regexp {trig v\(x\S+\.driver_y\) val=0.9 RISE=1 targ v\(x\S+\.sink2_a\) val=0.9 RISE=1} $trigger]
    } -result {driver_Y 1e-15 {sink1_A sink2_A sink3_A1} 1}

    test reference-receivers {every fragment loads each receiver pin with its own capacitance for the edge} -body {
        variable base
        set case [case met1/s03_907919_light_fast]
        set found {}
        foreach fragment [::study::reference::fragments $case $base] {
            set edge [dict get $fragment edge]
            set lines [lsearch -all -inline [dict get $fragment lines] cpin_*]
            set wrong [expr {[llength $lines] != [llength [dict get $case receivers]]}]
            foreach receiver [dict get $case receivers] {
                set node [dict get $receiver instance]_[dict get $receiver pin]
                set line [lsearch -inline $lines "* $node 0 *"]
                if {$line eq "" || [lindex $line 3] != [dict get $receiver $edge]} {
                    set wrong 1
                }
            }
            lappend found "[dict get $fragment kind] $edge [expr {$wrong ? "wrong" : "ok"}]"
        }
        list [dict get [lindex [dict get $case receivers] 2] rise] [dict get [lindex [dict get $case receivers] 2] fall] $found
    } -result {2.11211e-15 2.12761e-15 {{stage rise ok} {step rise ok} {ideal rise ok} {stage fall ok} {step fall ok} {ideal fall ok}}}

    test reference-thresholds {the measures take the header's input, output and slew thresholds of their own edges, and the ideal-source runs fixed levels of a rising swing} -body {
        variable base
        set header [dict get $base header]
        foreach {key value} {
            input_threshold_pct_rise 40 input_threshold_pct_fall 45
            output_threshold_pct_rise 55 output_threshold_pct_fall 60
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 25
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 75
        } {
            dict set header $key $value
        }
        set context [dict replace $base header $header vdd 1.0]
        set found {}
        foreach fragment [::study::reference::fragments [case met1/s03_907919_light_fast] $context] {
            set lines [lsearch -all -inline [dict get $fragment control] "meas tran *_sink1_a_*"]
            lappend found "[dict get $fragment kind] [dict get $fragment edge]"
            foreach line $lines {
                regexp {_sink1_a_(\S+) trig \S+ val=(\S+) (\S+) targ \S+ val=(\S+) (\S+)} $line -> quantity from sense to sense2
                lappend found "$quantity $from $sense $to $sense2"
            }
        }
        join $found \n
    } -result {stage rise
delay 0.45 FALL=1 0.55 RISE=1
slew_10_90 0.1 RISE=1 0.9 RISE=1
slew_20_80 0.2 RISE=1 0.8 RISE=1
step rise
delay 0.55 RISE=1 0.55 RISE=1
slew_10_90 0.1 RISE=1 0.9 RISE=1
slew_20_80 0.2 RISE=1 0.8 RISE=1
ideal rise
delay 0.5 RISE=1 0.5 RISE=1
slew_10_90 0.1 RISE=1 0.9 RISE=1
slew_20_80 0.2 RISE=1 0.8 RISE=1
stage fall
delay 0.4 RISE=1 0.6 FALL=1
slew_10_90 0.9 FALL=1 0.1 FALL=1
slew_20_80 0.75 FALL=1 0.25 FALL=1
step fall
delay 0.6 FALL=1 0.6 FALL=1
slew_10_90 0.9 FALL=1 0.1 FALL=1
slew_20_80 0.75 FALL=1 0.25 FALL=1
ideal fall
delay 0.5 RISE=1 0.5 RISE=1
slew_10_90 0.1 RISE=1 0.9 RISE=1
slew_20_80 0.2 RISE=1 0.8 RISE=1}

    test reference-deck-keyed {every line of a deck, but its title and includes, is a line that some fragment's key holds} -body {
        variable base
        set found {}
        foreach setting {1 2} {
            set fragments [lrange [kind [case met1/s03_488031] stage $base] 0 1]
            set header [::study::reference::header stage met1 $base]
            set keyed [concat [split $header \n] [::study::reference::analysis stage met1 $setting] [list {echo "jetra analysis"}]]
            foreach fragment $fragments {
                lappend keyed {*}[dict get $fragment lines] {*}[dict get $fragment control]
            }
            set job [::study::reference::deck [file join $folder keyed $setting] $fragments $setting $base]
            set lines [split [::char::slurp [file join [dict get $job folder] deck.sp]] \n]
            set unkeyed {}
            foreach line [lrange $lines 1 end] {
                if {$line ne "" && ![string match .include* $line] && $line ni $keyed} {
                    lappend unkeyed $line
                }
            }
            lappend found $setting [llength $lines] $unkeyed
        }
        lmap {setting count unkeyed} $found {list $setting [expr {$count > 100}] $unkeyed}
    } -result {{1 1 {}} {2 1 {}}}

    test reference-deck-mixed {a deck of two analyses fails} -body {
        variable base
        set case [case met1/s03_907919_light_fast]
        set fragments [::study::reference::fragments $case $base]
        ::study::reference::deck [file join $folder mixed] [list [lindex $fragments 1] [lindex $fragments 3]] 1 $base
    } -returnCodes error -result {a deck mixes stage runs of met1 with step runs of met1}

    ################################################################
    # Cache keys

    test reference-key-changes {a change to each line of a fragment, its analysis, its header, its netlist, .spiceinit or the simulator misses the cache} -body {
        variable base
        set case [case met1/s03_488031]
        set fragment [lindex [kind $case stage $base] 0]
        set texts [list [::study::reference::netlist_text [dict get $fragment netlist]]]
        set key [dict get [::study::reference::finish $fragment $texts $base] key]

        # Change one line of the fragment's own
        set changes [dict create]
        set lines [dict get $fragment lines]
        foreach {label pattern replacement} {
            tree {^r1 } {r1 driver_Y net_1 1.0}
            ramp {^vin } {vin in 0 pwl(0 0 2e-11 0 4e-11 1.8)}
            side {^vside_a2 } {vside_a2 side_a2 0 1.8}
            receiver {^cpin_sink1_} {cpin_sink1_a sink1_A 0 2.1e-15}
        } {
            set at [lsearch -regexp $lines $pattern]
            set changed [dict replace $fragment lines [lreplace $lines $at $at $replacement]]
            dict set changes $label [dict get [::study::reference::finish $changed $texts $base] key]
        }
        set control [dict get $fragment control]
        set at [lsearch -regexp $control {_delay trig}]
        set changed [dict replace $fragment control [lreplace $control $at $at [string map {FALL=1 RISE=1} [lindex $control $at]]]]
        dict set changes measure [dict get [::study::reference::finish $changed $texts $base] key]

        # Change what the deck and the run share
        foreach {label field value} {
            spiceinit spiceinit "set num_threads=2\n"
            version version "ngspice-46"
            simulator simulator 0000
            models kit 1111
        } {
            dict set changes $label [dict get [::study::reference::finish $fragment $texts [dict replace $base $field $value]] key]
        }
        set templates [dict get $base templates]
        dict set templates stage [string map {.temp .temp\n.option\ gmin=1e-13\n} [dict get $templates stage]]
        dict set changes header [dict get [::study::reference::finish $fragment $texts [dict replace $base templates $templates]] key]
        dict set changes netlist [dict get [::study::reference::finish $fragment [list "[lindex $texts 0]\n* changed"] $base] key]

        # Change the first step setting alone, then the second alone
        set analyses $::study::reference::analyses
        set settings $::study::reference::settings
        set step [dict get $analyses met1 stage step]
        foreach {label first divisor} [list step1 [expr {$step * 2}] 8 step2 $step 8] {
            try {
                dict set ::study::reference::analyses met1 stage step $first
                dict set ::study::reference::settings rerun_divisor $divisor
                dict set changes $label [dict get [::study::reference::finish $fragment $texts $base] key]
            } finally {
                set ::study::reference::analyses $analyses
                set ::study::reference::settings $settings
            }
        }

        set again [dict get [::study::reference::finish $fragment $texts $base] key]
        set same [lmap {label changed} $changes {expr {$changed eq $key ? $label : [continue]}}]
        list [expr {$again eq $key}] [dict size $changes] [llength [lsort -unique [concat $key [dict values $changes]]]] $same
    } -result {1 13 14 {}}

    test reference-key-side-state {the AOI21's B1 states differ in their side sources alone, and each keeps a key of its own with its name and comment made equal} -body {
        variable base
        set stages [kind [case met1/s03_488031] stage $base]
        set rise [lmap fragment $stages {expr {[dict get $fragment edge] eq "rise" ? $fragment : [continue]}}]
        set texts [list [::study::reference::netlist_text [dict get [lindex $rise 0] netlist]]]
        set bodies {}
        set keys {}
        foreach fragment $rise {
            set map [list [dict get $fragment id] ID]
            set lines [lmap line [dict get $fragment lines] {
                expr {[string match {\**} $line] ? "* comment" : [string map $map $line]}
            }]
            set control [lmap line [dict get $fragment control] {string map $map $line}]
            lappend bodies [concat [lsearch -all -inline -not $lines vside_*] $control]
            lappend keys [dict get [::study::reference::finish [dict replace $fragment lines $lines control $control] $texts $base] key]
        }
        list [llength $rise] [llength [lsort -unique $bodies]] [llength [lsort -unique $keys]]
    } -result {3 1 3}

    test reference-second-run {a second run of the sample simulates nothing and writes the same results} -body {
        variable folder
        set out [file join $folder second out]
        file delete -force $out
        set log [exec tclsh [file join $::root study reference.tcl] -jobs 2 -list [file join $::root study ci_cases.txt] -out $out -cached-only]
        regexp {simulated\s+(\d+)} $log -> simulated
        regexp {cached\s+(\d+)} $log -> cached
        set differ {}
        foreach name $sample {
            if {[::char::slurp [file join $out $name.tcl]] ne [::char::slurp [file join $built $name.tcl]]} {
                lappend differ $name
            }
        }
        list $simulated [expr {$cached > 0}] $differ
    } -result {0 1 {}}

    ################################################################
    # Batches and aborts

    test reference-batch {one stage run alone agrees with its run inside the sample's largest batch within 0.01%} -body {
        variable base
        set largest ""
        set size 0
        foreach name $sample {
            foreach fragment [kind [case $name] stage $base] {
                set stored [::char::cache::get [dict get $base cache] [dict get $fragment key]]
                if {$stored eq ""} {
                    error "$name: its stage runs are not in [dict get $base cache]; run the sample first"
                }
                if {[dict get $stored batch] > $size && [dict get $stored setting] == 1} {
                    set size [dict get $stored batch]
                    set largest $fragment
                    set batch [dict get $stored values]
                }
            }
        }
        set context [context batch [dict create workers 1]]
        set alone [dict get [::study::reference::simulate [list $largest] $context] [dict get $largest id]]
        set worst 0
        dict for {node quantities} $batch {
            dict for {quantity value} $quantities {
                set other [dict get $alone $node $quantity]
                set worst [expr {max($worst, abs($other - $value) / abs($value))}]
            }
        }
        puts "    [dict get $largest case] [dict get $largest edge]: alone against a batch of $size, worst difference [format %.2e $worst]"
        list [expr {$size >= 10}] [expr {$worst <= 1e-4}] [expr {[lsort [dict keys $alone]] eq [lsort [dict keys $batch]]}]
    } -result {1 1 1}

    test reference-abort-once {an aborting deck is split until its fragment is named, which alone runs at the second setting} -body {
        set context [context abort-once]
        set fragments [eight $context]
        set named [lindex $fragments 3]
        set results [with_stub [list JETRA_STUB_ABORT [dict get $named id]] {
            ::study::reference::simulate $fragments $context
        }]
        set delays {}
        set settings {}
        foreach fragment $fragments {
            lappend delays [dict get $results [dict get $fragment id] driver_Y delay]
            lappend settings [dict get [::char::cache::get [dict get $context cache] [dict get $fragment key]] setting]
        }
        set notes [lsearch -all -inline $said {* aborted*}]
        list $delays $settings [llength $notes] [string match "[dict get $named case] stage *second step setting" [lindex $notes end]]
    } -result {{1e-11 1e-11 1e-11 2e-11 1e-11 1e-11 1e-11 1e-11} {1 1 1 2 1 1 1 1} 3 1}

    test reference-abort-twice {a fragment that aborts at both settings stops the run with its name} -body {
        set context [context abort-twice]
        set fragments [eight $context]
        set named [lindex $fragments 4]
        with_stub [list JETRA_STUB_ABORT_ALWAYS [dict get $named id]] {
            ::study::reference::simulate $fragments $context
        }
    } -returnCodes error -match glob -result {thesis018/s05_1090056_heavy_slow stage rise (c*): ngspice aborted with both step settings (see *deck.log)}

    test reference-crash {a simulator that stops before the analysis fails with its status} -body {
        set context [context crash]
        with_stub {JETRA_STUB_CRASH 1} {
            ::study::reference::simulate [eight $context] $context
        }
    } -returnCodes error -match glob -result {stage-round1-01: ngspice exited with status 3, and ngspice never reached the analysis (see *deck.log)}

    test reference-missing {a fragment whose results are missing fails with its name} -body {
        set context [context missing]
        set fragments [eight $context]
        with_stub [list JETRA_STUB_DROP [dict get [lindex $fragments 1] id]] {
            ::study::reference::simulate $fragments $context
        }
    } -returnCodes error -match glob -result {stage-round1-01: met1/s03_907919_light_fast stage fall (c*): no result for driver_Y (see *deck.log)}

    test reference-garbled {a result that is no number fails with the fragment and node named} -body {
        set context [context garbled]
        set fragments [eight $context]
        with_stub [list JETRA_STUB_GARBLE [dict get [lindex $fragments 2] id]] {
            ::study::reference::simulate $fragments $context
        }
    } -returnCodes error -match glob -result {*thesis018/s05_1090056_heavy_slow stage rise (c*): driver_Y has no number for delay in 'jetra node * driver_Y delay=1.2.3 *'*}

    test reference-nothing-cached {a run that may not simulate fails on what the cache lacks} -body {
        set context [context nothing-cached [dict create cached_only 1]]
        ::study::reference::simulate [eight $context] $context
    } -returnCodes error -match glob -result {8 fragments are not in the cache *nothing-cached/cache}

    test reference-workers {a worker count of zero fails} -body {
        set context [context workers [dict create workers 0]]
        ::study::reference::simulate [eight $context] $context
    } -returnCodes error -result {the number of workers is '0'; give a count of 1 or more}

    test reference-share {fragments are shared by count, in order, among no more decks than fragments} -body {
        list [::study::reference::share {a b c d e} 2] [::study::reference::share {a b} 4] [::study::reference::share {a b c d e f} 3]
    } -result {{{a b} {c d e}} {a b} {{a b} {c d} {e f}}}

    # Give a log of the analysis and one line for each node of each fragment,
    # with changes: extra lines inside a fragment's section, or lines before
    # the analysis
    proc log {fragments {inside {}} {before {}}} {
        set lines [list "Circuit: reference" {*}$before "jetra analysis" "No. of Data Rows : 4000"]
        foreach fragment $fragments {
            set id [dict get $fragment id]
            lappend lines "jetra fragment $id"
            foreach node [dict get $fragment nodes] {
                lappend lines "jetra node $id $node delay=5E-11 slew_10_90=7E-11 slew_20_80=4E-11"
            }
            if {[dict exists $inside $id]} {
                lappend lines {*}[string map [list @ID@ $id] [dict get $inside $id]]
            }
        }
        return [join $lines \n]
    }

    test reference-parse-rejects {a log with an error, a foreign, repeated or extra result or a slew out of order fails with its fragment named} -body {
        variable base
        set fragments [kind [case met1/s03_907919_light_fast] stage $base]
        set first [dict get [lindex $fragments 0] id]
        set second [dict get [lindex $fragments 1] id]
        set found [list [lindex [::study::reference::parse [log $fragments] $fragments] 0]]
        foreach {label inside before} [list \
            error-inside [list $second {"Error: measure  x  trig(TARG) : out of interval"}] {} \
            error-before {} {"Error on line 12 : unknown model"} \
            foreign [list $second [list "jetra node $first sink9_A delay=1E-11 slew_10_90=1E-11 slew_20_80=1E-11"]] {} \
            twice [list $first {"jetra node @ID@ driver_Y delay=5E-11 slew_10_90=7E-11 slew_20_80=4E-11"}] {} \
            extra [list $first {"jetra node @ID@ sink9_A delay=5E-11 slew_10_90=7E-11 slew_20_80=4E-11"}] {} \
            negative {} {} \
        ] {
            set text [log $fragments $inside $before]
            if {$label eq "negative"} {
                set text [string map [list "$second sink1_A delay=5E-11 slew_10_90=7E-11" "$second sink1_A delay=5E-11 slew_10_90=-1E-12"] $text]
            }
            catch {::study::reference::parse $text $fragments} message
            lappend found "$label [string map [list $first FIRST $second SECOND] $message]"
        }
        join $found \n
    } -result {ok
error-inside met1/s03_907919_light_fast stage fall (SECOND): Error: measure  x  trig(TARG) : out of interval
error-before ngspice before the measures: Error on line 12 : unknown model
foreign met1/s03_907919_light_fast stage fall (SECOND): a result line of FIRST among its own
twice met1/s03_907919_light_fast stage rise (FIRST): two results for driver_Y
extra met1/s03_907919_light_fast stage rise (FIRST): results for nodes that it does not measure
negative met1/s03_907919_light_fast stage fall (SECOND): sink1_A has the slew_10_90 -1E-12, where its edge crosses the levels out of order}

    test reference-parse-aborted {a log whose analysis aborted reads as aborted, whatever its measures printed} -body {
        variable base
        set fragments [kind [case met1/s03_907919_light_fast] stage $base]
        set text [string map {"No. of Data Rows : 4000" "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted"} [log $fragments]]
        ::study::reference::parse "$text\nError: measure  x  trig(TARG) : out of interval" $fragments
    } -result aborted

    test reference-cache-garbled {a cache entry that is garbled or lacks a node fails with its fragment named} -body {
        set context [context cache-garbled]
        set fragment [lindex [eight $context] 0]
        set found {}
        foreach value [list "values \{" [dict create setting 1 values {driver_Y {delay 1e-11 slew_10_90 2e-11 slew_20_80 1e-11}}]] {
            ::char::cache::put [dict get $context cache] [dict get $fragment key] $value
            catch {::study::reference::simulate [list $fragment] $context} message
            lappend found [regsub {entry \S+ of} $message {entry KEY of}]
        }
        join $found \n
    } -result {the cache entry KEY of met1/s03_907919_light_fast stage rise is garbled
the cache entry KEY of met1/s03_907919_light_fast stage rise: no result for sink1_A}

    test reference-assemble-slowest {a case keeps each node's largest value over its side states, whichever state comes first} -body {
        variable base
        set case [case met1/s03_488031]
        set fragments [::study::reference::fragments $case $base]
        set results [dict create]
        set delay 1
        foreach fragment $fragments {
            set values [dict create]
            foreach node [dict get $fragment nodes] {
                dict set values $node [dict create delay [incr delay] slew_10_90 [expr {100 - $delay}] slew_20_80 1]
            }
            dict set results [dict get $fragment id] $values
        }
        set one [::study::reference::assemble $case $fragments $results]
        set two [::study::reference::assemble $case [lreverse $fragments] $results]
        list [expr {[dict get $one stage] eq [dict get $two stage]}] [dict size [dict get $one states rise]] \
            [dict get $one stage rise driver_Y] [dict get $one stage fall sink1_A]
    } -result {1 3 {delay 10 slew_10_90 98 slew_20_80 1} {delay 30 slew_10_90 78 slew_20_80 1}}

    ################################################################
    # Elmore bound and second sources

    test reference-elmore-bound {Elmore is at or above the step run's 50% delay at every sink of the sample, within the printed resolution} -body {
        set checked 0
        set misses {}
        foreach name $sample {
            set case [case $name]
            set found [::study::reference::results [file join $built $name.tcl]]
            set pins [dict create]
            foreach receiver [dict get $case receivers] {
                dict set pins [dict get $receiver instance]:[dict get $receiver pin] [list rise [dict get $receiver rise] fall [dict get $receiver fall]]
            }
            set net [dict get [::jetra::spef::read [file join $cases $name net.spef]] nets net]
            foreach edge {rise fall} {
                set moments [::jetra::moments::compute [::jetra::tree::build $name $net $pins $edge]]
                foreach sink [dict get $net sinks] {
                    set delay [dict get $found step $edge [string map {: _} $sink] delay]
                    set elmore [dict get $moments $sink elmore]
                    if {$delay > $elmore + [resolution $delay]} {
                        lappend misses "$name $edge $sink: [format %.6g $delay] s above Elmore [format %.6g $elmore] s"
                    }
                    incr checked
                }
            }
        }
        puts "    Elmore bound: $checked sinks of [llength $sample] cases checked"
        list [expr {$checked > 700}] $misses
    } -result {1 {}}

    test reference-rc-segment {a single RC segment from an ideal step of each edge gives RC ln 2, RC ln 9 and RC ln 4 within 0.5%} -body {
        set context [context rc-segment]
        set case [::study::reference::case $cases reference/rc_segment [dict get $context seconds]]
        set fragments [list [::study::reference::step $case rise $context] [::study::reference::step $case fall $context]]
        set results [::study::reference::simulate $fragments $context]
        set found {}
        foreach fragment $fragments {
            set edge [dict get $fragment edge]
            set values [dict get $results [dict get $fragment id]]
            foreach receiver [dict get $case receivers] ohms {10 1000 10000} {
                set node [dict get $receiver instance]_[dict get $receiver pin]
                set tau [expr {$ohms * [dict get $receiver $edge]}]
                foreach {quantity factor} {delay 2 slew_10_90 9 slew_20_80 4} {
                    set error [expr {[dict get $values $node $quantity] / ($tau * log($factor)) - 1}]
                    puts "    RC [format %.3g $tau] s, $edge $quantity: [format %+.3f%% [expr {$error * 100}]]"
                    lappend found [expr {abs($error) <= 0.005 ? "ok" : "$node $edge $quantity [format %+.3f%% [expr {$error * 100}]]"}]
                }
            }
        }
        lsort -unique $found
    } -result ok

    test reference-ideal-segment {an ideal-source run of one RC segment gives the worked delays and slews at the driver pin and the sink within 0.5%, at each edge's Rd and receiver capacitance} -body {
        set context [context ideal-segment]
        set case [::study::reference::case $cases reference/ideal_segment [dict get $context seconds]]
        set fragments [list [::study::reference::ideal $case rise $context] [::study::reference::ideal $case fall $context]]
        set results [::study::reference::simulate $fragments $context]
        set found {}
        foreach fragment $fragments {
            set edge [dict get $fragment edge]
            set values [dict get $results [dict get $fragment id]]
            set rd [dict get $fragment source rd]
            set tr [dict get $fragment source tr]
            set tau [expr {($rd + 2000.0) * [dict get [lindex [dict get $case receivers] 0] $edge]}]
            foreach node {driver_Y sink1_A} place {tap capacitor} {
                set expected [::test::segment::expected $tr $tau $rd 2000.0 $place]
                foreach quantity {delay slew_10_90 slew_20_80} {
                    set error [expr {[dict get $values $node $quantity] / [dict get $expected $quantity] - 1}]
                    puts "    Rd [format %.0f $rd] ohm, tr [format %.4g $tr] s, $edge $node $quantity: [format %+.4f%% [expr {$error * 100}]]"
                    lappend found [expr {abs($error) <= 0.005 ? "ok" : "$node $edge $quantity [format %+.3f%% [expr {$error * 100}]]"}]
                }
            }
        }
        list [format %.6g [dict get [lindex $fragments 0] source tr]] [lsort -unique $found]
    } -result {7.21348e-11 ok}

    test reference-ideal-source {the ideal source is the edge's Rd from its transition table behind an exponential of tr = slew / ln 4, and the sinks are measured from the source's crossing} -body {
        variable base
        set case [case met1/s03_907919_light_fast]
        set found {}
        foreach fragment [kind $case ideal $base] {
            set source [lsearch -inline [dict get $fragment lines] {vsource *}]
            set resistor [lsearch -inline [dict get $fragment lines] {rsource *}]
            set expected [::jetra::liberty::resistance [dict get $base liberty tables] sky130_fd_sc_hd__inv_1 Y A [dict get $fragment edge] [dict get $case slew]]
            set trigger [lsearch -inline [dict get $fragment control] "meas tran *_sink2_a_delay *"]
            lappend found [dict get $fragment edge] [lrange $source 0 2] [lrange $resistor 1 2] \
                [expr {abs([lindex $resistor 3] / $expected - 1) < 1e-5}] \
                [expr {abs([lindex [regexp -inline {exp\(0 1 \S+ (\S+) } $source] 1] * log(4.0) / [dict get $case slew] - 1) < 1e-5}] \
                [regexp {trig v\(x\S+\.source\) val=0.5 RISE=1 targ v\(x\S+\.sink2_a\) val=0.5 RISE=1} $trigger]
        }
        set found
    } -result {rise {vsource source 0} {source driver_Y} 1 1 1 fall {vsource source 0} {source driver_Y} 1 1 1}

    test reference-lumped-load {the driver-pin delay and transition of inv_1 at a lumped load equal its Liberty tables within 1% or 0.5 ps} -body {
        variable folder
        set context [context lumped]
        set library [::jetra::liberty::library [file join $::root build lib jetra_sky130_tt_025C_1v80.lib]]
        set tables [dict get $library tables]

        # Take a point that every table of the arc holds
        foreach axis {index_1 index_2} {
            set common [dict get $tables {sky130_fd_sc_hd__inv_1 Y A rise delay} $axis]
            foreach edge {rise fall} {
                foreach quantity {delay transition} {
                    set index [dict get $tables [list sky130_fd_sc_hd__inv_1 Y A $edge $quantity] $axis]
                    set common [lmap value $common {expr {$value in $index ? $value : [continue]}}]
                }
            }
            lappend point [lindex $common [expr {[llength $common] / 2}]]
        }
        lassign $point slew load

        # Write the case: inv_1 into one capacitor at its pin
        set place [file join $folder lumped cases met1 inv_1]
        file mkdir $place
        ::char::write [file join $place case.tcl] "workload met1\ndriver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}\nreceivers {}\n"
        ::char::write [file join $place net.sp] "c1 driver_Y 0 $load\n"
        ::char::write [file join $place net.sdc] "set_input_transition [expr {$slew / 1e-9}] \[get_ports in\]\n"
        set case [::study::reference::case [file join $folder lumped cases] met1/inv_1 [dict get $context seconds]]
        set fragments [kind $case stage $context]
        set results [::study::reference::simulate $fragments $context]
        set found {}
        foreach fragment $fragments {
            set edge [dict get $fragment edge]
            foreach quantity {delay transition} measured {delay slew_20_80} {
                set table [dict get $tables [list sky130_fd_sc_hd__inv_1 Y A $edge $quantity]]
                set tabled [lindex [dict get $table values] [lsearch -exact [dict get $table index_1] $slew] [lsearch -exact [dict get $table index_2] $load]]
                set simulated [dict get $results [dict get $fragment id] driver_Y $measured]
                set bound [expr {max(0.01 * abs($tabled), 0.5e-12)}]
                puts "    [format %.4g $slew] s and [format %.4g $load] F, $edge $quantity: [format %.5g $simulated] s against [format %.5g $tabled] s in the table"
                lappend found $edge $quantity [expr {abs($simulated - $tabled) <= $bound ? "ok" : "[format %.4g $simulated] s against [format %.4g $tabled] s"}]
            }
        }
        set found
    } -result {rise delay ok rise transition ok fall delay ok fall transition ok}

    ################################################################
    # Bad inputs

    proc bad {name files} {
        variable folder
        set place [file join $folder bad cases met1 $name]
        file delete -force $place
        file mkdir $place
        foreach {file text} $files {
            ::char::write [file join $place $file] $text
        }
        return [::study::reference::case [file join $folder bad cases] met1/$name 1e-9]
    }
    variable good {
        case.tcl "workload met1\ndriver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}\nreceivers {{instance sink1 pin A rise 1e-15 fall 1e-15}}\n"
        net.sp "r1 driver_Y sink1_A 10\n"
        net.sdc "set_input_transition 0.1 \[get_ports in\]\n"
    }

    test reference-bad-good {the good case that the bad ones change is read} -body {
        variable good
        set case [bad good $good]
        list [format %.6g [dict get $case slew]] [dict get $case tree]
    } -result {1e-10 {{r1 driver_Y sink1_A 10}}}

    test reference-bad-missing {a case without net.sp fails} -body {
        variable good
        bad missing [dict remove $good net.sp]
    } -returnCodes error -match glob -result {met1/missing: net.sp is missing from *}

    test reference-bad-description {a case.tcl that is no dict fails} -body {
        variable good
        bad description [dict replace $good case.tcl "workload met1 driver"]
    } -returnCodes error -result {met1/description: case.tcl is not a dict}

    test reference-bad-workload {an unknown workload fails} -body {
        variable good
        bad workload [dict replace $good case.tcl [string map {met1 met2} [dict get $good case.tcl]]]
    } -returnCodes error -result {met1/workload: case.tcl gives the unknown workload 'met2'; the workloads are met1, thesis018}

    test reference-bad-receiver {a receiver without a fall capacitance fails} -body {
        variable good
        bad receiver [dict replace $good case.tcl [string map {{ fall 1e-15} {}} [dict get $good case.tcl]]]
    } -returnCodes error -result {met1/receiver: a receiver in case.tcl has no fall}

    test reference-bad-element {a tree line that is no resistor or capacitor fails with its line} -body {
        variable good
        bad element [dict replace $good net.sp "r1 driver_Y sink1_A 10\nl1 sink1_A x 1n\n"]
    } -returnCodes error -result {met1/element: net.sp:2: 'l1 sink1_A x 1n' is no resistor or capacitor with a positive value}

    test reference-bad-value {a zero resistance fails} -body {
        variable good
        bad value [dict replace $good net.sp "r1 driver_Y sink1_A 0\n"]
    } -returnCodes error -result {met1/value: net.sp:1: 'r1 driver_Y sink1_A 0' is no resistor or capacitor with a positive value}

    test reference-bad-sdc {a garbled input transition fails} -body {
        variable good
        bad sdc [dict replace $good net.sdc "set_input_transition fast \[get_ports in\]\n"]
    } -returnCodes error -result {met1/sdc: net.sdc has the line 'set_input_transition fast [get_ports in]', where it takes set_input_transition of a positive value on in}

    test reference-bad-two-slews {two input transitions fail} -body {
        variable good
        bad two-slews [dict replace $good net.sdc "set_input_transition 0.1 \[get_ports in\]\nset_input_transition 0.2 \[get_ports in\]\n"]
    } -returnCodes error -result {met1/two-slews: net.sdc gives 2 input transitions}

    test reference-bad-list {a case list with a line that is no WORKLOAD/NAME, or a name twice, fails} -body {
        variable folder
        set path [file join $folder bad list.txt]
        ::char::write $path "met1/a\nmet1/b extra\n"
        set first [catch {::study::reference::listed $path} one]
        ::char::write $path "met1/a\nmet1/a\n"
        set second [catch {::study::reference::listed $path} two]
        list $first [string match {*list.txt:2: 'met1/b extra' is not one WORKLOAD/NAME} $one] $second [string match {*list.txt:2: met1/a is listed twice} $two]
    } -result {1 1 1 1}

    test reference-bad-driver {a driver that is not a cell of char/cells.tcl fails} -body {
        variable good
        variable base
        set case [bad driver [dict replace $good case.tcl [string map {inv_1 buf_1} [dict get $good case.tcl]]]]
        ::study::reference::fragments $case $base
    } -returnCodes error -result {met1/driver: the driver sky130_fd_sc_hd__buf_1 is not a cell of char/cells.tcl}
}
