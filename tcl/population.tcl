namespace eval osamar {
  # mean, sample sigma and mean - 3 sigma of a list of figures
  proc spread {values} {
    if {[llength $values] < 2} {
      error "need at least two values, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
      if {![string is double -strict $value]} {
        error "not a number: '$value'"
      }
      set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
      set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [dict create mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}]]
  }

  # share of the dies for which the test holds, of all dies
  proc share {values test} {
    if {$values eq {}} {
      error "no values given"
    }
    set count 0
    foreach value $values {
      if {![string is integer -strict $value]} {
        error "not a code: '$value'"
      }
      if {[expr [string map [list @ $value] $test]]} {
        incr count
      }
    }
    return [expr {double($count) / [llength $values]}]
  }

  # one die's figures from its margins log; a run that stopped has none
  proc die_figures {text} {
    set values [values $text]
    set figures [dict create]
    foreach name {c0_cold c0_hot fused_code rejected wm_fresh_mv hs_snm_aged_mv} {
      dict set figures $name [need $values $name]
    }
    return $figures
  }
}
