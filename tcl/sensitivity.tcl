namespace eval osamar {
  # The kit's mismatch constants for sg13_lv (ngspice model library, mismatch parameters):
  # delvto and factuo scale with 1/sqrt(W L in um2), w and l are drawn with a fixed sigma in m.
  variable mismatch {
    nmos {delvto 0.0039 factuo 0.005 w 4e-9 l 2e-9}
    pmos {delvto 0.0022 factuo 0.0033 w 4e-9 l 2e-9}
  }

  proc number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
      error "$what is not a number: '$value'"
    }
    return $value
  }

  # sigma of one drawn parameter of a device of drawn width and length in m
  proc kit_sigma {type parameter width length} {
    variable mismatch
    if {![dict exists $mismatch $type]} {
      error "no mismatch figures for device type '$type'"
    }
    if {![dict exists $mismatch $type $parameter]} {
      error "the kit draws no '$parameter' for $type"
    }
    if {[number $width width] <= 0 || [number $length length] <= 0} {
      error "device size is not positive: $width by $length"
    }
    set constant [dict get $mismatch $type $parameter]
    if {$parameter in {delvto factuo}} {
      return [expr {$constant / sqrt($width * $length * 1e12)}]
    }
    return $constant
  }

  # change of a trip per sigma, from the trip after a move of steps sigmas
  proc trip_slope {base moved steps} {
    number $base "base trip"
    number $moved "moved trip"
    if {[number $steps "step in sigmas"] == 0} {
      error "step in sigmas is zero"
    }
    return [expr {($moved - $base) / $steps}]
  }

  # sigma of a trip from its slopes per sigma of independent parameters (a dict)
  proc trip_sigma {slopes} {
    if {[dict size $slopes] == 0} {
      error "no slopes given"
    }
    set total 0.0
    dict for {name slope} $slopes {
      set total [expr {$total + [number $slope "slope of $name"] ** 2}]
    }
    if {$total == 0} {
      error "every slope is zero"
    }
    return [expr {sqrt($total)}]
  }

  # most probable point at sigmas: each parameter's move in its own sigmas, along its slope
  proc design_point {slopes sigmas} {
    number $sigmas "sigmas"
    set spread [trip_sigma $slopes]
    dict map {name slope} $slopes {
      expr {$sigmas * $slope / $spread}
    }
  }

  # the write direction whose level at the design point is higher
  proc binding_direction {level_1 level_0} {
    expr {[number $level_1 "write 1 level"] >= [number $level_0 "write 0 level"] ? 1 : 0}
  }
}
