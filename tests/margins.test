package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl margins.tcl]

proc near {expected actual} {
  foreach e $expected a $actual {
    if {abs($e - $a) > 1e-6} {
      return 0
    }
  }
  return [expr {[llength $expected] == [llength $actual]}]
}

customMatch near near

# code search on the die
test search-first {nothing simulated yet: the predicted code} -body {
  osamar::next_code {} 3
} -result 3

test search-down {a pass at the first code: one code lower next} -body {
  osamar::next_code {3 1} 3
} -result 2

test search-up {a fail at the first code: one code higher next} -body {
  osamar::next_code {3 0} 3
} -result 4

test search-bracketed {a fail right below a pass ends the search} -body {
  list [osamar::next_code {3 1 2 0} 3] [osamar::search_c0 {3 1 2 0}]
} -result {{} 3}

test search-bracketed-upward {the same bracket reached from below} -body {
  list [osamar::next_code {3 0 4 1} 3] [osamar::search_c0 {3 0 4 1}]
} -result {{} 4}

test search-code-zero {code 0 passes: nothing lower to try} -body {
  list [osamar::next_code {1 1 0 1} 1] [osamar::search_c0 {1 1 0 1}]
} -result {{} 0}

test search-none {code 7 fails: the die has no code} -body {
  list [osamar::next_code {6 0 7 0} 6] [osamar::search_c0 {6 0 7 0}]
} -result {{} -1}

test search-unfinished {c0 asked before the bracket closes} -body {
  osamar::search_c0 {3 1}
} -returnCodes error -match glob -result {*not finished*}

test search-not-monotonic {a fail above a pass} -body {
  osamar::next_code {2 1 4 0} 3
} -returnCodes error -match glob -result {*fails above*}

test search-garbled {a result that is not a boolean} -body {
  osamar::next_code {3 maybe} 3
} -returnCodes error -match glob -result {*not a boolean*}

test search-bad-code {a code of 8} -body {
  osamar::next_code {8 1} 3
} -returnCodes error -match glob -result {*not a code*}

set codes {0.7776 0.81 0.8424 0.8748 0.9072 0.9396 0.972 1.0044}

test known-below {cell 0 writes from 0.83 V: codes 0 and 1 are known to fail} -body {
  osamar::known_fails $codes 0.83 0.005
} -result {0 0 1 0}

test known-margin {0.813 V is only 3 mV above code 1, so code 1 is simulated} -body {
  osamar::known_fails $codes 0.813 0.005
} -result {0 0}

test known-none {cell 0 writes below code 0} -body {
  osamar::known_fails $codes 0.70 0.005
} -result {}

test known-all {cell 0 is not written at code 7: the die has no code} -body {
  set known [osamar::known_fails $codes 1.08 0.005]
  list [dict size $known] [osamar::next_code $known 0] [osamar::search_c0 $known]
} -result {8 {} -1}

test known-then-search {code 1 known to fail, so code 2 is simulated first} -body {
  osamar::next_code [osamar::known_fails $codes 0.83 0.005] 2
} -result 2

test known-then-guess {codes 0 and 1 known to fail, the search starts at its guess of 3} -body {
  osamar::next_code [osamar::known_fails $codes 0.83 0.005] 3
} -result 3

test guess-below-fails {a guess below a failing code is passed over} -body {
  osamar::next_code {0 0 1 0 2 0} 1
} -result 3

test guess-garbled {a guess that is not a code} -body {
  osamar::next_code {0 0} nine
} -returnCodes error -match glob -result {*not a code*}

test known-garbled {a cell level that is not a number} -body {
  osamar::known_fails $codes high 0.005
} -returnCodes error -match glob -result {*not a number*}

test first-spread {cell 0 at 0.78 V with 40 mV of spread: code 2 (0.8424 V) is the first at 0.82 V} -body {
  osamar::first_code $codes 0.78 0.040
} -result 2

test first-exact {a code level equal to cell 0 plus the spread is taken} -body {
  osamar::first_code $codes 0.77 0.040
} -result 1

test first-low {cell 0 well below code 0 starts at code 0} -body {
  osamar::first_code $codes 0.70 0.040
} -result 0

test first-high {no code reaches cell 0 plus the spread: the highest code} -body {
  osamar::first_code $codes 0.99 0.040
} -result 7

test first-garbled {a spread that is not a number} -body {
  osamar::first_code $codes 0.78 wide
} -returnCodes error -match glob -result {*not a number*}

test first-empty {no code levels} -body {
  osamar::first_code {} 0.78 0.040
} -returnCodes error -match glob -result {*no code levels*}

# bisection of the write level
test bisect-pass {a pass lowers the top} -body {
  osamar::bisect {0.4 1.0} 0.7 1
} -match near -result {0.4 0.7}

test bisect-fail {a fail raises the bottom} -body {
  osamar::bisect {0.4 1.0} 0.7 0
} -match near -result {0.7 1.0}

test bisect-known {eight steps on a cell that writes from 0.8123 V} -body {
  set bracket {0.432 1.08}
  for {set step 0} {$step < 8} {incr step} {
    set trial [osamar::midpoint $bracket]
    set bracket [osamar::bisect $bracket $trial [expr {$trial >= 0.8123}]]
  }
  lassign $bracket low high
  list [expr {$low < 0.8123 && $high >= 0.8123}] [expr {$high - $low < 0.003}]
} -result {1 1}

test bisect-outside {a trial outside the bracket} -body {
  osamar::bisect {0.4 1.0} 1.1 1
} -returnCodes error -match glob -result {*outside the bracket*}

test bisect-garbled {a result that is not a boolean} -body {
  osamar::bisect {0.4 1.0} 0.7 yes-ish
} -returnCodes error -match glob -result {*not a boolean*}

test bisect-bad-bracket {a bracket of one value} -body {
  osamar::bisect {0.4} 0.7 1
} -returnCodes error -match glob -result {*not a pair*}

# worse direction, lobe and aged SNM
test worse-write-1 {writing 1 needs the higher level} -body {
  osamar::worse_direction 0.83 0.80
} -match near -result 0.83

test worse-write-0 {writing 0 needs the higher level} -body {
  osamar::worse_direction 0.80 0.83
} -match near -result 0.83

test worse-garbled {a level that is not a number} -body {
  osamar::worse_direction 0.80 {}
} -returnCodes error -match glob -result {*not a number*}

test lobe-stored-1 {Q = 1 takes the Q high lobe} -body {
  list [osamar::lobe_margin 1 {0.20 0.15}] [osamar::lobe_margin 1 {0.15 0.20}]
} -result {0.20 0.15}

test lobe-stored-0 {Q = 0 takes the Q low lobe} -body {
  list [osamar::lobe_margin 0 {0.20 0.15}] [osamar::lobe_margin 0 {0.15 0.20}]
} -result {0.15 0.20}

test lobe-bad-stored {a stored value of 2} -body {
  osamar::lobe_margin 2 {0.20 0.15}
} -returnCodes error -match glob -result {*not 0 or 1*}

test lobe-one-side {one side missing} -body {
  osamar::lobe_margin 1 {0.20}
} -returnCodes error -match glob -result {*two lobe sides*}

test aged-smaller-q0 {the Q = 0 state is the smaller} -body {
  osamar::aged_snm 0.12 0.10
} -match near -result 0.10

test aged-smaller-q1 {the Q = 1 state is the smaller} -body {
  osamar::aged_snm 0.10 0.12
} -match near -result 0.10

test aged-closed {a closed lobe is negative and wins} -body {
  osamar::aged_snm 0.12 -0.02
} -match near -result -0.02

test aged-garbled {a margin that is not a number} -body {
  osamar::aged_snm 0.12 n/a
} -returnCodes error -match glob -result {*not a number*}

# device values read from ngspice
test printed-value {delvto of a PSP instance} -body {
  osamar::printed_value {@n.xc0.xm1.nsg13_lv_pmos[delvto] = -8.288922037e-03} delvto
} -match near -result -0.008288922037

test printed-value-width {w among other lines} -body {
  osamar::printed_value "ngspice 12 -> print\n@n.xc0.xm5.nsg13_lv_nmos\[w\] = 2.0031e-07\n" w
} -match near -result 2.0031e-07

test printed-other-name {the answer is for another parameter} -body {
  osamar::printed_value {@n.xc0.xm1.nsg13_lv_pmos[w] = 4e-07} delvto
} -returnCodes error -match glob -result {*no value of delvto*}

test printed-garbled {a value that is not a number} -body {
  osamar::printed_value {@n.xc0.xm1.nsg13_lv_pmos[delvto] = undefined} delvto
} -returnCodes error -match glob -result {*not a number*}

test printed-error {ngspice did not know the device} -body {
  osamar::printed_value {Error: no such device or model name xm9} w
} -returnCodes error -match glob -result {*no value of w*}

# copy of cell 0 and its aging
set drawn {@a[w] 2.01e-07 @a[delvto] -0.0083 @b[factuo] 1.0215}

test copy-equal {every value equal} -body {
  osamar::same_values $drawn $drawn
} -result 3

test copy-differs {one delvto left at its nominal 0} -body {
  osamar::same_values $drawn {@a[w] 2.01e-07 @a[delvto] 0 @b[factuo] 1.0215}
} -returnCodes error -match glob -result {*@a\[delvto\]: -0.0083 drawn, 0 copied*}

test copy-missing {a value not read back} -body {
  osamar::same_values $drawn {@a[w] 2.01e-07 @b[factuo] 1.0215}
} -returnCodes error -match glob -result {*no copied value*}

test copy-extra {more values read back than drawn} -body {
  osamar::same_values $drawn [dict merge $drawn {@c[l] 1.3e-07}]
} -returnCodes error -match glob -result {*4 copied values for 3*}

test copy-garbled {a copied value that is not a number} -body {
  osamar::same_values $drawn {@a[w] 2.01e-07 @a[delvto] - @b[factuo] 1.0215}
} -returnCodes error -match glob -result {*not a number*}

test aging-applied {drawn -8.3 mV plus 30 mV} -body {
  osamar::aged_delvto -0.0083 0.0217 0.03
} -match near -result 0.0217

test aging-lost {the alter was dropped by a reset} -body {
  osamar::aged_delvto -0.0083 -0.0083 0.03
} -returnCodes error -match glob -result {*not the drawn*}

test aging-wrong-sign {the shift applied with the wrong sign} -body {
  osamar::aged_delvto -0.0083 -0.0383 0.03
} -returnCodes error -match glob -result {*not the drawn*}

test aging-on-nominal {the shift applied to 0 instead of the draw} -body {
  osamar::aged_delvto -0.0083 0.03 0.03
} -returnCodes error -match glob -result {*not the drawn*}

test aging-garbled {a read value that is not a number} -body {
  osamar::aged_delvto -0.0083 {} 0.03
} -returnCodes error -match glob -result {*not a number*}

# the Q = 0 aging of a run: drawn delvto printed before the alter, then read back after it
proc aging_case {aged} {
  set file [open [file join $::here cases margins_aging_q0.txt]]
  set lines [split [string trim [read $file]] \n]
  close $file
  set checked {}
  foreach drawn [lrange $lines 0 3] read [lrange $lines 4 7] {
    regexp {xc0\.(xm\d)} $drawn - device
    set shift [expr {$device in $aged ? 0.03 : 0}]
    lappend checked $device [format %.5f [osamar::aged_delvto [osamar::printed_value $drawn delvto] [osamar::printed_value $read delvto] $shift]]
  }
  return $checked
}

test aging-case {Q = 0 ages the pull-up M3 and the pull-down M2} -body {
  aging_case {xm3 xm2}
} -result {xm1 0.00005 xm2 0.01397 xm3 0.02690 xm4 -0.00601}

test aging-case-other-pair {the same read-back does not pass as the Q = 1 aging} -body {
  aging_case {xm1 xm4}
} -returnCodes error -match glob -result {*not the drawn*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
