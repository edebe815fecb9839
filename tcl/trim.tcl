namespace eval osamar {
  variable highest_code 7
  variable fuse_steps 2

  proc number {value what} {
    if {![string is double -strict $value]} {
      error "$what is not a number: '$value'"
    }
    return $value
  }

  # one write step of a die: every cell must hold its expected bit after the write
  proc write_passed {expected measured vdd} {
    number $vdd vdd
    if {$vdd <= 0} {
      error "vdd must be positive: $vdd"
    }
    if {[llength $expected] == 0} {
      error "no cells given"
    }
    if {[llength $expected] != [llength $measured]} {
      error "[llength $expected] expected bits but [llength $measured] measured values"
    }
    set passed 1
    foreach bit $expected q $measured {
      number $q "measured Q"
      switch -exact -- $bit {
        1 { set ok [expr {$q > 0.8 * $vdd}] }
        0 { set ok [expr {$q < 0.2 * $vdd}] }
        default { error "expected bit is not 0 or 1: '$bit'" }
      }
      if {!$ok} {
        set passed 0
      }
    }
    return $passed
  }

  # results holds, from code 0 up, whether pattern, inverse and pattern all passed
  proc c0 {results} {
    variable highest_code
    if {[llength $results] == 0} {
      error "no code results given"
    }
    if {[llength $results] > $highest_code + 1} {
      error "[llength $results] code results for codes 0 to $highest_code"
    }
    set code 0
    foreach passed $results {
      if {![string is boolean -strict $passed]} {
        error "code $code result is not a boolean: '$passed'"
      }
      incr code
    }
    set code 0
    foreach passed $results {
      if {$passed} {
        return $code
      }
      incr code
    }
    return -1
  }

  # the three writes of one code step: every one of them must pass
  proc step_passed {pattern inverse again} {
    foreach name {pattern inverse again} {
      if {![string is boolean -strict [set $name]]} {
        error "$name result is not a boolean: '[set $name]'"
      }
    }
    return [expr {$pattern && $inverse && $again ? 1 : 0}]
  }

  # returns -1 for a rejected die: no passing code at either temperature, or a
  # fused code above the highest
  proc fused_code {c0_cold c0_hot} {
    variable highest_code
    variable fuse_steps
    foreach value [list $c0_cold $c0_hot] {
      if {![string is integer -strict $value] || $value < -1 || $value > $highest_code} {
        error "c0 is not a code or -1: '$value'"
      }
    }
    if {$c0_cold < 0 || $c0_hot < 0} {
      return -1
    }
    set code [expr {max($c0_cold, $c0_hot) + $fuse_steps}]
    if {$code > $highest_code} {
      return -1
    }
    return $code
  }

  # c0 of one temperature of a sweep from its results by code, run upward from 0, or an
  # empty string when those runs do not decide it
  proc sweep_c0 {results} {
    set passes {}
    for {set code 0} {$code < 8 && [dict exists $results $code write]} {incr code} {
      lappend passes [dict get $results $code write]
    }
    if {![llength $passes] || ([llength $passes] < 8 && 1 ni $passes)} {
      return ""
    }
    c0 $passes
  }

  # One corner's die in the trim sweep, from its results by code at each temperature run, each
  # a dict of write and half_select (1 pass, 0 fail). The die is rejected when the fuse rule
  # finds no code, and also when a half-selected bit flips at the fused code at any of its
  # temperatures, because a tester would never ship such a die.
  proc sweep_verdict {runs} {
    variable highest_code
    if {![llength $runs] || [llength $runs] % 2} {
      error "no temperature runs given"
    }
    dict for {temp results} $runs {
      number $temp temperature
      dict for {code row} $results {
        if {![string is integer -strict $code] || $code < 0 || $code > $highest_code} {
          error "$temp C: not a code: '$code'"
        }
        foreach key {write half_select} {
          if {![dict exists $row $key]} {
            error "$temp C, code $code: no $key result"
          }
          if {[dict get $row $key] ni {0 1}} {
            error "$temp C, code $code: $key is not 0 or 1: '[dict get $row $key]'"
          }
        }
      }
    }

    set c0 [dict create]
    set undecided {}
    dict for {temp results} $runs {
      set lowest [sweep_c0 $results]
      dict set c0 $temp $lowest
      if {$lowest eq ""} {
        lappend undecided "c0 at $temp C not found"
      }
    }
    if {[llength $undecided]} {
      return [dict create c0 $c0 fused "" half_select {} verdict incomplete reasons $undecided]
    }

    set highest [tcl::mathfunc::max {*}[dict values $c0]]
    set reasons {}
    dict for {temp lowest} $c0 {
      if {$lowest < 0} {
        lappend reasons "no code writes at $temp C"
      }
    }
    if {![llength $reasons]} {
      set fused [fused_code $highest $highest]
      if {$fused < 0} {
        lappend reasons "c0 of $highest fuses above code $highest_code"
      }
    } else {
      set fused -1
    }
    if {[llength $reasons]} {
      return [dict create c0 $c0 fused -1 half_select {} verdict rejected reasons $reasons]
    }

    set half_select [dict create]
    set missing {}
    dict for {temp results} $runs {
      if {![dict exists $results $fused]} {
        dict set half_select $temp "not run"
        lappend missing "code $fused not run at $temp C"
      } elseif {![dict get $results $fused half_select]} {
        dict set half_select $temp fail
        lappend reasons "half-select fails at code $fused at $temp C"
      } else {
        dict set half_select $temp pass
      }
    }
    set verdict [expr {[llength $reasons] ? "rejected" : ([llength $missing] ? "incomplete" : "pass")}]
    return [dict create c0 $c0 fused $fused half_select $half_select verdict $verdict \
                reasons [concat $reasons $missing]]
  }
}
