# array loads for the benches, read from the run's own extraction of the column

source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] nodes.tcl]

# capacitors as {node node farads}: extracted C elements and the schematic's cparasitic wires
proc osamar::wire_capacitors {text cell} {
    set subckts [spice_subckts $text]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set found {}
    foreach statement [dict get $subckts $cell body] {
        set words [regexp -all -inline {\S+} $statement]
        switch -glob -- [lindex $words 0] {
            c* {
                if {[llength $words] != 4} {
                    error "unparsed capacitor: '$statement'"
                }
                lassign $words - first second value
            }
            x* {
                if {[lindex $words 3] ne "cparasitic"} {
                    continue
                }
                if {[llength $words] != 5 || ![regexp {^c=(\S+)$} [lindex $words 4] - value]} {
                    error "unparsed wire capacitor: '$statement'"
                }
                lassign $words - first second
            }
            default {
                continue
            }
        }
        lappend found [list $first $second [farads $value]]
    }
    return $found
}

# everything on one net, its couplings to other nets taken as to ground, in fF
proc osamar::net_total {capacitors net} {
    set total 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {[on_net $first $net] != [on_net $second $net]} {
            set total [expr {$total + $farads}]
            incr count
        }
    }
    if {!$count} {
        error "no capacitance on $net"
    }
    expr {$total * 1e15}
}

# One cell's WWL and RWL wire on a row, and the column's bitlines. The row must be an
# interior one, since the edge rows couple to one neighbour only and read about 8 % low.
proc osamar::array_loads {text row {cell bitcol}} {
    set subckts [spice_subckts $text]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set rows [llength [lsearch -all -regexp [dict get $subckts $cell ports] {^wwl\d+$}]]
    if {![string is integer -strict $row] || $row < 1 || $row > $rows - 2} {
        error "row '$row' is not an interior row of $rows"
    }
    set capacitors [wire_capacitors $text $cell]
    set loads [dict create row $row]
    foreach net [list wwl$row rwl$row wbl wblb rbl] key {wwl_ff rwl_ff wbl_ff wblb_ff rbl_ff} {
        dict set loads $key [net_total $capacitors $net]
    }
    return $loads
}

# The loads of row 7 in this run's netlist: signoff's extracted column, or outside signoff the
# schematic column of make netlist, whose wires are typed from an extraction.
proc osamar::run_loads {{row 7}} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        set path [file join $root build netlist bitcol.spice]
    }
    array_loads [read_text $path] $row
}
