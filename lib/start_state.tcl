namespace eval start_state {}

# Instance, cell and the nodes held in it, for each stage of div16 and div4.
set start_state::stages {
    div16 xdiv2 div2_cml {mp mn}
    div16 xconv cml2cmos {cp cn}
    div16 xff1 tspc_div2 {s1 s2 s3 s4 s5}
    div16 xff2 tspc_div2 {s1 s2 s3 s4 s5}
    div16 xff3 tspc_div2 {s1 s2 s3 s4 s5}
    div4 xff1 tspc_div2 {s1 s2 s3 s4 s5}
    div4 xff2 tspc_div2 {s1 s2 s3 s4 s5}
}

# Subcircuits of the given files: name -> {nodes {...} instances {name cell ...}}
proc start_state::read_cells {files} {
    set cells [dict create]
    foreach file $files {
        if {[catch {open $file} f]} {
            error "start_state: cannot read $file"
        }
        set text [read $f]
        close $f
        regsub -all {\n\+} $text { } text
        set name ""
        foreach line [split [string tolower $text] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
                continue
            }
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set cells $name nodes [lrange $words 2 end]
                dict set cells $name instances {}
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                set pins [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                dict with cells $name {
                    lappend nodes {*}$pins
                    if {[string index $first 0] eq "x"} {
                        lappend instances $first [lindex $pins end]
                    }
                }
            }
        }
    }
    return $cells
}

# With the clock frozen at DC the TSPC nodes are held by leakage alone and the CML pair sits
# balanced, and at ff the operating point with the oscillator was not found. The chain is
# held, for the operating point only, in the state it takes by itself at tt and ss.
# .ic lines for a div16 instance, the div4 that it drives and any further div4 instances
# (the loop's reference divider), checked against the cells in files (the cell netlist and
# the two divider files), for a supply of vdd.
proc start_state::divider_ic {files divider prescaler vdd args} {
    variable stages
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "start_state: supply '$vdd' is not a positive number"
    }
    foreach path [list $divider $prescaler {*}$args] {
        if {![regexp {^[a-z][a-z0-9_]*(\.[a-z][a-z0-9_]*)*$} $path]} {
            error "start_state: '$path' is not an instance path"
        }
    }
    set cells [start_state::read_cells $files]
    foreach {parent instance cell held} $stages {
        if {![dict exists $cells $parent]} {
            error "start_state: no $parent in [join $files {, }]"
        }
        if {![dict exists [dict get $cells $parent instances] $instance]} {
            error "start_state: no $instance in $parent"
        }
        if {[dict get [dict get $cells $parent instances] $instance] ne $cell} {
            error "start_state: $parent.$instance is not a $cell"
        }
        if {![dict exists $cells $cell]} {
            error "start_state: no $cell in [join $files {, }]"
        }
        foreach node $held {
            if {$node ni [dict get $cells $cell nodes]} {
                error "start_state: $cell has no node $node"
            }
        }
    }
    foreach node {d2p d2n c2} {
        if {$node ni [dict get $cells div16 nodes]} {
            error "start_state: div16 has no node $node"
        }
    }
    set low [format %.4g [expr {$vdd - 0.5}]]
    set text ".ic v($divider.xdiv2.mp)=$vdd v($divider.xdiv2.mn)=$low v($divider.d2p)=$vdd v($divider.d2n)=$low\n"
    append text ".ic v($divider.xconv.cp)=$vdd v($divider.xconv.cn)=0 v($divider.c2)=$vdd\n"
    set toggles [list $divider.xff1 $divider.xff2 $divider.xff3]
    foreach path [list $prescaler {*}$args] {
        lappend toggles $path.xff1 $path.xff2
    }
    foreach path $toggles {
        append text ".ic"
        foreach {node level} [list s1 $vdd s2 0 s3 0 s4 $vdd s5 0] {
            append text " v($path.$node)=$level"
        }
        append text "\n"
    }
    return $text
}

# The .ic lines of start_state::divider_ic with the TSPC stage at path held in its other state (S3
# high), so that its output starts low and first rises, in place of falling, at the first rising
# edge of its clock.
proc start_state::other_state {text path vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "start_state: supply '$vdd' is not a positive number"
    }
    set stage [string map {. \\.} $path]
    set pattern "^\\.ic v\\($stage\\.s1\\)=\\S+ v\\($stage\\.s2\\)=\\S+ v\\($stage\\.s3\\)=\\S+ v\\($stage\\.s4\\)=\\S+ v\\($stage\\.s5\\)=\\S+$"
    set line ".ic"
    foreach {node level} [list s1 $vdd s2 0 s3 $vdd s4 0 s5 0] {
        append line " v($path.$node)=$level"
    }
    if {[regsub -line $pattern $text $line changed] != 1} {
        error "start_state: no held state of $path"
    }
    return $changed
}

# The prescaler at path with its first stage in the other state. PRE then first toggles at FB's
# second edge in place of its fourth, which lets a bench count one whole PRE half period about 4 ns
# sooner.
proc start_state::early_prescaler {text path vdd} {
    return [start_state::other_state $text $path.xff1 $vdd]
}

# The early prescaler with the last two stages of the divider at divider in the other state as
# well. The second rising edge of the converter's output then carries Q8, FB, the prescaler's first
# stage and PRE at once, about 2 ns into the run, and one whole PRE half period ends near 9 ns
# at 4.2 GHz.
proc start_state::early_chain {text divider prescaler vdd} {
    set text [start_state::early_prescaler $text $prescaler $vdd]
    foreach stage {xff2 xff3} {
        set text [start_state::other_state $text $divider.$stage $vdd]
    }
    return $text
}
