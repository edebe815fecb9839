namespace eval osamar {

  # Tcl takes nan and inf as doubles
  proc is_real {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
  }

  # ngspice wrdata written with wr_singlescale and wr_vecnames: a dict of column name to values
  proc read_table {path} {
    if {![file readable $path]} {
      error "table not found: $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
      incr line_number
      set fields [regexp -all -inline {\S+} $line]
      if {$fields eq {}} {
        continue
      }
      if {$names eq {}} {
        set names $fields
        if {[llength [lsort -unique $names]] != [llength $names]} {
          error "$path: a column name is repeated in '$line'"
        }
        set columns [dict create]
        foreach name $names {
          if {[string is double -strict $name]} {
            error "$path: the first line holds numbers, not column names"
          }
          dict set columns $name {}
        }
        continue
      }
      if {[llength $fields] != [llength $names]} {
        error "$path:$line_number: [llength $fields] fields for [llength $names] columns"
      }
      foreach name $names value $fields {
        if {![is_real $value]} {
          error "$path:$line_number: not a number: '$value'"
        }
        dict lappend columns $name $value
      }
      incr rows
    }
    if {$rows < 2} {
      error "$path: fewer than two rows"
    }
    return $columns
  }

  proc column {table name} {
    if {![dict exists $table $name]} {
      error "no column $name in the table (only [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
  }

  # first x at which y crosses level, linear between points
  proc crossing {xs ys level} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
      error "crossing needs two equal lists of two or more points"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
      set y0 [lindex $ys [expr {$i - 1}]]
      set y1 [lindex $ys $i]
      if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
      }
    }
    error "the curve never crosses $level"
  }

  # mean of y over x from low to high (trapezoids, ends interpolated); x may run either way
  proc swing_mean {xs ys low high} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
      error "swing_mean needs two equal lists of two or more points"
    }
    if {![is_real $low] || ![is_real $high] || $low >= $high} {
      error "swing from '$low' to '$high' is not a rising pair of numbers"
    }
    set points [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    if {[lindex $points 0 0] > $low || [lindex $points end 0] < $high} {
      error "the curve from [lindex $points 0 0] to [lindex $points end 0] does not cover $low to $high"
    }
    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
      lassign [lindex $points [expr {$i - 1}]] x0 y0
      lassign [lindex $points $i] x1 y1
      if {$x1 <= $low || $x0 >= $high || $x1 == $x0} {
        continue
      }
      set a [expr {max($x0, $low)}]
      set b [expr {min($x1, $high)}]
      set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
      set ya [expr {$y0 + $slope * ($a - $x0)}]
      set yb [expr {$y0 + $slope * ($b - $x0)}]
      set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / ($high - $low)}]
  }

  # the model's read from CLK falling, in s; -1 when RBL never reaches the trip
  proc model_access {c_rbl i_read i_keeper vdd v_trip_ratio t_sense t_rwl t_turn_on} {
    foreach name {c_rbl i_read i_keeper vdd v_trip_ratio t_sense t_rwl t_turn_on} {
      if {![is_real [set $name]]} {
        error "$name is not a number: '[set $name]'"
      }
    }
    if {$c_rbl <= 0 || $vdd <= 0} {
      error "c_rbl and vdd must be positive"
    }
    if {$i_read <= $i_keeper || $v_trip_ratio >= 1} {
      return -1
    }
    return [expr {$t_rwl + $t_turn_on + $c_rbl * $vdd * (1 - $v_trip_ratio) / ($i_read - $i_keeper) + $t_sense}]
  }

  # |model - transistors| / transistors in %. A read that never completes has an infinite
  # access (Inf): against a finite model that is 100 %, and two reads that never complete
  # leave nothing to compare (NaN).
  proc access_error {model transistor} {
    foreach name {model transistor} {
      set value [set $name]
      if {$value ne "Inf" && (![is_real $value] || $value <= 0)} {
        error "$name access is neither a positive number nor Inf: '$value'"
      }
    }
    if {$model eq "Inf" && $transistor eq "Inf"} {
      return NaN
    }
    if {$transistor eq "Inf"} {
      return 100.0
    }
    if {$model eq "Inf"} {
      return Inf
    }
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
  }

  # the parameter file that the model's load task reads; a scalar given as {} was not measured
  # and is left out
  proc parameter_text {scalars ratios} {
    set text ""
    foreach name {c_rbl i_read i_keeper v_trip_ratio t_sense t_rwl t_turn_on} {
      if {![dict exists $scalars $name]} {
        error "no value of $name"
      }
      set value [dict get $scalars $name]
      if {$value eq {}} {
        continue
      }
      if {![is_real $value]} {
        error "$name is not a number: '$value'"
      }
      append text [format "%s %.6g\n" $name $value]
    }
    set extra [dict keys [dict remove $scalars c_rbl i_read i_keeper v_trip_ratio t_sense t_rwl t_turn_on]]
    if {$extra ne {}} {
      error "unknown parameters: $extra"
    }
    dict for {name entries} $ratios {
      if {$name ni {vwwl_ratio write_ratio_cold write_ratio_hot flip_ratio_cold flip_ratio_hot}} {
        error "unknown indexed parameter: $name"
      }
      foreach {index value} $entries {
        if {!([string is integer -strict $index] || $index eq "*")} {
          error "$name index is neither a number nor *: '$index'"
        }
        if {![is_real $value] || $value <= 0} {
          error "$name $index is not a positive number: '$value'"
        }
        append text [format "%s %s %.6g\n" $name $index $value]
      }
    }
    return $text
  }
}

# AC bias points of the read bitline, VDD/40 apart from VDD down to VDD/40, where the sense output
# rests within 2 % of VDD of a rail (read from the DC sweep), as a falling list
proc osamar::rest_points {force inverted vdd} {
  if {[llength $force] != [llength $inverted] || [llength $force] < 2} {
    error "rest_points needs two equal lists of two or more points"
  }
  if {![is_real $vdd] || $vdd <= 0} {
    error "vdd must be a positive number: '$vdd'"
  }
  set curve [lsort -real -index 0 [lmap volts $force out $inverted {list $volts $out}]]
  set points {}
  for {set k 0} {$k < 40} {incr k} {
    set bias [expr {$vdd * (1 - $k / 40.0)}]
    set out [interpolate $curve $bias]
    if {$out < 0.02 * $vdd || $out > 0.98 * $vdd} {
      lappend points [format %.4f $bias]
    }
  }
  return $points
}

# y at x on a curve of {x y} points sorted by x
proc osamar::interpolate {curve x} {
  if {$x < [lindex $curve 0 0] || $x > [lindex $curve end 0]} {
    error "$x is outside the curve from [lindex $curve 0 0] to [lindex $curve end 0]"
  }
  for {set i 1} {$i < [llength $curve]} {incr i} {
    lassign [lindex $curve [expr {$i - 1}]] x0 y0
    lassign [lindex $curve $i] x1 y1
    if {$x <= $x1} {
      return [expr {$x1 == $x0 ? $y1 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
  }
  return [lindex $curve end 1]
}

# Delay of the cell's read current behind RWL 50 %: the charge that the rising wordline
# withholds against a step at its 50 % time, in time at the full current, which is
# (t98 - t50) less the integral of I(RWL) / I(VDD) from t2 to t98. The current at each RWL
# voltage comes from a DC sweep of the gate with RBL at VDD.
proc osamar::turn_on_delay {times wordline gate_volts gate_currents vdd} {
  if {[llength $times] != [llength $wordline] || [llength $times] < 2} {
    error "turn_on_delay needs two equal lists of two or more points"
  }
  if {![is_real $vdd] || $vdd <= 0} {
    error "vdd must be a positive number: '$vdd'"
  }
  set gate [lsort -real -index 0 [lmap volts $gate_volts current $gate_currents {list $volts $current}]]
  set full [interpolate $gate [lindex $gate end 0]]
  if {$full <= 0} {
    error "the read stack carries no current with its gate at [lindex $gate end 0] V"
  }
  set middle [crossing $times $wordline [expr {$vdd / 2}]]

  # the edge from its last point below 2 % of VDD to its first point above 98 %
  set first {}
  set last {}
  foreach time $times volts $wordline {
    if {$time <= $middle && $volts < 0.02 * $vdd} {
      set first $time
    }
    if {$time >= $middle && $volts > 0.98 * $vdd && $last eq {}} {
      set last $time
    }
  }
  if {$first eq {} || $last eq {}} {
    error "the wordline edge does not run from 2 % to 98 % of VDD"
  }

  set points {}
  set shares {}
  foreach time $times volts $wordline {
    if {$time >= $first && $time <= $last} {
      set volts [expr {min(max($volts, [lindex $gate 0 0]), [lindex $gate end 0])}]
      lappend points $time
      lappend shares [expr {[interpolate $gate $volts] / $full}]
    }
  }
  set delay [expr {($last - $middle) - [swing_mean $points $shares $first $last] * ($last - $first)}]
  return $delay
}
