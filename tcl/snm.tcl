namespace eval osamar {
  variable snm_samples 4000

  # two-column text or ngspice wrdata output: first column swept, second read
  proc read_curve {path} {
    if {![file readable $path]} {
      error "curve file not found: $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set points {}
    set header_seen 0
    set line_number 0
    foreach line [split $text \n] {
      incr line_number
      set line [string trim $line]
      if {$line eq "" || [string index $line 0] in {# *}} {
        continue
      }
      set fields [regexp -all -inline {\S+} $line]
      if {$points eq {} && [llength $fields] == 2 && ![string is double [lindex $fields 0]]
          && ![string is double [lindex $fields 1]] && !$header_seen} {
        # wrdata with wr_vecnames names its columns on the first line
        set header_seen 1
        continue
      }
      if {[llength $fields] != 2} {
        error "$path:$line_number: expected two columns, found [llength $fields]"
      }
      foreach value $fields {
        if {![string is double -strict $value]} {
          error "$path:$line_number: not a number: '$value'"
        }
      }
      lappend points $fields
    }
    if {[llength $points] < 2} {
      error "$path: fewer than two points"
    }
    return $points
  }

  # checks one transfer curve and returns it with the swept value rising.
  # The read value must fall as the swept value rises; a rise of more than
  # 1e-4 of its span is taken as a broken curve rather than simulator noise.
  proc transfer_curve {points name} {
    if {[llength $points] < 2} {
      error "curve $name has fewer than two points"
    }
    foreach point $points {
      if {[llength $point] != 2} {
        error "curve $name: point is not a pair: '$point'"
      }
      foreach value $point {
        if {![string is double -strict $value]} {
          error "curve $name: not a number: '$value'"
        }
      }
    }
    if {[lindex $points 0 0] > [lindex $points end 0]} {
      set points [lreverse $points]
    }
    set outputs [lmap point $points {lindex $point 1}]
    set span [expr {[tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs]}]
    set tolerance [expr {1e-4 * $span}]
    set previous {}
    foreach point $points {
      lassign $point in read
      if {$previous ne {}} {
        lassign $previous in0 read0
        if {$in < $in0} {
          error "curve $name: swept value is not monotonic at $in"
        }
        if {$read > $read0 + $tolerance} {
          error "curve $name: not a falling transfer curve at $in"
        }
        if {$in == $in0 && $read >= $read0} {
          error "curve $name: repeated point at $in"
        }
      }
      set previous $point
    }
    return $points
  }

  # Q where the curve, given as points (Q, QB), meets the line QB - Q = c
  proc diagonal_cross {points c} {
    set previous {}
    foreach point $points {
      lassign $point q qb
      set h [expr {$qb - $q}]
      if {$previous ne {}} {
        lassign $previous q0 qb0 h0
        if {($h0 - $c) * ($h - $c) <= 0 && $h0 != $h} {
          return [expr {$q0 + ($q - $q0) * ($c - $h0) / ($h - $h0)}]
        }
      }
      set previous [list $q $qb $h]
    }
    error "line QB - Q = $c misses the curve"
  }

  # Seevinck's static noise margin. forced_q holds points (Q, QB) from forcing
  # Q, forced_qb holds points (QB, Q) from forcing QB. Returns the side of the
  # largest square in the lobe of Q high, then in the lobe of Q low, in volts.
  #
  # Along each line QB - Q = c the square's diagonal runs between the curves,
  # so its side is the Q distance d(c) between them. d > 0 is inside the lobe
  # of Q high and d < 0 inside the lobe of Q low. The lobes meet at the
  # metastable crossing, where d turns from positive to negative as c rises.
  # A lobe that has closed has no such crossing. It reports minus the
  # narrowest gap between the curves where it would be, which is 0 when the
  # curves meet only at the corner, so it is never positive.
  proc largest_square {forced_q forced_qb} {
    variable snm_samples
    set curve_a [transfer_curve $forced_q "forced Q"]
    set curve_b {}
    foreach point [transfer_curve $forced_qb "forced QB"] {
      lassign $point qb q
      lappend curve_b [list $q $qb]
    }
    set curve_b [lreverse $curve_b]

    # diagonals common to both curves, each vertex included so that a
    # piecewise-linear curve gets its exact answer
    set ha [lmap point $curve_a {expr {[lindex $point 1] - [lindex $point 0]}}]
    set hb [lmap point $curve_b {expr {[lindex $point 1] - [lindex $point 0]}}]
    set low [expr {max([tcl::mathfunc::min {*}$ha], [tcl::mathfunc::min {*}$hb])}]
    set high [expr {min([tcl::mathfunc::max {*}$ha], [tcl::mathfunc::max {*}$hb])}]
    if {$high <= $low} {
      error "the two curves share no diagonal"
    }
    set diagonals {}
    # the ends are taken exactly, since a rounded end can fall just outside a curve
    lappend diagonals $low $high
    for {set i 1} {$i < $snm_samples} {incr i} {
      lappend diagonals [expr {$low + ($high - $low) * $i / double($snm_samples)}]
    }
    foreach h [concat $ha $hb] {
      if {$h >= $low && $h <= $high} {
        lappend diagonals $h
      }
    }
    set diagonals [lsort -real -unique $diagonals]

    set distances {}
    foreach c $diagonals {
      lappend distances [expr {[diagonal_cross $curve_b $c] - [diagonal_cross $curve_a $c]}]
    }

    # metastable crossing: last positive sample before the first negative run
    # that follows a positive one
    set split -1
    set last_positive -1
    set count [llength $distances]
    for {set i 0} {$i < $count} {incr i} {
      set d [lindex $distances $i]
      if {$d > 0} {
        set last_positive $i
      } elseif {$d < 0 && $last_positive >= 0} {
        set split $i
        break
      }
    }

    if {$split >= 0} {
      set high_side [lrange $distances 0 [expr {$split - 1}]]
      set low_side [lrange $distances $split end]
      set q_high [tcl::mathfunc::max {*}$high_side]
      set q_low [expr {-[tcl::mathfunc::min {*}$low_side]}]
      return [list $q_high $q_low]
    }

    # one lobe has closed: the stable crossing tells which state survived
    set negative [lmap d $distances {expr {-$d}}]
    if {[tcl::mathfunc::max {*}$distances] <= 0} {
      set q_low [tcl::mathfunc::max {*}$negative]
      set q_high [closed_margin [lreverse $negative]]
    } elseif {[tcl::mathfunc::min {*}$distances] >= 0} {
      set q_high [tcl::mathfunc::max {*}$distances]
      set q_low [closed_margin $distances]
    } else {
      set crossing -1
      for {set i 1} {$i < $count} {incr i} {
        if {[lindex $distances [expr {$i - 1}]] <= 0 && [lindex $distances $i] > 0} {
          set crossing $i
          break
        }
      }
      if {[lindex $diagonals $crossing] < 0} {
        set open_side [lrange $distances $crossing end]
        set q_high [tcl::mathfunc::max {*}$open_side]
        set q_low [closed_margin $open_side]
      } else {
        set open_side [lreverse [lrange $negative 0 [expr {$crossing - 1}]]]
        set q_low [tcl::mathfunc::max {*}$open_side]
        set q_high [closed_margin $open_side]
      }
    }
    return [list $q_high $q_low]
  }

  # narrowest gap beyond the open lobe's peak, as a margin of at most 0
  proc closed_margin {run} {
    set peak [lsearch -exact -real $run [tcl::mathfunc::max {*}$run]]
    set gap [tcl::mathfunc::min {*}[lrange $run $peak end]]
    return [expr {$gap > 0 ? -$gap : 0.0}]
  }
}
