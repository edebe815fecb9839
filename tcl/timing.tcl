namespace eval osamar {

  proc finite_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
  }

  # A capture passes when every latch output named in expected (name to 0 or 1) lies beyond
  # 0.8 VDD for a 1 or under 0.2 VDD for a 0. A level in between is a failed capture.
  proc capture_passed {values expected vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
      error "supply '$vdd' is not a positive number"
    }
    if {[dict size $expected] == 0} {
      error "no latch outputs to check"
    }
    set passed 1
    dict for {name bit} $expected {
      if {$bit ni {0 1}} {
        error "expected value of $name is not 0 or 1: '$bit'"
      }
      if {![dict exists $values $name]} {
        error "no value of $name"
      }
      set value [dict get $values $name]
      if {![finite_number $value]} {
        error "value of $name is not a number: '$value'"
      }
      if {$bit ? $value <= 0.8 * $vdd : $value >= 0.2 * $vdd} {
        set passed 0
      }
    }
    return $passed
  }

  # Bisection of edge offsets against the clock for several edges at once. A capture must
  # pass at the high end and fail at the low end of low to high (seconds). run is a command
  # prefix called with a dict of edge name to offset and returning a dict of edge name to
  # pass. Returns each edge's last failing and first passing offset, resolution apart or less.
  proc edge_search {names low high resolution run} {
    foreach {value what} [list $low "low end" $high "high end" $resolution resolution] {
      if {![finite_number $value]} {
        error "$what is not a number: '$value'"
      }
    }
    if {$low >= $high || $resolution <= 0} {
      error "no search from $low to $high at a resolution of $resolution"
    }
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
      error "edge names must be given once each: '$names'"
    }

    # both ends first, since a search between two passes finds nothing
    foreach end [list $high $low] wanted {1 0} {
      set results [edge_results $names [{*}$run [edge_trials $names $end]]]
      dict for {name passed} $results {
        if {$passed != $wanted} {
          error "$name [expr {$passed ? "passes" : "fails"}] at [format %.3g $end] s, outside the search"
        }
      }
    }

    set brackets [dict create]
    foreach name $names {
      dict set brackets $name [list $low $high]
    }
    set width [expr {double($high - $low)}]
    while {$width > $resolution} {
      set trials [dict map {name bracket} $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]
      set results [edge_results $names [{*}$run $trials]]
      dict for {name trial} $trials {
        lassign [dict get $brackets $name] fail pass
        dict set brackets $name [expr {[dict get $results $name] ? [list $fail $trial] : [list $trial $pass]}]
      }
      set width [expr {$width / 2.0}]
    }
    return $brackets
  }

  proc edge_trials {names offset} {
    set trials [dict create]
    foreach name $names {
      dict set trials $name $offset
    }
    return $trials
  }

  proc edge_results {names results} {
    if {[catch {dict size $results}]} {
      error "results are not a dict: '$results'"
    }
    foreach name $names {
      if {![dict exists $results $name]} {
        error "no result for $name"
      }
      if {[dict get $results $name] ni {0 1}} {
        error "result for $name is not 0 or 1: '[dict get $results $name]'"
      }
    }
    return $results
  }

  # The edge that needs the longer set-up or hold sets the figure. offsets is a dict of edge
  # to its first passing offset; returns {edge offset} of the largest.
  proc worst_edge {offsets} {
    if {[catch {dict size $offsets} size] || $size == 0} {
      error "no edge offsets given: '$offsets'"
    }
    set worst {}
    dict for {edge offset} $offsets {
      if {![finite_number $offset]} {
        error "offset of $edge is not a number: '$offset'"
      }
      if {$worst eq {} || $offset > [lindex $worst 1]} {
        set worst [list $edge $offset]
      }
    }
    return $worst
  }
}
