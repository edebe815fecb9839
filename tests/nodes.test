package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl nodes.tcl]

proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc rounded {result} {
    lmap key {q_ff qb_ff read_ff mismatch_pct} {format %.4f [dict get $result $key]}
}

# row 1: Q 1040 aF, QB 1200 aF of which 72 aF (RBL, RWL1, x1_rs) is its read branch
test nodes-known {Q whole, QB less its read branch, mismatch over the smaller} -body {
    rounded [osamar::storage_nodes [read_case nodes_two_rows.spice] 1]
} -result {1.0400 1.1280 0.0720 8.4615}

test nodes-larger-q {the smaller node is the reference in either order} -body {
    set text [string map {"Cw12 VDD q1 3e-16" "Cw12 VDD q1 5e-16"} [read_case nodes_two_rows.spice]]
    rounded [osamar::storage_nodes $text 1]
} -result {1.2400 1.1280 0.0720 9.9291}

test nodes-read-branch-on-qb-only {a coupling of Q to the read port stays in Q} -body {
    set text [string map {"Cw2 RBL q1 5e-18" "Cw2 RBL q1 5.5e-17"} [read_case nodes_two_rows.spice]]
    rounded [osamar::storage_nodes $text 1]
} -result {1.0900 1.1280 0.0720 3.4862}

test nodes-cut-branch {a coupling of QB to its cut-off read branch counts with the branch} -body {
    set text [string map {"Cw28 qb0 qb1 1e-17" "Cw28 x1_qbr qb1 1e-17"} [read_case nodes_two_rows.spice]]
    rounded [osamar::storage_nodes $text 1]
} -result {1.0400 1.1180 0.0820 7.5000}

test nodes-other-row {row 0 reads its own nets and its own read wordline} -body {
    rounded [osamar::storage_nodes [read_case nodes_two_rows.spice] 0]
} -result {0.9330 1.0700 0.0660 14.6838}

test nodes-scaled {values with a scale suffix} -body {
    set text [string map {"Cw27 q1 qb1 3.5e-16" "Cw27 q1 qb1 0.35fF" "Cw9 RWL1 qb1 4e-17" "Cw9 RWL1 qb1 40a"} \
                  [read_case nodes_two_rows.spice]]
    rounded [osamar::storage_nodes $text 1]
} -result {1.0400 1.1280 0.0720 8.4615}

test nodes-pieces {with resistance extracted, every piece of a net counts} -body {
    set text [string map {"Cw12 VDD q1 3e-16" "Cw12 VDD q1__2 3e-16" "Cw3 RBL qb1 3e-17" "Cw3 RBL__1 qb1__1 3e-17"} \
                  [read_case nodes_two_rows.spice]]
    rounded [osamar::storage_nodes $text 1]
} -result {1.0400 1.1280 0.0720 8.4615}

# inputs that must fail
test nodes-missing-row {a row that the netlist lacks fails} -body {
    osamar::storage_nodes [read_case nodes_two_rows.spice] 2
} -returnCodes error -result {no capacitance on q2}

test nodes-missing-qb {a cell with no capacitance on QB fails} -body {
    set text [regsub -all -line {^Cw\d+ .*qb1.*$} [read_case nodes_two_rows.spice] ""]
    osamar::storage_nodes $text 1
} -returnCodes error -result {no capacitance on qb1}

test nodes-garbled {a garbled value fails} -body {
    set text [string map {"Cw21 WBL q1 1.5e-16" "Cw21 WBL q1 1.5e-1.6"} [read_case nodes_two_rows.spice]]
    osamar::storage_nodes $text 1
} -returnCodes error -result {garbled capacitance: '1.5e-1.6'}

test nodes-negative {a negative capacitor fails} -body {
    set text [string map {"Cw21 WBL q1 1.5e-16" "Cw21 WBL q1 -1.5e-16"} [read_case nodes_two_rows.spice]]
    osamar::storage_nodes $text 1
} -returnCodes error -result {capacitance is negative or not finite: '-1.5e-16'}

test nodes-unparsed {a capacitor line of another shape fails} -body {
    set text [string map {"Cw21 WBL q1 1.5e-16" "Cw21 WBL q1 c=1.5e-16 m=1"} [read_case nodes_two_rows.spice]]
    osamar::storage_nodes $text 1
} -returnCodes error -result {unparsed capacitor: 'cw21 wbl q1 c=1.5e-16 m=1'}

test nodes-no-column {a netlist without the column fails} -body {
    osamar::storage_nodes [string map {".subckt bitcol" ".subckt bitcell"} [read_case nodes_two_rows.spice]] 1
} -returnCodes error -result {no subcircuit bitcol in the netlist}

test nodes-empty {an empty netlist fails} -body {
    osamar::storage_nodes "" 7
} -returnCodes error -result {no subcircuit bitcol in the netlist}

test nodes-bad-row {a row that is not an index fails} -body {
    osamar::storage_nodes [read_case nodes_two_rows.spice] seven
} -returnCodes error -result {row is not a cell index: 'seven'}

cleanupTests
