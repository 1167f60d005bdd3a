# Run every tests/test_*.tcl and print one closing count.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
set scratch [file join $::root build tests]
file mkdir $scratch
::tcltest::configure -verbose {body error} -testdir $here -tmpdir $scratch

set passed 0
set failed 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
    array set ::tcltest::numTests {Total 0 Passed 0 Skipped 0 Failed 0}
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
