package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl figures.tcl]

set gaps {wwl_to_pch_ps rwl_to_pch_ps pch_to_wwl_ps pch_to_rwl_ps wwl_to_latch_ps qle_to_rbldn_ps qle_to_trip_ps}
set columns {i_one_d0_na i_one_d1_na i_zero_d0_na i_zero_d1_na}

proc case {name names which} {
    set result [osamar::extreme [osamar::read_figures [file join $::here cases $name]] $names $which]
    list [dict get $result name] [dict get $result value]
}

test figures-known {the smallest gap of a ctrl log, other figures ignored} -body {
    case figures_ctrl.txt $gaps smallest
} -result {qle_to_rbldn_ps 325.63}

test figures-first {the smallest gap printed first} -body {
    case figures_ctrl_first.txt $gaps smallest
} -result {wwl_to_pch_ps 162.8}

test figures-order {the same log with the names in reverse order} -body {
    case figures_ctrl.txt [lreverse $gaps] smallest
} -result {qle_to_rbldn_ps 325.63}

test figures-negative {a negative gap is the smallest, not the one nearest zero} -body {
    case figures_ctrl_negative.txt $gaps smallest
} -result {qle_to_rbldn_ps -142.53}

test figures-largest-last {the worse leakage state printed last} -body {
    case figures_leak_last.txt $columns largest
} -result {i_zero_d1_na 1.708798}

test figures-largest-first {the worse leakage state printed first} -body {
    case figures_leak_first.txt $columns largest
} -result {i_one_d0_na 1.708798}

test figures-missing-name {a figure that was not printed fails} -body {
    case figures_ctrl.txt [concat $gaps absent_ps] smallest
} -returnCodes error -result {no value of absent_ps was printed}

test figures-garbled {a garbled value fails} -body {
    case figures_ctrl_garbled.txt $gaps smallest
} -returnCodes error -result {garbled value of wwl_to_latch_ps: 3.74.99}

test figures-twice {a figure printed twice fails} -body {
    case figures_ctrl_twice.txt $gaps smallest
} -returnCodes error -result {qle_to_rbldn_ps was printed 2 times}

test figures-nan {a value that is not finite fails} -body {
    osamar::extreme [dict create gap_ps nan] {gap_ps} smallest
} -returnCodes error -result {garbled value of gap_ps: nan}

test figures-missing-file {a missing log fails} -body {
    case figures_absent.txt $gaps smallest
} -returnCodes error -match glob -result {cannot read *figures_absent.txt}

test figures-empty {no names to compare fails} -body {
    osamar::extreme [dict create gap_ps 1] {} smallest
} -returnCodes error -result {no figures to compare}

test figures-which {an unknown choice fails} -body {
    osamar::extreme [dict create gap_ps 1] {gap_ps} worst
} -returnCodes error -result {'worst' is neither smallest nor largest}

cleanupTests
