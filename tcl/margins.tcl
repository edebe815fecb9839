namespace eval osamar {
  proc level {value what} {
    if {![string is double -strict $value]} {
      error "$what is not a number: '$value'"
    }
    return $value
  }

  # results is a dict of code to pass; the pass is monotonic in the code. Returns the next
  # code to simulate, or {} once c0 is known; first is where to start above the known fails.
  proc next_code {results first} {
    variable highest_code
    set passes {}
    set fails {}
    dict for {code passed} $results {
      if {![string is integer -strict $code] || $code < 0 || $code > $highest_code} {
        error "not a code: '$code'"
      }
      if {![string is boolean -strict $passed]} {
        error "code $code result is not a boolean: '$passed'"
      }
      lappend [expr {$passed ? "passes" : "fails"}] $code
    }
    set lowest_pass [expr {$passes eq {} ? $highest_code + 1 : [tcl::mathfunc::min {*}$passes]}]
    set highest_fail [expr {$fails eq {} ? -1 : [tcl::mathfunc::max {*}$fails]}]
    if {$highest_fail > $lowest_pass} {
      error "code $highest_fail fails above passing code $lowest_pass"
    }
    if {$highest_fail + 1 == $lowest_pass || $highest_fail == $highest_code} {
      return {}
    }
    if {![string is integer -strict $first] || $first < 0 || $first > $highest_code} {
      error "first code is not a code: '$first'"
    }
    return [expr {$passes eq {} ? max($highest_fail + 1, $first) : $lowest_pass - 1}]
  }

  # Codes at which the die must fail because cell 0 alone fails there by at least the margin:
  # every code below the lowest that clears cell 0's own 9.5 ns write level. Returns a dict of
  # code to 0, the form that next_code takes.
  proc known_fails {code_levels cell_level margin} {
    level $cell_level "cell 0 write level"
    level $margin margin
    set known [dict create]
    set code 0
    foreach value $code_levels {
      level $value "code level"
      if {$cell_level - $value >= $margin} {
        dict set known $code 0
      }
      incr code
    }
    return $known
  }

  # where the die search starts: the lowest code at least the spread of a die's cells above
  # cell 0's own write level, or the highest code
  proc first_code {code_levels cell_level spread} {
    level $cell_level "cell 0 write level"
    level $spread spread
    if {$code_levels eq {}} {
      error "no code levels given"
    }
    set code 0
    foreach value $code_levels {
      if {[level $value "code level"] >= $cell_level + $spread} {
        return $code
      }
      incr code
    }
    return [expr {$code - 1}]
  }

  # c0 from finished search results, -1 when no code passes
  proc search_c0 {results} {
    if {[dict size $results] == 0} {
      error "no code results given"
    }
    if {[next_code $results 0] ne {}} {
      error "search is not finished: [dict keys $results]"
    }
    set passes [dict keys [dict filter $results script {code passed} {expr {$passed}}]]
    return [expr {$passes eq {} ? -1 : [tcl::mathfunc::min {*}$passes]}]
  }

  # one step of a bisection for the lowest level that writes: a pass lowers the top
  proc bisect {bracket trial passed} {
    if {[llength $bracket] != 2} {
      error "bracket is not a pair: '$bracket'"
    }
    lassign $bracket low high
    level $low "bracket low"
    level $high "bracket high"
    level $trial "trial level"
    if {$low >= $high || $trial <= $low || $trial >= $high} {
      error "trial $trial outside the bracket $low to $high"
    }
    if {![string is boolean -strict $passed]} {
      error "trial result is not a boolean: '$passed'"
    }
    return [expr {$passed ? [list $low $trial] : [list $trial $high]}]
  }

  proc midpoint {bracket} {
    lassign $bracket low high
    return [expr {([level $low "bracket low"] + [level $high "bracket high"]) / 2.0}]
  }

  # the direction that needs the higher level sets the cell's write level
  proc worse_direction {write_1 write_0} {
    return [expr {max([level $write_1 "write 1 level"], [level $write_0 "write 0 level"])}]
  }

  # largest_square gives {Q high, Q low}; the stored value picks its own lobe
  proc lobe_margin {stored sides} {
    if {[llength $sides] != 2} {
      error "expected two lobe sides, got '$sides'"
    }
    lassign $sides high low
    level $high "Q high lobe"
    level $low "Q low lobe"
    switch -exact -- $stored {
      1 { return $high }
      0 { return $low }
      default { error "stored value is not 0 or 1: '$stored'" }
    }
  }

  proc aged_snm {margin_1 margin_0} {
    return [expr {min([level $margin_1 "Q = 1 margin"], [level $margin_0 "Q = 0 margin"])}]
  }

  # value of one device parameter from the answer to print @n...[name]
  proc printed_value {answer name} {
    if {![regexp -line "\\\[$name\\\]\\s*=\\s*(\\S+)\\s*\$" $answer - value]} {
      error "no value of $name in: [string range $answer 0 120]"
    }
    return [level $value $name]
  }

  # every value of the copy must equal the die's own draw
  proc same_values {drawn copied} {
    if {[dict size $drawn] == 0} {
      error "no drawn values given"
    }
    set wrong {}
    dict for {name value} $drawn {
      if {![dict exists $copied $name]} {
        error "no copied value of $name"
      }
      set copy [dict get $copied $name]
      level $value $name
      level $copy "copied $name"
      if {abs($copy - $value) > 1e-9 * max(abs($value), 1e-12)} {
        lappend wrong "$name: $value drawn, $copy copied"
      }
    }
    if {[dict size $copied] != [dict size $drawn]} {
      error "[dict size $copied] copied values for [dict size $drawn] drawn"
    }
    if {$wrong ne {}} {
      error "copy differs from the die: [join $wrong {; }]"
    }
    return [dict size $drawn]
  }

  # an aged device must read back at its drawn delvto plus the shift
  proc aged_delvto {drawn read shift} {
    foreach {value what} [list $drawn "drawn delvto" $read "aged delvto" $shift shift] {
      level $value $what
    }
    if {abs($read - ($drawn + $shift)) > 1e-7} {
      error "aged delvto $read is not the drawn $drawn plus $shift"
    }
    return $read
  }
}
