# Stand-in for ngspice in the runner tests

# It reads a deck that the characteriser wrote and answers each point as
# ngspice does. Points named in JETRA_STUB_ABORT abort in a folder whose
# name does not end in -rerun, those in JETRA_STUB_ABORT_ALWAYS abort in
# every folder, JETRA_STUB_CRASH makes it stop with status 3 and no abort
# message, and JETRA_STUB_EXIT gives the exit status after a normal run. The abort lines are those that ngspice 45 printed for a
# transient whose step fell below its minimum.

set deck [lindex $argv end]
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel
set rerun [string match *-rerun [file tail [pwd]]]
set once [expr {[info exists env(JETRA_STUB_ABORT)] ? $env(JETRA_STUB_ABORT) : ""}]
set always [expr {[info exists env(JETRA_STUB_ABORT_ALWAYS)] ? $env(JETRA_STUB_ABORT_ALWAYS) : ""}]
if {[info exists env(JETRA_STUB_CRASH)]} {
    puts "Circuit: stand-in"
    exit 3
}

set failed 0
set id ""
foreach line $lines {
    if {[regexp {^echo "jetra begin (\S+)"} $line -> id]} {
        puts "jetra begin $id"
        set aborted [expr {$id in $always || (!$rerun && $id in $once)}]
        if {$aborted} {
            set failed 1
            puts "doAnalyses: TRAN:  Timestep too small; time = 1.7e-11, timestep = 1.25e-22: trouble with node \"y\""
            puts ""
            puts "tran simulation(s) aborted"
        }
        continue
    }
    if {[regexp {^echo "jetra point} $line]} {
        if {$aborted} {
            puts "jetra point $id delay= transition= slew_10_90= tail= charge="
        } else {
            set charge [expr {[regexp {trig v\(a\) val=\S+ RISE=1} $previous] ? "-3.6E-15" : "3.6E-15"}]
            puts "jetra point $id delay=1.5E-11 transition=2.0E-11 slew_10_90=2.8E-11 tail=1.3E-11 charge=$charge"
        }
    }
    if {[string match "meas tran jetra_delay *" $line]} {
        set previous $line
    }
}
if {[info exists env(JETRA_STUB_EXIT)]} {
    exit $env(JETRA_STUB_EXIT)
}
exit $failed
