# max_capacitance search

namespace eval ::test::search {
    namespace import ::tcltest::test

    # Give transitions that grow linearly with load, in seconds
    proc linear {intercept slope loads pass} {
        set found {}
        foreach load $loads {
            lappend found [expr {$intercept + $slope * $load}]
        }
        return $found
    }

    # Give the larger of two linear curves at each load
    proc larger {first second loads pass} {
        set found {}
        foreach a [linear {*}$first $loads $pass] b [linear {*}$second $loads $pass] {
            lappend found [expr {max($a, $b)}]
        }
        return $found
    }

    # A cell whose transition reaches 1.5 ns at 181.25 fF
    variable limit 1.5e-9
    variable curve {0.05e-9 8e-9}
    variable exact [expr {(1.5e-9 - 0.05e-9) / 8e-9}]

    test search-bracket {the bracket holds the exact load and is under 0.2% wide after three passes of 20 loads} {
        lassign [::char::narrow 0.0005 10 20 3 [list [namespace current]::linear {*}$curve] $limit] low high
        list [expr {$low <= $exact && $exact < $high}] [expr {$high / $low < 1.002}]
    } {1 1}

    test search-just-past {the transition at max_capacitance is within the limit, and 0.2% past it over} {
        lassign [::char::narrow 0.0005 10 20 3 [list [namespace current]::linear {*}$curve] $limit] low high
        lassign [linear {*}$curve [list $low [expr {$low * 1.002}]] 0] at past
        list [expr {$at <= $limit}] [expr {$past > $limit}]
    } {1 1}

    test search-limit-equal {a load whose transition equals the limit is within it} {
        lassign [::char::narrow 0.25 4 3 1 [list [namespace current]::linear 0 1e-9] 1e-9] low high
        list $low $high
    } {1 2}

    test search-worst-both-orders {the weaker of two curves decides, in either order} {
        set weak {0.05e-9 10e-9}
        set first [::char::narrow 0.0005 10 20 3 [list [namespace current]::larger $curve $weak] $limit]
        set second [::char::narrow 0.0005 10 20 3 [list [namespace current]::larger $weak $curve] $limit]
        set exact [expr {(1.5e-9 - 0.05e-9) / 10e-9}]
        list [expr {$first eq $second}] [expr {[lindex $first 0] <= $exact && $exact < [lindex $first 1]}]
    } {1 1}

    test search-light-load-over {a cell over the limit at its lightest load fails} -body {
        ::char::narrow 0.0005 10 20 3 [list [namespace current]::linear 2e-9 1e-9] $limit
    } -returnCodes error -match glob -result {*lightest load*already exceeds*}

    test search-never-over {a cell within the limit at the heaviest load fails} -body {
        ::char::narrow 0.0005 10 20 3 [list [namespace current]::linear 0 1e-12] $limit
    } -returnCodes error -match glob -result {*stays within the limit*}

    test search-short-measure {a measure that gives too few transitions fails} -body {
        ::char::narrow 0.0005 10 20 1 [list apply {{loads pass} {return {1e-9}}}] $limit
    } -returnCodes error -match glob -result {*1 transitions for 22 loads*}

    # The worst transition over chains and slews, with simulation stood in for
    proc stand_in {values body} {
        rename ::char::simulate ::test::search::simulate
        rename ::char::entries ::test::search::entries
        proc ::char::simulate {requests label stage context} {}
        variable table $values
        proc ::char::entries {chain slew load ohms context} {
            dict create transition [dict get $::test::search::table "[dict get $chain name] $slew $load"]
        }
        try {
            return [uplevel 1 $body]
        } finally {
            rename ::char::simulate {}
            rename ::char::entries {}
            rename ::test::search::simulate ::char::simulate
            rename ::test::search::entries ::char::entries
        }
    }

    foreach {order values} {
        first {a 0.01 1 1e-9 a 1.5 1 2e-9 b 0.01 1 3e-9 b 1.5 1 1.2e-9 a 0.01 2 4e-9 a 1.5 2 2e-9 b 0.01 2 1e-9 b 1.5 2 2e-9}
        second {a 0.01 1 3e-9 a 1.5 1 1.2e-9 b 0.01 1 1e-9 b 1.5 1 2e-9 a 0.01 2 1e-9 a 1.5 2 2e-9 b 0.01 2 4e-9 b 1.5 2 2e-9}
    } {
        test search-worst-$order "the worst transition over chains and slews is taken ($order order)" {
            set table [dict create]
            foreach {chain slew load value} $values {
                dict set table "$chain $slew $load" $value
            }
            set ::char::search [dict create chains {{name a cell x out_edge rise levels {0.5 0.5 0.2 0.8}} {name b cell x out_edge fall levels {0.5 0.5 0.2 0.8}}} \
                context {seconds 1e-9 farads 1e-12 derate 1.0} limit 2.5e-9 slews {0.01 1.5} ohms {a 1 b 1}]
            stand_in $table {::char::worst {1 2} 1}
        } {3e-9 4e-9}
    }
}
