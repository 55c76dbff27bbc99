# Jetra's commands in sta

namespace eval ::jetra::sta {
    variable spef ""
    variable results ""
    variable design ""
    variable libraries [dict create]
    variable digits_report 4
    variable digits_sdf 6
}

################################################################
# Design from sta

# Give the linked design in the form that ::jetra::design::calculate
# reads: its name, nets with their pins, pins, input transitions and
# output loads
proc ::jetra::sta::design {} {
    if {![::sta::network_is_linked]} {
        error "no design is linked; run link_design first"
    }
    set pins [dict create]
    set nets [dict create]
    foreach net [get_nets *] {
        set name [get_full_name $net]
        set members {}
        foreach pin [get_pins -of_objects $net] {
            set instance [$pin instance]
            set full [get_full_name $pin]
            dict set pins $full [dict create kind cell net $name instance [get_full_name $instance] \
                cell [get_property $instance ref_name] port [$pin port_name] \
                direction [get_property $pin direction] constant [::sta::pin_sim_logic_value $pin]]
            lappend members $full
        }
        foreach port [get_ports -of_objects $net] {
            set full [get_full_name $port]
            dict set pins $full [dict create kind port net $name port $full \
                direction [get_property $port direction] \
                constant [::sta::pin_sim_logic_value [::sta::get_port_pin $port]]]
            lappend members $full
        }
        dict set nets $name [dict create pins $members]
    }
    lassign [constraints] transitions loads
    return [dict create name [current_design] nets $nets pins $pins transitions $transitions loads $loads]
}

# Give the input transitions and output loads that the SDC sets, in
# seconds and farads. OpenSTA holds them in single precision, so each is
# rounded to seven digits. It gives a transition that was never set as
# zero, so a zero transition is left out and counts as none. A
# set_driving_cell or set_drive in what write_sdc gives back fails, since
# Jetra drives an input port as an ideal ramp of its transition.
proc ::jetra::sta::constraints {} {
    set file [file tempfile path jetra.sdc]
    close $file
    try {
        write_sdc $path
        set channel [open $path]
        set text [read $channel]
        close $channel
    } finally {
        file delete $path
    }
    foreach command {set_driving_cell set_drive} {
        if {[regexp -line "^$command " $text]} {
            error "$command is not read; give the input port a set_input_transition"
        }
    }

    # Input transitions as OpenSTA seeds them at the ports
    ::sta::find_delays
    set transitions [dict create]
    foreach port [all_inputs] {
        set vertex [lindex [[::sta::get_port_pin $port] vertices] 0]
        foreach edge {rise fall} {
            set slew [format %.7g [$vertex slew $edge max]]
            if {$slew > 0.0} {
                dict set transitions [get_full_name $port] $edge $slew
            }
        }
    }

    # Output loads, pin and wire
    set loads [dict create]
    foreach port [all_outputs] {
        set load [format %.7g [expr {[::sta::port_ext_pin_cap $port max] + [::sta::port_ext_wire_cap $port max]}]]
        if {$load > 0.0} {
            dict set loads [get_full_name $port] $load
        }
    }
    return [list $transitions $loads]
}

# Give the calculator's view of every Liberty that sta has read, read
# again only when a file has changed
proc ::jetra::sta::library {} {
    variable libraries
    set paths {}
    foreach library [get_libs *] {
        lappend paths [get_property $library filename]
    }
    if {[llength $paths] == 0} {
        error "no Liberty has been read"
    }
    set stamp [lmap path $paths {list $path [file mtime $path] [file size $path]}]
    if {![dict exists $libraries $stamp]} {
        set libraries [dict create $stamp [::jetra::design::library $paths]]
    }
    return [dict get $libraries $stamp]
}

################################################################
# Reports

# Give a time in the Liberty's unit, as the report shows it
proc ::jetra::sta::shown {seconds unit digits} {
    return [format %.${digits}f [expr {$seconds / $unit}]]
}

# Print the per-sink table of one net
proc ::jetra::sta::report_net {net digits} {
    variable results
    variable design
    if {$results eq ""} {
        error "no net has been computed; run jetra_calc first"
    }
    if {[dict exists $results left_out $net]} {
        ::sta::report_line "Net $net is left out, since [dict get $results left_out $net]."
        return
    }
    if {![dict exists $results nets $net]} {
        error "$net has not been computed"
    }
    set library [library]
    set unit [dict get $library seconds]
    set farads [dict get $library farads]
    set result [dict get $results nets $net]
    set driver [dict get $result driver]

    # Net and driver
    set where [expr {[dict get $result wire] ? "wire from the SPEF" : "no wire, since the SPEF lacks the net"}]
    ::sta::report_line "Net $net"
    if {[dict get $result kind] eq "port"} {
        ::sta::report_line [format "Driver %s (input port, ideal ramp of transition %s rise, %s fall), %s" $driver \
            {*}[lmap edge {rise fall} {shown [dict get $design transitions $driver $edge] $unit $digits}] $where]
    } else {
        ::sta::report_line "Driver $driver ([dict get $result cell]), $where"
    }
    ::sta::report_line "Times in [format %g $unit] s, capacitances in [format %g $farads] F"

    # Each arc and edge
    set columns "%-20s %-12s %12s %10s %11s %11s %11s %11s"
    foreach key [lsort -dictionary [dict keys [dict get $result stages]]] {
        lassign $key from edge
        set stage [dict get $result stages $key]
        set pin [dict get $stage pin]
        set input [shown [dict get $stage input_slew] $unit $digits]
        ::sta::report_line ""
        if {[dict get $result kind] eq "port"} {
            ::sta::report_line "From $from, output $edge, transition $input"
        } else {
            set fit [dict get $stage fit]
            ::sta::report_line "Arc $from to [lindex [dict get $stage arc] 1], output $edge, input slew $input"
            ::sta::report_line [format "Source Rd %.1f ohm, tr %s, t0 %s, %s pin model" [dict get $fit rd] \
                [shown [dict get $fit tr] $unit $digits] [shown [dict get $fit t0] $unit $digits] [dict get $fit model]]
            ::sta::report_line [format "Effective capacitance for the delay %s, the 20-80 slew %s, the 10-90 slew %s" \
                {*}[lmap key {ceff_delay ceff_slew_20_80 ceff_slew_10_90} {format %.${digits}f [expr {[dict get $fit $key] / $farads}]}]]
        }
        if {[llength [dict get $stage outside]] > 0} {
            ::sta::report_line "Tables extrapolated: [join [dict get $stage outside] {; }]"
        }
        ::sta::report_line [format $columns pin load interconnect stage "slew 20-80" "slew 10-90" "EDM 20-80" "EDM 10-90"]
        ::sta::report_line [format $columns $driver driver "" [shown [dict get $pin delay] $unit $digits] \
            {*}[lmap key {slew_20_80 slew_10_90 edm_slew_20_80 edm_slew_10_90} {shown [dict get $pin $key] $unit $digits}]]
        foreach sink [dict get $result sinks] {
            set values [dict get $stage sinks $sink]
            set load [format %.${digits}f [expr {[dict get $result loads $sink $edge] / $farads}]]
            if {[dict get $design pins $sink kind] eq "port"} {
                append load " port"
            }
            ::sta::report_line [format $columns $sink $load \
                {*}[lmap key {interconnect stage slew_20_80 slew_10_90 edm_slew_20_80 edm_slew_10_90} {
                    shown [dict get $values $key] $unit $digits
                }]]
        }
    }
}

################################################################
# Commands

namespace eval ::sta {
    define_cmd_args "jetra_read_spef" {[-coupling_reduction_factor factor] filename}

    proc_redirect jetra_read_spef {
        parse_key_args "jetra_read_spef" args keys {-coupling_reduction_factor} flags {}
        check_argc_eq1 "jetra_read_spef" $args
        set factor 1.0
        if {[info exists keys(-coupling_reduction_factor)]} {
            set factor $keys(-coupling_reduction_factor)
            check_positive_float "-coupling_reduction_factor" $factor
        }
        set path [file nativename [lindex $args 0]]
        if {[catch {::jetra::spef::read $path $factor} spef]} {
            sta_error 9101 $spef
        }
        set ::jetra::sta::spef $spef
        set ::jetra::sta::results ""
        report_line "jetra_read_spef: [dict size [dict get $spef nets]] nets from $path"
    }

    define_cmd_args "jetra_calc" {[-nets nets] [-driver_model pi|two_segment]}

    proc_redirect jetra_calc {
        parse_key_args "jetra_calc" args keys {-nets -driver_model} flags {}
        check_argc_eq0 "jetra_calc" $args
        set model two_segment
        if {[info exists keys(-driver_model)]} {
            set model $keys(-driver_model)
            if {$model ni {pi two_segment}} {
                sta_error 9102 "-driver_model '$model' is neither pi nor two_segment."
            }
        }
        set only ""
        if {[info exists keys(-nets)]} {
            set only [lmap net [get_nets $keys(-nets)] {get_full_name $net}]
        }
        if {[catch {
            set design [::jetra::sta::design]
            set previous ""
            if {$only ne "" && $::jetra::sta::results ne "" && $::jetra::sta::design eq $design} {
                set previous $::jetra::sta::results
            }
            set found [::jetra::design::calculate $design [::jetra::sta::library] $::jetra::sta::spef \
                $only $model tail $previous]
        } message]} {
            set ::jetra::sta::results ""
            set ::jetra::sta::design ""
            sta_error 9103 $message
        }

        # Keep the earlier results of nets that this run did not compute
        if {$previous ne ""} {
            dict for {net result} [dict get $found nets] {
                dict set previous nets $net $result
            }
            set unwired [dict get $previous unwired]
            foreach net [dict get $found order] {
                set unwired [lsearch -all -inline -not -exact $unwired $net]
            }
            dict set previous unwired [concat $unwired [dict get $found unwired]]
            set found $previous
        }
        set ::jetra::sta::results $found
        set ::jetra::sta::design $design
        set nodes 0
        dict for {net result} [dict get $found nets] {
            incr nodes [dict get $result nodes]
        }
        report_line "jetra_calc: [dict size [dict get $found nets]] nets of $nodes nodes computed"
        dict for {net reason} [dict get $found left_out] {
            report_line "jetra_calc: $net left out, since $reason"
        }
        foreach net [dict get $found unwired] {
            report_line "jetra_calc: $net computed without wire, since the SPEF lacks it"
        }
    }

    define_cmd_args "jetra_write_sdf" {[-digits digits] filename}

    proc_redirect jetra_write_sdf {
        parse_key_args "jetra_write_sdf" args keys {-digits} flags {}
        check_argc_eq1 "jetra_write_sdf" $args
        set digits $::jetra::sta::digits_sdf
        if {[info exists keys(-digits)]} {
            set digits $keys(-digits)
            check_positive_integer "-digits" $digits
        }
        if {$::jetra::sta::results eq ""} {
            sta_error 9104 "no net has been computed; run jetra_calc first."
        }
        set path [file nativename [lindex $args 0]]
        if {[catch {
            ::jetra::sdf::write $path $::jetra::sta::design $::jetra::sta::results \
                [dict get [::jetra::sta::library] seconds] $digits
        } message]} {
            sta_error 9105 $message
        }
    }

    define_cmd_args "jetra_report_net" {[-digits digits] net}

    proc_redirect jetra_report_net {
        parse_key_args "jetra_report_net" args keys {-digits} flags {}
        check_argc_eq1 "jetra_report_net" $args
        set digits $::jetra::sta::digits_report
        if {[info exists keys(-digits)]} {
            set digits $keys(-digits)
            check_positive_integer "-digits" $digits
        }
        set net [lindex $args 0]
        if {[catch {::jetra::sta::report_net $net $digits} message]} {
            sta_error 9106 $message
        }
    }
}

# OpenSTA imports its own commands into the global namespace at start-up,
# before any package loads, so Jetra's are imported here
namespace eval :: {
    namespace import ::sta::jetra_*
}
