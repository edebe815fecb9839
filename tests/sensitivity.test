package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sensitivity.tcl]

proc near {expected actual} {
  if {[llength $expected] != [llength $actual]} {
    return 0
  }
  foreach e $expected a $actual {
    if {![string is double -strict $e]} {
      if {$e ne $a} {
        return 0
      }
    } elseif {![string is double -strict $a] || abs($e - $a) > 1e-6 * max(abs($e), 1e-12)} {
      return 0
    }
  }
  return 1
}

customMatch near near

proc slopes {name} {
  set file [open [file join $::here cases $name]]
  set text [read $file]
  close $file
  set slopes [dict create]
  foreach line [split [string trim $text] \n] {
    dict set slopes {*}$line
  }
  return $slopes
}

# kit sigmas
test sigma-nmos-delvto {3.9 mV um over sqrt(0.2 um by 0.13 um)} -body {
  osamar::kit_sigma nmos delvto 0.20e-6 0.13e-6
} -match near -result 0.024186773

test sigma-pmos-delvto {2.2 mV um over sqrt(0.4 um by 0.6 um)} -body {
  osamar::kit_sigma pmos delvto 0.40e-6 0.60e-6
} -match near -result 0.0044907312

test sigma-nmos-factuo {0.5 % um over sqrt(0.2 um by 0.13 um)} -body {
  osamar::kit_sigma nmos factuo 0.20e-6 0.13e-6
} -match near -result 0.031008684

test sigma-width-length {w and l draws do not scale with size} -body {
  list [osamar::kit_sigma nmos w 0.20e-6 0.13e-6] [osamar::kit_sigma pmos l 2e-6 1e-6]
} -match near -result {4e-9 2e-9}

test sigma-unknown-type {a device type without figures} -body {
  osamar::kit_sigma npn delvto 1e-6 1e-6
} -returnCodes error -match glob -result {*no mismatch figures*}

test sigma-unknown-parameter {a parameter the kit does not draw} -body {
  osamar::kit_sigma nmos tox 1e-6 1e-6
} -returnCodes error -match glob -result {*draws no*}

test sigma-zero-size {a device of zero width} -body {
  osamar::kit_sigma nmos delvto 0 1e-6
} -returnCodes error -match glob -result {*not positive*}

# slopes
test slope-up {6 mV over a move of 2 sigma} -body {
  osamar::trip_slope 0.800 0.806 2
} -match near -result 0.003

test slope-down {a move the other way keeps the sign} -body {
  osamar::trip_slope 0.800 0.806 -2
} -match near -result -0.003

test slope-zero-step {a move of zero sigmas} -body {
  osamar::trip_slope 0.800 0.806 0
} -returnCodes error -match glob -result {*zero*}

test slope-garbled {a trip that is not a number} -body {
  osamar::trip_slope 0.800 nan 2
} -returnCodes error -match glob -result {*not a number*}

# sigma and design point
test spread-known {3 and 4 mV a sigma make 5} -body {
  osamar::trip_sigma [slopes sensitivity_slopes.txt]
} -match near -result 0.005

test point-known {3 sigma split 3 to 4 with the slopes' signs} -body {
  osamar::design_point [slopes sensitivity_slopes.txt] 3
} -match near -result {xm5.delvto 1.8 xm6.factuo -2.4 xm1.w 0}

test spread-garbled {a slope with a unit} -body {
  osamar::trip_sigma [slopes sensitivity_garbled.txt]
} -returnCodes error -match glob -result {*slope of xm6.factuo is not a number*}

test spread-empty {no slopes} -body {
  osamar::trip_sigma {}
} -returnCodes error -match glob -result {*no slopes*}

test spread-flat {no parameter moves the trip} -body {
  osamar::trip_sigma {xm1.w 0 xm2.l 0.0}
} -returnCodes error -match glob -result {*every slope is zero*}

test point-missing-file {a slope table that is not there} -body {
  slopes sensitivity_none.txt
} -returnCodes error -match glob -result {*couldn't open*}

# binding direction
test binding-write-1 {write 1 higher} -body {
  osamar::binding_direction 0.87 0.85
} -result 1

test binding-write-0 {write 0 higher} -body {
  osamar::binding_direction 0.85 0.87
} -result 0

test binding-garbled {a level that is not a number} -body {
  osamar::binding_direction 0.85 {}
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
