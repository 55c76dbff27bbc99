# Liberty functions, arcs and timing senses

namespace eval ::char::function {}

# Split a Liberty function such as "(!A & B) | C" into its pin names, the
# constants 0 and 1, and its operators: ! for not, & and * for and, | and +
# for or, ^ for exclusive or, and parentheses.
proc ::char::function::tokens {text} {
    set found {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest space]} {
            set rest [string range $rest [string length $space] end]
            continue
        }
        if {![regexp {^(?:[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()])} $rest token]} {
            error "function '$text' holds '[string index $rest 0]', which is not read here"
        }
        lappend found $token
        set rest [string range $rest [string length $token] end]
    }
    return $found
}

# Translate a Liberty function into a Tcl expression over the array v. Gives
# the expression and the pins that it names.
proc ::char::function::expression {text} {
    set result ""
    set pins {}
    foreach token [tokens $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            append result "\$v($token)"
            if {$token ni $pins} {
                lappend pins $token
            }
            continue
        }
        switch -- $token {
            ! { append result "!" }
            & - * { append result " && " }
            | - + { append result " || " }
            ^ { append result " ^ " }
            default { append result $token }
        }
    }
    return [list $result $pins]
}

# Evaluate a function for the levels in the dict levels.
proc ::char::function::value {text levels} {
    lassign [expression $text] body pins
    foreach pin $pins {
        if {![dict exists $levels $pin]} {
            error "function '$text' needs a level for $pin"
        }
        set v($pin) [dict get $levels $pin]
    }
    if {[catch {expr $body} result]} {
        error "function '$text' cannot be evaluated: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Give, for each input of the function, its timing sense and the side states
# under which it switches the output. A side state is a dict of the other
# inputs' levels. The sense comes from the function alone.
proc ::char::function::arcs {text inputs} {
    lassign [expression $text] body pins
    foreach pin $pins {
        if {$pin ni $inputs} {
            error "function '$text' names $pin, which is not an input"
        }
    }
    set arcs {}
    foreach pin $inputs {
        if {$pin ni $pins} {
            continue
        }
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set states {}
        set senses {}
        for {set code 0} {$code < (1 << [llength $others])} {incr code} {
            set side [dict create]
            set bit 0
            foreach other $others {
                dict set side $other [expr {($code >> $bit) & 1}]
                incr bit
            }
            set low [value $text [dict merge $side [dict create $pin 0]]]
            set high [value $text [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                lappend states $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        if {$states eq {}} {
            continue
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend arcs [dict create pin $pin sense $sense states $states]
    }
    return $arcs
}
