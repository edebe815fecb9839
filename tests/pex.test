package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl sequence.tcl]
source [file join $here .. tcl pex.tcl]

proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    return $text
}

# two rows: reads at cycles 1 and 3 (row 0), 5 and 7 (row 1), 8 and 9 (the second pass)
set cycles [osamar::pex_cycles 2]

test pex-cycles {each row written and read both ways, then every row read} -body {
    set cycles
} -result {{write 0 1} {read 0 1} {write 0 0} {read 0 0} {write 1 1} {read 1 1} {write 1 0} {read 1 0} {read 0 0} {read 1 0}}

test pex-cycles-garbled {a row count that is not a number fails} -body {
    osamar::pex_cycles two
} -returnCodes error -result {row count is not a positive integer: 'two'}

test pex-known {every bit right, the slower of the two falling reads in ns} -body {
    set result [osamar::pex_score [osamar::values [read_case pex_two_rows.txt]] 1.2 $cycles]
    list [dict get $result bits_ok] [dict get $result reads] [dict get $result slowest_row] \
        [format %.4f [dict get $result read_ns]]
} -result {6 6 1 0.8120}

test pex-order {the slower row wins in either order} -body {
    set text [string map {"t3 = 4.0310e-10" "t3 = 9.0310e-10"} [read_case pex_two_rows.txt]]
    set result [osamar::pex_score [osamar::values $text] 1.2 $cycles]
    list [dict get $result slowest_row] [format %.4f [dict get $result read_ns]]
} -result {0 0.9031}

test pex-flip {a cell that lost its 0 by the second pass is a miss} -body {
    set text [string map {"r9_p = 0.0200" "r9_p = 1.1800"} [read_case pex_two_rows.txt]]
    set result [osamar::pex_score [osamar::values $text] 1.2 $cycles]
    list [dict get $result bits_ok] [dict get $result misses]
} -result {5 {{cycle 9 row 1 sample p: 1.180 V, expected 0}}}

test pex-mid-level {an output between the rails is a miss} -body {
    set text [string map {"r1_a = 1.1900" "r1_a = 0.6000"} [read_case pex_two_rows.txt]]
    dict get [osamar::pex_score [osamar::values $text] 1.2 $cycles] bits_ok
} -result 5

test pex-missing-delay {a falling read without its delay fails} -body {
    set text [string map {"t7 = 8.1200e-10" ""} [read_case pex_two_rows.txt]]
    osamar::pex_score [osamar::values $text] 1.2 $cycles
} -returnCodes error -result {no value of t7 was printed}

test pex-missing-sample {a read without its late sample fails} -body {
    set text [string map {"r5_p = 1.1900" ""} [read_case pex_two_rows.txt]]
    osamar::pex_score [osamar::values $text] 1.2 $cycles
} -returnCodes error -result {no value of r5_p was printed}

test pex-negative-delay {a delay of the wrong sign fails} -body {
    set text [string map {"t3 = 4.0310e-10" "t3 = -4.0310e-10"} [read_case pex_two_rows.txt]]
    osamar::pex_score [osamar::values $text] 1.2 $cycles
} -returnCodes error -result {cycle 3 row 0: read delay -4.0310e-10 is not a positive number}

test pex-garbled {a garbled value fails} -body {
    osamar::values [string map {"r3_a = 0.0100" "r3_a = 0.01.00"} [read_case pex_two_rows.txt]]
} -returnCodes error -result {garbled value of r3_a: 0.01.00}

test pex-no-falling-read {cycles without a falling read fail} -body {
    osamar::pex_score [osamar::values [read_case pex_two_rows.txt]] 1.2 {{write 0 1} {read 0 1}}
} -returnCodes error -result {no read of 0 after a read of 1 in the cycles}

cleanupTests
