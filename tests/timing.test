package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl timing.tcl]

# a latch that captures when the edge comes at least its threshold before the clock
proc threshold_latch {thresholds trials} {
    incr ::calls
    dict map {name offset} $trials {expr {$offset >= [dict get $thresholds $name]}}
}

proc search {thresholds {low -1.5e-9} {high 1.5e-9}} {
    set ::calls 0
    osamar::edge_search [dict keys $thresholds] $low $high 10e-12 [list threshold_latch $thresholds]
}

# how far each found bracket lies from its threshold, in ps: the pass end may be at most the
# resolution above it and the fail end below it
proc distances {thresholds brackets} {
    dict map {name bracket} $brackets {
        lassign $bracket fail pass
        set threshold [dict get $thresholds $name]
        list [expr {$pass >= $threshold && $pass - $threshold <= 10e-12}] [expr {$fail < $threshold}]
    }
}

proc capture {name expected} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    osamar::capture_passed [osamar::values $text] $expected 1.08
}

# set-up cycle of the rise run: A, WE and D captured high, RE low
set expected_setup [dict create setup_a0 1 setup_a1 1 setup_a2 1 setup_a3 1 setup_we 1 setup_re 0 setup_d0 1 setup_d15 1]

test timing-search-known {each edge is found within 10 ps above its own threshold} -body {
    set thresholds [dict create "setup A rise" -123e-12 "hold A fall" 251e-12 "setup D fall" 7e-12]
    distances $thresholds [search $thresholds]
} -result {{setup A rise} {1 1} {hold A fall} {1 1} {setup D fall} {1 1}}

test timing-search-value {a set-up of 123 ps is read as 123 to 133 ps, not twice it or its negative} -body {
    set found [lindex [dict get [search [dict create "setup WE rise" 123e-12]] "setup WE rise"] 1]
    expr {$found >= 123e-12 && $found < 133e-12}
} -result 1

test timing-search-runs {both ends, then nine halvings from 3 ns to under 10 ps} -body {
    search [dict create "hold D rise" 0.4e-9]
    set ::calls
} -result 11

test timing-search-fails-high {an edge that fails at the high end of the search is an error} -body {
    search [dict create "setup A rise" 0 "hold A fall" 2e-9]
} -returnCodes error -result {hold A fall fails at 1.5e-09 s, outside the search}

test timing-search-passes-low {an edge that passes at the low end of the search is an error} -body {
    search [dict create "setup A rise" -2e-9 "hold A fall" 0]
} -returnCodes error -result {setup A rise passes at -1.5e-09 s, outside the search}

test timing-search-reversed {a search from high to low is an error} -body {
    search [dict create "setup A rise" 0] 1.5e-9 -1.5e-9
} -returnCodes error -result {no search from 1.5e-9 to -1.5e-9 at a resolution of 10e-12}

test timing-search-garbled-end {an end that is not a number is an error} -body {
    search [dict create "setup A rise" 0] -1.5ns 1.5e-9
} -returnCodes error -result {low end is not a number: '-1.5ns'}

test timing-search-garbled-result {a run that returns no pass or fail is an error} -body {
    osamar::edge_search {edge} -1e-9 1e-9 10e-12 {apply {trials {dict create edge maybe}}}
} -returnCodes error -result {result for edge is not 0 or 1: 'maybe'}

test timing-search-missing-result {a run that leaves an edge out is an error} -body {
    osamar::edge_search {one two} -1e-9 1e-9 10e-12 {apply {trials {dict create one 1}}}
} -returnCodes error -result {no result for two}

test timing-search-twice {an edge named twice is an error} -body {
    osamar::edge_search {edge edge} -1e-9 1e-9 10e-12 {apply {trials {dict create edge 1}}}
} -returnCodes error -result {edge names must be given once each: 'edge edge'}

test timing-worst-first {the longer set-up given first} -body {
    osamar::worst_edge {rise 30e-12 fall -20e-12}
} -result {rise 30e-12}

test timing-worst-last {the longer set-up given last} -body {
    osamar::worst_edge {rise -20e-12 fall 30e-12}
} -result {fall 30e-12}

test timing-worst-negative {of two negative set-ups the one nearer zero is worse} -body {
    osamar::worst_edge {fall -80e-12 rise -50e-12}
} -result {rise -50e-12}

test timing-worst-garbled {an offset that is not a number is an error} -body {
    osamar::worst_edge {rise nan fall 30e-12}
} -returnCodes error -result {offset of rise is not a number: 'nan'}

test timing-worst-empty {no offsets is an error} -body {
    osamar::worst_edge {}
} -returnCodes error -result {no edge offsets given: ''}

test timing-capture-right {every output of a run's log on its side of 0.8 and 0.2 VDD} -body {
    capture timing_capture.txt $expected_setup
} -result 1

test timing-capture-wrong {the same log against the opposite values fails} -body {
    capture timing_capture.txt [dict map {name bit} $expected_setup {expr {1 - $bit}}]
} -result 0

test timing-capture-mid {one address latch left at half VDD fails} -body {
    capture timing_capture_mid.txt $expected_setup
} -result 0

test timing-capture-edge {0.8 VDD exactly is not a captured 1, 0.2 VDD not a 0} -body {
    list [osamar::capture_passed {q 0.8} {q 1} 1.0] [osamar::capture_passed {q 0.2} {q 0} 1.0] \
        [osamar::capture_passed {q 0.81} {q 1} 1.0] [osamar::capture_passed {q 0.19} {q 0} 1.0]
} -result {0 0 1 1}

test timing-capture-garbled {a garbled value in the log is an error} -body {
    capture timing_capture_garbled.txt $expected_setup
} -returnCodes error -result {garbled value of setup_d0: 1.07.9e-01}

test timing-capture-missing {an output that was not printed is an error} -body {
    capture timing_capture.txt [dict merge $expected_setup {setup_tc3 1}]
} -returnCodes error -result {no value of setup_tc3}

test timing-capture-bit {an expected value other than 0 or 1 is an error} -body {
    osamar::capture_passed {q 1.0} {q high} 1.08
} -returnCodes error -result {expected value of q is not 0 or 1: 'high'}

test timing-capture-supply {a supply that is not a positive number is an error} -body {
    osamar::capture_passed {q 1.0} {q 1} 0
} -returnCodes error -result {supply '0' is not a positive number}

cleanupTests
