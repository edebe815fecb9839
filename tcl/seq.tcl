# the sequencer bench: a die's parameter file, what the tester must find on it, and the
# tester's own log from the testbench

source [file join [file dirname [info script]] trim.tcl]

namespace eval osamar {
  variable cell_tables {write_ratio_cold write_ratio_hot flip_ratio_cold flip_ratio_hot}
  variable read_names {c_rbl i_read i_keeper v_trip_ratio t_sense t_rwl}
  variable tester_temps {-40 85}
}

# The cell tables must cover every cell, since the model's own start values are not part
# of its interface; vwwl_ratio starts at the nominal taps.
proc osamar::die_parameters {path} {
  variable cell_tables
  variable read_names
  if {![file readable $path]} {
    error "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set die [dict create]
  for {set code 0} {$code < 8} {incr code} {
    dict set die vwwl_ratio $code [expr {0.72 + 0.03 * $code}]
  }
  set line_number 0
  foreach line $lines {
    incr line_number
    set line [string trim [lindex [split $line #] 0]]
    if {$line eq ""} {
      continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    set value [lindex $fields end]
    if {$name in $read_names} {
      set count 2
    } elseif {$name eq "vwwl_ratio" || $name in $cell_tables} {
      set count 3
    } else {
      error "$path:$line_number: unknown parameter '$name'"
    }
    if {[llength $fields] != $count || ![string is double -strict $value]} {
      error "$path:$line_number: garbled line '$line'"
    }
    if {$count == 2} {
      dict set die $name $value
      continue
    }
    set where [lindex $fields 1]
    set last [expr {$name eq "vwwl_ratio" ? 7 : 255}]
    if {$where eq "*" && $name ne "vwwl_ratio"} {
      for {set index 0} {$index <= $last} {incr index} {
        dict set die $name $index $value
      }
    } elseif {[string is integer -strict $where] && $where >= 0 && $where <= $last} {
      dict set die $name [expr {$where}] $value
    } else {
      error "$path:$line_number: no index 0..$last in '$line'"
    }
  }
  foreach name $cell_tables {
    if {![dict exists $die $name] || [dict size [dict get $die $name]] != 256} {
      error "$path: $name does not cover all 256 cells"
    }
  }
  return $die
}

# per code at one of the tester's temperatures: whether every cell writes, and whether every
# half-selected cell holds; VDD cancels because every level is a share of it
proc osamar::die_codes {die temp} {
  variable tester_temps
  switch -exact -- $temp {
    -40 { set side cold }
    85 { set side hot }
    default { error "the tester runs at [join $tester_temps { and }] C, not '$temp'" }
  }
  set write_level [tcl::mathfunc::max {*}[dict values [dict get $die write_ratio_$side]]]
  set flip_level [tcl::mathfunc::min {*}[dict values [dict get $die flip_ratio_$side]]]
  set writes {}
  set holds {}
  for {set code 0} {$code < 8} {incr code} {
    set level [dict get $die vwwl_ratio $code]
    lappend writes [expr {$level >= $write_level ? 1 : 0}]
    lappend holds [expr {$level < $flip_level ? 1 : 0}]
  }
  return [dict create writes $writes holds $holds]
}

# The tester's rule on the die's own levels. The fused code must pass the write test as well,
# since a tap out of order can fail it above c0.
proc osamar::die_expectation {die} {
  variable fuse_steps
  variable highest_code
  set result [dict create]
  foreach temp {-40 85} side {cold hot} {
    set codes [die_codes $die $temp]
    dict set result writes_$side [dict get $codes writes]
    dict set result holds_$side [dict get $codes holds]
    dict set result c0_$side [c0 [dict get $codes writes]]
  }
  set c0_cold [dict get $result c0_cold]
  set c0_hot [dict get $result c0_hot]
  set fused -1
  set rejected 1
  if {$c0_cold >= 0 && $c0_hot >= 0} {
    set fused [expr {max($c0_cold, $c0_hot) + $fuse_steps}]
    if {[fused_code $c0_cold $c0_hot] >= 0} {
      set rejected 0
      foreach name {writes_cold writes_hot holds_cold holds_hot} {
        if {![lindex [dict get $result $name] $fused]} {
          set rejected 1
        }
      }
    }
  }
  dict set result fused $fused
  dict set result rejected $rejected
  return $result
}

# the testbench's log: a run line for every code at both temperatures, the tester's line
# and the bench's own checks, each exactly once
proc osamar::tester_log {path} {
  variable tester_temps
  if {![file readable $path]} {
    error "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set log [dict create]
  set integer {(-?\d+)}
  set run "^run temp $integer code $integer write_fail (\[01\]) hs_fail (\[01\]) cycles (\\d+)\$"
  set tester "^tester c0_cold $integer c0_hot $integer fused $integer hs_fail_cold (\[01\])\
              hs_fail_hot (\[01\]) rejected (\[01\])\$"
  set checks {^checks protocol_errors (\d+) coverage_misses (\d+) timeouts (\d+)$}
  foreach line $lines {
    set line [string trim $line]
    switch -regexp -- $line {
      {^run\M} {
        if {![regexp $run $line - temp code write hs cycles]} {
          error "garbled run line '$line'"
        }
        if {$temp ni $tester_temps || $code < 0 || $code > 7} {
          error "no such run: '$line'"
        }
        if {[dict exists $log runs $temp $code]} {
          error "temp $temp code $code reported twice"
        }
        dict set log runs $temp $code [dict create write_fail $write hs_fail $hs cycles $cycles]
      }
      {^tester\M} {
        if {[dict exists $log tester]} {
          error "tester line reported twice"
        }
        if {![regexp $tester $line - c0_cold c0_hot fused hs_cold hs_hot rejected]} {
          error "garbled tester line '$line'"
        }
        dict set log tester [dict create c0_cold $c0_cold c0_hot $c0_hot fused $fused \
                                 hs_fail_cold $hs_cold hs_fail_hot $hs_hot rejected $rejected]
      }
      {^checks\M} {
        if {[dict exists $log checks]} {
          error "checks line reported twice"
        }
        if {![regexp $checks $line - protocol coverage timeouts]} {
          error "garbled checks line '$line'"
        }
        dict set log checks [dict create protocol_errors $protocol coverage_misses $coverage \
                                 timeouts $timeouts]
      }
    }
  }
  foreach temp $tester_temps {
    for {set code 0} {$code < 8} {incr code} {
      if {![dict exists $log runs $temp $code]} {
        error "no run at temp $temp code $code"
      }
    }
  }
  foreach name {tester checks} {
    if {![dict exists $log $name]} {
      error "no $name line"
    }
  }
  return $log
}

# Each disagreement between the log and the expectation is one miss. Half-select results
# are compared only at codes where every write passes, because elsewhere the cells hold what
# the failed writes left.
proc osamar::tester_misses {expected log} {
  set misses {}
  set tester [dict get $log tester]
  foreach temp {-40 85} side {cold hot} {
    set c0 [dict get $expected c0_$side]
    for {set code 0} {$code < 8} {incr code} {
      set found [dict get $log runs $temp $code]
      set write_fail [expr {![lindex [dict get $expected writes_$side] $code]}]
      if {[dict get $found write_fail] != $write_fail} {
        lappend misses "write_fail at $temp C code $code is [dict get $found write_fail], expected $write_fail"
      }
      if {!$write_fail} {
        set hs_fail [expr {![lindex [dict get $expected holds_$side] $code]}]
        if {[dict get $found hs_fail] != $hs_fail} {
          lappend misses "hs_fail at $temp C code $code is [dict get $found hs_fail], expected $hs_fail"
        }
      }
    }
    if {[dict get $tester c0_$side] != $c0} {
      lappend misses "c0 at $temp C is [dict get $tester c0_$side], expected $c0"
    }
  }
  foreach name {fused rejected} {
    if {[dict get $tester $name] != [dict get $expected $name]} {
      lappend misses "$name is [dict get $tester $name], expected [dict get $expected $name]"
    }
  }
  dict for {name count} [dict get $log checks] {
    if {$count > 0} {
      lappend misses "$name $count"
    }
  }
  return $misses
}

# one line for the bench's table
proc osamar::tester_summary {result} {
  set c0 {}
  foreach side {cold hot} {
    set value [dict get $result c0_$side]
    lappend c0 [expr {$value < 0 ? "none" : $value}]
  }
  set fused [dict get $result fused]
  set verdict [expr {[dict get $result rejected] ? "rejected" : "accepted"}]
  return "c0 [join $c0 /] fused [expr {$fused < 0 ? "none" : $fused}] $verdict"
}
