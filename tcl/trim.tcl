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
}
