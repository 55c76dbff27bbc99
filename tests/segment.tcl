# Worked response of one RC segment

namespace eval ::test::segment {}

# Give the time at which a function of time first reaches a level, by
# bisection between 0 and 20 ns. The function is a command prefix of this
# namespace.
proc ::test::segment::bisect {function level} {
    set low 0.0
    set high 20e-9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Give the voltages of an exponential source 1 - exp(-t/tr) behind rd into
# r and then c: at the capacitor, tau = (rd + r) c, and at the tap between
# rd and r
proc ::test::segment::at_capacitor {tr tau t} {
    return [expr {1.0 - ($tr * exp(-$t / $tr) - $tau * exp(-$t / $tau)) / ($tr - $tau)}]
}
proc ::test::segment::at_tap {tr tau rd r t} {
    set source [expr {1.0 - exp(-$t / $tr)}]
    return [expr {($r * $source + $rd * [at_capacitor $tr $tau $t]) / ($rd + $r)}]
}

# Give the worked delay from the source's 50% crossing at tr ln 2, and the
# 10-90 and 20-80 slews, at the capacitor or at the tap
proc ::test::segment::expected {tr tau rd r node} {
    set function [expr {$node eq "tap" ? [list at_tap $tr $tau $rd $r] : [list at_capacitor $tr $tau]}]
    return [dict create delay [expr {[bisect $function 0.5] - $tr * log(2.0)}] \
        slew_10_90 [expr {[bisect $function 0.9] - [bisect $function 0.1]}] \
        slew_20_80 [expr {[bisect $function 0.8] - [bisect $function 0.2]}]]
}
