# Side table reader

namespace eval ::jetra::side {
    variable keys {
        library liberty_sha256 time_unit capacitive_load_unit
        slew_lower_threshold_pct slew_upper_threshold_pct
        tail_lower_threshold_pct tail_upper_threshold_pct cells
    }
    variable thresholds {slew {10 90} tail {50 90}}
    variable kinds {
        rise_transition {rise slew_10_90} fall_transition {fall slew_10_90}
        rise_tail {rise tail} fall_tail {fall tail}
    }
}

# Tell whether a word is a finite decimal number
proc ::jetra::side::number {word} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    return [expr {abs([value $word]) < Inf}]
}

# Give a decimal word as a double. Read it with scan, since expr takes a
# word with a leading zero, such as 012, for an octal integer.
proc ::jetra::side::value {word} {
    return [scan $word %e]
}

# Give a unit such as 1ns or {1 pf} in seconds or farads, where letter is
# s or f
proc ::jetra::side::unit {unit letter what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set text [string tolower [join $unit ""]]
    if {![regexp "^(.+?)(\[fpnum\]?)$letter\$" $text -> count prefix] || ![number $count] || [value $count] <= 0} {
        error "$what is '$unit', which is not a unit of $letter"
    }
    return [expr {[value $count] * [dict get $scales $prefix]}]
}

# Give a value that must be a dict with at least one key and no key given
# twice, or fail with what names it
proc ::jetra::side::nested {value what} {
    if {![string is list $value] || [llength $value] % 2 != 0} {
        error "$what is not a dict"
    }
    if {[llength $value] == 0} {
        error "$what is empty"
    }
    if {[dict size $value] * 2 != [llength $value]} {
        set seen {}
        foreach {key -} $value {
            if {$key in $seen} {
                error "$what gives $key twice"
            }
            lappend seen $key
        }
    }
    return $value
}

# Check one table {index_1 I index_2 J values V}: numbers only, strictly
# rising indexes, one row for each point of index_1 with one entry for each
# point of index_2, and values above zero
proc ::jetra::side::check {table what} {
    # Check the keys
    foreach key [dict keys $table] {
        if {$key ni {index_1 index_2 values}} {
            error "$what has the unknown key $key"
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "$what has no $key"
        }
        if {![string is list [dict get $table $key]]} {
            error "$what has a $key that is not a list"
        }
    }

    # Check the words
    foreach row [dict get $table values] {
        if {![string is list $row]} {
            error "$what has the row '$row', which is not a list"
        }
    }
    foreach value [concat [dict get $table index_1] [dict get $table index_2] {*}[dict get $table values]] {
        if {![number $value]} {
            error "$what holds '$value', which is not a number"
        }
    }

    # Check the indexes
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {[llength $index] < 1} {
            error "$what has an empty $key"
        }
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {[value $high] <= [value $low]} {
                error "$what has $key values that do not rise: $low then $high"
            }
        }
    }

    # Check the rows
    set rows [dict get $table values]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "$what has [llength $rows] rows for [llength [dict get $table index_1]] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "$what has a row of [llength $row] entries for [llength [dict get $table index_2]] points of index_2"
        }
        foreach value $row {
            if {[value $value] <= 0} {
                error "$what holds the time $value, which is not above zero"
            }
        }
    }
}

# Read a side table file. Gives a dict of library, liberty_sha256,
# time_unit, capacitive_load_unit, the slew and tail thresholds and cells,
# which maps cell, output pin, related pin and table kind to
# {index_1 I index_2 J values V}, with the numbers as the file writes them.
# A missing file, a garbled dict, a missing, unknown or repeated key, other
# thresholds, a unit that is not one, a word that is not a number and a
# table whose shape does not fit its indexes fail.
proc ::jetra::side::read {path} {
    variable keys
    variable thresholds
    variable kinds
    if {![file readable $path]} {
        error "side table $path cannot be read"
    }
    set channel [::open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # Drop the comment lines
    set body [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "side table $path is not a Tcl dict"
    }
    nested $body "side table $path"

    # Check the keys
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "side table $path has no $key"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            error "side table $path has the unknown key $key"
        }
    }
    if {![regexp {^[0-9a-f]{64}$} [dict get $body liberty_sha256]]} {
        error "side table $path has the liberty_sha256 '[dict get $body liberty_sha256]', which is not 64 lower case hex digits"
    }
    unit [dict get $body time_unit] s "side table $path: time_unit"
    unit [dict get $body capacitive_load_unit] f "side table $path: capacitive_load_unit"

    # Check the thresholds
    dict for {quantity bounds} $thresholds {
        lassign $bounds low high
        set lower [dict get $body ${quantity}_lower_threshold_pct]
        set upper [dict get $body ${quantity}_upper_threshold_pct]
        if {![number $lower] || ![number $upper] || [value $lower] != $low || [value $upper] != $high} {
            error "side table $path holds ${quantity}s from $lower% to $upper%, not $low% to $high%"
        }
    }

    # Check the tables
    set cells [dict create]
    dict for {cell pins} [nested [dict get $body cells] "side table $path: cells"] {
        dict for {pin related_pins} [nested $pins "side table $path: $cell"] {
            dict for {related tables} [nested $related_pins "side table $path: $cell $pin"] {
                set tables [nested $tables "side table $path: $cell $pin $related"]
                foreach kind [dict keys $tables] {
                    if {![dict exists $kinds $kind]} {
                        error "side table $path: $cell $pin $related has the unknown table $kind"
                    }
                }
                foreach kind [dict keys $kinds] {
                    set what "side table $path: $cell $pin $related $kind"
                    if {![dict exists $tables $kind]} {
                        error "$what is missing"
                    }
                    set table [nested [dict get $tables $kind] $what]
                    check $table $what
                    dict set cells $cell $pin $related $kind $table
                }
            }
        }
    }
    dict set body cells $cells
    return $body
}

# Give a read side table in the calculator's form: a dict keyed by
# {cell pin related edge slew_10_90} and {cell pin related edge tail}, where
# pin is the output pin, related the input pin and edge the output's, each a
# dict of index_1 (seconds), index_2 (farads) and values (seconds, rows by
# index_1), converted with the side table's own units
proc ::jetra::side::tables {side} {
    variable kinds
    set seconds [unit [dict get $side time_unit] s "side table [dict get $side library]: time_unit"]
    set farads [unit [dict get $side capacitive_load_unit] f "side table [dict get $side library]: capacitive_load_unit"]
    set found [dict create]
    dict for {cell pins} [dict get $side cells] {
        dict for {pin related_pins} $pins {
            dict for {related tables} $related_pins {
                dict for {kind table} $tables {
                    if {![dict exists $kinds $kind]} {
                        error "side table [dict get $side library]: $cell $pin $related has the unknown table $kind"
                    }
                    set key [list $cell $pin $related {*}[dict get $kinds $kind]]
                    dict set found $key [dict create \
                        index_1 [lmap word [dict get $table index_1] {expr {[value $word] * $seconds}}] \
                        index_2 [lmap word [dict get $table index_2] {expr {[value $word] * $farads}}] \
                        values [lmap row [dict get $table values] {
                            lmap word $row {expr {[value $word] * $seconds}}
                        }]]
                }
            }
        }
    }
    return $found
}

# Read the side table at path for a Liberty read by ::jetra::liberty::library,
# and give its tables in the calculator's form. A side table whose
# liberty_sha256 is not the Liberty's SHA-256 was written beside another
# Liberty text, and fails.
proc ::jetra::side::open {path library} {
    foreach key {path sha256} {
        if {![dict exists $library $key]} {
            error "side table $path: the Liberty given has no $key"
        }
    }
    set side [read $path]
    set written [dict get $side liberty_sha256]
    set liberty [dict get $library sha256]
    if {$written ne $liberty} {
        error "side table $path names the Liberty SHA-256 $written, where [dict get $library path] has $liberty"
    }
    return [tables $side]
}
