package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl capscale.tcl]

proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc capacitor_lines {text} {
    regexp -all -inline -line {^C\S* .*$} $text
}

proc attofarads {text {cell bitcol}} {
    lmap capacitor [osamar::capacitors $text $cell] {format %.3f [expr {[lindex $capacitor 2] * 1e18}]}
}

# 164.49, 250, 500 and 40 aF
test capscale-known-up {every capacitor of the column times 1.1} -body {
    capacitor_lines [osamar::scale_capacitors [read_case capscale_column.spice] 1.1]
} -result {{Cw0 RBL RWL0 1.80939e-16} {Cw1 q0 qb0 2.75e-16} {Cw2 WBL VSS 5.5e-16} {Cw3 q1 VSS 4.4e-17}}

test capscale-known-down {and times 0.9} -body {
    attofarads [osamar::scale_capacitors [read_case capscale_column.spice] 0.9]
} -result {148.041 225.000 450.000 36.000}

test capscale-unity {a factor of 1 keeps every value} -body {
    attofarads [osamar::scale_capacitors [read_case capscale_column.spice] 1]
} -result {164.490 250.000 500.000 40.000}

test capscale-totals {count and sum of the column before and after} -body {
    set text [read_case capscale_column.spice]
    lmap netlist [list $text [osamar::scale_capacitors $text 1.1]] {
        lassign [osamar::capacitance $netlist] count femtofarads
        list $count [format %.6f $femtofarads]
    }
} -result {{4 0.954490} {4 1.049939}}

test capscale-other-lines {every line but the capacitors is kept as it was} -body {
    set text [read_case capscale_column.spice]
    set scaled [osamar::scale_capacitors $text 1.1]
    set changed {}
    foreach before [split $text \n] after [split $scaled \n] {
        if {$before ne $after} {
            lappend changed [lindex $before 0]
        }
    }
    set changed
} -result {Cw0 Cw1 Cw2 Cw3}

test capscale-outside {capacitors of other subcircuits and of the top level stay} -body {
    set text [read_case capscale_outside.spice]
    set scaled [osamar::scale_capacitors $text 1.1]
    list [capacitor_lines $scaled] [attofarads $scaled sense] [attofarads $scaled bitcolumn]
} -result {{{C1 RBL VSS 2f} {Cw0 RBL RWL0 1.1e-16} {Cw0 A B 3e-16} {C9 rbl 0 3e-15} {Cq q 0 5f}} 2000.000 300.000}

test capscale-other-cell {another subcircuit can be named} -body {
    capacitor_lines [osamar::scale_capacitors [read_case capscale_outside.spice] 0.5 sense]
} -result {{C1 RBL VSS 1e-15} {Cw0 RBL RWL0 1e-16} {Cw0 A B 3e-16} {C9 rbl 0 3e-15} {Cq q 0 5f}}

# inputs that must fail
test capscale-garbled {a capacitor line of another shape fails} -body {
    osamar::scale_capacitors [read_case capscale_garbled.spice] 1.1
} -returnCodes error -result {unparsed capacitor: 'cw1 q0 vss 2e-16 m=2'}

test capscale-garbled-value {a value that is not a capacitance fails} -body {
    osamar::scale_capacitors [string map {"2.5e-16" "2.5e-1.6"} [read_case capscale_column.spice]] 1.1
} -returnCodes error -result {garbled capacitance: '2.5e-1.6'}

test capscale-continued {a capacitor continued on the next line fails} -body {
    osamar::scale_capacitors [string map {"Cw1 q0 qb0 2.5e-16" "Cw1 q0 qb0\n+ 2.5e-16"} [read_case capscale_column.spice]] 1.1
} -returnCodes error -result {unparsed capacitor: 'Cw1 q0 qb0'}

test capscale-no-column {a netlist without the column fails} -body {
    osamar::scale_capacitors [read_case capscale_no_column.spice] 1.1
} -returnCodes error -result {no subcircuit bitcol in the netlist}

test capscale-schematic {a column with no plain capacitor fails} -body {
    osamar::scale_capacitors [read_case capscale_schematic.spice] 1.1
} -returnCodes error -result {no capacitor in subcircuit bitcol}

test capscale-empty {an empty netlist fails} -body {
    osamar::scale_capacitors "" 1.1
} -returnCodes error -result {no subcircuit bitcol in the netlist}

test capscale-bad-factor {a factor that is not a positive number fails} -body {
    set text [read_case capscale_column.spice]
    lmap factor {0 -1.1 1,1 nan inf {}} {
        catch {osamar::scale_capacitors $text $factor} message
        set message
    }
} -result {{scale factor is not a positive number: '0'} {scale factor is not a positive number: '-1.1'} {scale factor is not a positive number: '1,1'} {scale factor is not a positive number: 'nan'} {scale factor is not a positive number: 'inf'} {scale factor is not a positive number: ''}}

cleanupTests
