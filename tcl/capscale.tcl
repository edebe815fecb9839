# the extracted column's wiring capacitance at another corner

source [file join [file dirname [info script]] nodes.tcl]

# The text with every plain capacitor of one subcircuit multiplied by factor. Every other
# line is kept as it was, so the copy can replace the netlist that a deck includes.
proc osamar::scale_capacitors {text factor {cell bitcol}} {
    if {![string is double -strict $factor] || [regexp -nocase {nan|inf} $factor] || $factor <= 0} {
        error "scale factor is not a positive number: '$factor'"
    }
    set original [capacitors $text $cell]
    if {![llength $original]} {
        error "no capacitor in subcircuit $cell"
    }

    set lines {}
    set inside 0
    set capacitor 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "c"} {
            if {[llength $words] != 4} {
                error "unparsed capacitor: '$line'"
            }
            lassign $words name node other value
            set farads [expr {[farads [string tolower $value]] * $factor}]
            set line "$name $node $other [format %.10g $farads]"
            set capacitor 1
            lappend lines $line
            continue
        } elseif {$inside && $capacitor && [string index $first 0] eq "+"} {
            error "capacitor continued on the next line: '$line'"
        }
        if {$first ne "" && [string index $first 0] ne "*"} {
            set capacitor 0
        }
        lappend lines $line
    }
    set scaled [join $lines \n]

    # the copy read back must hold the same capacitors, each times factor
    set copy [capacitors $scaled $cell]
    if {[llength $copy] != [llength $original]} {
        error "[llength $original] capacitors in $cell, [llength $copy] after scaling"
    }
    foreach before $original after $copy {
        lassign $before node other farads
        set want [expr {$farads * $factor}]
        if {[lrange $after 0 1] ne [list $node $other]
            || abs([lindex $after 2] - $want) > 1e-9 * $want} {
            error "capacitor $node $other: $farads F became [lindex $after 2] F, not $want F"
        }
    }
    return $scaled
}

# number and sum in fF of a subcircuit's capacitors
proc osamar::capacitance {text {cell bitcol}} {
    set total 0.0
    set found [capacitors $text $cell]
    foreach capacitor $found {
        set total [expr {$total + [lindex $capacitor 2]}]
    }
    list [llength $found] [expr {$total * 1e15}]
}
