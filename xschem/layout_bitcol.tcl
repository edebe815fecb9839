# run from the project root (make drawn):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc xschem/layout_bitcol.tcl

set rows 16
set height 2.62
set width 4.16
set out build/layout

# bitcell shapes in um, origin on the VSS rail
proc bitcell_shapes {} {
  global height width
  set top $height
  set shapes {}

  # substrate and well ties, shared with the mirrored neighbours
  lappend shapes {psd 0.11 -0.15 4.11 0.15}
  foreach x {0.51 1.44 2.41 3.37} {
    lappend shapes [list psc $x -0.08 [expr {$x + 0.16}] 0.08]
  }
  lappend shapes [list nwell 0 1.35 2.99 [expr {$top + 0.39}]]
  lappend shapes [list nsd 0.31 [expr {$top - 0.15}] 2.73 [expr {$top + 0.15}]]
  foreach x {0.51 1.44 2.37} {
    lappend shapes [list nsc $x [expr {$top - 0.08}] [expr {$x + 0.16}] [expr {$top + 0.08}]]
  }

  # supply rails
  lappend shapes [list m1 0 -0.10 $width 0.10]
  lappend shapes [list m1 0 [expr {$top - 0.10}] $width [expr {$top + 0.10}]]

  # pull-downs and access devices, mirrored about x = 1.52
  lappend shapes {ndiff 0.11 0.71 2.93 0.91}
  foreach x {0.11 0.68 1.37 2.06 2.63} {
    lappend shapes [list ndiff $x 0.66 [expr {$x + 0.30}] 0.96]
    lappend shapes [list ndc [expr {$x + 0.07}] 0.73 [expr {$x + 0.23}] 0.89]
  }

  # read stack, upright beside the well
  lappend shapes {ndiff 3.35 0.66 3.55 2.01}
  lappend shapes {ndiff 3.30 0.66 3.60 0.96}
  lappend shapes {ndc 3.37 0.73 3.53 0.89}
  lappend shapes {ndiff 3.30 1.71 3.60 2.01}
  lappend shapes {ndc 3.37 1.78 3.53 1.94}

  # pull-ups
  lappend shapes {pdiff 0.36 1.74 2.68 2.14}
  foreach x {0.43 1.44 2.45} {
    lappend shapes [list pdc $x 1.86 [expr {$x + 0.16}] 2.02]
  }

  # write wordline poly and its contact
  lappend shapes {poly 0.48 0.22 4.01 0.35}
  lappend shapes {poly 3.71 0.22 4.01 0.52}
  lappend shapes {pc 3.78 0.29 3.94 0.45}
  lappend shapes {poly 0.48 0.35 0.61 1.09}
  lappend shapes {poly 2.43 0.35 2.56 1.09}

  # latch gates: 0.13 um over the pull-downs, 0.6 um over the pull-ups
  lappend shapes {poly 1.17 0.53 1.30 1.56}
  lappend shapes {poly 0.70 1.56 1.30 2.32}
  lappend shapes {poly 1.085 1.03 1.385 1.33}
  lappend shapes {pc 1.155 1.10 1.315 1.26}
  lappend shapes {poly 1.74 0.53 1.87 1.56}
  lappend shapes {poly 1.74 1.56 2.34 2.32}
  lappend shapes {poly 1.655 1.37 1.955 1.67}
  lappend shapes {pc 1.725 1.44 1.885 1.60}

  # read stack gates
  lappend shapes {poly 2.90 1.03 3.73 1.16}
  lappend shapes {poly 2.90 1.03 3.20 1.33}
  lappend shapes {pc 2.97 1.10 3.13 1.26}
  lappend shapes {poly 3.17 1.51 4.04 1.64}
  lappend shapes {poly 3.74 1.425 4.04 1.725}
  lappend shapes {pc 3.81 1.495 3.97 1.655}

  # Q
  lappend shapes {m1 0.70 0.73 0.96 0.89}
  lappend shapes {m1 0.75 0.73 0.91 2.02}
  lappend shapes {m1 0.75 1.44 1.935 1.60}
  lappend shapes {m1 0.43 1.81 0.91 2.07}

  # QB, on to the read stack gate
  lappend shapes {m1 2.08 0.73 2.34 0.89}
  lappend shapes {m1 2.13 0.73 2.29 2.02}
  lappend shapes {m1 2.13 1.81 2.61 2.07}
  lappend shapes {m1 1.105 1.10 3.18 1.26}

  # ground and supply contacts
  lappend shapes {m1 1.39 0.73 1.65 0.89}
  lappend shapes {m1 1.44 0.00 1.60 0.73}
  lappend shapes {m1 3.32 0.73 3.58 0.89}
  lappend shapes {m1 3.37 0.00 3.53 0.73}
  lappend shapes [list m1 1.44 1.81 1.60 $top]

  # bitline contacts to their vias
  lappend shapes {m1 0.18 0.335 0.34 0.94}
  lappend shapes {m1 0.18 0.335 1.115 0.545}
  lappend shapes {v1 0.87 0.34 1.07 0.54}
  lappend shapes {m1 2.65 0.73 2.91 0.89}
  lappend shapes {m1 2.70 0.335 2.86 0.73}
  lappend shapes {m1 2.065 0.335 2.86 0.545}
  lappend shapes {v1 2.11 0.34 2.31 0.54}
  lappend shapes {m1 3.37 1.73 3.53 2.205}
  lappend shapes {m1 3.305 1.995 3.595 2.205}
  lappend shapes {v1 3.35 2.00 3.55 2.20}

  # bitlines, evenly spaced
  lappend shapes [list m2 0.87 0 1.07 $top]
  lappend shapes [list m2 2.11 0 2.31 $top]
  lappend shapes [list m2 3.35 0 3.55 $top]

  # wordlines
  lappend shapes {m1 3.73 0.29 3.99 0.45}
  lappend shapes {m1 3.73 0.28 4.07 0.56}
  lappend shapes {v1 3.79 0.285 3.99 0.485}
  lappend shapes {m2 3.79 0.24 4.02 0.87}
  lappend shapes {v2 3.79 0.62 3.99 0.82}
  lappend shapes [list m3 0 0.62 $width 0.82]
  lappend shapes {m1 3.76 1.495 4.02 1.655}
  lappend shapes {m1 3.765 1.17 4.055 1.655}
  lappend shapes {v1 3.81 1.175 4.01 1.375}
  lappend shapes {m2 3.81 1.13 4.01 1.89}
  lappend shapes {v2 3.81 1.64 4.01 1.84}
  lappend shapes [list m3 0 1.64 $width 1.84]

  return $shapes
}

# bitcell ports
set port_shapes {
  WWL m3 {0 0.62 0.30 0.82}
  RWL m3 {0 1.64 0.30 1.84}
  WBL m2 {0.87 1.2 1.07 1.4}
  WBLB m2 {2.11 1.2 2.31 1.4}
  RBL m2 {3.35 1.2 3.55 1.4}
}

proc um {value} {
  return "${value}um"
}

proc paint_rect {type x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $type
}

proc place_row {shapes offset mirrored types} {
  foreach shape $shapes {
    lassign $shape type x1 y1 x2 y2
    if {$type ni $types} continue
    if {$mirrored} {
      paint_rect $type $x1 [expr {$offset - $y2}] $x2 [expr {$offset - $y1}]
    } else {
      paint_rect $type $x1 [expr {$offset + $y1}] $x2 [expr {$offset + $y2}]
    }
  }
}

proc add_port {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  port make
}

# contacts go on after the layers they join, so that no later paint covers a cut
set paint_order {{nwell psd nsd ndiff pdiff} {poly} {psc nsc ndc pdc pc} {m1} {v1} {m2} {v2} {m3}}

# start from empty cells, because load would pick up a .mag left by an earlier run
file delete -force $out
file mkdir $out
cd $out
set shapes [bitcell_shapes]

# bitcell alone
load bitcell
foreach types $paint_order {
  place_row $shapes 0 0 $types
}
foreach {name layer rect} $port_shapes {
  add_port $name $layer {*}$rect
}
add_port Q metal1 1.00 1.44 1.20 1.60
add_port QB metal1 2.13 1.30 2.29 1.50
add_port VDD metal1 0 [expr {$height - 0.10}] 0.30 [expr {$height + 0.10}]
add_port VSS metal1 0 -0.10 0.30 0.10
save bitcell
gds write bitcell.gds

# column of 16, odd rows mirrored so that neighbours share rails, ties and bitline vias
load bitcol
foreach types $paint_order {
  for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} {
      place_row $shapes [expr {($r + 1) * $height}] 1 $types
    } else {
      place_row $shapes [expr {$r * $height}] 0 $types
    }
  }
}

# supply straps at the column edges join the rails
set column_top [expr {$rows * $height}]
paint_rect m2 -0.50 -0.15 -0.20 [expr {$column_top + 0.15}]
paint_rect m2 4.36 [expr {$height - 0.15}] 4.66 [expr {$column_top - $height + 0.15}]
for {set r 0} {$r <= $rows} {incr r 2} {
  set y [expr {$r * $height}]
  paint_rect m1 -0.50 [expr {$y - 0.15}] -0.20 [expr {$y + 0.15}]
  paint_rect m1 -0.50 [expr {$y - 0.10}] 0 [expr {$y + 0.10}]
  paint_rect v1 -0.45 [expr {$y - 0.10}] -0.25 [expr {$y + 0.10}]
}
for {set r 1} {$r < $rows} {incr r 2} {
  set y [expr {$r * $height}]
  paint_rect m1 $width [expr {$y - 0.10}] 4.66 [expr {$y + 0.10}]
  paint_rect m1 4.36 [expr {$y - 0.15}] 4.66 [expr {$y + 0.15}]
  paint_rect v1 4.41 [expr {$y - 0.10}] 4.61 [expr {$y + 0.10}]
}

# ports
for {set r 0} {$r < $rows} {incr r} {
  if {$r % 2} {
    set base [expr {($r + 1) * $height}]
    add_port WWL$r metal3 0 [expr {$base - 0.82}] 0.30 [expr {$base - 0.62}]
    add_port RWL$r metal3 0 [expr {$base - 1.84}] 0.30 [expr {$base - 1.64}]
  } else {
    set base [expr {$r * $height}]
    add_port WWL$r metal3 0 [expr {$base + 0.62}] 0.30 [expr {$base + 0.82}]
    add_port RWL$r metal3 0 [expr {$base + 1.64}] 0.30 [expr {$base + 1.84}]
  }
}
add_port WBL metal2 0.87 1.2 1.07 1.4
add_port WBLB metal2 2.11 1.2 2.31 1.4
add_port RBL metal2 3.35 1.2 3.55 1.4
add_port VDD metal2 4.36 3.0 4.66 3.3
add_port VSS metal2 -0.50 1.0 -0.20 1.3
save bitcol
gds write bitcol.gds

quit -noprompt
