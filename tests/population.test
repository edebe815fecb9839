package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl population.tcl]

proc near {expected actual} {
  foreach e $expected a $actual {
    if {abs($e - $a) > 1e-6} {
      return 0
    }
  }
  return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

test spread-known {2, 4, 4, 4, 5, 5, 7, 9: mean 5, sample sigma 2.138} -body {
  set figures [osamar::spread {2 4 4 4 5 5 7 9}]
  list [dict get $figures mean] [dict get $figures sigma] [dict get $figures low]
} -match near -result {5.0 2.1380899 -1.4142697}

test spread-negative {the low end lies below the mean for negative figures too} -body {
  dict get [osamar::spread {-10 -20}] low
} -match near -result {-36.2132034}

test spread-one {one value has no sigma} -body {
  osamar::spread {3}
} -returnCodes error -match glob -result {*at least two*}

test spread-garbled {a value that is not a number} -body {
  osamar::spread {3 x 4}
} -returnCodes error -match glob -result {*not a number*}

test share-low {c0 = 0 in two of five} -body {
  osamar::share {0 2 0 3 6} {@ == 0}
} -match near -result 0.4

test share-high {c0 >= 6 in one of five} -body {
  osamar::share {0 2 0 3 6} {@ >= 6}
} -match near -result 0.2

test share-order {the share does not depend on the order} -body {
  list [osamar::share {6 3 0 2 0} {@ == 0}] [osamar::share {0 2 0 3 6} {@ == 0}]
} -match near -result {0.4 0.4}

test share-garbled {a code that is not an integer} -body {
  osamar::share {0 2.5} {@ == 0}
} -returnCodes error -match glob -result {*not a code*}

test share-empty {no dies} -body {
  osamar::share {} {@ == 0}
} -returnCodes error -match glob -result {*no values*}

test die-figures {figures of one die's log} -body {
  set text "c0_cold = 3\nc0_hot = 1\nfused_code = 5\nrejected = 0\nwm_fresh_mv = 92.50\nhs_snm_aged_mv = 181.20\n"
  dict get [osamar::die_figures $text] fused_code
} -result 5

test die-stopped {a log without the SNM stopped before its end} -body {
  osamar::die_figures "c0_cold = 3\nc0_hot = 1\nfused_code = 5\nrejected = 0\nwm_fresh_mv = 92.50\n"
} -returnCodes error -match glob -result {*hs_snm_aged_mv*}

cleanupTests
