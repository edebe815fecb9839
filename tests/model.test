package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

# model_sweep.txt is typed in the layout of ngspice's wrdata with wr_singlescale and
# wr_vecnames: four points of an RBL sweep with a read current falling 2 uA each 0.2 V.
# model_sweep_garbled.txt is the same with the letter O for a zero in one current.
proc case {name} {
  file join $::here cases $name
}

# tables
test table-known {columns by name, in file order} -body {
  set table [osamar::read_table [case model_sweep.txt]]
  list [dict keys $table] [osamar::column $table i(vcolumn)]
} -result {{v-sweep v(force) i(vcolumn) v(xsa.rblb)} {2.00e-05 1.80e-05 1.60e-05 1.40e-05}}

test table-garbled {a current with a letter in it fails} -body {
  osamar::read_table [case model_sweep_garbled.txt]
} -returnCodes error -match glob -result {*not a number: '1.6Oe-05'}

test table-missing {a file that is not there fails} -body {
  osamar::read_table [case model_sweep_none.txt]
} -returnCodes error -match glob -result {table not found*}

test table-no-column {a column that was not written fails} -body {
  osamar::column [osamar::read_table [case model_sweep.txt]] i(vsense)
} -returnCodes error -match glob -result {no column i(vsense)*}

# crossing
test crossing-known {output at half of 1.2 V between the points at 1.0 V and 0.8 V} -body {
  set table [osamar::read_table [case model_sweep.txt]]
  format %.4f [osamar::crossing [osamar::column $table v(force)] [osamar::column $table v(xsa.rblb)] 0.6]
} -result 0.8000

test crossing-between {interpolated between two points} -body {
  format %.5f [osamar::crossing {1.2 1.1 1.0 0.9} {0 0.1 0.7 1.2} 0.6]
} -result 1.01667

test crossing-none {a curve that stays below the level fails} -body {
  osamar::crossing {1.2 1.1 1.0} {0 0.1 0.2} 0.6
} -returnCodes error -result {the curve never crosses 0.6}

# mean over a swing
test mean-known {2x has the mean 1.5 from 0.5 to 1} -body {
  format %.6f [osamar::swing_mean {0 0.25 0.5 0.75 1} {0 0.5 1 1.5 2} 0.5 1]
} -result 1.500000

test mean-falling-sweep {the same points in falling order give the same mean} -body {
  format %.6f [osamar::swing_mean {1 0.75 0.5 0.25 0} {2 1.5 1 0.5 0} 0.5 1]
} -result 1.500000

test mean-inside-points {ends between points are interpolated} -body {
  format %.6f [osamar::swing_mean {0 1} {0 2} 0.2 0.6]
} -result 0.800000

test mean-read-current {the read current of the case over 0.6 V to 1.2 V} -body {
  set table [osamar::read_table [case model_sweep.txt]]
  format %.3e [osamar::swing_mean [osamar::column $table v(force)] [osamar::column $table i(vcolumn)] 0.6 1.2]
} -result 1.700e-05

test mean-uncovered {a swing beyond the sweep fails} -body {
  osamar::swing_mean {0.5 1.0} {1 2} 0.4 1.0
} -returnCodes error -match glob -result {*does not cover*}

test mean-reversed-swing {a swing from high to low fails} -body {
  osamar::swing_mean {0 1} {0 2} 0.8 0.2
} -returnCodes error -match glob -result {*not a rising pair*}

# the model's access
test access-known {20 fF over 0.6 V at 20 uA net, plus 0.5, 0.1 and 0.2 ns} -body {
  format %.4e [osamar::model_access 20e-15 25e-6 5e-6 1.2 0.5 0.2e-9 0.5e-9 0.1e-9]
} -result 1.4000e-09

test access-keeper-wins {a keeper stronger than the cell gives no access} -body {
  osamar::model_access 20e-15 5e-6 25e-6 1.2 0.5 0.2e-9 0.5e-9 0.1e-9
} -result -1

test access-garbled {a current that is not a number fails} -body {
  osamar::model_access 20e-15 25u 5e-6 1.2 0.5 0.2e-9 0.5e-9 0
} -returnCodes error -result {i_read is not a number: '25u'}

# error against the transistors
test error-slow-model {a model 10 % slow} -body {
  format %.4f [osamar::access_error 1.1e-9 1.0e-9]
} -result 10.0000

test error-fast-model {a model 10 % fast gives the same} -body {
  format %.4f [osamar::access_error 0.9e-9 1.0e-9]
} -result 10.0000

test error-swapped {the transistor figure is the reference, so swapping the two changes the error} -body {
  format %.4f [osamar::access_error 1.0e-9 1.1e-9]
} -result 9.0909

test error-transistors-never {a transistor read that never completes against a finite model} -body {
  osamar::access_error 1.0e-9 Inf
} -result 100.0

test error-model-never {a model that never reads against a finite transistor read} -body {
  osamar::access_error Inf 1.0e-9
} -result Inf

test error-both-never {two reads that never complete leave nothing to compare} -body {
  osamar::access_error Inf Inf
} -result NaN

test error-zero {a zero access fails} -body {
  osamar::access_error 1.0e-9 0
} -returnCodes error -match glob -result {transistor access is neither*}

test error-garbled {a garbled access fails} -body {
  osamar::access_error 1.0e-9 1.0e-9s
} -returnCodes error -match glob -result {transistor access is neither*}

# parameter file
test parameters-known {scalars in a fixed order, then the indexed values} -body {
  osamar::parameter_text [dict create t_rwl 1e-9 c_rbl 16.5e-15 i_read 24e-6 i_keeper 2.7e-6 \
      v_trip_ratio 0.49 t_sense 0.39e-9 t_turn_on 0.08e-9] \
      [dict create vwwl_ratio {0 0.72 7 0.93} write_ratio_cold {* 0.75}]
} -result {c_rbl 1.65e-14
i_read 2.4e-05
i_keeper 2.7e-06
v_trip_ratio 0.49
t_sense 3.9e-10
t_rwl 1e-09
t_turn_on 8e-11
vwwl_ratio 0 0.72
vwwl_ratio 7 0.93
write_ratio_cold * 0.75
}

test parameters-unmeasured {a scalar given as {} is left out} -body {
  osamar::parameter_text [dict create t_rwl 1e-9 c_rbl 16.5e-15 i_read 2e-6 i_keeper 5e-6 \
      v_trip_ratio 0.49 t_sense {} t_turn_on 0] {}
} -result {c_rbl 1.65e-14
i_read 2e-06
i_keeper 5e-06
v_trip_ratio 0.49
t_rwl 1e-09
t_turn_on 0
}

test parameters-missing {a missing scalar fails} -body {
  osamar::parameter_text [dict create c_rbl 1e-15] {}
} -returnCodes error -result {no value of i_read}

test parameters-unknown {an unknown indexed name fails} -body {
  osamar::parameter_text [dict create t_rwl 1e-9 c_rbl 16.5e-15 i_read 24e-6 i_keeper 2.7e-6 \
      v_trip_ratio 0.49 t_sense 0.39e-9 t_turn_on 0] [dict create flip_level {* 0.9}]
} -returnCodes error -result {unknown indexed parameter: flip_level}

# AC points where the sense output rests
proc ramp_output {volts} {
  expr {min(1.2, max(0.0, (0.6 - $volts) / 0.1 * 1.2))}
}

test rest-known {the three grid points in the output's ramp from 0.6 V to 0.5 V are left out} -body {
  set force {}
  for {set k 120} {$k >= 0} {incr k -1} {
    lappend force [expr {$k * 0.01}]
  }
  set points [osamar::rest_points $force [lmap volts $force {ramp_output $volts}] 1.2]
  list [llength $points] [lsearch -all -inline -real $points 0.57] [lsearch -all -inline -real $points 0.54] \
      [lsearch -all -inline -real $points 0.51] [lindex $points 0] [lindex $points end]
} -result {37 {} {} {} 1.2000 0.0300}

test rest-no-curve {a sweep shorter than the grid fails} -body {
  osamar::rest_points {1.0 0.5} {0 1.2} 1.2
} -returnCodes error -match glob -result {*outside the curve*}

# read stack turning on along the wordline
# The wordline rises linearly over 1 ns and the current grows linearly above 0.6 V, so the
# current lags a step at 0.5 ns by 0.25 ns; the ends beyond 2 % and 98 % move it by 0.0002 ns
# at most.
set edge_times {}
for {set k 0} {$k <= 100} {incr k} {
  lappend edge_times [expr {$k * 0.01}]
}
set edge_volts [lmap time $edge_times {expr {1.2 * $time}}]
set gate_volts {}
for {set k 0} {$k <= 24} {incr k} {
  lappend gate_volts [expr {$k * 0.05}]
}

test turn-on-threshold {a threshold at VDD/2 delays the current by a quarter of the edge} -body {
  format %.3f [osamar::turn_on_delay $edge_times $edge_volts $gate_volts \
      [lmap volts $gate_volts {expr {max(0.0, $volts - 0.6)}}] 1.2]
} -result 0.250

test turn-on-linear {a current in proportion to the gate has no delay} -body {
  format %.3f [osamar::turn_on_delay $edge_times $edge_volts $gate_volts $gate_volts 1.2]
} -result 0.000

test turn-on-early {a current already full at VDD/4 leads the step} -body {
  expr {[osamar::turn_on_delay $edge_times $edge_volts $gate_volts \
      [lmap volts $gate_volts {expr {min(0.3, $volts)}}] 1.2] < -0.2}
} -result 1

test turn-on-no-edge {a wordline that stops at VDD/2 fails} -body {
  osamar::turn_on_delay $edge_times [lmap volts $edge_volts {expr {min($volts, 0.7)}}] $gate_volts $gate_volts 1.2
} -returnCodes error -match glob -result {*does not run from 2 % to 98 %*}

test turn-on-dead-stack {a read stack with no current fails} -body {
  osamar::turn_on_delay $edge_times $edge_volts $gate_volts [lmap volts $gate_volts {expr 0.0}] 1.2
} -returnCodes error -match glob -result {*carries no current*}

cleanupTests
