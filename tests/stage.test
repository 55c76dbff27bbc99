# Stage results, the design's nets and the SDF writer

source [file join $::root study reference.tcl]

# Test bodies run in this namespace, so a body names no variable of its own
# after one of the namespace's, which it would overwrite
namespace eval ::test::stage {
    namespace import ::tcltest::test
    variable folder [file join $::root build test stage]
    file delete -force $folder
    file mkdir $folder
    variable liberty [file join $::root lib jetra_sky130_tt_025C_1v80.lib]
    variable library [::jetra::design::library [list $liberty]]
    variable cases [file join $::root tests cases]

    # Give a case's description from its case.tcl
    proc description {name} {
        variable cases
        set text [regsub -all -line {^#.*$} [::char::slurp [file join $cases $name case.tcl]] ""]
        return $text
    }

    # Give a committed case as the design that sta links from its net.v:
    # the port in, the driver with its side inputs tied, the receivers with
    # their other inputs tied low, and the input transition of its net.sdc
    proc case_design {name} {
        set case [description $name]
        set driver [dict get $case driver]
        set cell [dict get $driver cell]
        set pins [dict create]
        set nets [dict create in {pins in} net {pins {}}]
        dict set pins in [dict create kind port net in port in direction input constant X]

        set cell_of [dict create driver $cell]
        foreach receiver [dict get $case receivers] {
            dict set cell_of [dict get $receiver instance] [dict get $receiver cell]
        }

        # Driver
        dict set pins driver/[dict get $driver pin] [dict create kind cell net in instance driver cell $cell \
            port [dict get $driver pin] direction input constant X]
        dict set nets in pins [list in driver/[dict get $driver pin]]
        dict set pins driver/[dict get $driver output] [dict create kind cell net net instance driver cell $cell \
            port [dict get $driver output] direction output constant X]
        set members [list driver/[dict get $driver output]]
        set ties {}
        dict for {port value} [dict get $driver side] {
            lappend ties driver/$port $value
        }

        # Receivers
        foreach receiver [dict get $case receivers] {
            set instance [dict get $receiver instance]
            set pin [dict get $receiver pin]
            dict set pins $instance/$pin [dict create kind cell net net instance $instance \
                cell [dict get $receiver cell] port $pin direction input constant X]
            lappend members $instance/$pin
            foreach input [dict get $::char::cells [dict get $receiver cell] inputs] {
                if {$input ne $pin} {
                    lappend ties $instance/$input 0
                }
            }
        }
        dict set nets net pins $members
        foreach {pin value} $ties {
            set net [expr {$value ? "one_" : "zero_"}]
            lassign [split $pin /] instance port
            dict set pins $pin [dict create kind cell net $net instance $instance \
                cell [dict get $cell_of $instance] port $port direction input constant $value]
            if {![dict exists $nets $net]} {
                dict set nets $net pins {}
            }
            dict set nets $net pins [concat [dict get $nets $net pins] [list $pin]]
        }
        set slew [dict get $case input_slew]
        return [dict create name case_$name nets $nets pins $pins \
            transitions [dict create in [dict create rise $slew fall $slew]] loads {}]
    }

    # Give a committed case's SPEF
    proc case_spef {name} {
        variable cases
        return [::jetra::spef::read [file join $cases $name net.spef]]
    }

    # Give a design of pins given as {pin kind net direction ?constant?}
    # lines, each cell pin named INSTANCE/PORT of the cell test_cell
    proc small {lines} {
        set pins [dict create]
        set nets [dict create]
        foreach line $lines {
            lassign $line pin kind net direction constant
            if {$constant eq ""} {
                set constant X
            }
            set record [dict create kind $kind net $net direction $direction constant $constant]
            if {$kind eq "cell"} {
                lassign [split $pin /] instance port
                dict set record instance $instance
                dict set record cell test_cell
                dict set record port $port
            } else {
                dict set record port $pin
            }
            dict set pins $pin $record
            dict lappend nets $net $pin
        }
        set result [dict create]
        dict for {net members} $nets {
            dict set result $net [dict create pins $members]
        }
        return [dict create name small nets $result pins $pins transitions {} loads {}]
    }

    # Tell whether a value lies within a share of a reference
    proc within {value reference share} {
        return [expr {abs($value - $reference) <= $share * abs($reference)}]
    }

    # Give a stage of made-up sink values, for the worst over arcs
    proc made_stage {values} {
        set sinks [dict create]
        foreach {sink slew interconnect} $values {
            dict set sinks $sink [dict create slew_20_80 $slew slew_10_90 [expr {2.0 * $slew}] interconnect $interconnect]
        }
        return [dict create sinks $sinks]
    }

    puts "stage: slews and stages"

    test stage-ramp {a ramp's 20-80 slew is its transition, and its 10-90 slew four thirds of it} {
        set ramp [::jetra::stage::ramp 30e-12 0.6]
        list [format %.6g [dict get $ramp slew_20_80]] [format %.6g [dict get $ramp slew_10_90]]
    } {3e-11 4e-11}

    # One RC from a port with a zero transition: the sink's slews are the
    # step's, RC ln 9 and RC ln 4, and the interconnect RC ln 2
    test stage-single-rc-columns {each slew column of a single RC from a step names its thresholds, RC ln 9 for 10-90 and RC ln 4 for 20-80} {
        set net [dict create driver in sinks {u1/A} capacitance {in 0.0 u1/A 0.0} resistors {{in u1/A 1000.0}}]
        set tree [::jetra::tree::build rc $net {u1/A {rise 20e-15 fall 20e-15}} rise]
        set moments [::jetra::moments::compute $tree]
        set step [::jetra::stage::step $tree $moments]
        set stage [::jetra::stage::port in rise 0.0 0.6 $tree $moments $step pi]
        set values [dict get $stage sinks u1/A]
        set rc 20e-12
        list [within [dict get $values slew_10_90] [expr {$rc * log(9.0)}] 1e-3] \
            [within [dict get $values slew_20_80] [expr {$rc * log(4.0)}] 1e-3] \
            [within [dict get $values interconnect] [expr {$rc * log(2.0)}] 1e-3] \
            [expr {[dict get $values slew_10_90] > 1.5 * [dict get $values slew_20_80]}]
    } {1 1 1 1}

    test stage-port-bad-slew {an input port whose slew is no number at or above zero fails with the net and port} -body {
        set tree [::jetra::stage::bare rc in {u1/A} {u1/A {rise 1e-15 fall 1e-15}} rise]
        set moments [::jetra::moments::compute $tree]
        ::jetra::stage::port in rise -1e-12 0.6 $tree $moments [::jetra::stage::step $tree $moments] pi
    } -returnCodes error -result {rc: the input port in has the slew '-1e-12'}

    test stage-bare {a net without wire holds every sink's capacitance at its driver pin, and its sinks take the pin's delay and slews} {
        set pins {u2/A {rise 2e-15 fall 3e-15} u3/A {rise 4e-15 fall 5e-15}}
        set tree [::jetra::stage::bare bare u1/Y {u2/A u3/A} $pins fall]
        set moments [::jetra::moments::compute $tree]
        set stage [::jetra::stage::cell [dict get $::test::stage::library tables] \
            {sky130_fd_sc_hd__inv_1 Y A} fall 50e-12 $tree $moments [::jetra::stage::step $tree $moments] two_segment tail]
        set pin [dict get $stage pin]
        set sink [dict get $stage sinks u3/A]
        list [format %.6g [dict get $tree capacitance u1/Y]] [dict get $sink interconnect] \
            [expr {[dict get $sink stage] == [dict get $pin delay]}] \
            [expr {[dict get $sink slew_10_90] == [dict get $pin slew_10_90]}] \
            [expr {[dict get $sink slew_20_80] == [dict get $pin slew_20_80]}]
    } {8e-15 0.0 1 1 1}

    test stage-bare-missing-sink {a net without wire whose sink has no capacitance fails with the net and sink} -body {
        ::jetra::stage::bare bare u1/Y {u2/A} {} rise
    } -returnCodes error -result {bare: the sink u2/A has no rise capacitance}

    puts "stage: the quadrature rule against a hand calculation and the transistor run"

    # met1/s03_907919_light_fast: inv_1 into three sinks, at both edges.
    # The far sink has the largest path resistance from the driver pin.
    variable quadrature_case met1/s03_907919_light_fast
    proc quadrature {edge} {
        variable library
        variable quadrature_case
        set case [description $quadrature_case]
        set spef [dict get [case_spef $quadrature_case] nets net]
        set renamed [::jetra::design::rename [case_spef $quadrature_case] $spef]
        set design [case_design $quadrature_case]
        set sinks [lsort [lrange [dict get $design nets net pins] 1 end]]
        set loads [::jetra::design::loads $design $library net $sinks]
        set tree [::jetra::tree::build net $renamed $loads $edge]
        set moments [::jetra::moments::compute $tree]
        set step [::jetra::stage::step $tree $moments]
        set arc [list sky130_fd_sc_hd__inv_1 Y A]
        set stage [::jetra::stage::cell [dict get $library tables] $arc $edge [dict get $case input_slew] \
            $tree $moments $step two_segment tail]

        # Far sink: the largest path resistance
        set far ""
        set most -1.0
        foreach sink $sinks {
            set path 0.0
            for {set node $sink} {[dict get $tree parent $node] ne ""} {set node [dict get $tree parent $node]} {
                set path [expr {$path + [dict get $tree ohms $node]}]
            }
            if {$path > $most} {
                set most $path
                set far $sink
            }
        }

        # Hand: the side table's 10-90 slew at Ceff_slew_10_90 and EDM's
        # step slew at the far sink, added in quadrature
        set table [dict get $library tables [list {*}$arc $edge slew_10_90]]
        set pin [dict get [::jetra::table::lookup $table [dict get $case input_slew] \
            [dict get $stage fit ceff_slew_10_90] test] value]
        set wire [dict get [::jetra::edm::pass $tree $moments 0.0 0.0 pi] nodes $far slew_10_90]
        set hand [expr {sqrt($pin * $pin + $wire * $wire)}]

        # Transistor run of the reference runner
        set results [::study::reference::results [file join $::root build study reference $quadrature_case.tcl]]
        set transistor [dict get $results stage $edge [string map {/ _} $far] slew_10_90]
        return [dict create far $far jetra [dict get $stage sinks $far slew_10_90] hand $hand transistor $transistor \
            wire $wire pin $pin]
    }

    test stage-quadrature-hand {the far sink's 10-90 slew is the table's pin slew and EDM's step slew in quadrature, within 0.1% of the hand calculation, at both edges} {
        lmap edge {rise fall} {
            set found [quadrature $edge]
            puts "stage: $edge far sink [dict get $found far]: Jetra [format %.4f [expr {[dict get $found jetra] * 1e12}]] ps,\
                hand [format %.4f [expr {[dict get $found hand] * 1e12}]] ps (pin [format %.4f [expr {[dict get $found pin] * 1e12}]] ps,\
                step [format %.4f [expr {[dict get $found wire] * 1e12}]] ps), transistor [format %.4f [expr {[dict get $found transistor] * 1e12}]] ps"
            within [dict get $found jetra] [dict get $found hand] 1e-3
        }
    } {1 1}

    test stage-quadrature-transistor {the far sink's 10-90 slew is within 10% of the transistor run at both edges, where twice it and the other edge's are not} {
        set rise [quadrature rise]
        set fall [quadrature fall]
        list [within [dict get $rise jetra] [dict get $rise transistor] 0.1] \
            [within [dict get $fall jetra] [dict get $fall transistor] 0.1] \
            [within [expr {2.0 * [dict get $rise jetra]}] [dict get $rise transistor] 0.1] \
            [within [expr {2.0 * [dict get $fall jetra]}] [dict get $fall transistor] 0.1] \
            [within [dict get $fall jetra] [dict get $rise transistor] 0.1] \
            [within [dict get $rise jetra] [dict get $fall transistor] 0.1]
    } {1 1 0 0 0 0}

    puts "stage: the pass's errors name the net, edge, input slew and node"

    # Give a committed case's tree at an edge, its moments and its step pass
    proc case_net {name edge} {
        variable library
        set spef [case_spef $name]
        set renamed [::jetra::design::rename $spef [dict get $spef nets net]]
        set design [case_design $name]
        set sinks [lsort [lrange [dict get $design nets net pins] 1 end]]
        set tree [::jetra::tree::build net $renamed [::jetra::design::loads $design $library net $sinks] $edge]
        set moments [::jetra::moments::compute $tree]
        return [dict create tree $tree moments $moments step [::jetra::stage::step $tree $moments]]
    }

    test stage-picoseconds {a slew is given in ps to four digits, and one that is no number is quoted} {
        set found [list [::jetra::stage::picoseconds 1.53532e-11] [::jetra::stage::picoseconds 50e-12] \
            [::jetra::stage::picoseconds x] [::jetra::stage::picoseconds NaN]]
        puts "stage: slews in messages: [join $found {, }]"
        set found
    } {{15.35 ps} {50 ps} 'x' 'NaN'}

    # Each test below sets the crossing's step limit to 0, so that the first
    # crossing of the pass fails, and puts the limit back in its cleanup.
    test stage-pass-error-cell {a crossing that fails in the pass of a cell arc names the net, the arc and its edge, the input slew in ps and the node} -setup {
        set kept_steps $::jetra::crossing::steps
    } -body {
        set built [case_net met1/s03_907919_light_fast rise]
        set ::jetra::crossing::steps 0
        set code [catch {::jetra::stage::cell [dict get $::test::stage::library tables] {sky130_fd_sc_hd__inv_1 Y A} rise \
            [dict get [description met1/s03_907919_light_fast] input_slew] \
            [dict get $built tree] [dict get $built moments] [dict get $built step] two_segment tail} message]
        puts "stage: cell arc: $message"
        list $code $message
    } -cleanup {
        set ::jetra::crossing::steps $kept_steps
    } -result {1 {net, sky130_fd_sc_hd__inv_1 A to Y rise, input slew 13.39 ps, node driver/Y: the crossing of 0.5 did not settle in the step limit of 0}}

    test stage-pass-error-port {a crossing that fails in the pass of an input port names the net, the port and its edge, the ramp's slew in ps and the node} -setup {
        set kept_steps $::jetra::crossing::steps
    } -body {
        set ::jetra::crossing::steps 0
        set code [catch {::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library \
            [case_spef met1/s03_907919_light_fast]} message]
        puts "stage: input port: $message"
        list $code $message
    } -cleanup {
        set ::jetra::crossing::steps $kept_steps
    } -result {1 {in, port in rise, input slew 13.39 ps, node in: the crossing of 0.5 did not settle in the step limit of 0}}

    test stage-pass-error-step {a crossing that fails in the step pass names the net, the edge, the step and the node} -setup {
        set kept_steps $::jetra::crossing::steps
    } -body {
        set built [case_net met1/s03_907919_light_fast fall]
        set ::jetra::crossing::steps 0
        set code [catch {::jetra::stage::step [dict get $built tree] [dict get $built moments]} message]
        puts "stage: step pass: $message"
        list $code $message
    } -cleanup {
        set ::jetra::crossing::steps $kept_steps
    } -result {1 {net, fall step, node sink1/A: the crossing of 0.5 did not settle in the step limit of 0}}

    test stage-pass-error-no-context {the pass without a context names the net and node alone, as before} -setup {
        set kept_steps $::jetra::crossing::steps
    } -body {
        set built [case_net met1/s03_907919_light_fast rise]
        set ::jetra::crossing::steps 0
        set code [catch {::jetra::edm::pass [dict get $built tree] [dict get $built moments] 0.0 10e-12 pi} message]
        puts "stage: pass without context: $message"
        list $code $message
    } -cleanup {
        set ::jetra::crossing::steps $kept_steps
    } -result {1 {net, node driver/Y: the crossing of 0.5 did not settle in the step limit of 0}}

    puts "stage: the design's nets"

    test design-case {a committed case computes its input net without wire and its net from the SPEF, and leaves its tie nets out as constant} {
        set results [::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library \
            [case_spef met1/s03_907919_light_fast]]
        list [dict get $results order] [dict get $results unwired] [dict get $results left_out] \
            [lsort [dict keys [dict get $results nets net stages]]]
    } {{in net} in {zero_ {it is constant}} {{A fall} {A rise}}}

    test design-case-stage-sum {each sink's stage delay is the driver-pin delay plus its interconnect delay, and the driver's input slew is the port's transition} {
        set results [::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library \
            [case_spef met1/s03_907919_light_fast]]
        set slew [dict get [description met1/s03_907919_light_fast] input_slew]
        set sums {}
        dict for {key stage} [dict get $results nets net stages] {
            dict for {sink values} [dict get $stage sinks] {
                lappend sums [expr {abs([dict get $values stage] - [dict get $stage pin delay] - [dict get $values interconnect]) < 1e-18}]
            }
        }
        list [lsort -unique $sums] [llength $sums] \
            [within [dict get $results nets net stages {A rise} input_slew] $slew 1e-12] \
            [within [dict get $results nets in slews driver/A rise slew_20_80] $slew 1e-12]
    } {1 6 1 1}

    test design-nets-again {a net computed again alone, with the earlier results feeding its input, gives the same results} {
        set design [case_design met1/s03_907919_light_fast]
        set spef [case_spef met1/s03_907919_light_fast]
        set first [::jetra::design::calculate $design $::test::stage::library $spef]
        set again [::jetra::design::calculate $design $::test::stage::library $spef net two_segment tail $first]
        list [dict get $again order] [expr {[dict get $again nets net] eq [dict get $first nets net]}]
    } {net 1}

    test design-nets-no-slew {a net computed alone without the results of the net before it fails with both nets and the pin} -body {
        ::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library \
            [case_spef met1/s03_907919_light_fast] net
    } -returnCodes error -result {net: the input pin driver/A has no slew, since its net in has not been computed}

    test design-unknown-net {a net that the design lacks fails with its name} -body {
        ::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library "" nothing
    } -returnCodes error -result {nothing is not a net of the design}

    test design-no-transition {an input port without a transition fails with the net and port} -body {
        set design [case_design met1/s03_907919_light_fast]
        dict unset design transitions in fall
        ::jetra::design::calculate $design $::test::stage::library [case_spef met1/s03_907919_light_fast]
    } -returnCodes error -result {in: the input port in has no fall input transition}

    test design-refused-driver {a net driven by a refused cell fails with the net, the arc and its edge, the input slew and the cell} -body {
        ::jetra::design::calculate [case_design met1/s05_1002947_light_fast] $::test::stage::library \
            [case_spef met1/s05_1002947_light_fast]
    } -returnCodes error -match glob -result {net, sky130_fd_sc_hd__inv_8 A to Y rise, input slew 15.35 ps: sky130_fd_sc_hd__inv_8 is refused as a driver*}

    test design-no-capacitance {a sink pin without capacitance in the Liberty fails with the net and pin} -body {
        set reduced $::test::stage::library
        dict unset reduced inputs sky130_fd_sc_hd__a21oi_1 A1
        ::jetra::design::calculate [case_design met1/s03_907919_light_fast] $reduced [case_spef met1/s03_907919_light_fast]
    } -returnCodes error -result {net: the sink sink3/A1 has no rise capacitance in the Liberty for sky130_fd_sc_hd__a21oi_1 A1}

    test design-spef-extra-net {a SPEF net that the netlist lacks fails with its name} -body {
        set spef [case_spef met1/s03_907919_light_fast]
        dict set spef nets other [dict get $spef nets net]
        ::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library $spef
    } -returnCodes error -result {other: the SPEF net is not a net of the netlist}

    test design-spef-pins {a SPEF net whose pins are not the netlist's fails with both lists} -body {
        set design [case_design met1/s03_907919_light_fast]
        dict set design nets net pins [lrange [dict get $design nets net pins] 0 end-1]
        ::jetra::design::calculate $design $::test::stage::library [case_spef met1/s03_907919_light_fast]
    } -returnCodes error -match glob -result {net: the SPEF connects *, where the netlist connects *}

    test design-driver-model {a driver model other than pi and two_segment fails} -body {
        ::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library "" "" lumped
    } -returnCodes error -result {the driver model 'lumped' is neither pi nor two_segment}

    test design-constant {a tie net and a net whose every pin the constants fix are left out} {
        set design [small {
            {t/A cell zero_ input 0} {u/A cell zero_ input 0}
            {v/Y cell fixed output 1} {w/A cell fixed input 1}
            {in port in input} {x/A cell in input}
        }]
        set sorted [::jetra::design::classify $design]
        list [lsort [dict keys [dict get $sorted nets]]] [dict get $sorted left_out]
    } {in {zero_ {it is constant} fixed {it is constant}}}

    test design-no-driver {a net with loads and no driver fails with its name} -body {
        ::jetra::design::classify [small {{u/A cell floating input} {v/A cell floating input}}]
    } -returnCodes error -result {floating has loads but no driver: u/A, v/A}

    test design-two-drivers {a net with two drivers fails with both} -body {
        ::jetra::design::classify [small {{u/Y cell shared output} {v/Y cell shared output} {w/A cell shared input}}]
    } -returnCodes error -result {shared has 2 drivers, u/Y, v/Y}

    test design-other-pin {a pin that neither drives nor loads fails with the net and pin} -body {
        ::jetra::design::classify [small {{u/Y cell n output} {io port n inout}}]
    } -returnCodes error -result {n: the pin io is neither a driver nor a load}

    # a feeds u, u feeds v through n1 and w through n2, v and w feed x.
    # Ties among ready nets go by name.
    variable chain {
        {a port a input} {u/A cell a input}
        {u/Y cell n1 output} {v/A cell n1 input} {w/A cell n1 input}
        {v/Y cell n3 output} {x/A cell n3 input}
        {w/Y cell n2 output} {x/B cell n2 input}
        {x/Y cell z output} {z port z output}
    }

    test design-order {every net follows the nets that feed its driver, and ready nets go by name} {
        set design [small $chain]
        ::jetra::design::order $design [dict get [::jetra::design::classify $design] nets]
    } {a n1 n2 n3 z}

    test design-order-reversed {the order does not follow the order in which the nets are given} {
        set design [small [lreverse $chain]]
        ::jetra::design::order $design [dict get [::jetra::design::classify $design] nets]
    } {a n1 n2 n3 z}

    test design-loop {nets that feed each other fail with their names and those of the nets after them} -body {
        set design [small {{u/Y cell p output} {v/A cell p input} {v/Y cell q output} {u/A cell q input} {w/A cell q input} {w/Y cell r output} {r port r output}}]
        ::jetra::design::order $design [dict get [::jetra::design::classify $design] nets]
    } -returnCodes error -result {the nets p, q, r lie on a loop or after one}

    test design-in-edge {a negative unate arc turns the edge, a positive unate arc keeps it} {
        set senses [dict create senses {{c Y A} negative_unate {c Y B} positive_unate}]
        list [::jetra::design::in_edge $senses {c Y A} rise test] [::jetra::design::in_edge $senses {c Y A} fall test] \
            [::jetra::design::in_edge $senses {c Y B} rise test] [::jetra::design::in_edge $senses {c Y B} fall test]
    } {fall rise rise fall}

    test design-in-edge-non-unate {a non_unate arc fails with the cell and pins} -body {
        ::jetra::design::in_edge [dict create senses {{c Y A} non_unate}] {c Y A} rise test
    } -returnCodes error -result {test: c A to Y is non_unate, which is not computed}

    test design-in-edge-missing {an arc without timing_sense fails with the cell and pins} -body {
        ::jetra::design::in_edge [dict create senses {}] {c Y A} rise test
    } -returnCodes error -result {test: c A to Y has no timing_sense}

    test design-combine {the worst slew and the largest interconnect over the arcs are kept, in both orders of the arcs} {
        set first [made_stage {s 10e-12 1e-12}]
        set second [made_stage {s 20e-12 0.5e-12}]
        set forward [::jetra::design::combine [dict create {A rise} $first {B rise} $second]]
        set backward [::jetra::design::combine [dict create {B rise} $second {A rise} $first]]
        list [expr {$forward eq $backward}] [format %.6g [dict get [lindex $forward 0] s rise slew_20_80]] \
            [format %.6g [dict get [lindex $forward 0] s rise slew_10_90]] [format %.6g [dict get [lindex $forward 1] s rise]]
    } {1 2e-11 4e-11 1e-12}

    test design-library-no-side-table {a Liberty without a side table beside it fails with both paths} -body {
        set copy [file join $::test::stage::folder alone.lib]
        file copy -force $::test::stage::liberty $copy
        ::jetra::design::library [list $copy]
    } -returnCodes error -match glob -result {*alone.lib: has no side table of 10-90 slews beside it at *alone.slew_10_90.tcl}

    test design-liberty-senses {the Liberty reader gives each arc's timing_sense} {
        list [dict get $::test::stage::library senses {sky130_fd_sc_hd__nand2_1 Y B}] \
            [dict size [dict get $::test::stage::library senses]]
    } {negative_unate 9}

    test design-liberty-bad-sense {a timing_sense that Liberty does not know fails with the cell and pins} -body {
        set text [::char::slurp $::test::stage::liberty]
        set at [string first {timing_sense : "negative_unate";} $text]
        set path [file join $::test::stage::folder sense.lib]
        ::char::write $path [string replace $text $at [expr {$at + 31}] {timing_sense : "sideways";}]
        ::jetra::liberty::library $path
    } -returnCodes error -match glob -result {*sense.lib: sky130_fd_sc_hd__inv_1 A to Y has the timing_sense 'sideways'}

    test design-spef-escaped-net {a SPEF net whose name is escaped is the netlist's net of the name without escapes} {
        set spef [case_spef met1/s03_907919_light_fast]
        dict set spef nets {n\et} [dict get $spef nets net]
        dict unset spef nets net
        set results [::jetra::design::calculate [case_design met1/s03_907919_light_fast] $::test::stage::library $spef]
        dict get $results unwired
    } in

    test design-pin-name {a SPEF instance pin takes the divider in place of the delimiter, and escapes are dropped} {
        set spef [dict create delimiter :]
        list [::jetra::design::pin_name $spef _33_:A {kind I}] [::jetra::design::pin_name $spef {a\[2\]} {kind P}] \
            [::jetra::design::pin_name $spef top/u1:Y {kind I}]
    } {_33_/A {a[2]} top/u1/Y}

    puts "stage: the SDF writer"

    # A design of one port net and one cell net, with made-up results
    proc sdf_design {} {
        return [small {
            {a port a input} {u1/A cell a input}
            {u1/Y cell y output} {y port y output}
        }]
    }
    proc sdf_results {} {
        set stage [dict create pin [dict create delay 30e-12]]
        set fall [dict create pin [dict create delay 20e-12]]
        return [dict create left_out {} nets [dict create \
            a [dict create driver a kind port cell "" sinks u1/A stages {} interconnect {u1/A {rise 1e-12 fall 2e-12}}] \
            y [dict create driver u1/Y kind cell cell test_cell sinks y \
                stages [dict create {A rise} $stage {A fall} $fall] interconnect {y {rise 3e-12 fall 4e-12}}]]]
    }

    test sdf-text {interconnects hold rise then fall, and each IOPATH holds the output's rise then fall delay} {
        set text [::jetra::sdf::text [sdf_design] [sdf_results] 1e-9 4]
        list [regexp {\(INTERCONNECT a u1/A \(0\.0010:0\.0010:0\.0010\) \(0\.0020:0\.0020:0\.0020\)\)} $text] \
            [regexp {\(INTERCONNECT u1/Y y \(0\.0030:0\.0030:0\.0030\) \(0\.0040:0\.0040:0\.0040\)\)} $text] \
            [regexp {\(INSTANCE u1\)} $text] [regexp {\(CELLTYPE "test_cell"\)} $text] \
            [regexp {\(IOPATH A Y \(0\.0300:0\.0300:0\.0300\) \(0\.0200:0\.0200:0\.0200\)\)} $text] \
            [regexp {\(TIMESCALE 1ns\)} $text]
    } {1 1 1 1 1 1}

    test sdf-timescale-ps {a library in picoseconds writes its values in picoseconds} {
        set text [::jetra::sdf::text [sdf_design] [sdf_results] 1e-12 2]
        list [regexp {\(TIMESCALE 1ps\)} $text] [regexp {\(IOPATH A Y \(30\.00:30\.00:30\.00\)} $text]
    } {1 1}

    test sdf-escape {a bus bit and the divider are kept, and other marks are escaped} {
        list [::jetra::sdf::escape {a[2]}] [::jetra::sdf::escape top/u1] [::jetra::sdf::escape a.b]
    } {{a[2]} top/u1 {a\.b}}

    test sdf-digits {digits of 0 and of 13 fail, and 1 and 12 are taken} -body {
        list [catch {::jetra::sdf::text [sdf_design] [sdf_results] 1e-9 0}] \
            [catch {::jetra::sdf::text [sdf_design] [sdf_results] 1e-9 13}] \
            [catch {::jetra::sdf::text [sdf_design] [sdf_results] 1e-9 1}] \
            [catch {::jetra::sdf::text [sdf_design] [sdf_results] 1e-9 12}]
    } -result {1 1 0 0}

    test sdf-missing-net {a net that is neither computed nor left out fails with its name} -body {
        set results [sdf_results]
        dict unset results nets y
        ::jetra::sdf::text [sdf_design] $results 1e-9 4
    } -returnCodes error -result {the nets y have not been computed}

    test sdf-missing-edge {an arc with one edge computed fails with its instance and pins} -body {
        set results [sdf_results]
        dict unset results nets y stages {A fall}
        ::jetra::sdf::text [sdf_design] $results 1e-9 4
    } -returnCodes error -result {u1 A to Y: the fall delay has not been computed}

    test sdf-write-keeps-earlier {a write that fails leaves the earlier file of the same name as it was and no partial file} {
        set path [file join $::test::stage::folder keep.sdf]
        ::jetra::sdf::write $path [sdf_design] [sdf_results] 1e-9 4
        set before [::char::slurp $path]
        set results [sdf_results]
        dict set results nets y interconnect y fall NaN
        set code [catch {::jetra::sdf::write $path [sdf_design] $results 1e-9 4} message]
        list $code $message [expr {[::char::slurp $path] eq $before}] \
            [glob -nocomplain -directory $::test::stage::folder -tails .keep.sdf*]
    } {1 {y, u1/Y to y: the delay 'NaN' is not a number} 1 {}}
}
