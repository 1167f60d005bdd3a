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
# Python tests print their own closing count.
foreach file [lsort [glob -nocomplain -directory $here test_*.py]] {
    if {[catch {exec python3 $file 2>@1} output]} {
        puts $output
        incr failed
        continue
    }
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> more missed]} {
        puts "[file tail $file]: no closing count"
        incr failed
        continue
    }
    incr passed $more
    incr failed $missed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
