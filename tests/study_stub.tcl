# Stand-in for ngspice in the reference runner tests

# It reads a deck that study/reference.tcl wrote and answers each node as
# ngspice does, with a delay of 10 ps at the first step setting and 20 ps at
# the second. A deck that holds a fragment named in JETRA_STUB_ABORT aborts
# at the first setting, and one named in JETRA_STUB_ABORT_ALWAYS at both.
# JETRA_STUB_CRASH makes it stop with status 3 before the analysis. The
# nodes of a fragment named in JETRA_STUB_DROP are left out, and those of
# one in JETRA_STUB_GARBLE give a delay that is no number.

proc listed {name} {
    global env
    return [expr {[info exists env($name)] ? $env($name) : ""}]
}

set deck [lindex $argv end]
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel
if {![regexp {at step setting (\d)} [lindex $lines 0] -> setting]} {
    puts "stand-in: the deck's title names no step setting"
    exit 2
}
puts "Circuit: stand-in"
if {[info exists env(JETRA_STUB_CRASH)]} {
    exit 3
}

# Find the deck's fragments
set fragments {}
foreach line $lines {
    if {[regexp {^\.subckt (\S+)} $line -> id]} {
        lappend fragments $id
    }
}
set aborted 0
foreach id $fragments {
    if {$id in [listed JETRA_STUB_ABORT_ALWAYS] || ($setting == 1 && $id in [listed JETRA_STUB_ABORT])} {
        set aborted 1
    }
}

# Answer the analysis and each result line
set delay [expr {$setting == 1 ? "1E-11" : "2E-11"}]
foreach line $lines {
    if {$line eq {echo "jetra analysis"}} {
        puts "jetra analysis"
        if {$aborted} {
            puts "doAnalyses: TRAN:  Timestep too small; time = 1.7e-11, timestep = 1.25e-22: trouble with node \"xc1.y\""
            puts ""
            puts "tran simulation(s) aborted"
        }
    } elseif {[regexp {^echo "jetra fragment (\S+)"} $line -> id]} {
        puts "jetra fragment $id"
    } elseif {[regexp {^echo "jetra node (\S+) (\S+) } $line -> id node]} {
        if {$id in [listed JETRA_STUB_DROP]} {
            continue
        }
        if {$aborted} {
            puts "jetra node $id $node delay= slew_10_90= slew_20_80="
        } elseif {$id in [listed JETRA_STUB_GARBLE]} {
            puts "jetra node $id $node delay=1.2.3 slew_10_90=3E-11 slew_20_80=2E-11"
        } else {
            puts "jetra node $id $node delay=$delay slew_10_90=3E-11 slew_20_80=2E-11"
        }
    }
}
exit $aborted
