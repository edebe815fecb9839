# wiring capacitance of a cell's storage nodes, from the extracted column

source [file join [file dirname [info script]] column.tcl]

# a capacitor's value in F: plain, or with a SPICE scale (1.2f, 0.5fF)
proc osamar::farads {value} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[string is double -strict $value]} {
        set farads $value
    } elseif {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu])f?$} $value - number scale]} {
        set farads [expr {$number * [dict get $scales $scale]}]
    } else {
        error "garbled capacitance: '$value'"
    }
    if {[regexp -nocase {nan|inf} $farads] || $farads < 0} {
        error "capacitance is negative or not finite: '$value'"
    }
    return $farads
}

# every capacitor of a subcircuit as {node node farads}
proc osamar::capacitors {text {cell bitcol}} {
    set subckts [spice_subckts $text]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set found {}
    foreach statement [dict get $subckts $cell body] {
        if {[string index $statement 0] ne "c"} {
            continue
        }
        set words [regexp -all -inline {\S+} $statement]
        if {[llength $words] != 4} {
            error "unparsed capacitor: '$statement'"
        }
        lassign $words name first second value
        lappend found [list $first $second [farads $value]]
    }
    return $found
}

# a net and, with resistance extracted, its other pieces (q7__1)
proc osamar::on_net {node net} {
    expr {$node eq $net || [string match ${net}__* $node]}
}

# Q's total and QB's total less its couplings to the read branch (RWLn, RBL, xn_rs and, where
# the branch is cut off, xn_qbr), in fF, and their mismatch in percent of the smaller
proc osamar::storage_nodes {text row {cell bitcol}} {
    if {![string is integer -strict $row] || $row < 0} {
        error "row is not a cell index: '$row'"
    }
    set capacitors [capacitors $text $cell]
    set read_port [list rwl$row rbl x${row}_rs x${row}_qbr]
    set totals [dict create q 0.0 qb 0.0 read 0.0]
    foreach {key net} [list q q$row qb qb$row] {
        set count 0
        foreach capacitor $capacitors {
            lassign $capacitor first second farads
            set here [on_net $first $net]
            if {$here == [on_net $second $net]} {
                continue
            }
            incr count
            dict set totals $key [expr {[dict get $totals $key] + $farads}]
            set other [expr {$here ? $second : $first}]
            if {$key eq "qb" && [lsearch -exact $read_port [regsub {__.*$} $other ""]] >= 0} {
                dict set totals read [expr {[dict get $totals read] + $farads}]
            }
        }
        if {!$count} {
            error "no capacitance on $net"
        }
    }
    set q [expr {[dict get $totals q] * 1e15}]
    set qb [expr {([dict get $totals qb] - [dict get $totals read]) * 1e15}]
    set smaller [expr {min($q, $qb)}]
    if {$smaller <= 0} {
        error "storage node of row $row has no capacitance left: Q $q fF, QB $qb fF"
    }
    dict create q_ff $q qb_ff $qb read_ff [expr {[dict get $totals read] * 1e15}] \
        mismatch_pct [expr {abs($q - $qb) / $smaller * 100}]
}
