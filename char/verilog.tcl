# Verilog models with one delay for each arc

namespace eval ::char::verilog {}

# Translate a Liberty function into a Verilog expression. Liberty binds ^
# before & before |, where Verilog binds & before ^, so and and or are
# written as Verilog's && and ||, which bind after ^ as Liberty's do.
proc ::char::verilog::expression {text} {
    set result ""
    foreach token [::char::function::tokens $text] {
        switch -- $token {
            0 { append result "1'b0" }
            1 { append result "1'b1" }
            ! { append result "!" }
            & - * { append result " && " }
            | - + { append result " || " }
            ^ { append result " ^ " }
            default { append result $token }
        }
    }
    return $result
}

# Give the position of value in an index. A stated point that the index
# lacks fails.
proc ::char::verilog::position {index value what} {
    set k 0
    foreach point $index {
        if {abs($point - $value) <= 1e-9 * abs($value)} {
            return $k
        }
        incr k
    }
    error "$what has no point at $value"
}

# Give the Verilog model of one cell, from the dict that the Liberty writer
# takes. Each output's stated point {slew load} chooses the entry of its
# cell_rise and cell_fall tables that becomes the rise and fall delay of
# each arc. A delay is written as the Liberty writes the entry.
proc ::char::verilog::text {cell library time_unit supplies} {
    set name [dict get $cell name]
    set ports [lmap port [dict get $cell ports] {
        if {$port in $supplies} continue
        set port
    }]
    set out "// $name: function and one delay for each arc\n"
    append out "// Written by char/characterise.tcl from the project's ngspice runs. Do not edit.\n"

    # State the chosen point of each output
    dict for {pin output} [dict get $cell outputs] {
        lassign [dict get $output stated] slew load
        append out "// The delays to $pin are the cell_rise and cell_fall entries of $library at\n"
        append out "// input_net_transition $slew and total_output_net_capacitance $load, in the\n"
        append out "// library's units, the middle point of the starting grid on each axis.\n"
    }
    append out "\n`timescale $time_unit / 1fs\n\n"
    append out "module $name ([join $ports {, }]);\n"
    foreach port $ports {
        if {[dict exists $cell inputs $port]} {
            append out "    input $port;\n"
        } elseif {[dict exists $cell outputs $port]} {
            append out "    output $port;\n"
        } else {
            error "$name: port $port is no pin of the cell"
        }
    }
    append out "\n"
    dict for {pin output} [dict get $cell outputs] {
        append out "    assign $pin = [expression [dict get $output function]];\n"
    }

    # Give each arc the chosen entries
    append out "\n    specify\n"
    dict for {pin output} [dict get $cell outputs] {
        lassign [dict get $output stated] slew load
        foreach timing [dict get $output timings] {
            set related [dict get $timing related_pin]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set what "$name $related to $pin $kind"
                lassign [dict get $timing tables $kind] index1 index2 values
                set i [position $index1 $slew "$what index_1"]
                set j [position $index2 $load "$what index_2"]
                lappend delays [::char::liberty::number [lindex $values $i $j]]
            }
            append out "        ($related => $pin) = ([join $delays {, }]);\n"
        }
    }
    append out "    endspecify\n"
    append out "endmodule\n"
    return $out
}
