# Benchmark of EDM against ngspice

namespace eval ::study::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        fixture tests/fixtures/comparator_registered/comparator_registered.spef
        fixture_load 1.5e-15
        cases tests/cases
        runs build/bench
        report doc/bench.md
        rd 3000.0
        tr 20e-12
        step 1e-12
        stop_factor 2.5
        stop_grain 100e-12
        repeats 5
        simulations 3
        models {two_segment pi}
        core_passes 100
        required_net met1/s23_1018785_heavy_fast
        required_load 2e-15
        required_ratio 3.0
        short_stop 3e-9
    }
}

if {[info commands ::study::ideal::net] eq ""} {
    source [file join $::study::bench::root study ideal.tcl]
}

# Give a setting
proc ::study::bench::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Print a progress line
proc ::study::bench::say {text} {
    puts "bench: $text"
    flush stdout
}

################################################################
# Nets

# Give a name that ngspice and the file system both take, from any SPEF
# node or net name
proc ::study::bench::plain {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# Give a net of the benchmark: its tree and moments for EDM, and the SPICE
# lines of the same tree with its driver node and the SPICE node of each
# sink
proc ::study::bench::entry {name workload tree lines driver sinks} {
    set moments [::jetra::moments::compute $tree]
    if {[lsort [dict keys $sinks]] ne [lsort [dict get $tree sinks]]} {
        error "$name: the deck's sinks [lsort [dict keys $sinks]] are not the tree's [lsort [dict get $tree sinks]]"
    }
    return [dict create name $name workload $workload tree $tree moments $moments \
        nodes [llength [dict get $tree order]] lines $lines driver $driver sinks $sinks \
        stop [stop $tree $moments] settles 1]
}

# Give every net of the routed fixture, each sink at the fixture's load.
# The SPEF's own elements are written as SPICE lines, with a capacitor at
# each sink for its load.
proc ::study::bench::fixture {path} {
    set load [setting fixture_load]
    set found {}
    dict for {net record} [dict get [::jetra::spef::read $path] nets] {
        set name fixture/$net
        set pins [dict create]
        foreach sink [dict get $record sinks] {
            dict set pins $sink [dict create rise $load fall $load]
        }
        set tree [::jetra::tree::build $net $record $pins rise]

        # Name each node once, and refuse two that ngspice would read as
        # one, which ignores case
        set spice [dict create]
        set taken [dict create]
        foreach node [dict get $tree order] {
            set plain n_[plain $node]
            if {[dict exists $taken [string tolower $plain]]} {
                error "$name: the nodes $node and [dict get $taken [string tolower $plain]] are both $plain in the deck"
            }
            dict set taken [string tolower $plain] $node
            dict set spice $node $plain
        }

        # Write the resistors, the wire's capacitors and the sink loads
        set lines {}
        set count 0
        foreach resistor [dict get $record resistors] {
            lassign $resistor from to ohms
            lappend lines "r[incr count] [dict get $spice $from] [dict get $spice $to] [format %.10g $ohms]"
        }
        set count 0
        dict for {node farads} [dict get $record capacitance] {
            if {$farads > 0.0} {
                lappend lines "c[incr count] [dict get $spice $node] 0 [format %.10g $farads]"
            }
        }
        set sinks [dict create]
        foreach sink [dict get $record sinks] {
            lappend lines "cpin_[dict get $spice $sink] [dict get $spice $sink] 0 [format %.10g $load]"
            dict set sinks $sink [dict get $spice $sink]
        }
        lappend found [entry $name fixture $tree $lines [dict get $spice [dict get $tree root]] $sinks]
    }
    return $found
}

# Give a committed case's net, each sink at its receiver's rise
# capacitance or, where a load is given, at that load. The deck takes the
# case's net.sp with the receivers' capacitors, as the reference runs write
# it.
proc ::study::bench::committed {folder name seconds {load ""}} {
    set case [::study::reference::case $folder $name $seconds]
    lassign [::study::ideal::net $folder $case] net record pins
    if {$load ne ""} {
        dict for {pin values} $pins {
            dict set pins $pin [dict create rise $load fall $load]
        }
        set receivers {}
        foreach receiver [dict get $case receivers] {
            lappend receivers [dict merge $receiver [dict create rise $load fall $load]]
        }
        dict set case receivers $receivers
        set name "$name at [format %g [expr {$load * 1e15}]] fF"
    }
    set tree [::jetra::tree::build $net $record $pins rise]
    set sinks [dict create]
    foreach receiver [dict get $case receivers] node [::study::reference::sink_nodes $case] {
        dict set sinks [dict get $receiver instance]:[dict get $receiver pin] $node
    }
    set driver driver_[dict get $case driver output]
    if {[dict get $tree root] ne [string map {_ :} $driver]} {
        error "$name: the tree's driver pin is [dict get $tree root], where net.sp drives $driver"
    }
    return [entry $name [expr {$load eq "" ? [dict get $case workload] : "required"}] $tree \
        [::study::reference::loaded $case rise] $driver $sinks]
}

# Give the transient's stop time of a net: the stop factor times the
# slowest sink's Elmore delay from the source, which is tr plus Rd times
# the net's load plus the sink's Elmore delay in the net, rounded up
proc ::study::bench::stop {tree moments} {
    set load [lindex [dict get $moments [dict get $tree root] moments] 0]
    set slowest 0.0
    foreach sink [dict get $tree sinks] {
        set slowest [expr {max($slowest, [dict get $moments $sink elmore])}]
    }
    set elmore [expr {[setting tr] + [setting rd] * $load + $slowest}]
    set grain [setting stop_grain]
    return [expr {ceil([setting stop_factor] * $elmore / $grain) * $grain}]
}

################################################################
# ngspice

# Give a net's deck: the exponential source behind Rd at the driver node,
# the net, a transient of 1 ps steps, and for each sink its 50% delay from
# the source's 50% crossing and its 90% crossing
proc ::study::bench::deck {net} {
    set spice ::study::reference::spice
    set lines [list "* jetra bench: [dict get $net name], [dict get $net nodes] nodes" ".option acct" \
        "vsource source 0 exp(0 1 0 [$spice [setting tr]] 1 1)" \
        "rsource source [dict get $net driver] [$spice [setting rd]]"]
    lappend lines {*}[dict get $net lines]
    lappend lines ".tran [$spice [setting step]] [$spice [dict get $net stop]]"

    # Measure each sink in the order of its tree name
    set index 0
    foreach sink [lsort [dict keys [dict get $net sinks]]] {
        set node [dict get $net sinks $sink]
        incr index
        lappend lines ".meas tran delay_$index trig v(source) val=0.5 rise=1 targ v($node) val=0.5 rise=1"
        if {[dict get $net settles]} {
            lappend lines ".meas tran settle_$index when v($node)=0.9 rise=1"
        }
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Give the transient analysis time in seconds from ngspice's .option acct
# report. The report must hold the line once, with a positive number.
proc ::study::bench::acct {log} {
    set found [regexp -all -inline -line {^\s*Transient analysis time\s*=\s*(\S*)\s*$} $log]
    if {[llength $found] == 0} {
        error "the log has no line 'Transient analysis time = ...' of .option acct"
    }
    if {[llength $found] != 2} {
        error "the log has [expr {[llength $found] / 2}] lines 'Transient analysis time = ...', where one run gives one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || !($value > 0.0)} {
        error "the transient analysis time '$value' is no positive number"
    }
    return $value
}

# Give each sink's 50% delay from the log, in the order of the deck's
# measures. Every sink must have crossed 50% and 90% within the transient,
# and an error line of ngspice fails the run.
proc ::study::bench::measured {log count {settles 1}} {
    set error [lindex [regexp -nocase -inline $::char::measure::errors $log] 0]
    if {$error ne ""} {
        error "ngspice: [string trim $error]"
    }
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $log] {
        dict set values [string tolower $name] $value
    }
    set delays {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach measure [expr {$settles ? [list delay_$index settle_$index] : [list delay_$index]}] {
            if {![dict exists $values $measure] || ![string is double -strict [dict get $values $measure]]} {
                error "the log has no number for the measure $measure"
            }
        }
        lappend delays [dict get $values delay_$index]
    }
    return $delays
}

# Run ngspice on a net's deck in its own folder, runs times, and give a
# dict of analysis (the median transient analysis time that ngspice
# reports), process (the median wall time of the process around exec) and
# delays (each sink's, in the deck's order). The folder's .spiceinit holds
# ngspice to one thread, and the last run's log stays in the folder.
proc ::study::bench::simulate {net folder runs} {
    variable root
    file delete -force $folder
    file mkdir $folder
    ::char::write [file join $folder deck.sp] [deck $net]
    ::char::write [file join $folder .spiceinit] [::char::slurp [file join $root char templates spiceinit]]
    set log [file join $folder deck.log]
    set analyses {}
    set processes {}
    for {set run 0} {$run < $runs} {incr run} {
        set here [pwd]
        cd $folder
        try {
            set started [clock microseconds]
            set code [catch {exec {*}$::char::run::simulator deck.sp >& deck.log} message]
            lappend processes [expr {([clock microseconds] - $started) / 1e6}]
        } finally {
            cd $here
        }
        if {$code} {
            error "[dict get $net name]: ngspice failed: $message (see $log)"
        }
        set text [::char::slurp $log]
        if {[catch {
            lappend analyses [acct $text]
            set delays [measured $text [dict size [dict get $net sinks]] [dict get $net settles]]
        } message]} {
            error "[dict get $net name]: $message (see $log)"
        }
    }
    return [dict create analysis [::study::ideal::median $analyses] process [::study::ideal::median $processes] delays $delays]
}

################################################################
# Jetra

# Time the EDM pass on a net, repeats times, and give the median time in
# seconds with the last pass's result. The pass gives crossings at the
# driver pin and the sinks, as a stage asks for them.
proc ::study::bench::timed {net model repeats} {
    set tree [dict get $net tree]
    set moments [dict get $net moments]
    set rd [setting rd]
    set tr [setting tr]
    set measured [::jetra::stage::measured $tree]
    set times {}
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        set started [clock microseconds]
        set pass [::jetra::edm::pass $tree $moments $rd $tr $model "" $measured]
        lappend times [expr {([clock microseconds] - $started) / 1e6}]
    }
    set median [::study::ideal::median $times]
    if {!($median > 0.0)} {
        error "[dict get $net name]: the EDM pass took less than the clock's microsecond"
    }
    return [list $median $pass]
}

# Give the worst relative difference of EDM's sink delays against
# ngspice's, in percent, with its sign
proc ::study::bench::difference {net pass delays} {
    set errors [lmap sink [lsort [dict keys [dict get $net sinks]]] reference $delays {
        ::study::ideal::relative [dict get $pass nodes $sink delay] $reference "[dict get $net name] $sink"
    }]
    return [::study::ideal::worst $errors]
}

# Time the SPEF reader, then trees, moments, pi models, Elmore delays and
# two-segment models over every net of a SPEF, passes times
proc ::study::bench::core {path passes} {
    set load [setting fixture_load]
    set started [clock microseconds]
    set spef [::jetra::spef::read $path]
    set read [expr {([clock microseconds] - $started) / 1e6}]
    set nodes 0
    set started [clock microseconds]
    for {set pass 0} {$pass < $passes} {incr pass} {
        dict for {name record} [dict get $spef nets] {
            set pins [dict create]
            foreach sink [dict get $record sinks] {
                dict set pins $sink [dict create rise $load fall $load]
            }
            set tree [::jetra::tree::build $name $record $pins rise]
            set moments [::jetra::moments::compute $tree]
            ::jetra::moments::two_segment [dict get $moments [dict get $tree root] moments]
            incr nodes [dict size $moments]
        }
    }
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    return [dict create nets [dict size [dict get $spef nets]] read $read passes $passes \
        nodes $nodes seconds $seconds rate [expr {$nodes / $seconds}]]
}

################################################################
# Figures

# Give the median and the worst ratio of a list, the worst being the
# lowest, where EDM is least ahead of ngspice
proc ::study::bench::summary {ratios} {
    if {[llength $ratios] == 0} {
        error "a summary of no ratios"
    }
    return [dict create median [::study::ideal::median $ratios] worst [tcl::mathfunc::min {*}$ratios]]
}

# Give each workload's figures over rows of one pin model: nets, nodes,
# the median and worst ratio, EDM's and ngspice's time a node, the nets
# where the pi model stood in, and the worst delay difference
proc ::study::bench::workloads {rows model} {
    set groups [dict create]
    set found [dict create]
    foreach row $rows {
        if {[dict get $row model] ne $model || [dict get $row workload] in {required short}} {
            continue
        }
        dict lappend groups [dict get $row workload] $row
    }
    dict for {workload members} $groups {
        set nodes [tcl::mathop::+ {*}[lmap row $members {dict get $row nodes}]]
        set jetra [tcl::mathop::+ {*}[lmap row $members {dict get $row jetra}]]
        set analysis [tcl::mathop::+ {*}[lmap row $members {dict get $row analysis}]]
        set figures [summary [lmap row $members {dict get $row ratio}]]
        dict set figures nets [llength $members]
        dict set figures nodes $nodes
        dict set figures edm_node [expr {$jetra / $nodes}]
        dict set figures ngspice_node [expr {$analysis / $nodes}]
        dict set figures fallback [llength [lmap row $members {expr {[dict get $row used] ne $model ? 1 : [continue]}}]]
        dict set figures difference [::study::ideal::worst [lmap row $members {dict get $row difference}]]
        dict set found $workload $figures
    }
    return $found
}

# Give the run's provenance: the commit, whether tracked files differ from
# it, the date, the processor, the cores online and those this process may
# run on, the one-minute load average and ngspice's version
proc ::study::bench::provenance {} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changed [string trim [exec git -C $root status --porcelain --untracked-files=no]]
    set processor ""
    foreach line [split [::char::slurp /proc/cpuinfo] \n] {
        if {[regexp {^model name\s*:\s*(.*)$} $line -> processor]} {
            break
        }
    }
    if {$processor eq ""} {
        error "/proc/cpuinfo names no processor"
    }
    set online [string trim [::char::slurp /sys/devices/system/cpu/online]]
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)\s*$} [::char::slurp /proc/[pid]/status] -> allowed]} {
        error "/proc/[pid]/status gives no Cpus_allowed_list"
    }
    set load [lindex [::char::slurp /proc/loadavg] 0]
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]
    if {$version eq ""} {
        error "ngspice --version names no version"
    }
    return [dict create commit $commit changed [expr {$changed ne ""}] \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] processor [string trim $processor] \
        online $online allowed $allowed pinned [expr {$allowed ne $online}] load $load version $version]
}

################################################################
# Report

# Format seconds as milliseconds
proc ::study::bench::ms {seconds} {
    return [format %.3f [expr {$seconds * 1e3}]]
}

# Give a pin model's name in the report
proc ::study::bench::title {model} {
    return [dict get {pi π two_segment two-segment} $model]
}

# Give a row's cells: net, nodes, pin model, Jetra's time, ngspice's
# analysis and process times, the ratio and the worst delay difference.
# The pin model reads "pi for two_segment" where the pi model stood in.
proc ::study::bench::cells {row} {
    set model [dict get $row used]
    if {$model ne [dict get $row model]} {
        set model "$model for [dict get $row model]"
    }
    return [list [dict get $row name] [dict get $row nodes] $model [ms [dict get $row jetra]] \
        [ms [dict get $row analysis]] [ms [dict get $row process]] [format %.2f [dict get $row ratio]] \
        [format %+.2f [dict get $row difference]]]
}

# Give a row of the report's per-net tables
proc ::study::bench::line {row} {
    set cells [cells $row]
    lset cells 0 "`[lindex $cells 0]`"
    lset cells 2 [string map {pi π two_segment two-segment} [lindex $cells 2]]
    return "| [join $cells { | }] |"
}

# Give the report's lines
proc ::study::bench::report {rows figures core run options} {
    set models [dict get $options models]
    set first [lindex $models 0]
    set commit [dict get $run commit]
    if {[dict get $run changed]} {
        append commit " with uncommitted changes"
    }
    if {[dict get $run pinned]} {
        set pinning "pinned to cores [dict get $run allowed] of [dict get $run online]"
    } else {
        set pinning "none, all cores [dict get $run online] allowed"
    }
    set required [setting required_net]
    set needed [setting required_ratio]
    set named [join [lmap model $models {string cat "the [title $model] pin model"}] " and again with "]

    # Design and method
    set lines [list "# EDM against ngspice" "" "\`make bench\` writes this file. Change \`study/bench.tcl\` and run it again rather than editing the file." ""]
    lappend lines "The benchmark times Jetra's exponential delay metric (EDM) against ngspice on the same RC nets, in one run on one machine. Each net is driven by the source 1 - exp(-t/tr) behind a resistor Rd, with tr of [format %g [expr {[setting tr] * 1e12}]] ps and Rd of [format %g [expr {[setting rd] / 1e3}]] kΩ. The nets are those of the routed fixture, each sink loaded with [format %g [expr {[setting fixture_load] * 1e15}]] fF, and every committed case of the \`met1\` and \`thesis018\` workloads, each sink loaded with its receiver's rise capacitance." ""
    lappend lines "Jetra's time for a net is that of \`::jetra::edm::pass\` with $named, with the net's tree and moments computed beforehand. The pass fits every node and gives the crossings of the driver pin and the sinks, as a stage asks for them. It is the median of [dict get $options repeats] passes." ""
    lappend lines "ngspice simulates each net in a deck of its own, with the source as an \`EXP\` source behind Rd, the net's resistors and capacitors, ngspice's default tolerances and \`.option acct\`. The transient runs at steps of [format %g [expr {[setting step] * 1e12}]] ps to [format %g [setting stop_factor]] times the slowest sink's Elmore delay from the source. ngspice's analysis time is the \`Transient analysis time\` that \`.option acct\` reports, and its process time is the wall time of the whole process. Each is the median of [dict get $options simulations] runs, one process at a time on one thread." ""
    lappend lines "The ratio of a net is ngspice's analysis time over Jetra's time, so a ratio above 1 means that EDM is faster. The worst ratio of a workload is its lowest." ""

    # Running
    lappend lines "## Running it" "" "You run the benchmark from the project's root." "" "\`\`\`" "export PDK_ROOT=/opt/pdk" "make bench" "\`\`\`" ""
    lappend lines "It takes each net in turn, runs its ngspice deck and then times Jetra on it, so that the two never run at once and both see the machine's load of the same moment. It prints its progress, then a line for each net and pin model and the summary of each workload, and writes this file. The decks and ngspice's logs stay in \`[setting runs]\`." ""
    lappend lines "An ngspice run that fails, a sink that does not pass 90% within the transient, or a log without the transient analysis time stops the benchmark with an error." ""
    lappend lines "Run it on an otherwise quiet machine. On a loaded machine the analysis time of one deck has varied by a factor of two from run to run. You pin the benchmark to one core with \`taskset -c 2 make bench\`, and this file records the pinning." ""

    # Provenance
    lappend lines "## This run" "" "| item | value |" "|---|---|"
    lappend lines "| commit | $commit |" "| date | [dict get $run date] |" "| processor | [dict get $run processor] |" \
        "| core pinning | $pinning |" "| load average, one minute, at the start and the end | [dict get $run load] and [dict get $run load_end] |" \
        "| ngspice | [dict get $run version] |" ""

    # Workloads
    lappend lines "## Results" "" "EDM's time a node is Jetra's time over all nets of a workload divided by their nodes, and ngspice's time a node is its analysis time divided in the same way. The worst delay difference is EDM's sink delay against ngspice's, in percent, at the sink where the two differ most. It shows that both computed the same nets." ""
    lappend lines "| workload | pin model | nets | nodes | median ratio | worst ratio | EDM time a node (µs) | ngspice time a node (µs) | worst delay difference (%) |" "|---|---|---|---|---|---|---|---|---|"
    foreach model $models {
        dict for {workload values} [dict get $figures $model] {
            lappend lines "| $workload | [title $model] | [dict get $values nets] | [dict get $values nodes] | [format %.2f [dict get $values median]] | [format %.2f [dict get $values worst]] | [format %.1f [expr {[dict get $values edm_node] * 1e6}]] | [format %.1f [expr {[dict get $values ngspice_node] * 1e6}]] | [format %+.2f [dict get $values difference]] |"
        }
    }
    lappend lines ""

    # Required case
    set header "| net | nodes | pin model | Jetra (ms) | ngspice analysis (ms) | ngspice process (ms) | ratio | worst delay difference (%) |"
    set rule "|---|---|---|---|---|---|---|---|"
    set nodes [lindex [lmap row $rows {expr {[dict get $row name] eq $required ? [dict get $row nodes] : [continue]}}] 0]
    set load [format %g [expr {[setting required_load] * 1e15}]]
    set stop [lindex [lmap row $rows {expr {[dict get $row workload] eq "required" ? [dict get $row stop] : [continue]}}] 0]
    lappend lines "## The $nodes-node case" "" "The design requires EDM to be at least [format %g $needed] times faster than ngspice's analysis on \`$required\`, which has $nodes nodes, with each sink at $load fF, from the source above. The table gives that net at $load fF, which the requirement judges, and at its receivers' capacitances as in its workload." "" $header $rule
    set verdicts {}
    foreach row $rows {
        if {[dict get $row workload] eq "required"} {
            lappend lines [line $row]
            set verdict [expr {[dict get $row ratio] >= $needed ? "meets the requirement" : "misses the requirement"}]
            lappend verdicts "At $load fF with the [title [dict get $row model]] pin model the ratio is [format %.2f [dict get $row ratio]], which $verdict."
        }
    }
    foreach row $rows {
        if {[dict get $row name] eq $required || [dict get $row workload] eq "short"} {
            lappend lines [line $row]
        }
    }
    set short [format %g [expr {[setting short_stop] * 1e9}]]
    lappend lines "" "ngspice's transient on the net at $load fF runs to [format %g [expr {$stop * 1e9}]] ns, past the last sink's 90% crossing, so that it gives the 10-90 slews that EDM gives. Cut at $short ns, the transient gives the sinks' 50% delays but not their 90% crossings, and the rows \"to $short ns\" give the ratio against that shorter run." "" [join $verdicts " "] ""

    # Fixture nets
    lappend lines "## The fixture's nets" ""
    lappend lines "The table gives the [title $first] pin model. A pin model of \"π for two-segment\" means that the two-segment fit failed and the π model stood in." "" $header $rule
    foreach row $rows {
        if {[dict get $row workload] eq "fixture" && [dict get $row model] eq $first} {
            lappend lines [line $row]
        }
    }
    lappend lines ""

    # Reader and moments
    lappend lines "## Reader and moments" "" "The benchmark also reads the fixture's SPEF and computes every net's tree, moments, π models, Elmore delays and two-segment model [dict get $core passes] times, each sink at [format %g [expr {[setting fixture_load] * 1e15}]] fF." ""
    lappend lines "| step | figure |" "|---|---|"
    lappend lines "| reading [dict get $core nets] nets | [format %.3f [dict get $core read]] s |" \
        "| trees, moments and models | [format %.0f [dict get $core rate]] nodes a second |" ""
    return $lines
}

################################################################
# Main

# Run the benchmark on the fixture and every committed case, or on the
# listed cases
proc ::study::bench::main {arguments} {
    variable root
    set options [dict create -repeats [setting repeats] -simulations [setting simulations] -models [setting models] -list "" -out "" -runs ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option]} {
            error "unknown option $option; use -repeats N, -simulations N, -models LIST, -list FILE, -out FILE or -runs DIR"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    foreach option {-repeats -simulations} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < 1} {
            error "$option is '$value'; give a count of 1 or more"
        }
    }
    set repeats [dict get $options -repeats]
    set simulations [dict get $options -simulations]
    set models [dict get $options -models]
    if {[llength $models] == 0 || [llength [lsort -unique $models]] != [llength $models]} {
        error "the pin models '$models' are no list of pi and two_segment"
    }
    foreach model $models {
        if {$model ni {pi two_segment}} {
            error "the pin model '$model' is neither pi nor two_segment"
        }
    }
    set out [file normalize [expr {[dict get $options -out] eq "" ? [file join $root [setting report]] : [dict get $options -out]}]]
    set runs [file normalize [expr {[dict get $options -runs] eq "" ? [file join $root [setting runs]] : [dict get $options -runs]}]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set started [clock milliseconds]
    set run [provenance]
    say "commit [dict get $run commit][expr {[dict get $run changed] ? " with uncommitted changes" : ""}], [dict get $run version], cores [dict get $run allowed] of [dict get $run online]"

    # Time the reader and the moments
    set fixture [file join $root [setting fixture]]
    set core [core $fixture [setting core_passes]]
    say "read [dict get $core nets] nets of [file tail $fixture] in [format %.3f [dict get $core read]] s"
    say "[dict get $core passes] passes, [dict get $core nodes] nodes in [format %.3f [dict get $core seconds]] s, [format %.0f [dict get $core rate]] nodes a second for trees, moments, pi models, Elmore delays and two-segment models"

    # Read the nets
    set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    set seconds [::char::header::seconds $header]
    set folder [file join $root [setting cases]]
    set nets [fixture $fixture]
    if {[dict get $options -list] ne ""} {
        set names [::study::reference::listed [dict get $options -list]]
    } else {
        set names [::study::reference::committed $folder]
    }
    foreach name $names {
        lappend nets [committed $folder $name $seconds]
    }
    if {[setting required_net] ni [lmap net $nets {dict get $net name}]} {
        error "[setting required_net], which the report must give, is not among the nets"
    }

    # Add the required net again with each sink at the required load, the
    # net on which EDM must be three times faster than ngspice
    lappend nets [committed $folder [setting required_net] $seconds [setting required_load]]

    # Add it once more with the transient cut at the short stop, which gives
    # the sinks' 50% delays but not their 90% crossings
    set short [lindex $nets end]
    dict set short name "[dict get $short name] to [format %g [expr {[setting short_stop] * 1e9}]] ns"
    dict set short workload short
    dict set short stop [setting short_stop]
    dict set short settles 0
    lappend nets $short
    set total [llength $nets]
    say "$total nets, [tcl::mathop::+ {*}[lmap net $nets {dict get $net nodes}]] nodes, the fixture's and [llength $names] cases'"

    # Run ngspice on each net, one process at a time, then time EDM on the
    # same net. The two never run at once, and both see the machine's load
    # of the same moment.
    set rows {}
    set count 0
    set folders [dict create]
    set spent [dict create ngspice 0 edm 0]
    foreach net $nets {
        set name [dict get $net name]
        set workload [dict get $net workload]
        set folder [file join $runs [plain $workload] [plain [string range $name [string length $workload/] end]]]
        if {[dict exists $folders $folder]} {
            error "$name and [dict get $folders $folder] would share the run folder $folder"
        }
        dict set folders $folder $name
        set begin [clock milliseconds]
        set ngspice [simulate $net $folder $simulations]
        dict incr spent ngspice [expr {[clock milliseconds] - $begin}]

        set begin [clock milliseconds]
        foreach model $models {
            lassign [timed $net $model $repeats] jetra pass
            lappend rows [dict create name $name workload $workload nodes [dict get $net nodes] stop [dict get $net stop] \
                model $model used [dict get $pass model] jetra $jetra \
                analysis [dict get $ngspice analysis] process [dict get $ngspice process] \
                ratio [expr {[dict get $ngspice analysis] / $jetra}] \
                difference [difference $net $pass [dict get $ngspice delays]]]
        }
        dict incr spent edm [expr {[clock milliseconds] - $begin}]
        if {[incr count] % 25 == 0 || $count == $total} {
            say "$count of $total nets, [format %.1f [expr {[dict get $spent ngspice] / 1000.0}]] s in ngspice and [format %.1f [expr {[dict get $spent edm] / 1000.0}]] s in EDM"
        }
    }
    dict set run load_end [lindex [::char::slurp /proc/loadavg] 0]

    # Print each net and each workload
    say [format "%-36s %5s %-26s %10s %10s %10s %8s %8s" net nodes "pin model" "Jetra ms" "ng an. ms" "ng proc ms" ratio "delay %"]
    foreach row $rows {
        say [format "%-36s %5s %-26s %10s %10s %10s %8s %8s" {*}[lmap cell [cells $row] {string trim $cell `}]]
    }
    set figures [dict create]
    foreach model $models {
        dict set figures $model [workloads $rows $model]
        dict for {workload values} [dict get $figures $model] {
            say "$workload, $model pin model: [dict get $values nets] nets, [dict get $values nodes] nodes, ratio median [format %.2f [dict get $values median]] worst [format %.2f [dict get $values worst]], EDM [format %.1f [expr {[dict get $values edm_node] * 1e6}]] us a node, ngspice [format %.1f [expr {[dict get $values ngspice_node] * 1e6}]] us a node, pi for the model on [dict get $values fallback] nets, worst delay difference [format %+.2f [dict get $values difference]]%"
        }
    }

    # Write the report
    set lines [report $rows $figures $core $run [dict create models $models repeats $repeats simulations $simulations]]
    file mkdir [file dirname $out]
    ::char::write $out "[join $lines \n]\n"
    say "wrote $out in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::bench::main $argv} message]} {
        puts stderr "bench: error: $message"
        exit 1
    }
}
