# 10-90 side table beside the Liberty

package require sha256

namespace eval ::char::side {
    variable kinds {rise_transition fall_transition}
}

# Give the side table's file name beside a Liberty file
proc ::char::side::path {liberty} {
    return [file rootname $liberty].slew_10_90.tcl
}

# Give the side table text. cells is a list of dicts with the keys name and
# slew_10_90, which maps output pin, related pin and table kind to
# {index_1 index_2 values} in library units. liberty names the Liberty file
# written from the same runs, and liberty_text is its text, whose SHA-256
# ties the pair. The file is a Tcl dict after its comment lines.
proc ::char::side::text {library header cells liberty liberty_text} {
    variable kinds
    set out ""
    foreach line [list \
        "$library: 10-90 output slews of the project's own sky130 cells." \
        "Written by char/characterise.tcl from the same ngspice runs as $liberty. Do not edit." \
        "Each table has the indexes of the Liberty's rise_transition or fall_transition table" \
        "of the same cell and pins. Its values are the output's time from 10% to 90% of the" \
        "swing, not derated, in the library's time_unit." \
    ] {
        append out "# $line\n"
    }
    append out "library $library\n"
    append out "liberty_sha256 [::sha2::sha256 -hex $liberty_text]\n"
    append out "time_unit [list [string trim [dict get $header time_unit] {"}]]\n"
    lassign [split [dict get $header capacitive_load_unit] ,] scale name
    append out "capacitive_load_unit [list [list [string trim $scale] [string trim $name { \"}]]]\n"
    append out "slew_lower_threshold_pct 10\n"
    append out "slew_upper_threshold_pct 90\n"
    append out "cells \{\n"
    foreach cell $cells {
        append out "    [dict get $cell name] \{\n"
        dict for {pin related_pins} [dict get $cell slew_10_90] {
            append out "        $pin \{\n"
            dict for {related tables} $related_pins {
                append out "            $related \{\n"
                foreach kind $kinds {
                    if {![dict exists $tables $kind]} {
                        error "[dict get $cell name] $pin $related has no 10-90 $kind table"
                    }
                    lassign [dict get $tables $kind] index1 index2 values
                    append out "                $kind \{\n"
                    append out "                    index_1 \{[numbers $index1]\}\n"
                    append out "                    index_2 \{[numbers $index2]\}\n"
                    append out "                    values \{\n"
                    foreach row $values {
                        append out "                        \{[numbers $row]\}\n"
                    }
                    append out "                    \}\n"
                    append out "                \}\n"
                }
                append out "            \}\n"
            }
            append out "        \}\n"
        }
        append out "    \}\n"
    }
    append out "\}\n"
    return $out
}

# Write numbers as the Liberty writer does
proc ::char::side::numbers {values} {
    return [join [lmap value $values {::char::liberty::number $value}]]
}

# Read a side table file. Gives a dict of library, liberty_sha256,
# time_unit, capacitive_load_unit, the two thresholds and cells, which maps
# cell, output pin, related pin and table kind to
# {index_1 I index_2 J values V}. A missing file, a garbled dict, a missing
# or unknown key, other thresholds and a table whose shape does not fit its
# indexes fail.
proc ::char::side::read {path} {
    variable kinds
    if {![file readable $path]} {
        error "side table $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set body [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "side table $path is not a Tcl dict"
    }
    set keys {library liberty_sha256 time_unit capacitive_load_unit slew_lower_threshold_pct slew_upper_threshold_pct cells}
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
    if {[dict get $body slew_lower_threshold_pct] != 10 || [dict get $body slew_upper_threshold_pct] != 90} {
        error "side table $path holds slews from [dict get $body slew_lower_threshold_pct]% to [dict get $body slew_upper_threshold_pct]%, not 10% to 90%"
    }
    set cells [dict create]
    foreach {cell pins} [dict get $body cells] {
        foreach {pin related_pins} [nested $pins "side table $path: $cell"] {
            foreach {related tables} [nested $related_pins "side table $path: $cell $pin"] {
                set tables [nested $tables "side table $path: $cell $pin $related"]
                foreach kind [dict keys $tables] {
                    if {$kind ni $kinds} {
                        error "side table $path: $cell $pin $related has the unknown table $kind"
                    }
                }
                foreach kind $kinds {
                    set what "side table $path: $cell $pin $related $kind"
                    if {![dict exists $tables $kind]} {
                        error "$what is missing"
                    }
                    set table [nested [dict get $tables $kind] $what]
                    foreach key {index_1 index_2 values} {
                        if {![dict exists $table $key]} {
                            error "$what has no $key"
                        }
                    }
                    foreach value [concat [dict get $table index_1] [dict get $table index_2] {*}[dict get $table values]] {
                        if {![::char::liberty::decimal $value]} {
                            error "$what holds '$value', which is not a number"
                        }
                    }
                    ::char::liberty::check $table $what
                    dict set cells $cell $pin $related $kind $table
                }
            }
        }
    }
    dict set body cells $cells
    return $body
}

# Give a value that must be a dict, or fail with what names it.
proc ::char::side::nested {value what} {
    if {![string is list $value] || [llength $value] % 2 != 0} {
        error "$what is not a dict"
    }
    return $value
}

# Compare two sets of tables of the same form, cell to pin to related pin to
# kind to table. first is the reference and second the one held to it, and
# names calls them in the messages. Every table of either must be in the
# other, with equal indexes, and every entry of second must lie within share
# of the first's value or within floor, whichever is larger. With share and
# floor both empty only the indexes are compared. Gives the differences, one
# text each.
proc ::char::side::compare {first second share floor {names {first second}}} {
    if {!(($share eq "" && $floor eq "") || ([::char::liberty::decimal $share] && [::char::liberty::decimal $floor]))} {
        error "the comparison needs a share and a floor that are both numbers or both empty, not '$share' and '$floor'"
    }
    lassign $names first_name second_name
    set differences {}
    foreach {one other word} [list $first $second $second_name $second $first $first_name] {
        dict for {cell pins} $one {
            dict for {pin related_pins} $pins {
                dict for {related tables} $related_pins {
                    dict for {kind -} $tables {
                        if {![dict exists $other $cell $pin $related $kind]} {
                            lappend differences "$cell $pin $related $kind is missing from $word"
                        }
                    }
                }
            }
        }
    }
    dict for {cell pins} $first {
        dict for {pin related_pins} $pins {
            dict for {related tables} $related_pins {
                dict for {kind table} $tables {
                    if {![dict exists $second $cell $pin $related $kind]} {
                        continue
                    }
                    set what "$cell $pin $related $kind"
                    set against [dict get $second $cell $pin $related $kind]
                    set equal 1
                    foreach key {index_1 index_2} {
                        set mine [dict get $table $key]
                        set theirs [dict get $against $key]
                        if {[llength $mine] != [llength $theirs]} {
                            lappend differences "$what: $key has [llength $mine] points against [llength $theirs]"
                            set equal 0
                            continue
                        }
                        foreach a $mine b $theirs {
                            if {$a != $b} {
                                lappend differences "$what: $key holds $a against $b"
                                set equal 0
                                break
                            }
                        }
                    }
                    if {!$equal || $share eq ""} {
                        continue
                    }
                    foreach row [dict get $table values] other_row [dict get $against values] x [dict get $table index_1] {
                        foreach a $row b $other_row y [dict get $table index_2] {
                            if {![::char::grid::within $a $b $share $floor]} {
                                lappend differences "$what at ($x, $y): $a against $b"
                            }
                        }
                    }
                }
            }
        }
    }
    return $differences
}

# Give the side table's tables next to the Liberty tables whose indexes they
# share: the 10-90 rise_transition and fall_transition against the
# Liberty's tables of those names.
proc ::char::side::liberty_indexes {liberty} {
    variable kinds
    set found [dict create]
    dict for {cell pins} $liberty {
        dict for {pin related_pins} $pins {
            dict for {related tables} $related_pins {
                foreach kind $kinds {
                    if {[dict exists $tables $kind]} {
                        dict set found $cell $pin $related $kind [dict get $tables $kind]
                    }
                }
            }
        }
    }
    return $found
}
