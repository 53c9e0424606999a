package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_tests_[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch -verbose e

set broken 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file] did not run: $message"
        incr broken
    }
}

# a skipped test is a check that did not run, so it counts as failed
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped) + $broken}]
if {$passed + $failed == 0} {
    set failed 1
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
