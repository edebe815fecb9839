package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl wwlerr.tcl]
source [file join $here .. tcl phase.tcl]

proc case_margin {name} {
    set columns [osamar::read_columns [file join $::here cases $name]]
    return [osamar::phase_margin [dict get $columns frequency] [dict get $columns gain_db] [dict get $columns gain_deg]]
}

# two poles at 1 kHz and 1 MHz, gain set so that the crossing is at 1 MHz: PM = 45.06 deg
test phase-two-pole-45 {known margin and crossing of a two-pole loop} -body {
    set result [case_margin phase_two_pole_45.txt]
    list [expr {abs([dict get $result pm] - 45.057) < 0.2}] [expr {abs([dict get $result ugf] / 1e6 - 1.0) < 0.01}]
} -result {1 1}

# second pole at 3 MHz, same crossing: PM = 71.62 deg
test phase-two-pole-72 {known margin with a farther second pole} -body {
    set result [case_margin phase_two_pole_72.txt]
    list [expr {abs([dict get $result pm] - 71.622) < 0.2}] [expr {abs([dict get $result ugf] / 1e6 - 1.0) < 0.01}]
} -result {1 1}

# poles at 1 kHz, 4 MHz and 5 MHz with the phase wrapped into (-180, 180]: PM = 64.71 deg
test phase-wrapped {a wrapped phase is unwrapped before the margin} -body {
    set result [case_margin phase_three_pole_wrapped.txt]
    expr {abs([dict get $result pm] - 64.711) < 0.3}
} -result 1

test phase-complex {real and imaginary parts give the same margin} -body {
    set columns [osamar::read_columns [file join $here cases phase_two_pole_45.txt]]
    set real {}
    set imaginary {}
    foreach db [dict get $columns gain_db] deg [dict get $columns gain_deg] {
        set size [expr {pow(10, $db / 20.0)}]
        set angle [expr {$deg * acos(-1) / 180.0}]
        lappend real [expr {$size * cos($angle)}]
        lappend imaginary [expr {$size * sin($angle)}]
    }
    set result [osamar::phase_margin_complex [dict get $columns frequency] $real $imaginary]
    expr {abs([dict get $result pm] - 45.057) < 0.2}
} -result 1

# a loop that crosses 0 dB three times: the margin is the worst of the crossings, in both orders
test phase-worst-crossing-first {worst crossing first} -body {
    set result [osamar::phase_margin {1e2 1e3 1e4 1e5 1e6} {30 10 -10 10 -10} {-10 -150 -150 -100 -100}]
    list [format %.1f [dict get $result pm]] [format %.0f [dict get $result ugf]]
} -result {30.0 3162}

test phase-worst-crossing-last {worst crossing last} -body {
    set result [osamar::phase_margin {1e2 1e3 1e4 1e5 1e6} {30 10 -10 10 -10} {-10 -100 -100 -150 -150}]
    list [format %.1f [dict get $result pm]] [format %.0f [dict get $result ugf]]
} -result {30.0 316228}

# the 45 deg loop with its sign flipped starts at 135 deg and would print 225 deg
test phase-negated {a negated loop gain is an error} -body {
    case_margin phase_two_pole_45_negated.txt
} -returnCodes error -match glob -result {*low-frequency phase of 134.9 deg*not negative feedback*}

test phase-negated-complex {a negated loop gain given as real and imaginary parts is an error} -body {
    osamar::phase_margin_complex {1e3 1e4 1e5 1e6} {-100 -10 -1 -0.1} {0 -1 -1 -0.1}
} -returnCodes error -match glob -result {*not negative feedback*}

test phase-low-phase-limit {the low-frequency phase may sit just inside the limit} -body {
    set result [osamar::phase_margin {1e3 1e4 1e5} {20 0.0001 -20} {-59 -120 -150}]
    format %.1f [dict get $result pm]
} -result 60.0

test phase-low-phase-outside {a low-frequency phase just outside the limit is an error} -body {
    osamar::phase_margin {1e3 1e4 1e5} {20 0.0001 -20} {-61 -120 -150}
} -returnCodes error -match glob -result {*-61.0 deg*}

proc case_files {args} {
    set files {}
    foreach {name file} $args {
        lappend files $name [file join $::here cases $file]
    }
    return $files
}

# the 45 deg loop is the worst of two, whichever comes first
test phase-loop-cases-worst-last {worst of two loop cases, worst last} -body {
    set loop [osamar::loop_cases [case_files far phase_two_pole_72.txt near phase_two_pole_45.txt]]
    set worst [dict get $loop cases [dict get $loop worst]]
    list [dict get $loop worst] [format %.1f [dict get $worst pm]] [format %.1f [dict get $loop cases far pm]] \
        [format %.1f [dict get $worst dc_gain_db]]
} -result {near 45.1 71.6 60.0}

test phase-loop-cases-worst-first {worst of two loop cases, worst first} -body {
    set loop [osamar::loop_cases [case_files near phase_two_pole_45.txt far phase_two_pole_72.txt]]
    list [dict get $loop worst] [format %.1f [dict get $loop cases [dict get $loop worst] pm]]
} -result {near 45.1}

test phase-loop-cases-negated {a negated case among good ones is an error} -body {
    osamar::loop_cases [case_files near phase_two_pole_45.txt flipped phase_two_pole_45_negated.txt]
} -returnCodes error -match glob -result {loop case flipped: *not negative feedback*}

test phase-loop-cases-missing {a missing loop file is an error} -body {
    osamar::loop_cases [case_files near phase_two_pole_45.txt gone phase_missing.txt]
} -returnCodes error -match glob -result {cannot read*}

test phase-loop-cases-garbled {a garbled loop file is an error} -body {
    osamar::loop_cases [case_files near phase_two_pole_45.txt bad phase_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test phase-loop-cases-no-phase {a loop file without its phase column is an error} -body {
    osamar::loop_cases [case_files near phase_no_phase_column.txt]
} -returnCodes error -match glob -result {*has no column gain_deg}

test phase-loop-cases-none {no loop case is an error} -body {
    osamar::loop_cases {}
} -returnCodes error -match glob -result {*pairs*}

test phase-no-crossing {a loop that never reaches 0 dB is an error} -body {
    case_margin phase_no_crossing.txt
} -returnCodes error -match glob -result {*does not cross 0 dB*}

test phase-garbled {a garbled file is an error} -body {
    case_margin phase_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test phase-missing {a missing file is an error} -body {
    case_margin phase_missing.txt
} -returnCodes error -match glob -result {cannot read*}

test phase-unequal-lengths {lists of unequal length are an error} -body {
    osamar::phase_margin {1e3 1e4} {10 -10} {-90}
} -returnCodes error -match glob -result {*same number*}

test phase-falling-frequency {frequencies must rise} -body {
    osamar::phase_margin {1e4 1e3} {10 -10} {-90 -90}
} -returnCodes error -match glob -result {*rising*}

cleanupTests
