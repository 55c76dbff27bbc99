# Side table of 10-90 slews and tails beside the Liberty

package require sha256

namespace eval ::char::side {
    variable kinds {rise_transition fall_transition rise_tail fall_tail}
}

# Give the side table's file name beside a Liberty file
proc ::char::side::path {liberty} {
    return [file rootname $liberty].slew_10_90.tcl
}

# Give the side table text. cells is a list of dicts with the keys name and
# slew_10_90, which maps output pin, related pin and table kind (the 10-90
# slews rise_transition and fall_transition, and the tails rise_tail and
# fall_tail) to {index_1 index_2 values} in library units. liberty names
# the Liberty file written from the same runs, and liberty_text is its text,
# whose SHA-256 ties the pair. The file is a Tcl dict after its comment
# lines.
proc ::char::side::text {library header cells liberty liberty_text} {
    variable kinds

    # Check the tails' lower threshold
    foreach edge {rise fall} {
        set level [::char::header::number $header output_threshold_pct_$edge]
        if {$level != 50} {
            error "the side table gives tails from 50%, where output_threshold_pct_$edge is $level"
        }
    }

    set out ""
    foreach line [list \
        "$library: 10-90 output slews and output tails of the project's own sky130 cells." \
        "Written by char/characterise.tcl from the same ngspice runs as $liberty. Do not edit." \
        "Each table has the indexes of the Liberty's rise_transition or fall_transition table" \
        "of the same cell, pins and output edge. The values are in the library's time_unit." \
        "A rise_transition or fall_transition table holds the output's time from 10% to 90%" \
        "of the swing, not derated." \
        "A rise_tail or fall_tail table holds the output's time from 50% to 90% of the swing," \
        "from the Liberty's output threshold of that edge to the far end of the 10-90 slew." \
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
    append out "tail_lower_threshold_pct 50\n"
    append out "tail_upper_threshold_pct 90\n"
    append out "cells \{\n"
    foreach cell $cells {
        append out "    [dict get $cell name] \{\n"
        dict for {pin related_pins} [dict get $cell slew_10_90] {
            append out "        $pin \{\n"
            dict for {related tables} $related_pins {
                append out "            $related \{\n"
                foreach kind $kinds {
                    if {![dict exists $tables $kind]} {
                        error "[dict get $cell name] $pin $related has no side table $kind"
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

# Give the Liberty tables whose indexes the side table's tables share, under
# the side table's kinds: each edge's transition table as both its 10-90
# table and its tail table.
proc ::char::side::liberty_indexes {liberty} {
    set found [dict create]
    dict for {cell pins} $liberty {
        dict for {pin related_pins} $pins {
            dict for {related tables} $related_pins {
                foreach edge {rise fall} {
                    if {[dict exists $tables ${edge}_transition]} {
                        set table [dict get $tables ${edge}_transition]
                        dict set found $cell $pin $related ${edge}_transition $table
                        dict set found $cell $pin $related ${edge}_tail $table
                    }
                }
            }
        }
    }
    return $found
}
