package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]

proc read_case {name} {
  set file [open [file join $::here cases $name]]
  set text [read $file]
  close $file
  return $text
}

# write step
test write-all-pass {ones above 0.8 VDD, zeros below 0.2 VDD} -body {
  osamar::write_passed {1 0 1 0} {1.05 0.02 0.99 0.20} 1.08
} -result 1

test write-one-low {a one at 0.85 V is below 0.8 VDD at 1.08 V} -body {
  osamar::write_passed {1 0 1 0} {1.05 0.02 0.85 0.10} 1.08
} -result 0

test write-zero-high {a zero at 0.25 V is above 0.2 VDD at 1.08 V} -body {
  osamar::write_passed {1 0 1 0} {1.05 0.25 0.99 0.10} 1.08
} -result 0

test write-mid-rail {a cell left near VDD/2 fails either way} -body {
  list [osamar::write_passed {1} {0.54} 1.08] [osamar::write_passed {0} {0.54} 1.08]
} -result {0 0}

test write-threshold-scales {the same 0.9 V passes at 1.08 V and fails at 1.32 V} -body {
  list [osamar::write_passed {1} {0.9} 1.08] [osamar::write_passed {1} {0.9} 1.32]
} -result {1 0}

test write-swapped-bits {the right levels under swapped bits fail} -body {
  osamar::write_passed {0 1} {1.05 0.02} 1.08
} -result 0

test write-from-case {a die's cells read from a case file, one cell short of a one} -body {
  set rows [split [string trim [read_case trim_write_die.txt]] \n]
  set expected {}
  set measured {}
  foreach row $rows {
    lassign $row bit q
    lappend expected $bit
    lappend measured $q
  }
  osamar::write_passed $expected $measured 1.08
} -result 0

test write-count-mismatch {one measured value missing} -body {
  osamar::write_passed {1 0 1} {1.05 0.02} 1.08
} -returnCodes error -match glob -result {*expected bits*}

test write-garbled-value {a measured value that is not a number} -body {
  osamar::write_passed {1 0} {1.05 x0.02} 1.08
} -returnCodes error -match glob -result {*not a number*}

test write-empty-value {an empty measured value} -body {
  osamar::write_passed {1 0} [list 1.05 {}] 1.08
} -returnCodes error -match glob -result {*not a number*}

test write-bad-bit {an expected bit of 2} -body {
  osamar::write_passed {1 2} {1.05 0.02} 1.08
} -returnCodes error -match glob -result {*not 0 or 1*}

test write-no-cells {no cells at all} -body {
  osamar::write_passed {} {} 1.08
} -returnCodes error -match glob -result {*no cells*}

test write-bad-vdd {a supply that is not a number} -body {
  osamar::write_passed {1} {1.05} vdd
} -returnCodes error -match glob -result {*not a number*}

# one code step: pattern, inverse, pattern
test step-all-pass {every write of the step passed} -body {
  osamar::step_passed 1 1 1
} -result 1

test step-inverse-fails {only the inverse failed} -body {
  osamar::step_passed 1 0 1
} -result 0

test step-pattern-fails {only the first pattern write failed} -body {
  osamar::step_passed 0 1 1
} -result 0

test step-garbled {a result that is not a boolean} -body {
  osamar::step_passed 1 maybe 1
} -returnCodes error -match glob -result {*not a boolean*}

# c0 at one temperature
test c0-typical {codes 0 and 1 fail, code 2 passes} -body {
  osamar::c0 {0 0 1}
} -result 2

test c0-code-zero {the first code passes} -body {
  osamar::c0 {1}
} -result 0

test c0-one-direction {code 2 writes the pattern but not the inverse, code 3 passes} -body {
  osamar::c0 [list 0 0 [osamar::step_passed 1 0 1] [osamar::step_passed 1 1 1]]
} -result 3

test c0-lowest-wins {a later failing code does not move c0} -body {
  osamar::c0 {0 1 0 1}
} -result 1

test c0-none {no code in 0 to 7 passes} -body {
  osamar::c0 {0 0 0 0 0 0 0 0}
} -result -1

test c0-from-case {results read from a case file} -body {
  osamar::c0 [string trim [read_case trim_steps_cold.txt]]
} -result 4

test c0-empty {no results} -body {
  osamar::c0 {}
} -returnCodes error -match glob -result {*no code results*}

test c0-garbled {a result that is not a boolean} -body {
  osamar::c0 {0 0 pass}
} -returnCodes error -match glob -result {*not a boolean*}

test c0-too-many {nine results for eight codes} -body {
  osamar::c0 {0 0 0 0 0 0 0 0 1}
} -returnCodes error -match glob -result {*codes 0 to 7*}

# fused code
test fuse-hot-higher {cold 2, hot 3} -body {
  osamar::fused_code 2 3
} -result 5

test fuse-cold-higher {cold 3, hot 2} -body {
  osamar::fused_code 3 2
} -result 5

test fuse-typical {cold 2, hot 2} -body {
  osamar::fused_code 2 2
} -result 4

test fuse-at-top {c0 of 5 fuses the highest code} -body {
  list [osamar::fused_code 5 1] [osamar::fused_code 1 5]
} -result {7 7}

test fuse-reject-high {c0 of 6 would fuse 8} -body {
  list [osamar::fused_code 6 1] [osamar::fused_code 1 6]
} -result {-1 -1}

test fuse-reject-none {no passing code at one temperature} -body {
  list [osamar::fused_code -1 2] [osamar::fused_code 2 -1]
} -result {-1 -1}

test fuse-garbled {a c0 that is not a code} -body {
  osamar::fused_code 2 three
} -returnCodes error -match glob -result {*not a code*}

test fuse-out-of-range {a c0 of 9} -body {
  osamar::fused_code 9 2
} -returnCodes error -match glob -result {*not a code*}

# trim sweep of the transistor macro, one corner
proc read_sweep {name} {
  set runs [dict create]
  foreach line [split [read_case $name] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} {
      continue
    }
    lassign $line temp code write half_select
    dict set runs $temp $code [dict create write $write half_select $half_select]
  }
  return $runs
}

proc sweep_summary {runs} {
  set decision [osamar::sweep_verdict $runs]
  list [dict get $decision verdict] [dict get $decision fused] [dict get $decision reasons]
}

test sweep-pass {c0 2 cold and 0 hot fuse 4, every half-select passes} -body {
  set decision [osamar::sweep_verdict [read_sweep tmsweep_pass.txt]]
  list [dict get $decision verdict] [dict get $decision c0] [dict get $decision fused] \
      [dict get $decision half_select]
} -result {pass {-40 2 85 0} 4 {-40 pass 85 pass}}

test sweep-hs-fails-at-fused {a half-selected bit flips at the fused code at 85 C} -body {
  sweep_summary [read_sweep tmsweep_hs_fused_fail.txt]
} -result {rejected 4 {{half-select fails at code 4 at 85 C}}}

test sweep-hs-fails-cold {the same flip at -40 C instead} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict set runs -40 4 half_select 0
  sweep_summary $runs
} -result {rejected 4 {{half-select fails at code 4 at -40 C}}}

test sweep-hs-fails-elsewhere {a flip at code 7 and at code 3, not at the fused 4} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict set runs 85 7 half_select 0
  dict set runs -40 3 half_select 0
  sweep_summary $runs
} -result {pass 4 {}}

test sweep-worst-temperature {c0 3 cold 1 hot and c0 1 cold 3 hot both fuse 5} -body {
  set cold [read_sweep tmsweep_pass.txt]
  dict set cold -40 2 write 0
  dict set cold 85 0 write 0
  set hot [read_sweep tmsweep_pass.txt]
  dict set hot -40 2 write 1
  dict set hot -40 1 write 1
  foreach code {0 1 2} {
    dict set hot 85 $code write 0
  }
  list [dict get [osamar::sweep_verdict $cold] c0] [dict get [osamar::sweep_verdict $cold] fused] \
      [dict get [osamar::sweep_verdict $hot] c0] [dict get [osamar::sweep_verdict $hot] fused]
} -result {{-40 3 85 1} 5 {-40 1 85 3} 5}

test sweep-one-temperature {sf at -40 C alone, c0 4 fuses 6} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict unset runs 85
  foreach code {2 3} {
    dict set runs -40 $code write 0
  }
  sweep_summary $runs
} -result {pass 6 {}}

test sweep-reject-high {c0 6 cold fuses above code 7} -body {
  set runs [read_sweep tmsweep_pass.txt]
  foreach code {2 3 4 5} {
    dict set runs -40 $code write 0
  }
  sweep_summary $runs
} -result {rejected -1 {{c0 of 6 fuses above code 7}}}

test sweep-reject-none {no code writes at 85 C} -body {
  set runs [read_sweep tmsweep_pass.txt]
  for {set code 0} {$code < 8} {incr code} {
    dict set runs 85 $code write 0
  }
  sweep_summary $runs
} -result {rejected -1 {{no code writes at 85 C}}}

test sweep-fused-not-run {code 4 not run at 85 C} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict unset runs 85 4
  sweep_summary $runs
} -result {incomplete 4 {{code 4 not run at 85 C}}}

test sweep-c0-undecided {only codes 0 and 1 run cold, both failing} -body {
  set runs [read_sweep tmsweep_pass.txt]
  foreach code {2 3 4 5 6 7} {
    dict unset runs -40 $code
  }
  sweep_summary $runs
} -result {incomplete {} {{c0 at -40 C not found}}}

test sweep-missing-half-select {a code without its half-select result} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict unset runs 85 4 half_select
  osamar::sweep_verdict $runs
} -returnCodes error -match glob -result {*no half_select result*}

test sweep-garbled-result {a write result of "pass"} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict set runs -40 2 write pass
  osamar::sweep_verdict $runs
} -returnCodes error -match glob -result {*write is not 0 or 1*}

test sweep-bad-code {a code of 8} -body {
  set runs [read_sweep tmsweep_pass.txt]
  dict set runs 85 8 [dict create write 1 half_select 1]
  osamar::sweep_verdict $runs
} -returnCodes error -match glob -result {*not a code*}

test sweep-empty {no temperature runs} -body {
  osamar::sweep_verdict {}
} -returnCodes error -match glob -result {*no temperature runs*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
