# Tuning curves and the lock transient at tt, drawn from the newest bench runs under build/signoff
# (or the runs folder given). Run `make curves` and `make lock` first.

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff]}]]
cd $root

proc newest {pattern} {
    set found [lsort -command {apply {{a b} {expr {[file mtime $b] - [file mtime $a]}}}} \
        [glob -nocomplain {*}$pattern]]
    if {[llength $found] == 0} {
        puts stderr "plots: no $pattern; run its bench at tt first"
        exit 1
    }
    return [lindex $found 0]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        puts stderr "plots: gnuplot failed: $message"
        exit 1
    }
}

file mkdir doc/plots

# TUNING CURVES
set table [newest $runs/*/spec/curves/tt/vco_table.csv]
set run [file dirname [file dirname [file dirname [file dirname $table]]]]
gnuplot [string map [list @TABLE@ $table @RUN@ [file tail $run]] {
set terminal pngcairo size 720,480 font ",10"
set output "doc/plots/tuning_tt.png"
set datafile separator ","
set title "Tuning curves, 16 bands, tt (schematic, run @RUN@)"
set xlabel "VCTRL (V)"
set ylabel "frequency (GHz)"
set key off
set grid
set arrow from graph 0, first 3.92 to graph 1, first 3.92 nohead dt 2
set arrow from graph 0, first 4.08 to graph 1, first 4.08 nohead dt 2
plot for [band=0:15] "@TABLE@" using ($1 == band ? $2 : NaN):($3 / 1e9) skip 1 with linespoints pt 7 ps 0.4
}]
puts "plots: doc/plots/tuning_tt.png from $table"

# LOCK TRANSIENT
set table [newest $runs/*/spec/loop/tt/step_errors.csv]
set run [file dirname [file dirname [file dirname [file dirname $table]]]]
gnuplot [string map [list @TABLE@ $table @RUN@ [file tail $run]] {
set terminal pngcairo size 720,480 font ",10"
set output "doc/plots/lock_tt.png"
set datafile separator ","
set title "Phase error at the detector after a 250 ps step, tt (run @RUN@)"
set xlabel "reference cycle"
set ylabel "phase error (ps)"
set grid
plot "@TABLE@" using 1:2 skip 1 with linespoints pt 7 ps 0.5 title "transistors", \
     "@TABLE@" using 1:3 skip 1 with lines lw 2 title "model"
}]
puts "plots: doc/plots/lock_tt.png from $table"
