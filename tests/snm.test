package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl snm.tcl]

proc curve {name} {
  osamar::read_curve [file join $::here cases $name]
}

proc snm {forced_q forced_qb} {
  lmap side [osamar::largest_square [curve $forced_q] [curve $forced_qb]] {
    format %.4f $side
  }
}

proc near {expected actual} {
  foreach e $expected a $actual {
    if {abs($e - $a) > 1e-3} {
      return 0
    }
  }
  return 1
}

customMatch near near

# known answers, VDD = 1.2 V
test step-symmetric {step inverters at VDD/2 give VDD/2 in both lobes} -body {
  snm snm_step_060.txt snm_step_060.txt
} -match near -result {0.6 0.6}

test step-unequal {trip 0.5 V forcing Q, 0.8 V forcing QB} -body {
  snm snm_step_050.txt snm_step_080.txt
} -match near -result {0.7 0.4}

test step-unequal-swapped {the curves swapped, so the lobes swap} -body {
  snm snm_step_080.txt snm_step_050.txt
} -match near -result {0.4 0.7}

test step-both-low {both trips at 0.5 V} -body {
  snm snm_step_050.txt snm_step_050.txt
} -match near -result {0.5 0.5}

test step-both-high {both trips at 0.8 V} -body {
  snm snm_step_080.txt snm_step_080.txt
} -match near -result {0.4 0.4}

test step-short-of-rails {low levels of 90 mV and 110 mV, as a half-selected cell gives} -body {
  snm snm_step_060_vol090.txt snm_step_060_vol110.txt
} -match near -result {0.51 0.49}

test step-short-of-rails-swapped {the same curves swapped} -body {
  snm snm_step_060_vol110.txt snm_step_060_vol090.txt
} -match near -result {0.49 0.51}

test ramp {finite gain between 0.48 V and 0.72 V gives 0.48 V} -body {
  snm snm_ramp.txt snm_ramp.txt
} -match near -result {0.48 0.48}

test ramp-wrdata {the same ramp sampled in wrdata layout} -body {
  snm snm_ramp_wrdata.txt snm_ramp.txt
} -match near -result {0.48 0.48}

test ramp-wrdata-names {wrdata with vector names on its first line} -body {
  snm snm_ramp_names.txt snm_ramp.txt
} -match near -result {0.48 0.48}

test ramp-reversed-sweep {a sweep written from VDD down gives the same answer} -body {
  lmap side [osamar::largest_square [lreverse [curve snm_ramp.txt]] [curve snm_ramp.txt]] {
    format %.4f $side
  }
} -match near -result {0.48 0.48}

# closed lobes
test closed-low-lobe {a weak pull-down holds Q at 0.7 V, so only Q high is stable} -body {
  snm snm_step_060.txt snm_weak_pulldown.txt
} -match near -result {0.5286 -0.1}

test closed-high-lobe {the same weakness on the other inverter} -body {
  snm snm_weak_pulldown.txt snm_step_060.txt
} -match near -result {-0.1 0.5286}

test closed-lobe-gap {curves that pass 0.1 V apart report minus the gap} -body {
  set forced_q {{0 1.2} {0.3 1.2} {0.6 0.6} {0.9 0.1} {1.2 0}}
  set forced_qb {{0 1.2} {0.3 1.15} {0.6 0.85} {0.9 0.7} {1.2 0.69}}
  lassign [osamar::largest_square $forced_q $forced_qb] high low
  list [expr {$high > 0.1}] [expr {$low < 0}]
} -result {1 1}

# broken input
test missing-file {a curve file that does not exist} -body {
  curve snm_no_such_file.txt
} -returnCodes error -match glob -result {*not found*}

test garbled-file {a value that is not a number} -body {
  curve snm_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test names-mid-file {a line of names after the data has started} -body {
  curve snm_late_names.txt
} -returnCodes error -match glob -result {*not a number*}

test three-columns {a file with three columns} -body {
  curve snm_three_columns.txt
} -returnCodes error -match glob -result {*two columns*}

test empty-file {a file with no points} -setup {
  set path [makeFile {} snm_empty.txt]
} -body {
  osamar::read_curve $path
} -cleanup {
  removeFile snm_empty.txt
} -returnCodes error -match glob -result {*fewer than two*}

test non-monotonic {a transfer curve that rises on the way down} -body {
  osamar::largest_square [curve snm_bump.txt] [curve snm_step_060.txt]
} -returnCodes error -match glob -result {*not a falling*}

test non-monotonic-second {the same fault in the curve forcing QB} -body {
  osamar::largest_square [curve snm_step_060.txt] [curve snm_bump.txt]
} -returnCodes error -match glob -result {*forced QB*}

test unsorted-sweep {a swept value that goes back} -body {
  osamar::largest_square {{0 1.2} {0.6 0.6} {0.4 0.5} {1.2 0}} [curve snm_step_060.txt]
} -returnCodes error -match glob -result {*not monotonic*}

test garbled-point {a point with one value} -body {
  osamar::largest_square {{0 1.2} {0.6} {1.2 0}} [curve snm_step_060.txt]
} -returnCodes error -match glob -result {*not a pair*}

test one-point {a curve of one point} -body {
  osamar::largest_square {{0 1.2}} [curve snm_step_060.txt]
} -returnCodes error -match glob -result {*fewer than two*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
