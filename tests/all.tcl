# Test runner

package require tcltest 2

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root char characterise.tcl]
proc ::char::say {text} {}
lappend auto_path $root
package require jetra

# Run the named test files, or every one
tcltest::configure -verbose {start pass error skip} -singleproc 1 -testdir $tests
set files [lsort [glob -directory $tests *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $tests $name}]
}
foreach file $files {
    puts "== [file tail $file]"
    source $file
}

# Count skipped tests as failed, since none may be skipped
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
if {$tcltest::numTests(Skipped) > 0} {
    puts "$tcltest::numTests(Skipped) tests were skipped, which counts as failing"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
