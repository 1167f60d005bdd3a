set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build reset]
}
file mkdir $folder

proc cpu_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    fail "no RTL in [file join $root rtl]"
}
set program [file join $folder reset.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root benches reset.sv] {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $program 2>@1} output]} {
    fail "vvp: $output"
}
if {![regexp -line {^unknown_outputs (\d+)$} $output -> unknown]} {
    fail "the bench printed no count of unknown outputs"
}
foreach line [split $output \n] {
    if {[string match "unknown bits *" $line]} {
        puts stderr "reset: $line"
    }
}
puts "unknown_outputs = $unknown"
puts [format "cpu_s = %.1f" [cpu_seconds]]
