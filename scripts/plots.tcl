# Tuning curves, the lock transient and a cold start at tt, drawn from the newest bench runs under build/signoff
# (or the runs folder given). Run `make curves`, `make lock` and the model bench at tt first.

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

# gnuplot's first lines for a PNG of doc/plots from a CSV table
proc png {file size} {
    return "set terminal pngcairo size $size font \",10\"\nset output \"doc/plots/$file\"\nset datafile separator \",\"\n"
}

file mkdir doc/plots

# TUNING CURVES
set table [newest $runs/*/spec/curves/tt/vco_table.csv]
set run [file dirname [file dirname [file dirname [file dirname $table]]]]
gnuplot [png tuning_tt.png 720,480][string map [list @TABLE@ $table @RUN@ [file tail $run]] {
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
gnuplot [png lock_tt.png 720,480][string map [list @TABLE@ $table @RUN@ [file tail $run]] {
set title "Phase error at the detector after a 250 ps step, tt (run @RUN@)"
set xlabel "reference cycle"
set ylabel "phase error (ps)"
set grid
plot "@TABLE@" using 1:4 skip 1 with linespoints pt 7 ps 0.5 title "transistors, step run less its twin", \
     "@TABLE@" using 1:5 skip 1 with lines lw 2 title "model"
}]
puts "plots: doc/plots/lock_tt.png from $table"

# COLD START
set table [newest $runs/*/spec/model/tt/cold_r250.csv]
set run [file dirname [file dirname [file dirname [file dirname $table]]]]
gnuplot [png cold_start_tt.png 720,720][string map [list @TABLE@ $table @RUN@ [file tail $run]] {
set multiplot layout 3,1 title "Cold start at 250 MHz from reset release, tt (model with the RTL, run @RUN@)"
set grid
set key top left
set ylabel "code"
set yrange [-0.5:15.5]
plot "@TABLE@" using 1:2 skip 1 with steps lw 2 title "BAND", \
     "@TABLE@" using 1:3 skip 1 with steps lw 2 title "TRIM"
set ylabel "VCTRL (V)"
set yrange [*:*]
plot "@TABLE@" using 1:4 skip 1 with lines lw 1.5 notitle
set xlabel "time from reset release (us)"
set ylabel "phase error, wrapped (ps)"
set yrange [*:*]
plot "@TABLE@" using 1:5 skip 1 with lines lw 1.5 notitle
unset multiplot
}]
puts "plots: doc/plots/cold_start_tt.png from $table"
