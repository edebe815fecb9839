package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl loads.tcl]

proc rounded {loads} {
    lmap key {wwl_ff rwl_ff wbl_ff wblb_ff rbl_ff} {format %.3f [dict get $loads $key]}
}

# row 1: WWL 0.6 + 0.26 + 0.25 + 0.25 + 0.01 + 0.04 fF, RWL 0.4 + 0.26 + 0.15 + 0.02 fF
test loads-known {every capacitor with one end on the net, once} -body {
    rounded [osamar::array_loads [osamar::read_text [file join $here cases loads_three_rows.spice]] 1]
} -result {1.410 0.830 12.130 11.000 9.150}

test loads-schematic {the schematic's cparasitic wires read the same way} -body {
    rounded [osamar::array_loads [osamar::read_text [file join $here cases loads_schematic.spice]] 1]
} -result {1.500 0.900 20.000 21.000 10.500}

test loads-edge-row {an edge row is refused} -body {
    osamar::array_loads [osamar::read_text [file join $here cases loads_three_rows.spice]] 2
} -returnCodes error -result {row '2' is not an interior row of 3}

test loads-first-row {row 0 is refused} -body {
    osamar::array_loads [osamar::read_text [file join $here cases loads_three_rows.spice]] 0
} -returnCodes error -result {row '0' is not an interior row of 3}

test loads-no-cell {a netlist without the column fails} -body {
    osamar::array_loads ".subckt other a b\nc1 a b 1f\n.ends\n" 1
} -returnCodes error -result {no subcircuit bitcol in the netlist}

test loads-no-wire {a row without capacitance fails} -body {
    set text [regsub -all -line {^Cw[0-7] .*$} [osamar::read_text [file join $here cases loads_three_rows.spice]] ""]
    set text [regsub -all -line {^Cw14 .*$} $text ""]
    osamar::array_loads $text 1
} -returnCodes error -result {no capacitance on wwl1}

test loads-garbled {a capacitor without a value fails} -body {
    set text [string map {"Cw5 VSS RWL1 4e-16" "Cw5 VSS RWL1 4e-16 extra"} \
                  [osamar::read_text [file join $here cases loads_three_rows.spice]]]
    osamar::array_loads $text 1
} -returnCodes error -result {unparsed capacitor: 'cw5 vss rwl1 4e-16 extra'}

test loads-garbled-value {a value that is no number fails} -body {
    set text [string map {"Cw3 RWL1 WWL1 2.6e-16" "Cw3 RWL1 WWL1 two"} \
                  [osamar::read_text [file join $here cases loads_three_rows.spice]]]
    osamar::array_loads $text 1
} -returnCodes error -result {garbled capacitance: 'two'}

test loads-missing-file {a missing netlist fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $here cases no_such_netlist.spice]
    set status [catch {osamar::run_loads} message]
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    list $status [string match "cannot read *no_such_netlist.spice" $message]
} -result {1 1}

cleanupTests
