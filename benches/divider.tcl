set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib wave.tcl]
source [file join $root lib divider_measure.tcl]

set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)
set cpu 0.0

# The tank stand-in: a sine per side around VDD/2 through 300 ohm, with the coil's 40 fF.
# The low swing runs with a 0.3 V sine reference, the high swing with a full-swing square.
set cases {
    {3.5e9 0.25 sine} {3.5e9 0.65 square}
    {4.0e9 0.25 sine} {4.0e9 0.65 square}
    {4.6e9 0.25 sine} {4.6e9 0.65 square}
}

proc fail {message} {
    puts stderr "divider: $message"
    exit 1
}

# Run decks two at a time; each must write its data file and log no error.
proc simulate {decks} {
    global dir cpu
    set names [dict keys $decks]
    for {set k 0} {$k < [llength $names]} {incr k 2} {
        set pipes {}
        foreach name [lrange $names $k [expr {$k + 1}]] {
            set f [open [file join $dir $name.sp] w]
            puts $f [dict get $decks $name]
            close $f
            file delete -force [file join $dir $name.txt]
            lappend pipes $name [open "|sh -c {cd '$dir' && ngspice -b $name.sp > $name.log 2>&1; code=\$?; times; exit \$code}"]
        }
        foreach {name pipe} $pipes {
            set times [read $pipe]
            if {[catch {close $pipe}]} {
                fail "ngspice failed on $name"
            }
            foreach {all minutes seconds} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $times] \n] end]] {
                set cpu [expr {$cpu + 60 * $minutes + $seconds}]
            }
        }
    }
    set result {}
    foreach name $names {
        set f [open [file join $dir $name.log]]
        set log [read $f]
        close $f
        if {[regexp -line {^\s*(Error|Fatal)\y.*|simulation\(s\) aborted|Timestep too small} $log line]} {
            fail "$name: $line"
        }
        if {![file exists [file join $dir $name.txt]]} {
            fail "$name wrote no data"
        }
        dict set result $name [wave::read [file join $dir $name.txt]]
    }
    return $result
}

proc edges {data vector level direction} {
    wave::crossings [wave::column $data time] [wave::column $data $vector] $level $direction
}

proc difference {data a b} {
    set result {}
    foreach x [wave::column $data $a] y [wave::column $data $b] {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# DECKS
set decks {}
foreach case $cases {
    lassign $case f amplitude reference
    set name [format "div_%.1fg_%03.0fmv" [expr {$f / 1e9}] [expr {$amplitude * 1e3}]]
    set stop [expr {240.0 / $f}]
    if {$reference eq "square"} {
        set source "pulse(0 $vdd 1n 100p 100p 1.9n 4n)"
    } else {
        set source "sin(0 0.3 250e6)"
    }
    set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd @F@ $f @A@ $amplitude \
            @STOP@ $stop @SOURCE@ $source @NAME@ $name] {divider bench @NAME@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/div16.spice
.include @ROOT@/spice/div4.spice

* SUPPLIES AND BIAS
vsupply vdd 0 @VDD@
vdiv vdd vdiv 0
vref vdd vref 0
vload vdd vload 0
ibias vdiv ib 100u

* TANK STAND-IN
vtp sp 0 sin({@VDD@/2} @A@ @F@)
vtn sn 0 sin({@VDD@/2} -@A@ @F@)
rtp sp tp 300
rtn sn tn 300
ctp tp 0 40f
ctn tn 0 40f
vsp tp inp 0
vsn tn inn 0

* REFERENCE THROUGH 50 OHM
vclock rs 0 @SOURCE@
rclock rs rin 50

* BLOCKS AND THEIR LOADS
xdiv vdiv 0 inp inn ib fb div16
xref vref 0 rin refout refbuf
xpre vload 0 fb pre div4
xclk vload 0 refout clk div4
xpfd vload 0 refout fb up upb dn dnb pfd

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2.5p @STOP@ 0 2.5p
wrdata @NAME@.txt v(inp) v(inn) i(vsp) v(xdiv.d2p) v(xdiv.d2n) v(xdiv.c2) v(xdiv.q4) v(xdiv.q8) v(fb) v(pre) v(rin) v(refout) v(clk) i(vdiv) i(vref)
.endc
.end
}]
    dict set decks $name $deck
}
dict set decks blocks [string map [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd] {divider bench blocks
.include @HEADER@
.include @NETLIST@
vsupply vdd 0 @VDD@
va vdd va 0
vb vdd vb 0
vc vdd vc 0
ibias va ib 100u
vtp sp 0 sin({@VDD@/2} 0.65 4e9)
vtn sn 0 sin({@VDD@/2} -0.65 4e9)
rtp sp inp 300
rtn sn inn 300
ctp inp 0 40f
ctn inn 0 40f
xdiv2 va 0 inp inn d2p d2n ib div2_cml
xconv vb 0 d2p d2n c2 cml2cmos
xff1 vc 0 c2 q4 q4b tspc_div2
xff2 vdd 0 q4 q8 q8b tspc_div2
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2.5p 12n 0 2.5p
wrdata blocks.txt v(q4) i(va) i(vb) i(vc)
.endc
.end
}]
set runs [simulate $decks]

# DIVIDER CASES
set errors 0
set delays {}
set currents {}
set cins {}
set gins {}
set refdelays(square) {}
set refdelays(sine) {}
set refpowers {}
foreach case $cases {
    lassign $case f amplitude reference
    set name [format "div_%.1fg_%03.0fmv" [expr {$f / 1e9}] [expr {$amplitude * 1e3}]]
    set stop [expr {240.0 / $f}]
    set middle [expr {$reference eq "square" ? $vdd / 2.0 : 0}]
    set data [dict get $runs $name]
    set half [expr {$vdd / 2.0}]
    set times [wave::column $data time]
    set tank [difference $data v(inp) v(inn)]
    set split [difference $data v(xdiv.d2p) v(xdiv.d2n)]
    set tankrise [wave::crossings $times $tank 0 rise]
    set tankfall [wave::crossings $times $tank 0 fall]
    set fb [edges $data v(fb) $half rise]
    if {[llength $fb] < 12} {
        puts stderr "divider: $name gave [llength $fb] FB edges"
        incr errors
        continue
    }
    set settled [lindex $fb 2]
    set fb [lrange $fb 2 end]
    set wrong [divider::miscounts $tankrise $fb 16 8]
    incr wrong [divider::miscounts [wave::window [edges $data v(fb) $half rise] $settled $stop] \
            [wave::window [edges $data v(pre) $half rise] $settled $stop] 4 2]
    incr wrong [divider::miscounts [edges $data v(refout) $half rise] [edges $data v(clk) $half rise] 4 2]
    if {$wrong} {
        puts stderr "divider: $name miscounts $wrong periods"
        incr errors
    }

    # Slave latch opens on the falling tank crossing; each TSPC stage moves on its clock's rise.
    set chain [list [edges $data v(xdiv.q8) $half rise] [edges $data v(xdiv.q4) $half rise] \
            [edges $data v(xdiv.c2) $half rise] [wave::crossings $times $split 0 rise] $tankfall]
    lappend delays [divider::mean [divider::trace [lrange $fb 1 end] $chain]]
    lappend currents [divider::average $times [wave::column $data i(vdiv)] $settled $stop]
    lassign [divider::admittance $times [wave::column $data v(inp)] [wave::column $data i(vsp)] $f $settled $stop] g c
    lappend gins $g
    lappend cins $c

    set refout [wave::window [edges $data v(refout) $half rise] $settled $stop]
    lappend refdelays($reference) [divider::mean [divider::trace $refout [list [edges $data v(rin) $middle rise]]]]
    lappend refpowers [expr {$vdd * [divider::average $times [wave::column $data i(vref)] $settled $stop]}]
}
if {[llength $delays] == 0} {
    fail "no case divided"
}

# CURRENT OF EACH BLOCK AT 4 GHZ
set data [dict get $runs blocks]
set times [wave::column $data time]
if {[llength [wave::window [edges $data v(q4) [expr {$vdd / 2.0}] rise] 4e-9 12e-9]] < 6} {
    fail "the block deck did not divide"
}
foreach {figure vector} {div2_cml_current_ma i(va) cml2cmos_current_ma i(vb) tspc_current_ma i(vc)} {
    set block($figure) [expr {1e3 * [divider::average $times [wave::column $data $vector] 4e-9 12e-9]}]
}

# FIGURES
puts "div_errors = $errors"
puts [format "div16_delay_ps = %.1f" [expr {1e12 * [divider::mean $delays]}]]
puts [format "div16_delay_spread_ps = %.1f" [expr {1e12 * ([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]]
puts [format "div16_current_ma = %.3f" [expr {1e3 * [divider::mean $currents]}]]
foreach figure {div2_cml_current_ma cml2cmos_current_ma tspc_current_ma} {
    puts [format "$figure = %.3f" $block($figure)]
}
puts [format "div2_cin_ff = %.1f" [expr {1e15 * [tcl::mathfunc::max {*}$cins]}]]
puts [format "div2_gin_us = %.1f" [expr {1e6 * [tcl::mathfunc::max {*}$gins]}]]
puts [format "refbuf_delay_ps = %.1f" [expr {1e12 * [divider::mean $refdelays(square)]}]]
puts [format "refbuf_sine_delay_ps = %.1f" [expr {1e12 * [divider::mean $refdelays(sine)]}]]
puts [format "refbuf_power_mw = %.3f" [expr {1e3 * [divider::mean $refpowers]}]]
puts [format "cpu_s = %.1f" $cpu]
