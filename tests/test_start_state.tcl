source [file join $::root lib start_state.tcl]

set start_cells {
.subckt div2_cml VDD VSS INP INN OUTP OUTN IB
XM6 MN OUTN AM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
+ mult=4 m=4
XM7 MP OUTP AM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=4 m=4
.ends div2_cml
.subckt cml2cmos VDD VSS INP INN OUT
XM21 CN CP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 mult=1 m=1
.ends cml2cmos
.subckt tspc_div2 VDD VSS CLK Q QB
XM2 S2 CLK S1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM5 S4 S2 S5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM8 S3 CLK S6 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends tspc_div2
}

proc start_files {{cells ""}} {
    global start_cells
    if {$cells eq ""} {
        set cells $start_cells
    }
    set path [makeFile $cells start_cells_[pid].spice]
    return [list $path [file join $::root spice div16.spice] [file join $::root spice div4.spice]]
}

proc start_levels {text} {
    set levels [dict create]
    foreach {all node level} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $text] {
        dict set levels $node $level
    }
    return $levels
}

test start-state-1 {CML output high above low by 0.5 V, converter output high} -body {
    set levels [start_levels [start_state::divider_ic [start_files] xpll.xdiv xpll.xpre 1.8]]
    list [dict get $levels xpll.xdiv.d2p] [dict get $levels xpll.xdiv.d2n] [dict get $levels xpll.xdiv.xdiv2.mp] \
        [dict get $levels xpll.xdiv.xdiv2.mn] [dict get $levels xpll.xdiv.xconv.cp] \
        [dict get $levels xpll.xdiv.xconv.cn] [dict get $levels xpll.xdiv.c2]
} -result {1.8 1.3 1.8 1.3 1.8 0 1.8}

test start-state-2 {every TSPC stage with its output high and S4 left high} -body {
    set levels [start_levels [start_state::divider_ic [start_files] xpll.xdiv xpll.xpre 1.89]]
    lmap path {xpll.xdiv.xff1 xpll.xdiv.xff2 xpll.xdiv.xff3 xpll.xpre.xff1 xpll.xpre.xff2} {
        lmap node {s1 s2 s3 s4 s5} {dict get $levels $path.$node}
    }
} -result [lrepeat 5 {1.89 0 0 1.89 0}]

test start-state-3 {every held node of the seven stages, and only those} -body {
    set levels [start_levels [start_state::divider_ic [start_files] xdiv16 xdiv4 1.8]]
    llength [dict keys $levels]
} -result 32

test start-state-4 {a cell without a held node fails} -body {
    start_state::divider_ic [start_files [string map {S4 S7} $start_cells]] xpll.xdiv xpll.xpre 1.8
} -returnCodes error -result {start_state: tspc_div2 has no node s4}

test start-state-5 {a missing divider file fails} -body {
    start_state::divider_ic [lrange [start_files] 0 1] xpll.xdiv xpll.xpre 1.8
} -returnCodes error -match glob -result {start_state: no div4 in *}

test start-state-6 {an unreadable file fails} -body {
    start_state::divider_ic [list [file join $::root build no_such_cells.spice]] xpll.xdiv xpll.xpre 1.8
} -returnCodes error -match glob -result {start_state: cannot read *}

test start-state-7 {a garbled supply or path fails} -body {
    list [catch {start_state::divider_ic [start_files] xpll.xdiv xpll.xpre 1.8V} one] $one \
        [catch {start_state::divider_ic [start_files] xpll..xdiv xpll.xpre 1.8} two] $two
} -result {1 {start_state: supply '1.8V' is not a positive number} 1 {start_state: 'xpll..xdiv' is not an instance path}}

test start-state-8 {a missing stage cell fails} -body {
    start_state::divider_ic [start_files [string map {"subckt cml2cmos" "subckt cml2cmos_x"} $start_cells]] \
        xpll.xdiv xpll.xpre 1.8
} -returnCodes error -match glob -result {start_state: no cml2cmos in *}

test start-state-9 {a further div4, such as the reference divider, held like the prescaler} -body {
    set levels [start_levels [start_state::divider_ic [start_files] xpll.xdiv xpll.xpre 1.8 xpll.xclk]]
    list [llength [dict keys $levels]] [lmap node {s1 s2 s3 s4 s5} {dict get $levels xpll.xclk.xff2.$node}]
} -result {42 {1.8 0 0 1.8 0}}

test start-state-10 {a garbled further path fails} -body {
    start_state::divider_ic [start_files] xpll.xdiv xpll.xpre 1.8 {xpll xclk}
} -returnCodes error -result {start_state: 'xpll xclk' is not an instance path}

test start-state-10 {an early prescaler flips its first stage alone} -body {
    set text [start_state::divider_ic [start_files] xdiv16 xdiv4 1.8]
    set levels [start_levels [start_state::early_prescaler $text xdiv4 1.8]]
    list [llength [dict keys $levels]] [lmap node {s1 s2 s3 s4 s5} {dict get $levels xdiv4.xff1.$node}] \
        [lmap node {s1 s2 s3 s4 s5} {dict get $levels xdiv4.xff2.$node}] \
        [lmap node {s1 s2 s3 s4 s5} {dict get $levels xdiv16.xff1.$node}]
} -result {32 {1.8 0 1.8 0 0} {1.8 0 0 1.8 0} {1.8 0 0 1.8 0}}

test start-state-11 {an early prescaler that is not in the text fails} -body {
    set text [start_state::divider_ic [start_files] xdiv16 xdiv4 1.8]
    list [catch {start_state::early_prescaler $text xpre 1.8} one] $one \
        [catch {start_state::early_prescaler $text xdiv4 -1} two] $two
} -result {1 {start_state: no held state of xpre.xff1} 1 {start_state: supply '-1' is not a positive number}}

test start-state-12 {an early chain flips the divider's last two stages and the prescaler's first stage alone} -body {
    set text [start_state::divider_ic [start_files] xdiv16 xdiv4 1.8]
    set levels [start_levels [start_state::early_chain $text xdiv16 xdiv4 1.8]]
    list [llength [dict keys $levels]] [lmap path {xdiv16.xff1 xdiv16.xff2 xdiv16.xff3 xdiv4.xff1 xdiv4.xff2} {
        lmap node {s1 s2 s3 s4 s5} {dict get $levels $path.$node}
    }]
} -result {32 {{1.8 0 0 1.8 0} {1.8 0 1.8 0 0} {1.8 0 1.8 0 0} {1.8 0 1.8 0 0} {1.8 0 0 1.8 0}}}

test start-state-13 {a stage flipped again stays in its other state, and a divider not in the text fails} -body {
    set text [start_state::divider_ic [start_files] xdiv16 xdiv4 1.8]
    set twice [start_state::other_state [start_state::other_state $text xdiv16.xff3 1.8] xdiv16.xff3 1.8]
    list [lmap node {s1 s2 s3 s4 s5} {dict get [start_levels $twice] xdiv16.xff3.$node}] \
        [catch {start_state::early_chain $text xdiv xdiv4 1.8} message] $message
} -result {{1.8 0 1.8 0 0} 1 {start_state: no held state of xdiv.xff2}}
